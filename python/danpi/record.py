"""Record of a long run, written into doc/records/."""

import argparse
import datetime
import glob
import subprocess
import sys
from pathlib import Path

# Transistor records: bench of benches/records.toml, corner, --at setting, title
RECORDS = {
    "common_mode_high_pos": ("convert_pos", "fast", "cm=0.1",
                             "Conversion at +0.9 V, fast, input common mode VDDA/2 + 0.1 V"),
    "common_mode_high_neg": ("convert_neg", "fast", "cm=0.1",
                             "Conversion at -0.45 V, fast, input common mode VDDA/2 + 0.1 V"),
    "common_mode_low_pos": ("convert_pos", "fast", "cm=-0.1",
                            "Conversion at +0.9 V, fast, input common mode VDDA/2 - 0.1 V"),
    "common_mode_low_neg": ("convert_neg", "fast", "cm=-0.1",
                            "Conversion at -0.45 V, fast, input common mode VDDA/2 - 0.1 V"),
    "common_mode_low_pos_tight": (
        "convert_tight_pos", "fast", "cm=-0.1",
        "Conversion at +0.9 V, fast, input common mode VDDA/2 - 0.1 V, ten times tighter tolerance"),
    "back_to_back": ("convert_back_to_back", "tt", "",
                     "Two conversions back to back at -0.45 V"),
    "charged_high": ("convert_charged", "slow", "",
                     "Conversion at slow from IP and IN charged to +-0.3 V"),
    "charged_low": ("convert_charged", "slow", "charge=0.032",
                    "Conversion at slow from IP and IN charged to +-32 mV"),
    "tight_neg": ("convert_tight_neg", "tt", "",
                  "Conversion at -0.45 V at ten times tighter tolerance"),
    "tight_pos": ("convert_tight_pos", "tt", "",
                  "Conversion at +0.9 V at ten times tighter tolerance"),
}

from danpi.post import FIGURE
LOG_LINES = 40
LINE_WIDTH = 400


class RecordError(ValueError):
    """A record that cannot be written."""


def read_figures(paths):
    """Figures printed as `name = value` in the logs, in order; a later value replaces one."""
    figures = {}
    for path in paths:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def read_output(path):
    """The command's own output, its first lines cut to a readable width."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.rstrip()[:LINE_WIDTH] for line in handle if line.strip()]
    if len(lines) > LOG_LINES:
        lines = lines[:LOG_LINES] + [f"({len(lines) - LOG_LINES} more lines in the log)"]
    return lines


def commit():
    """The commit of the tree, and whether it holds changes not committed."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with changes not committed" if dirty else "")


def text(name, title, command, status, figures, output, when, source):
    """The record as reStructuredText."""
    lines = [title, "=" * len(title), "",
             "Written by ``python3 -m danpi.record`` from the run of", "",
             f"   ``{command}``", "",
             f"on {when} ({source}). The command exited with status {status}"
             + ("." if status == 0 else ", so the run failed and its figures may be incomplete."),
             ""]
    if output:
        lines += ["The command printed::", ""]
        lines += [f"   {line}" for line in output]
        lines.append("")
    if figures:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value"]
        for figure, value in figures.items():
            lines += [f"   * - {figure}", f"     - {value}"]
    else:
        lines.append("The run printed no figure.")
    return "\n".join(lines) + "\n"


def write(name, title, command, status, log, patterns, out):
    """Write doc/records/NAME.rst from a run's logs."""
    paths = sorted(set(path for pattern in patterns for path in glob.glob(pattern)))
    figures = read_figures([log] + paths)
    output = read_output(log)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    path = Path(out) / f"{name}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(name, title, command, status, figures, output, when, commit()),
                    encoding="utf-8")
    print(f"record: wrote {path} ({len(figures)} figures, exit status {status})")


def run(name, folder, out):
    """Run one transistor record through signoff sim and write it; return the exit status."""
    if name not in RECORDS:
        raise RecordError(f"no record named {name}")
    bench, corner, at, title = RECORDS[name]
    command = ["signoff", "sim", "benches/records.toml", bench, "--corner", corner]
    if at:
        command += ["--at", at]
    run_folder = Path(folder) / name
    log = Path(folder) / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"record: {' '.join(command)}", file=sys.stderr, flush=True)
    with open(log, "w", encoding="utf-8") as handle:
        status = subprocess.call(command + ["--out", str(run_folder)], stdout=handle,
                                 stderr=subprocess.STDOUT)
    write(name, title, " ".join(command), status, log,
          [str(run_folder / "spec" / "*" / "*" / "*.log")], out)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run and record long runs")
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run", help="run a transistor record and write it")
    runner.add_argument("name", choices=sorted(RECORDS))
    runner.add_argument("--folder", default="build/records")
    runner.add_argument("--out", default="doc/records")
    writer = commands.add_parser("write", help="write the record of a run already made")
    writer.add_argument("name", help="the record's file name under doc/records/")
    writer.add_argument("--title", required=True)
    writer.add_argument("--command", required=True, help="the command that was run")
    writer.add_argument("--status", type=int, required=True, help="its exit status")
    writer.add_argument("--log", required=True, help="the command's own output")
    writer.add_argument("--figures", action="append", default=[],
                        help="glob of the run's logs that print figures")
    writer.add_argument("--out", default="doc/records")
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            return run(args.name, args.folder, args.out)
        write(args.name, args.title, args.command, args.status, args.log, args.figures, args.out)
    except (OSError, RecordError) as err:
        print(f"record: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
