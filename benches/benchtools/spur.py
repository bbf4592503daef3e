"""Reference spur from control-voltage ripple."""

import numpy as np

from .edges import MeasurementError


def tone_amplitude(time, value, frequency, periods):
    """Amplitude of one tone in a waveform over a whole number of its periods.

    The waveform is resampled uniformly over the last `periods` periods and
    projected on sine and cosine, so the result is the peak amplitude.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 4:
        raise MeasurementError("time and value must be equal arrays of four or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    if frequency <= 0 or periods < 1:
        raise MeasurementError("tone frequency and period count must be positive")
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise MeasurementError("waveform shorter than the requested periods")
    count = 64 * int(periods)
    grid = time[-1] - span + np.arange(count) * span / count
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(sample * np.cos(phase))
    quadrature = 2 * np.mean(sample * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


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
