"""Loop parameter set"""

import json
import math
import numbers
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

BANDS = 16
CODES = 16
FORCE_LEVELS = ("low", "mid", "high")


class ParameterError(ValueError):
    pass


@dataclass
class LoopParams:
    """Every figure the loop model takes, in SI units.

    c2_f is everything on the pump node and c3_f everything on vctrl. The
    varactor load is already inside c3_f, and varactor_c_f is kept beside it
    only to show how much of c3_f it is.
    """

    corner: str
    vdd: float
    fref_hz: float
    n_div: int
    band_vctrl: np.ndarray
    band_freq_hz: np.ndarray
    pump_vout: np.ndarray
    pump_up_a: np.ndarray
    pump_dn_a: np.ndarray
    pump_leak_a: np.ndarray
    pfd_reset_s: float
    divider_delay_s: float
    ripple_delay_s: np.ndarray
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    varactor_c_f: float
    force_v: dict
    force_ohm: float
    force_leak_a: float
    startup_s: float
    note: str = ""

    def __post_init__(self):
        validate(self)

    def to_dict(self):
        result = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                # Write an unmeasured entry as null, which JSON can hold
                value = np.where(np.isnan(value), None, value).tolist() if value.dtype.kind == "f" \
                    else value.tolist()
            elif isinstance(value, dict):
                value = dict(value)
            result[item.name] = value
        return result

    def replace(self, **changes):
        data = self.to_dict()
        data.update(changes)
        return from_dict(data)


OPTIONAL = ("note",)


def _number(name, value, low=None, strict=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if low is not None and (value < low or (strict and value == low)):
        relation = "above" if strict else "at least"
        raise ParameterError(f"{name} = {value} must be {relation} {low}")
    return value


def _array(name, value, shape, missing_rows=False):
    try:
        array = np.array([[np.nan if item is None else item for item in row] for row in value]
                         if missing_rows and np.ndim(value) == 2 else value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a numeric table: {error}") from None
    if array.shape != shape:
        raise ParameterError(f"{name} has shape {array.shape}, expected {shape}")
    finite = np.isfinite(array)
    if missing_rows:
        # A row that was not measured is empty as a whole, never in part
        empty = np.all(np.isnan(array), axis=1)
        if np.all(empty):
            raise ParameterError(f"{name} holds no measured row")
        finite = finite | empty[:, None]
    if not np.all(finite):
        raise ParameterError(f"{name} holds a non-finite value")
    return array


def _axis(name, value):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a numeric list: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise ParameterError(f"{name} must be a list of two or more values")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a non-finite value")
    if np.any(np.diff(array) <= 0):
        raise ParameterError(f"{name} is not strictly increasing")
    return array


def measured_bands(params):
    """Band codes whose row of the band table was measured (a row not measured is empty)."""
    return [band for band in range(BANDS) if np.all(np.isfinite(params.band_freq_hz[band]))]


def validate(params):
    """Check every field in place, turning tables into arrays. Raises ParameterError."""

    # check scalars
    if not isinstance(params.corner, str) or not params.corner:
        raise ParameterError("corner must be a non-empty string")
    if not isinstance(params.note, str):
        raise ParameterError("note must be a string")
    if isinstance(params.n_div, bool) or params.n_div != 32:
        raise ParameterError(f"n_div = {params.n_div!r}, the divider chain model is built for 32")
    params.n_div = 32
    params.vdd = _number("vdd", params.vdd, 0.0, strict=True)
    params.fref_hz = _number("fref_hz", params.fref_hz, 0.0, strict=True)
    for name in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "force_ohm"):
        setattr(params, name, _number(name, getattr(params, name), 0.0, strict=True))
    for name in ("pfd_reset_s", "divider_delay_s", "varactor_c_f", "startup_s"):
        setattr(params, name, _number(name, getattr(params, name), 0.0))
    params.force_leak_a = _number("force_leak_a", params.force_leak_a)

    # check band table
    params.band_vctrl = _axis("band_vctrl", params.band_vctrl)
    params.band_freq_hz = _array("band_freq_hz", params.band_freq_hz,
                                 (BANDS, params.band_vctrl.size), missing_rows=True)
    measured = params.band_freq_hz[measured_bands(params)]
    if np.any(measured <= 0):
        raise ParameterError("band_freq_hz holds a frequency at or below zero")
    if np.any(np.diff(measured, axis=1) <= 0):
        raise ParameterError("band_freq_hz must rise with control voltage in every band")

    # check pump tables
    params.pump_vout = _axis("pump_vout", params.pump_vout)
    size = params.pump_vout.size
    params.pump_up_a = _array("pump_up_a", params.pump_up_a, (CODES, size))
    params.pump_dn_a = _array("pump_dn_a", params.pump_dn_a, (CODES, size))
    params.pump_leak_a = _array("pump_leak_a", params.pump_leak_a, (size,))
    if np.any(params.pump_up_a < 0) or np.any(params.pump_dn_a < 0):
        raise ParameterError("pump_up_a and pump_dn_a are magnitudes and must not be negative")

    # check divider delays
    params.ripple_delay_s = _array("ripple_delay_s", params.ripple_delay_s, (3,))
    if np.any(params.ripple_delay_s < 0):
        raise ParameterError("ripple_delay_s must not be negative")
    if params.divider_delay_s < params.ripple_delay_s[0] + params.ripple_delay_s[1]:
        raise ParameterError("divider_delay_s must cover the ripple of div16 and div32, "
                             "because fb is the div32 edge")

    # check forced levels
    if not isinstance(params.force_v, dict) or sorted(params.force_v) != sorted(FORCE_LEVELS):
        raise ParameterError(f"force_v must hold exactly {', '.join(FORCE_LEVELS)}")
    params.force_v = {level: _number(f"force_v.{level}", params.force_v[level], 0.0)
                      for level in FORCE_LEVELS}
    return params


def from_dict(data):
    if not isinstance(data, dict):
        raise ParameterError("a parameter set must be a JSON object")
    names = [item.name for item in fields(LoopParams)]
    missing = [name for name in names if name not in data and name not in OPTIONAL]
    if missing:
        raise ParameterError(f"missing field(s): {', '.join(missing)}")
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise ParameterError(f"unknown field(s): {', '.join(unknown)}")
    return LoopParams(**{name: data[name] for name in names if name in data})


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON: {error}") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(params, path):
    validate(params)
    lines = []
    for name, value in params.to_dict().items():
        if isinstance(value, list) and value and isinstance(value[0], list):
            rows = ",\n   ".join(json.dumps(row) for row in value)
            lines.append(f' "{name}": [\n   {rows}]')
        else:
            lines.append(f' "{name}": {json.dumps(value)}')
    path = Path(path)
    path.write_text("{\n" + ",\n".join(lines) + "\n}\n")
    return path
