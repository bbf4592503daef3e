"""Command line of the loop model"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from model import params as loop_params
from model.__main__ import default_workdir
from model.oscillator import references_beyond

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "nominal.json"

# References 3% beyond the reach of the lowest and the highest band of the nominal set
BEYOND = references_beyond(loop_params.load(NOMINAL), 32, 0.03)


def lock(fref, workdir):
    print(f"locking the nominal set at {fref / 1e6:.1f} MHz in {workdir}")
    return subprocess.run([sys.executable, "-m", "model", "--params", str(NOMINAL), "--fref", str(fref),
                           "--workdir", str(workdir)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("fref", BEYOND, ids=["below", "above"])
def test_reference_out_of_reach_exits_nonzero(tmp_path, fref):
    # Lock beyond the lowest and the highest band
    result = lock(fref, tmp_path / "run")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "failure = search_failed" in result.stdout
    assert "lock_us" not in result.stdout


def test_reference_in_range_exits_zero(tmp_path):
    result = lock(192e6, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "state = LOCKED" in result.stdout


def test_work_folder_follows_corner(tmp_path):
    # Write two sets of one name at two corners
    folders = []
    for corner in ("tt", "slow"):
        path = tmp_path / corner / "params.json"
        path.parent.mkdir()
        data = json.loads(NOMINAL.read_text())
        data["corner"] = corner
        path.write_text(json.dumps(data))
        folders.append(default_workdir(path, 190e6))
    assert folders[0] != folders[1]
    assert folders[0].parts[-2:] == ("tt", "190.0000")


def test_set_without_corner_is_refused(tmp_path):
    path = tmp_path / "params.json"
    data = json.loads(NOMINAL.read_text())
    del data["corner"]
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit):
        default_workdir(path, 190e6)
