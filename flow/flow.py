import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_SOURCE = Path(__file__).resolve().parent
PLATFORM_PATH = "ihp-sg13g2/calibration/base"
MAX_CORES = 4


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def corner_slacks(path):
    """Worst slack of every path group, by corner and check."""
    slacks = {}
    section = None
    for line in read_text(path).splitlines():
        header = re.match(r"Corner: (\w+) (setup|hold)$", line)
        if header:
            section = (header.group(1), header.group(2))
            slacks[section] = []
            continue
        row = re.match(r"(\S.*?)\s+(-?\d+\.\d+)$", line)
        if row and section and not line.startswith("Group"):
            slacks[section].append(float(row.group(2)))
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if not slacks.get((corner, check)):
                raise ReportError(f"no {check} slack for corner {corner} in {path}")
    return slacks


def route_violations(logs, reports):
    metrics = json.loads(read_text(logs / "5_2_route.json"))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"{key} not in {logs / '5_2_route.json'}")
    count = int(metrics[key])

    # The violation report lists one marker per violation
    markers = len(re.findall(r"violation type", read_text(reports / "5_route_drc.rpt")))
    if markers != count:
        raise ReportError(f"route metric says {count} violations, report lists {markers}")
    return count


def idle_power(path):
    """Total idle power by corner, in watts."""
    totals = {}
    corner = None
    text = read_text(path)
    for line in text.splitlines():
        header = re.match(r"Corner: (\w+)$", line)
        if header:
            corner = header.group(1)
            continue
        row = re.match(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if row and corner:
            totals[corner] = float(row.group(4))
    if set(totals) != {"slow", "fast"}:
        raise ReportError(f"idle power not found for both corners in {path}")
    return totals, text.splitlines()[0]


def cell_count(logs):
    metrics = json.loads(read_text(logs / "6_report.json"))
    key = "finish__design__instance__count__stdcell"
    if key not in metrics:
        raise ReportError(f"{key} not in {logs / '6_report.json'}")
    return int(metrics[key])


def run_flow(work, cores, log_path):
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    if environment["TERM"] == "dumb":
        environment["TERM"] = "xterm"
    command = [
        "make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={FLOW_SOURCE / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={cores}",
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    return result.returncode


def main():
    parser = argparse.ArgumentParser(
        description="Run the stock OpenROAD flow on the calibration logic and print its figures")
    parser.add_argument("--work", default=os.environ.get("CALIBRATION_FLOW_WORK",
                                                         "/tmp/flow_calibration"))
    parser.add_argument("--reuse", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args()

    work = Path(args.work).resolve()
    root = FLOW_SOURCE.parent
    if (work == root or root in work.parents) and not (root / "build") in [work, *work.parents]:
        sys.exit(f"flow: work folder {work} is inside the committed tree")
    if "FLOW_HOME" not in os.environ:
        sys.exit("flow: FLOW_HOME is not set")
    cores = max(1, min(os.cpu_count() or 1, MAX_CORES))

    # FLOW
    log_path = work / "flow.log"
    if not args.reuse:
        # Clear only a folder that a previous run of this script made
        if work.is_dir() and any(work.iterdir()) and not log_path.is_file():
            sys.exit(f"flow: {work} is not empty and holds no earlier flow.log")
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        started = time.monotonic()
        status = run_flow(work, cores, log_path)
        minutes = (time.monotonic() - started) / 60
        print(f"flow: {minutes:.1f} min on {cores} cores, log {log_path}")
        if status != 0:
            tail = log_path.read_text().splitlines()[-20:]
            print("\n".join(tail), file=sys.stderr)
            sys.exit(f"flow: make failed with status {status}")

    # FIGURES
    logs = work / "logs" / PLATFORM_PATH
    reports = work / "reports" / PLATFORM_PATH
    try:
        slacks = corner_slacks(reports / "6_corner_slack.rpt")
        violations = route_violations(logs, reports)
        power, assumption = idle_power(reports / "6_idle_power.rpt")
        cells = cell_count(logs)
    except (ReportError, ValueError, json.JSONDecodeError) as error:
        sys.exit(f"flow: {error}")

    setup = min(min(slacks[corner, "setup"]) for corner in ("slow", "fast"))
    hold = min(min(slacks[corner, "hold"]) for corner in ("slow", "fast"))
    for corner in ("slow", "fast"):
        print(f"flow: {corner} corner, setup {min(slacks[corner, 'setup']):.4f} ns, "
              f"hold {min(slacks[corner, 'hold']):.4f} ns, "
              f"idle {power[corner] * 1e6:.2f} uW")
    print(f"flow: {cells} standard cells without fill")
    print(f"flow: idle power is the worst corner of the final report with {assumption}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"idle_power_uw = {max(power.values()) * 1e6:.2f}")


if __name__ == "__main__":
    main()
