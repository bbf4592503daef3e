"""Phase noise and jitter of the loop"""

import numpy as np

from model.linear import open_loop, pump_node_impedance


class NoiseError(ValueError):
    pass


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} = {value!r} must be positive and finite")
    return value


def _offsets(offsets_hz):
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise NoiseError("the offset grid must be a 1-D array of two or more finite frequencies")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise NoiseError("the offset grid must be positive and strictly rising")
    return offsets


# Oscillator, after Hajimiri and Lee

def effective_isf(isf, density):
    """Effective ISF h(x) * sqrt(S(x)) at each point of the cycle.

    isf is the crossing delay per injected charge (s/C) and density the
    one-sided current density (A^2/Hz) that the node sees at that point, so
    the square root of the density is the noise modulating function.
    """
    isf = np.asarray(isf, dtype=float)
    density = np.asarray(density, dtype=float)
    if isf.shape != density.shape or isf.ndim != 1 or isf.size < 2:
        raise NoiseError("ISF and density must be equal 1-D arrays over the cycle")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise NoiseError("ISF or density holds a non-finite or negative value")
    return isf * np.sqrt(density)


def white_level(effective):
    """Mean square of the effective ISF over the cycle, which sets the 1/f^2 region (1/Hz)."""
    effective = np.asarray(effective, dtype=float)
    return float(np.mean(effective ** 2))


def flicker_level(effective):
    """Square of the mean of the effective ISF over the cycle, which sets the 1/f^3 region (1/Hz)."""
    effective = np.asarray(effective, dtype=float)
    return float(np.mean(effective)) ** 2


def oscillator_phase_noise(offsets_hz, carrier_hz, level):
    """L(f) as a power ratio from the density of the crossing drift rate.

    The crossings drift at the rate y = h * i, so their time error has the
    density S_y / (2 pi f)^2, the phase error w0^2 times that, and L is half
    of the phase density. level is S_y (1/Hz), either one number or one value
    for each offset.
    """
    offsets = _offsets(offsets_hz)
    carrier = _positive("carrier_hz", carrier_hz)
    level = np.broadcast_to(np.asarray(level, dtype=float), offsets.shape)
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise NoiseError("the drift rate density must be finite and not negative")
    omega = 2 * np.pi * carrier
    return omega ** 2 * level / (2 * (2 * np.pi * offsets) ** 2)


def corner_on_grid(offsets_hz, level, white):
    """Highest offset where a level falls through the white level, log-interpolated, or None if it never lies above.

    A level still above the white level at the last offset gives that offset.
    """
    offsets = _offsets(offsets_hz)
    level = np.asarray(level, dtype=float)
    if level.shape != offsets.shape or not np.all(np.isfinite(level)) or np.any(level <= 0):
        raise NoiseError("the level must be positive and finite at every offset")
    white = _positive("white", white)
    above = np.nonzero(level > white)[0]
    if not above.size:
        return None
    last = above[-1]
    if last == offsets.size - 1:
        return float(offsets[-1])
    share = np.log(level[last] / white) / np.log(level[last] / level[last + 1])
    return float(np.exp(np.log(offsets[last]) + share * np.log(offsets[last + 1] / offsets[last])))


# Loop shaping

def loop_transfers(offsets_hz, icp_a, kvco_hz_per_v, r1, c1, c2, r3, c3, n, fref_hz):
    """Transfers of the three sources to the output phase, with the reference noiseless.

    oscillator: output phase per free-running oscillator phase, 1 / (1 + G).
    pump: output phase per pump current (rad/A), F / (1 + G), where F is the
    filter's transimpedance to vctrl times 2 pi Kvco / s. The detector delay
    sits ahead of the pump, so only G carries it.
    filter: output phase per noise voltage on vctrl (rad/V), (2 pi Kvco / s) / (1 + G).
    """
    offsets = _offsets(offsets_hz)
    for name, value in (("icp_a", icp_a), ("kvco_hz_per_v", kvco_hz_per_v), ("r1", r1), ("c1", c1),
                        ("c2", c2), ("r3", r3), ("c3", c3), ("n", n), ("fref_hz", fref_hz)):
        _positive(name, value)
    s = 2j * np.pi * offsets
    gain = open_loop(offsets, icp_a, kvco_hz_per_v, r1, c1, c2, r3, c3, n, fref_hz)
    tuning = 2 * np.pi * kvco_hz_per_v / s
    transimpedance = pump_node_impedance(s, r1, c1, c2, r3, c3) / (1.0 + s * r3 * c3)
    return {"oscillator": 1.0 / (1.0 + gain),
            "pump": transimpedance * tuning / (1.0 + gain),
            "filter": tuning / (1.0 + gain)}


def gated_pump_density(white, flicker, duty):
    """Pump current density at the filter when the pump reaches it for duty of each period.

    Gating white noise by a window of duty d folds every band into the
    baseband and leaves d times its density. Flicker lies far below the
    reference, so only the window's mean passes it and it keeps d^2 of its
    density.
    """
    duty = float(duty)
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty!r} must lie in (0, 1]")
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("densities must not be negative")
    return duty * white + duty ** 2 * flicker


def shaped_phase_noise(transfer, density):
    """L(f) of a source of one-sided density through its transfer to the output phase."""
    transfer = np.asarray(transfer)
    density = np.asarray(density, dtype=float)
    if transfer.shape != density.shape:
        raise NoiseError("transfer and density must be given on the same offsets")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("the density must be finite and not negative")
    return np.abs(transfer) ** 2 * density / 2


# Jitter

def integrated_jitter(offsets_hz, phase_noise, carrier_hz, low_hz, high_hz):
    """rms jitter in s from L(f) integrated from low_hz to high_hz.

    L is taken as straight between grid points in log-log, which is exact
    for the power laws of phase noise, and the phase variance is twice its
    integral.
    """
    offsets = _offsets(offsets_hz)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if phase_noise.shape != offsets.shape or not np.all(np.isfinite(phase_noise)) or np.any(phase_noise <= 0):
        raise NoiseError("L(f) must be positive and finite at every offset")
    if not offsets[0] <= low_hz < high_hz <= offsets[-1]:
        raise NoiseError(f"the band {low_hz:g} to {high_hz:g} Hz lies outside the offsets")
    carrier = _positive("carrier_hz", carrier_hz)

    # Add the band's ends to the grid
    inside = (offsets > low_hz) & (offsets < high_hz)
    grid = np.concatenate([[low_hz], offsets[inside], [high_hz]])
    levels = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(phase_noise)))

    # Integrate each segment of the power law f^k exactly
    f0, f1, l0, l1 = grid[:-1], grid[1:], levels[:-1], levels[1:]
    slope = np.log(l1 / l0) / np.log(f1 / f0)
    near = np.abs(slope + 1) < 1e-9
    safe = np.where(near, 0.0, slope + 1)
    parts = np.where(near, l0 * f0 * np.log(f1 / f0), l0 * f0 * ((f1 / f0) ** safe - 1) / np.where(near, 1.0, safe))
    variance = 2 * float(np.sum(parts))
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def dbc(phase_noise):
    """L(f) in dBc/Hz."""
    phase_noise = np.asarray(phase_noise, dtype=float)
    if np.any(phase_noise <= 0) or not np.all(np.isfinite(phase_noise)):
        raise NoiseError("L(f) must be positive and finite to be given in dBc/Hz")
    return 10 * np.log10(phase_noise)
