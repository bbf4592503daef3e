"""Oscillator band table"""

from bisect import bisect_right
from math import isfinite

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import BANDS

# Linear extrapolation is allowed this far past the table, as a share of its span
EXTRAPOLATION = 0.25


class OutOfTable(ValueError):
    pass


class Oscillator:
    """Frequency against band and control voltage, monotone cubic in each band.

    Past the ends of the table the frequency goes on along the end slope, up to
    a quarter of the table's span, and beyond that it is an error.
    """

    def __init__(self, vctrl, freq_hz, scale=1.0):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.freq_hz = np.asarray(freq_hz, dtype=float) * scale
        self.scale = scale
        span = self.vctrl[-1] - self.vctrl[0]
        self.low = self.vctrl[0] - EXTRAPOLATION * span
        self.high = self.vctrl[-1] + EXTRAPOLATION * span
        self.measured = [band for band in range(BANDS) if np.all(np.isfinite(self.freq_hz[band]))]
        if not self.measured:
            raise OutOfTable("the band table holds no measured band")
        self.measured_set = set(self.measured)

        # Give an unmeasured band a flat stand-in curve, which no caller can reach
        stand_in = self.freq_hz[self.measured[0]]
        self.curves = [PchipInterpolator(self.vctrl, row if band in self.measured else stand_in)
                       for band, row in enumerate(self.freq_hz)]

        # keep the cubic pieces for fast evaluation
        self.coefficients = np.array([curve.c for curve in self.curves])
        self.slopes = np.array([[curve(self.vctrl[0], 1), curve(self.vctrl[-1], 1)]
                                for curve in self.curves])
        self.last_piece = self.vctrl.size - 2

        # keep plain lists too, because the loop evaluates one voltage at a time
        self.knots = self.vctrl.tolist()
        self.pieces = [self.coefficients[band].T.tolist() for band in range(BANDS)]
        self.end_slopes = self.slopes.tolist()
        if min(self.frequency_at(band, self.low) for band in self.measured) <= 0:
            raise OutOfTable("the band table extrapolates to a frequency at or below zero")

    @classmethod
    def from_params(cls, params, scale=1.0):
        return cls(params.band_vctrl, params.band_freq_hz, scale)

    def scaled(self, factor):
        """The same table with every frequency multiplied by factor."""
        return Oscillator(self.vctrl, self.freq_hz / self.scale, self.scale * factor)

    def _check(self, band, v):
        if not 0 <= band < BANDS:
            raise OutOfTable(f"band {band} outside 0..{BANDS - 1}")
        if band not in self.measured:
            raise OutOfTable(f"band {band} was not measured")
        if not np.all(np.isfinite(v)):
            raise OutOfTable("control voltage is not finite")
        low, high = np.min(v), np.max(v)
        if low < self.low or high > self.high:
            bad = low if low < self.low else high
            raise OutOfTable(f"control voltage {bad:.4f} V is outside the band table "
                             f"({self.vctrl[0]:.3f} to {self.vctrl[-1]:.3f} V) beyond the "
                             f"extrapolation limit ({self.low:.3f} to {self.high:.3f} V)")

    def _pieces(self, band, v):
        index = np.clip(np.searchsorted(self.vctrl, v, side="right") - 1, 0, self.last_piece)
        inside = np.clip(v, self.vctrl[0], self.vctrl[-1]) - self.vctrl[index]
        return self.coefficients[band][:, index], inside

    def frequency(self, band, v):
        """Oscillator frequency in Hz at band and control voltage v (scalar or array)."""
        v = np.asarray(v, dtype=float)
        self._check(band, v)
        c, dx = self._pieces(band, v)
        result = ((c[0] * dx + c[1]) * dx + c[2]) * dx + c[3]

        # extend with the end slope past the table
        low_slope, high_slope = self.slopes[band]
        result = result + np.minimum(v - self.vctrl[0], 0.0) * low_slope
        result = result + np.maximum(v - self.vctrl[-1], 0.0) * high_slope
        return result if result.ndim else float(result)

    def frequency_at(self, band, v):
        """Frequency in Hz at one control voltage, for the inner loop of the model."""
        knots = self.knots
        if band not in self.measured_set:
            self._check(band, np.array([v]))
        if not self.low <= v <= self.high:
            if not isfinite(v):
                raise OutOfTable(f"control voltage {v} is not finite")
            self._check(band, np.array([v]))
        if v < knots[0]:
            a, b, c, d = self.pieces[band][0]
            return d + (v - knots[0]) * self.end_slopes[band][0]
        if v >= knots[-1]:
            a, b, c, d = self.pieces[band][-1]
            dx = knots[-1] - knots[-2]
            return ((a * dx + b) * dx + c) * dx + d + (v - knots[-1]) * self.end_slopes[band][1]
        index = bisect_right(knots, v) - 1
        a, b, c, d = self.pieces[band][index]
        dx = v - knots[index]
        return ((a * dx + b) * dx + c) * dx + d

    def gain(self, band, v):
        """Local gain dF/dV in Hz/V."""
        v = np.asarray(v, dtype=float)
        self._check(band, v)
        c, dx = self._pieces(band, v)
        result = (3 * c[0] * dx + 2 * c[1]) * dx + c[2]
        return result if result.ndim else float(result)

    def mean_gain(self, band, low, high):
        """Gain averaged over a control window, in Hz/V."""
        return (self.frequency(band, high) - self.frequency(band, low)) / (high - low)

    def vctrl_for(self, band, freq_hz):
        """Control voltage at which band runs at freq_hz, within the extrapolation limits."""
        f_low, f_high = self.frequency(band, self.low), self.frequency(band, self.high)
        if not f_low <= freq_hz <= f_high:
            raise OutOfTable(f"{freq_hz / 1e9:.4f} GHz is outside band {band} "
                             f"({f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz)")
        low, high = self.low, self.high
        for _ in range(200):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < freq_hz:
                low = middle
            else:
                high = middle
            if high - low < 1e-13:
                break
        return 0.5 * (low + high)


def references_beyond(params, n_div, margin):
    """References a share margin below the lowest band's reach at the low forced level and above the
    highest band's at the high one, where a band search must fail."""
    oscillator = Oscillator.from_params(params)
    lowest = oscillator.frequency(0, params.force_v["low"]) / n_div
    highest = oscillator.frequency(len(params.band_freq_hz) - 1, params.force_v["high"]) / n_div
    return [lowest * (1 - margin), highest * (1 + margin)]
