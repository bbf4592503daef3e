"""Third-order loop filter"""

from math import exp

import numpy as np


class _Modes:
    """Exact solution of C x' = -G x + e_pump u in the eigenbasis of C^-1/2 G C^-1/2.

    The conductance matrix G is symmetric and C diagonal, so the symmetrised
    matrix has real eigenvalues and orthogonal eigenvectors. The solution below
    is therefore the matrix exponential of A = -C^-1 G in closed form, and it
    stays well conditioned for every filter.
    """

    def __init__(self, capacitance, conductance, floating):
        scale = 1.0 / np.sqrt(capacitance)
        symmetric = scale[:, None] * conductance * scale[None, :]
        rates, vectors = np.linalg.eigh(symmetric)

        # drop the rounding noise on the zero eigenvalue of a filter with no path to ground
        if floating:
            rates[np.argmin(np.abs(rates))] = 0.0
        self.rates = rates
        self.to_modes = vectors.T * np.sqrt(capacitance)[None, :]
        self.from_modes = scale[:, None] * vectors
        self.drive = vectors.T @ (scale * np.array([0.0, 1.0, 0.0]))
        self.rate_list = self.rates.tolist()
        self.drive_list = self.drive.tolist()
        self.row_list = self.from_modes.tolist()
        self.a = -conductance / capacitance[:, None]
        self.b = np.array([0.0, 1.0, 0.0]) / capacitance

    def solve(self, state, current, times):
        times = np.asarray(times, dtype=float)
        modes = self.to_modes @ np.asarray(state, dtype=float)
        product = np.multiply.outer(times, self.rates)
        decay = np.exp(-product)

        # integrate each mode's drive, exactly t for the zero eigenvalue
        with np.errstate(divide="ignore", invalid="ignore"):
            integral = np.where(product > 1e-12,
                                -np.expm1(-product) / np.where(self.rates > 0, self.rates, 1.0),
                                np.multiply.outer(times, np.ones_like(self.rates)))
        response = decay * modes + integral * (self.drive * current)
        return response @ self.from_modes.T

    def modal(self, state):
        """Modal coordinates of a node state, as plain floats."""
        return (self.to_modes @ np.asarray(state, dtype=float)).tolist()

    def nodes(self, modal):
        return self.from_modes @ np.asarray(modal, dtype=float)

    def propagate(self, modal, current, time):
        """Modal coordinates time later, in plain floats for the inner loop of the model."""
        result = []
        for value, rate, drive in zip(modal, self.rate_list, self.drive_list):
            product = rate * time
            if product > 1e-12:
                decay = exp(-product)
                result.append(decay * value + (1.0 - decay) / rate * drive * current)
            else:
                result.append(value + drive * current * time)
        return result

    def node(self, modal, index):
        return sum(weight * value for weight, value in zip(self.row_list[index], modal))

    def path(self, modal, current):
        """vctrl as offset + slope t + sum(amplitude e^(-rate t)), from modal coordinates."""
        offset = slope = 0.0
        terms = []
        for value, rate, drive, weight in zip(modal, self.rate_list, self.drive_list,
                                              self.row_list[2]):
            if rate > 0:
                settled = drive * current / rate
                offset += weight * settled
                terms.append((weight * (value - settled), rate))
            else:
                offset += weight * value
                slope += weight * drive * current
        return ControlPath(offset, slope, terms)

    def control_path(self, state, current):
        return self.path(self.modal(state), current)


class ControlPath:
    """vctrl against time since the start of an interval of constant input."""

    def __init__(self, offset, slope, terms):
        self.offset, self.slope = float(offset), float(slope)
        self.terms = terms

    def at(self, time):
        """vctrl at one time, in plain floats for the inner loop of the model."""
        value = self.offset + self.slope * time
        for amplitude, rate in self.terms:
            value += amplitude * exp(-rate * time)
        return value

    def __call__(self, times):
        times = np.asarray(times, dtype=float)
        result = self.offset + self.slope * times
        for amplitude, rate in self.terms:
            result = result + amplitude * np.exp(-rate * times)
        return result


class LoopFilter:
    """C1 in series with R1 and C2 on the pump node, R3 to vctrl with C3.

    The state is (vC1, vpump, vctrl) and the input is the current into the
    pump node. When a forcing level is on, force_v drives the pump node
    through force_ohm.
    """

    def __init__(self, r1_ohm, c1_f, c2_f, r3_ohm, c3_f, force_ohm):
        self.r1_ohm, self.c1_f, self.c2_f = r1_ohm, c1_f, c2_f
        self.r3_ohm, self.c3_f, self.force_ohm = r3_ohm, c3_f, force_ohm
        capacitance = np.array([c1_f, c2_f, c3_f])
        g1, g3 = 1.0 / r1_ohm, 1.0 / r3_ohm
        conductance = np.array([[g1, -g1, 0.0],
                                [-g1, g1 + g3, -g3],
                                [0.0, -g3, g3]])
        forced = conductance.copy()
        forced[1, 1] += 1.0 / force_ohm
        self.free = _Modes(capacitance, conductance, floating=True)
        self.forced = _Modes(capacitance, forced, floating=False)

    @classmethod
    def from_params(cls, params):
        return cls(params.r1_ohm, params.c1_f, params.c2_f, params.r3_ohm, params.c3_f,
                   params.force_ohm)

    def modes(self, forced):
        return self.forced if forced else self.free

    def matrices(self, forced=False):
        """A and B of x' = A x + B u, with u the current into the pump node."""
        modes = self.modes(forced)
        return modes.a.copy(), modes.b.copy()

    def solve(self, state, current, times, force_v=None):
        """Filter states at each of times after start, for a constant current in A.

        Returns an array of shape (len(times), 3), or (3,) for a scalar time.
        """
        if force_v is None:
            return self.free.solve(state, current, times)
        return self.forced.solve(state, current + force_v / self.force_ohm, times)

    def control_path(self, state, current, force_v=None):
        """ControlPath of vctrl from state for a constant current."""
        if force_v is None:
            return self.free.control_path(state, current)
        return self.forced.control_path(state, current + force_v / self.force_ohm)

    def charge(self, state):
        """Total charge on the three capacitors, in C."""
        return self.c1_f * state[0] + self.c2_f * state[1] + self.c3_f * state[2]
