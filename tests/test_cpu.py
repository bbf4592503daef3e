"""CPU time of a bench run"""

import subprocess
import sys
from pathlib import Path

from benchtools import cpu

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_seconds_grow_with_work():
    before = cpu.seconds()
    total = 0
    for value in range(2_000_000):
        total += value * value
    assert cpu.seconds() > before


def test_report_at_exit_prints_one_figure():
    code = ("import sys; sys.path.insert(0, sys.argv[1]); from benchtools import cpu; "
            "cpu.report_at_exit(); cpu.report_at_exit(); print('done = 1')")
    result = subprocess.run([sys.executable, "-c", code, str(BENCHES)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[0] == "done = 1"
    assert len(lines) == 2 and lines[1].startswith("cpu_s = ")
    assert float(lines[1].split("=")[1]) >= 0
