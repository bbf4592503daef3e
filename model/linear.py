"""Linear analysis of the loop"""

import numpy as np
from scipy.optimize import brentq

GRID = np.logspace(3, 10, 3501)


class AnalysisError(ValueError):
    pass


def pump_node_impedance(s, r1, c1, c2, r3, c3):
    """Impedance from the pump node to ground, in Ohm."""
    return 1.0 / (s * c2 + 1.0 / (r1 + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3)))


def open_loop(f_hz, icp_a, kvco_hz_per_v, r1, c1, c2, r3, c3, n, fref_hz):
    """Open-loop gain G at f_hz, with half a reference period of detector delay."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    impedance = pump_node_impedance(s, r1, c1, c2, r3, c3)
    control = 1.0 / (1.0 + s * r3 * c3)
    delay = np.exp(-s / (2.0 * fref_hz))
    return icp_a / (2 * np.pi) * 2 * np.pi * kvco_hz_per_v * impedance * control * delay / (n * s)


def open_loop_phase_deg(f_hz, r1, c1, c2, r3, c3, fref_hz):
    """Phase of G in degrees, summed term by term so that it never wraps."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    impedance = np.angle(pump_node_impedance(s, r1, c1, c2, r3, c3))
    control = np.angle(1.0 / (1.0 + s * r3 * c3))
    delay = -np.pi * np.asarray(f_hz, dtype=float) / fref_hz
    return np.degrees(impedance + control + delay) - 90.0


def _first_fall(function, level):
    """Lowest grid frequency where function falls through level, refined by brentq."""
    values = function(GRID) - level
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise AnalysisError(f"no crossing of {level:g} between {GRID[0]:.0e} and {GRID[-1]:.0e} Hz")
    index = falls[0]
    return brentq(lambda f: function(f) - level, GRID[index], GRID[index + 1], xtol=1e-6, rtol=1e-13)


def analyse(icp_a, kvco_hz_per_v, r1, c1, c2, r3, c3, n, fref_hz):
    """Crossover, phase margin and closed-loop bandwidth of the loop.

    bw_hz is the -3 dB frequency of the output phase against the reference
    phase, divided by N, which is |G / (1 + G)|.
    """
    for name, value in (("icp_a", icp_a), ("kvco_hz_per_v", kvco_hz_per_v), ("r1", r1),
                        ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3), ("n", n),
                        ("fref_hz", fref_hz)):
        if not np.isfinite(value) or value <= 0:
            raise AnalysisError(f"{name} = {value!r} must be positive and finite")
    arguments = (icp_a, kvco_hz_per_v, r1, c1, c2, r3, c3, n, fref_hz)

    # find the crossover and the margin there
    magnitude = lambda f: np.abs(open_loop(f, *arguments))
    crossover = _first_fall(magnitude, 1.0)
    margin = 180.0 + float(open_loop_phase_deg(crossover, r1, c1, c2, r3, c3, fref_hz))

    # find the closed-loop -3 dB point past any peaking
    def closed(f):
        gain = open_loop(f, *arguments)
        return np.abs(gain / (1.0 + gain))
    bandwidth = _first_fall(closed, 1.0 / np.sqrt(2.0))
    return {"bw_hz": float(bandwidth), "pm_deg": margin, "crossover_hz": float(crossover)}
