"""Reference spur from control-voltage ripple."""

import numpy as np

from .edges import MeasurementError


def tone_peak(time, value, frequency, begin, periods):
    """Peak amplitude of the component at frequency over whole periods from begin (one-bin DFT).

    The product is integrated on the simulator's own time points, because a
    uniform resampling would fold the ripple at twice the tank frequency in
    the whole loop, and its sidebands, into the bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not frequency > 0 or periods < 1 or periods != int(periods):
        raise MeasurementError("the tone needs a positive frequency and a whole number of periods")
    end = begin + periods / frequency
    if not (time[0] <= begin and end <= time[-1]):
        raise MeasurementError(f"window {begin:.4e} to {end:.4e} s lies outside the waveform")

    # Take the window's own points and its ends, less the window mean
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    levels = np.interp(points, time, value)
    levels = levels - np.trapezoid(levels, points) / (end - begin)

    phase = 2 * np.pi * frequency * (points - begin)
    in_phase = 2 * np.trapezoid(levels * np.cos(phase), points) / (end - begin)
    quadrature = 2 * np.trapezoid(levels * np.sin(phase), points) / (end - begin)
    return float(np.hypot(in_phase, quadrature))


def tone_amplitude(time, value, frequency, periods):
    """Peak amplitude of one tone in a waveform over its last whole periods."""
    time = np.asarray(time, dtype=float)
    if time.size < 4:
        raise MeasurementError("time and value must be equal arrays of four or more samples")
    if frequency <= 0 or periods < 1:
        raise MeasurementError("tone frequency and period count must be positive")
    return tone_peak(time, value, frequency, time[-1] - periods / frequency, periods)


def spur_dbc(ripple_volts, kvco_hz_per_volt, reference_hz):
    """Sideband level of a narrow-band FM tone at the reference frequency.

    A ripple of peak amplitude A on the control voltage gives a frequency
    deviation Kvco*A and a modulation index beta = Kvco*A/fref; each sideband
    is beta/2 relative to the carrier.
    """
    if reference_hz <= 0 or kvco_hz_per_volt <= 0:
        raise MeasurementError("reference frequency and gain must be positive")
    if ripple_volts < 0:
        raise MeasurementError("ripple amplitude must not be negative")
    if ripple_volts == 0:
        raise MeasurementError("no ripple found, so no spur can be given")
    beta = kvco_hz_per_volt * ripple_volts / reference_hz
    return float(20 * np.log10(beta / 2))
