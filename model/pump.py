"""Charge pump currents"""

from bisect import bisect_right

import numpy as np

from model.params import CODES


def _interpolate(axis, values, v):
    """Linear interpolation on plain lists, held at the end values outside the axis."""
    if v <= axis[0]:
        return values[0]
    if v >= axis[-1]:
        return values[-1]
    index = bisect_right(axis, v) - 1
    share = (v - axis[index]) / (axis[index + 1] - axis[index])
    return values[index] + share * (values[index + 1] - values[index])


class Pump:
    """Up, down and leakage currents against output voltage and trim code.

    Tables are interpolated linearly and held at their end values outside the
    measured range of the output voltage. The up current stops at vdd and the
    down current at ground, whatever the table holds there.
    """

    def __init__(self, vout, up_a, dn_a, leak_a, vdd=float("inf")):
        self.vdd = vdd
        self.vout = np.asarray(vout, dtype=float).tolist()
        self.up_a = np.asarray(up_a, dtype=float).tolist()
        self.dn_a = np.asarray(dn_a, dtype=float).tolist()
        self.leak_a = np.asarray(leak_a, dtype=float).tolist()

    @classmethod
    def from_params(cls, params):
        return cls(params.pump_vout, params.pump_up_a, params.pump_dn_a, params.pump_leak_a,
                   params.vdd)

    @staticmethod
    def _code(code):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"trim code {code!r} outside 0..{CODES - 1}")
        return int(code)

    def up(self, code, v):
        """Source current into the output, positive, in A."""
        current = _interpolate(self.vout, self.up_a[self._code(code)], float(v))
        return current if v < self.vdd else 0.0

    def dn(self, code, v):
        """Sink current out of the output, positive, in A."""
        current = _interpolate(self.vout, self.dn_a[self._code(code)], float(v))
        return current if v > 0.0 else 0.0

    def leak(self, v):
        """Net current into the output with both switches off, in A."""
        return _interpolate(self.vout, self.leak_a, float(v))

    def mean(self, code, v):
        """Mean of the up and down currents, the Icp of the linear analysis."""
        return 0.5 * (self.up(code, v) + self.dn(code, v))
