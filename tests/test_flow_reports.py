"""Reading the stock flow's reports"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
BENCH = ROOT / "benches" / "flow.py"

# Load the bench by its path, because the flow/ folder at the root also answers to "flow"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def run_folder(tmp_path, case="good"):
    """A work folder laid out as the flow leaves it, filled from the good case and then the named one."""
    reports = tmp_path / "reports" / flow_bench.DESIGN
    logs = tmp_path / "logs" / flow_bench.DESIGN
    for folder in (reports, logs):
        folder.mkdir(parents=True)
    for source in ("good", case):
        for path in sorted((CASES / source).iterdir()):
            target = reports if path.name.endswith(".rpt") else logs
            shutil.copy(path, target / path.name)
    return reports, logs


# Good run

def test_good_run_gives_every_figure(tmp_path):
    reports, logs = run_folder(tmp_path)
    figures = flow_bench.read_figures(reports, logs)
    assert figures == {
        "setup_slack_ns": pytest.approx(0.05),
        "hold_slack_ns": pytest.approx(0.09),
        "route_violations": 0,
        "area_um2": pytest.approx(61826),
        "core_area_um2": pytest.approx(155298.125),
    }


def test_bench_prints_figures_from_a_finished_run(tmp_path):
    run_folder(tmp_path)
    result = subprocess.run([sys.executable, str(BENCH), "--read", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["setup_slack_ns", "hold_slack_ns", "route_violations", "area_um2", "core_area_um2",
                     "cpu_s"]


# Missing and unreadable reports

def test_missing_hold_section_fails(tmp_path):
    reports, logs = run_folder(tmp_path, "no_hold_paths")
    with pytest.raises(flow_bench.ReportError, match="report_checks -path_delay min"):
        flow_bench.read_figures(reports, logs)


def test_bench_prints_no_figure_when_a_section_is_missing(tmp_path):
    run_folder(tmp_path, "no_hold_paths")
    result = subprocess.run([sys.executable, str(BENCH), "--read", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "path_delay min" in result.stderr


def test_missing_drc_report_fails(tmp_path):
    reports, logs = run_folder(tmp_path)
    (reports / flow_bench.ROUTE_DRC).unlink()
    with pytest.raises(flow_bench.ReportError, match="missing"):
        flow_bench.read_figures(reports, logs)


def test_unreadable_slack_line_fails(tmp_path):
    reports, logs = run_folder(tmp_path)
    finish = reports / flow_bench.FINISH_REPORT
    finish.write_text(finish.read_text().replace("0.09   slack (MET)", "n/a   slack (MET)"))
    with pytest.raises(flow_bench.ReportError, match="cannot read"):
        flow_bench.read_figures(reports, logs)


def test_one_corner_alone_fails(tmp_path):
    reports, logs = run_folder(tmp_path)
    finish_log = logs / flow_bench.FINISH_LOG
    kept = [line for line in finish_log.read_text().splitlines() if "-corner fast" not in line]
    finish_log.write_text("\n".join(kept) + "\n")
    with pytest.raises(flow_bench.ReportError, match="fast corner"):
        flow_bench.read_figures(reports, logs)


# Slack and violations

def test_violation_printed_as_zero_counts_as_negative():
    assert flow_bench.worst([(0.12, False), (-0.0, True)]) == -0.01
    assert flow_bench.worst([(0.12, False), (-0.2, True)]) == -0.2


def test_setup_sections_must_agree(tmp_path):
    reports, logs = run_folder(tmp_path)
    finish = reports / flow_bench.FINISH_REPORT
    finish.write_text(finish.read_text().replace("worst slack max 0.05", "worst slack max 0.50"))
    with pytest.raises(flow_bench.ReportError, match="worst setup path"):
        flow_bench.read_figures(reports, logs)


def test_listed_violations_are_counted(tmp_path):
    reports, logs = run_folder(tmp_path)
    entry = ("violation type: Short\n"
             "\tsrcs: net1 net2\n"
             "\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2\n")
    (reports / flow_bench.ROUTE_DRC).write_text(entry * 2)
    route_log = logs / flow_bench.ROUTE_LOG
    route_log.write_text(route_log.read_text().replace("Number of violations = 0.", "Number of violations = 2."))
    assert flow_bench.read_figures(reports, logs)["route_violations"] == 2


def test_drc_report_and_router_log_must_agree(tmp_path):
    reports, logs = run_folder(tmp_path)
    (reports / flow_bench.ROUTE_DRC).write_text("violation type: Metal Spacing\n")
    with pytest.raises(flow_bench.ReportError, match="lists 1 violations"):
        flow_bench.read_figures(reports, logs)
