#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchtools import cpu  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "clockgen_logic" / "base"
CORNERS = ("slow", "fast")

FINISH_REPORT = "6_finish.rpt"
FINISH_LOG = "6_report.log"
ROUTE_DRC = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"
FLOORPLAN_LOG = "2_1_floorplan.log"

BANNER = re.compile(r"^={20,}\s*$")
RULE = re.compile(r"^-{20,}\s*$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
WORST_SETUP = re.compile(rf"^worst slack max ({NUMBER})$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
DESIGN_AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$")
CORE_AREA = re.compile(rf"\[INFO IFP-0102\] Core area:\s+({NUMBER}) um\^2\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
STAGE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")


class ReportError(RuntimeError):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Reading the flow's reports

def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def sections(text):
    """Bodies of the flow's banner sections by title: a ==== line, the title, a ---- line, the body."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if BANNER.match(lines[index]) and index + 2 < len(lines) and RULE.match(lines[index + 2]):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not BANNER.match(lines[index]):
                body.append(lines[index])
                index += 1
            found[title] = body
        else:
            index += 1
    return found


def section(path, text, title):
    body = sections(text).get(title)
    if body is None:
        raise ReportError(f"{path.name} has no section '{title}'")
    return body


def path_slacks(path, text, title):
    """Slack of each path in a section of report_checks, with whether it was violated."""
    slacks = []
    for line in section(path, text, title):
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path.name}: cannot read '{line.strip()}'")
        slacks.append((float(match.group(1)), match.group(2) == "VIOLATED"))
    if not slacks:
        raise ReportError(f"{path.name}: section '{title}' has no slack")
    return slacks


def worst(slacks):
    """Smallest slack. A violation printed as -0.00 counts as -0.01, the report's last digit."""
    value = min(slack for slack, _ in slacks)
    if value >= 0 and any(violated for _, violated in slacks):
        return -0.01
    return value + 0.0


def setup_slack(path, text):
    body = [line.strip() for line in section(path, text, "finish report_worst_slack") if line.strip()]
    if len(body) != 1:
        raise ReportError(f"{path.name}: worst slack section holds {len(body)} lines, not one")
    match = WORST_SETUP.match(body[0])
    if not match:
        raise ReportError(f"{path.name}: cannot read '{body[0]}'")
    value = worst(path_slacks(path, text, "finish report_checks -path_delay max"))
    if abs(value - float(match.group(1))) > 0.011:
        raise ReportError(f"{path.name}: worst slack {match.group(1)} ns, but the worst setup path "
                          f"has {value:g} ns")
    return value


def hold_slack(path, text):
    return worst(path_slacks(path, text, "finish report_checks -path_delay min"))


def check_corners(path, text):
    """The finish step must have timed both Liberty corners."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} ", text, re.MULTILINE):
            raise ReportError(f"{path.name}: no Liberty read for the {corner} corner")


def design_area(path, text):
    body = [line.strip() for line in section(path, text, "finish report_design_area") if line.strip()]
    if not body:
        raise ReportError(f"{path.name}: the design area section is empty")
    match = DESIGN_AREA.match(body[0])
    if not match:
        raise ReportError(f"{path.name}: cannot read '{body[0]}'")
    return float(match.group(1))


def core_area(path, text):
    values = [float(match.group(1)) for match in CORE_AREA.finditer(text)]
    if len(values) != 1:
        raise ReportError(f"{path.name}: {len(values)} core area lines, not one")
    return values[0]


def route_violations(drc_path, drc_text, log_path, log_text):
    """Violations in the router's last DRC report, which must agree with its last count in the log."""
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError(f"{log_path.name} has no count of violations")
    if int(counts[-1]) != listed:
        raise ReportError(f"{drc_path.name} lists {listed} violations, but {log_path.name} "
                          f"ends with {counts[-1]}")
    return listed


def read_figures(reports, logs):
    """Figures of a finished run, from its report and log folders."""
    finish_path = reports / FINISH_REPORT
    finish_text = read(finish_path)
    finish_log_path = logs / FINISH_LOG
    finish_log = read(finish_log_path)
    drc_path = reports / ROUTE_DRC
    route_log_path = logs / ROUTE_LOG
    floorplan_path = logs / FLOORPLAN_LOG

    check_corners(finish_log_path, finish_log)
    return {
        "setup_slack_ns": setup_slack(finish_path, finish_text),
        "hold_slack_ns": hold_slack(finish_path, finish_text),
        "route_violations": route_violations(drc_path, read(drc_path), route_log_path, read(route_log_path)),
        "area_um2": design_area(finish_log_path, finish_log),
        "core_area_um2": core_area(floorplan_path, read(floorplan_path)),
    }


# Running the flow

def run_flow(output):
    """Run flow/run.sh with its output in a file, logging each stage as it starts."""
    log(f"running flow/run.sh, output in {output.relative_to(ROOT)}")
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w") as handle:
        process = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            handle.write(line)
            match = STAGE.match(line)
            if match:
                log(f"stage {match.group(2)}")
        return process.wait()


def tail(path, count=30):
    lines = path.read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", type=Path, metavar="FOLDER",
                        help="only read the reports and logs of a finished run with its work in FOLDER")
    args = parser.parse_args()

    work = args.read or WORK
    if args.read is None:
        output = WORK / "run.log"
        start = time.monotonic()
        code = run_flow(output)
        if code:
            log(f"flow/run.sh failed with exit {code}; the end of its output:\n{tail(output)}")
            return 1
        log(f"flow finished in {time.monotonic() - start:.0f} s of wall time")

    try:
        figures = read_figures(work / "reports" / DESIGN, work / "logs" / DESIGN)
    except ReportError as error:
        log(f"unreadable run: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"cpu_s = {cpu.seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
