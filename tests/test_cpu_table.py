"""CPU table of a sign-off run"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "cpu_table.py"


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def table(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--run", "a test"], capture_output=True,
                          text=True)


def test_table_of_corners_samples_and_faults(tmp_path):
    spec = tmp_path / "clockgen" / "spec"
    write_log(spec / "osc" / "tt", "low_ghz = 5.6\ncpu_s = 212\n")
    write_log(spec / "osc" / "slow", "cpu_s = 207\n")
    write_log(spec / "pump" / "tt", "cpu_s = 28\n")
    write_log(spec / "pump" / "tt_sample_1", "cpu_s = 30\n")
    write_log(spec / "pump" / "tt_sample_2", "cpu_s = 25\n")
    write_log(tmp_path / "clockgen" / "faults" / "trim" / "run" / "spec" / "model" / "fast", "cpu_s = 229\n")
    write_log(tmp_path / "clockgen" / "faults" / "logic", "cpu_s = 17\n")
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    cells = [line.strip() for line in result.stdout.splitlines() if line.strip().startswith(("* -", "-"))]
    assert cells[cells.index("* - clockgen: osc") + 1:][:3] == ["- 212", "- 207", "-"]
    assert cells[cells.index("* - clockgen: pump, 2 mismatch samples (sum)") + 1] == "- 55"
    assert cells[cells.index("* - clockgen: fault trim, model") + 3] == "- 229"
    assert "* - clockgen: fault logic, its command" in cells
    assert "- 748 in all" in cells


def test_a_log_without_cpu_time_fails(tmp_path):
    write_log(tmp_path / "clockgen" / "spec" / "osc" / "tt", "low_ghz = 5.6\n")
    result = table(tmp_path)
    assert result.returncode != 0
    assert "no cpu_s" in result.stderr


def test_an_unknown_corner_fails(tmp_path):
    write_log(tmp_path / "clockgen" / "spec" / "osc" / "hot", "cpu_s = 1\n")
    assert table(tmp_path).returncode != 0


def test_a_crossing_is_a_row_of_its_own_under_its_corner(tmp_path):
    spec = tmp_path / "clockgen" / "spec"
    write_log(spec / "tail_start" / "fast_temp_125.0_vdd_1.14", "cpu_s = 48\n")
    write_log(spec / "tail_start" / "slow_temp_-40.0", "cpu_s = 26\n")
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    cells = [line.strip() for line in result.stdout.splitlines() if line.strip().startswith(("* -", "-"))]
    assert cells[cells.index("* - clockgen: tail_start (1.14 V, 125 C)") + 1:][:3] == ["-", "-", "- 48"]
    assert cells[cells.index("* - clockgen: tail_start (-40 C)") + 1:][:3] == ["-", "- 26", "-"]
    write_log(spec / "tail_start" / "fast_cload_1p", "cpu_s = 1\n")
    assert table(tmp_path).returncode != 0
