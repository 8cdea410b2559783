#!/usr/bin/env python3
"""Run the sequencer through the stock OpenROAD flow for ihp-sg13g2 and print its figures.

Prints route_violations, slack_slow_ns and slack_fast_ns, each slack the worse of setup and
hold at that Liberty corner, and exits non-zero when the flow fails or a report is missing or
cannot be read.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
THREADS = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results", "objects")}


# REPORTS

def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(reports, logs):
    """Violations left after detailed routing, from the router's report and its metric, which must agree."""
    report = reports / "5_route_drc.rpt"
    text = read(report)
    counted = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            counted += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox = |comment:)", line):
            raise ReportError(f"{report} line {line_number}: cannot read {line.strip()!r}")

    metrics = logs / "5_2_route.json"
    try:
        value = json.loads(read(metrics))["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"{metrics} has no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or isinstance(value, bool):
        raise ReportError(f"{metrics}: detailedroute__route__drc_errors is {value!r}, not a count")
    if value != counted:
        raise ReportError(f"{report} lists {counted} violations but {metrics} counts {value}")
    return counted


def corner_slacks(report):
    """Worst slack over the path groups, setup and hold, at each corner of the final report, in ns."""
    slacks, corner, key = {}, None, None
    for line_number, line in enumerate(read(report).splitlines(), 1):
        text = line.strip()
        if match := re.fullmatch(r"Corner: (\w+)", text):
            corner, key = match[1], None
        elif (match := re.fullmatch(r"Check: (setup|hold)", text)) and corner:
            key = (corner, match[1])
            if key in slacks:
                raise ReportError(f"{report} line {line_number}: {key[1]} of corner {corner} appears twice")
            slacks[key] = []
        elif key and (not text or re.fullmatch(r"Group\s+Slack|-+", text)):
            continue
        elif key and (match := re.fullmatch(rf"\S.*?\s+({NUMBER})", text)):
            slacks[key].append(float(match[1]))
        else:
            raise ReportError(f"{report} line {line_number}: cannot read {text!r}")

    worst = {}
    for name in CORNERS:
        for check in ("setup", "hold"):
            if not slacks.get((name, check)):
                raise ReportError(f"{report} lacks the {check} slack of corner {name}")
        worst[name] = min(slacks[name, "setup"] + slacks[name, "hold"])
    return worst


# FLOW

def run(work, log):
    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    command = ["make", "-C", os.path.expandvars("$FLOW_HOME"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
        raise ReportError(f"the flow stopped with status {result.returncode}; see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", type=Path, nargs="?", default=ROOT / "build/flow", help="folder for the flow's outputs")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if "FLOW_HOME" not in os.environ:
            raise ReportError("FLOW_HOME is not set")
        run(work, work / "flow.log")
        place = folders(work)
        violations = route_violations(place["reports"], place["logs"])
        slacks = corner_slacks(place["reports"] / "6_corners.rpt")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name in CORNERS:
        print(f"slack_{name}_ns = {slacks[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
