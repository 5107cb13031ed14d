"""Logic bench of the decimator around the model, and its reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from danpi.model import TYPICAL

LOGIC_BENCH = "benches/logic/danpi_logic_tb.sv"
RESET_BENCH = "benches/logic/danpi_reset_tb.sv"
DECIMATOR = "rtl/danpi_decimator.sv"
MODEL = "model/danpi_model.sv"
NETLIST = "build/rtl/danpi_decimator_synth.v"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
LINES_SHOWN = 20

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")
CASE_RESULT = re.compile(r"^case (\S+): (pass|miss)\b")


class LogicError(RuntimeError):
    """A logic run that cannot be judged."""


def read_counts(text, names):
    """Whole counts printed as `name = N`, each exactly once."""
    counts = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        number = COUNT.match(match.group(2))
        if not number:
            raise LogicError(f"garbled figure line: {line.strip()!r}")
        if name in counts:
            raise LogicError(f"{name} is printed twice")
        counts[name] = int(number.group(1))
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError("missing figures: " + ", ".join(missing))
    return counts


def judge_logic(text):
    """Failed checks of the logic bench, with its case lines cross-checked."""
    counts = read_counts(text, ("failures", "cases"))
    results = [match.group(2) for match in map(CASE_RESULT.match, text.splitlines()) if match]
    if counts["cases"] < 1:
        raise LogicError("the bench ran no case")
    if len(results) != counts["cases"]:
        raise LogicError(f"{len(results)} case results printed for cases = {counts['cases']}")
    if ("miss" in results) != (counts["failures"] > 0):
        raise LogicError(f"failures = {counts['failures']} disagrees with the case results")
    return counts["failures"]


def judge_reset(text):
    """Unknown output bits of the reset test."""
    counts = read_counts(text, ("unknown_outputs", "samples"))
    if counts["samples"] < 1:
        raise LogicError("the reset test took no sample")
    return counts["unknown_outputs"]


def run(command, log, folder):
    """Run a tool into a log, failing on a non-zero exit.

    The benches end themselves after a fixed count of cycles, so no time limit is set.
    """
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                check=False)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(encoding="utf-8", errors="replace")


def show_first(text, start, log):
    """Echo the first lines that begin with start, and count the rest."""
    lines = [line for line in text.splitlines() if line.startswith(start)]
    for line in lines[:LINES_SHOWN]:
        print(f"logic: {line}", file=sys.stderr)
    if len(lines) > LINES_SHOWN:
        print(f"logic: {len(lines) - LINES_SHOWN} more lines in {log}", file=sys.stderr)


def needed_file(path):
    if not path.is_file():
        raise LogicError(f"{path} is missing")
    return str(path)


def run_benches(root, folder):
    """Compile and run both benches, returning their figures."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = kit / CELL_MODELS
    logic_sources = [needed_file(root / name) for name in (LOGIC_BENCH, DECIMATOR, MODEL)]
    reset_sources = [needed_file(cells / "sg13g2_udp.v"), needed_file(cells / "sg13g2_stdcell.v"),
                     needed_file(root / NETLIST), needed_file(root / RESET_BENCH)]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    # Self-checking bench on the RTL around the model
    print("logic: compiling the logic bench", file=sys.stderr)
    run(["iverilog", "-g2012", "-s", "danpi_logic_tb", "-o", "logic.vvp", *logic_sources],
        folder / "logic_iverilog.log", folder)
    print("logic: running the logic bench", file=sys.stderr)
    plusargs = [f"+{name}={value}" for name, value in TYPICAL.items()]
    text = run(["vvp", "-n", "logic.vvp", *plusargs], folder / "logic.log", folder)
    show_first(text, "FAIL", folder / "logic.log")
    for line in text.splitlines():
        if line.startswith("missed case") or CASE_RESULT.match(line):
            print(f"logic: {line}", file=sys.stderr)
    failures = judge_logic(text)

    # Reset test on the gate netlist
    # The cell models come first so that the netlist takes their timescale.
    print("logic: compiling the reset test on the gate netlist", file=sys.stderr)
    run(["iverilog", "-g2012", "-s", "danpi_reset_tb", "-o", "reset.vvp", *reset_sources],
        folder / "reset_iverilog.log", folder)
    print("logic: running the reset test", file=sys.stderr)
    text = run(["vvp", "-n", "reset.vvp"], folder / "reset.log", folder)
    show_first(text, "unknown at", folder / "reset.log")
    for line in text.splitlines():
        if line.startswith(("power_up:", "running:")):
            print(f"logic: {line}", file=sys.stderr)
    unknown = judge_reset(text)
    return failures, unknown


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("logic: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Signoff starts commands in the project's root, which may be a patched copy
    root = Path.cwd()
    start = time.monotonic()
    try:
        failures, unknown = run_benches(root, folder)
    except (OSError, LogicError) as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {time.monotonic() - start:.1f} s, {usage.ru_utime + usage.ru_stime:.1f} CPU s",
          file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
