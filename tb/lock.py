"""Lock from reset of the logic around the model"""

from pathlib import Path

from model import registers

from .results import lock_time, status_bits
from .simulate import SimulationError, simulate
from .verdicts import fail_names, status_masks

LIMIT_S = 40e-6
HOLD_S = 2e-6


def run_spec(name, kind, params_path, fref_hz, options=None, limit_s=LIMIT_S, hold_s=HOLD_S,
             **settings):
    """One run from reset for tb.cases, of kind lock, sweep, shift, stop or loss."""
    return {"name": name, "kind": kind, "params": str(Path(params_path).resolve()),
            "fref_hz": float(fref_hz), "limit_s": limit_s, "hold_s": hold_s,
            "options": options or {}, **settings}


def summary(record):
    """Outcome of a lock run: lock time, band, trim, status, state, FAIL's codes and failure."""
    if "error" in record:
        raise SimulationError(f"run {record['name']} stopped: {record['error']}")
    if "logic_error" in record:
        return {"locked": False, "lock_time_s": None, "band": None, "trim": None, "status": {},
                "state": None, "fail": None, "loss": None, "final_vctrl": None,
                "failure": record["logic_error"]}
    values = record["registers"]
    status = status_bits(values["STATUS"], status_masks())
    names = fail_names(values["FAIL"])
    time_s = lock_time(record["release_s"], record["locked_edges"])
    locked = record["outcome"] == "locked" and time_s is not None
    failure = None
    if not locked:
        parts = [name for name in ("search_failed", "no_count") if status.get(name)]
        if names["reason"] != "NONE":
            parts.append(f"failure {names['reason']}")
        if status.get("lost_lock") or names["loss"] != "NONE":
            parts.append(f"lost lock ({names['loss']})")
        failure = ", ".join(parts) if parts else record["outcome"]
    return {"locked": locked, "lock_time_s": time_s if locked else None,
            "band": values["BAND"], "trim": values["TRIM"], "status": status,
            "state": registers.STATE_NAMES.get(values["STATE"], values["STATE"]),
            "fail": names["reason"], "loss": names["loss"],
            "final_vctrl": record["final_vctrl"], "failure": failure}


def run_lock(params_path, fref_hz, workdir, seed=1):
    """Build and run the logic from reset around the model, and report its lock."""
    run = run_spec("lock", "lock", params_path, fref_hz)
    record, = simulate([run], workdir, seed=seed)
    return summary(record)
