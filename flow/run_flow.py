#!/usr/bin/env python3
# Decimator through the stock ORFS flow

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
WORK_HOME = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = "danpi_decimator"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
POLL_S = 5

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
STEP = re.compile(r"^Running \S+, stage (\S+)$", re.MULTILINE)


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} reads {value!r}") from None
        if not math.isfinite(number) or abs(number) > 1e3:
            raise ValueError(f"{name} = {value} is no result")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    if "route_violations" in figures:
        count = figures["route_violations"]
        if count < 0 or count != int(count):
            raise ValueError(f"route_violations = {count} is no count")
    return figures


def make(arguments, log):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), "--no-print-directory",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK_HOME}", "FLOW_VARIANT=base", "NUM_CORES=2", *arguments]
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=WORK_HOME, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)

    # Echo each new step until make ends
    shown = 0
    while process.returncode is None:
        try:
            process.wait(timeout=POLL_S)
        except subprocess.TimeoutExpired:
            pass
        steps = STEP.findall(Path(log).read_text())
        for step in steps[shown:]:
            print(f"  {step}", file=sys.stderr)
        shown = len(steps)
    if process.returncode != 0:
        raise RuntimeError(f"make {' '.join(arguments)} exited {process.returncode}, see {log}")
    return Path(log).read_text()


def main():
    start = time.monotonic()

    # Clear the last run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK_HOME / folder / PLATFORM / DESIGN / "base", ignore_errors=True)
    WORK_HOME.mkdir(parents=True, exist_ok=True)

    # Run the flow to the final report
    print(f"flow: ORFS in {WORK_HOME}", file=sys.stderr)
    make(["all"], WORK_HOME / "flow.log")

    # Check the final database and report
    results = WORK_HOME / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise RuntimeError(f"the flow wrote no {name}")
    if not (WORK_HOME / "logs" / PLATFORM / DESIGN / "base" / "6_report.log").is_file():
        raise RuntimeError("the flow wrote no final report")

    # Time the routed layout at each corner alone
    figures = {}
    for corner in CORNERS:
        print(f"flow: timing at {corner}", file=sys.stderr)
        text = make(["run", f"RUN_SCRIPT={ROOT / 'flow' / 'report.tcl'}",
                     f"RUN_LOG_NAME_STEM=report_{corner}", f"REPORT_CORNER={corner}"],
                    WORK_HOME / f"report_{corner}.log")
        found = read_figures(text, ("setup_slack_ns", "hold_slack_ns", "route_violations"))
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
    figures["route_violations"] = int(found["route_violations"])

    # Print the figures and the run's cost
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
