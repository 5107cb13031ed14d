"""Results table of a sign-off run, written into the README."""

import argparse
import csv
import json
import os
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")
BEGIN = "<!-- results table: written by python3 -m danpi.results from a signoff run; do not edit by hand -->"
END = "<!-- end of results table -->"
STRETCH = "stretch row "
DRAWN_CHECKS = ("drc", "lvs", "pex")


class ResultsError(ValueError):
    """A sign-off run that cannot be tabulated."""


def read_values(path):
    """Values by row and corner from signoff's values.csv."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as err:
        raise ResultsError(f"cannot read {path}: {err}") from err
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise ResultsError(f"{path} has no rows with the columns {sorted(needed)}")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as err:
            raise ResultsError(f"{path}: unreadable value {row['value']!r} of row {row['row']}") from err
        # A row with an at setting has one value a point, such as "slow temp=85"
        where = row["where"].split(",")[0].strip()
        corner, _, point = where.partition(" ")
        by_corner = values.setdefault(row["row"], {})
        earlier = by_corner.get(corner)
        if earlier is not None and (not point or not isinstance(earlier[0], tuple)):
            raise ResultsError(f"{path}: row {row['row']} has two plain values or mixes points and "
                               f"plain values at {corner}")
        if not point:
            by_corner[corner] = (value, row["unit"], row["netlist"])
            continue
        points = earlier[0] if earlier is not None else ()
        by_corner[corner] = (points + ((point, value),), row["unit"], row["netlist"])
    return values


def read_report(path):
    """Verdict, spec items and drawn-layout checks of signoff's report.json."""
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        verdict = report["verdict"]
        checks = report["checks"]
        items = {item["name"]: item for item in checks["spec"]["items"]}
        notes = checks["spec"].get("notes", [])
        drawn = {name: checks[name] for name in DRAWN_CHECKS if name in checks}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise ResultsError(f"cannot read the verdict and spec items of {path}: {err}") from err
    for name, check in drawn.items():
        if not isinstance(check, dict) or not isinstance(check.get("items"), list):
            raise ResultsError(f"{path}: the {name} check has no items")
    for note in notes:
        if note.startswith(STRETCH):
            name, _, text = note[len(STRETCH):].partition(", ")
            status = text.split(":")[0].split(" on the ")[0]
            items[name] = {"name": name, "status": f"stretch, {status}", "text": text}
    return verdict, items, drawn


# A deck's run starts with its deck and ends with its log; a command's with its
# command line and its log
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_minutes(spec_folder):
    """Wall minutes of each run, summed over samples, by bench and corner."""
    minutes = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            found = [(os.path.join(bench_folder, run, first), os.path.join(bench_folder, run, last))
                     for first, last in RUN_FILES
                     if os.path.exists(os.path.join(bench_folder, run, last))
                     and os.path.exists(os.path.join(bench_folder, run, first))]
            if not found:
                continue
            deck, log = found[0]
            # Runs of a corner's samples and at points count to the corner
            corner = run.split("_")[0]
            spent = max(0.0, os.path.getmtime(log) - os.path.getmtime(deck)) / 60.0
            key = (bench, corner)
            minutes[key] = minutes.get(key, 0.0) + spent
    return minutes


def format_value(entry):
    if entry is None:
        return "not run"
    value, _unit, _netlist = entry
    if isinstance(value, tuple):
        return "; ".join(f"{number:.4g} at {point}" for point, number in value)
    return f"{value:.4g}"


def limit_text(status_text):
    start = status_text.find("(")
    end = status_text.find(")", start)
    return status_text[start + 1:end] if start >= 0 and end > start else ""


def netlist_text(by_corner):
    """Schematic or extracted, as each corner's figure was simulated."""
    kinds = sorted({entry[2] for entry in by_corner.values() if entry[2]})
    return ", ".join(kinds)


def table(runs, run, cpu_minutes=None):
    """Markdown of every configuration's rows, drawn checks and run minutes.

    runs is a list of (configuration, values, items, verdict, drawn, minutes).
    """
    verdicts = ", ".join(f"{name} SIGNOFF {verdict}" for name, _, _, verdict, _, _ in runs)
    lines = [
        f"Figures from {run}. Verdicts of that run: {verdicts}. The netlist column is signoff's: "
        "layout (configured, in the models configuration) where the figure's run simulated every cell "
        "extracted from its layout, the kit's buffers from the kit's own, and schematic where any cell of "
        "the run was simulated from its schematic. A row with points at both ends of the temperature "
        "range gives each point.",
        "",
        "| configuration | row | limit | unit | tt | slow | fast | netlist | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, values, items, _verdict, _drawn, _minutes in runs:
        for row in sorted(set(values) | set(items)):
            by_corner = values.get(row, {})
            unit = next((entry[1] for entry in by_corner.values()), "")
            item = items.get(row, {})
            status = item.get("status", "not judged")
            limit = limit_text(item.get("text", ""))
            cells = [format_value(by_corner.get(corner)) for corner in CORNERS]
            # A passing item with no figure, such as the corners present, shows its text
            if not by_corner and status == "pass":
                limit = item.get("text", "")
                cells = ["", "", ""]
            lines.append(
                f"| {name} | {row} | {limit} | {unit} | "
                + " | ".join(cells)
                + f" | {netlist_text(by_corner)} | {status} |"
            )

    drawn_rows = [
        (name, check, cell)
        for name, _values, _items, _verdict, drawn, _minutes in runs
        for check in DRAWN_CHECKS
        if check in drawn
        for cell in drawn[check]["items"]
    ]
    if drawn_rows:
        lines += ["", "| configuration | check | cell | status | result |", "|---|---|---|---|---|"]
        for name, check, cell in drawn_rows:
            lines.append(f"| {name} | {check} | {cell['name']} | {cell['status']} | {cell.get('text', '')} |")

    timed = [(name, minutes) for name, _v, _i, _verdict, _d, minutes in runs if minutes]
    if timed:
        total = sum(sum(minutes.values()) for _, minutes in timed)
        lines += [
            "",
            "Minutes of each bench at each corner in that run, from the times of each run's deck (or "
            "command line) and log files. Every ngspice run is on one thread, so a deck's minutes "
            "read as its CPU time when no more runs than cores share the machine. The model and "
            "agree benches run up to four simulations at once and the flow runs on two cores, so "
            "theirs are wall minutes. Mismatch samples are summed.",
            "",
            "| configuration | bench | " + " | ".join(CORNERS) + " |",
            "|---|---|" + "---|" * len(CORNERS),
        ]
        for name, minutes in timed:
            for bench in sorted({bench for bench, _ in minutes}):
                cells = [f"{minutes[(bench, c)]:.1f}" if (bench, c) in minutes else "" for c in CORNERS]
                lines.append(f"| {name} | {bench} | " + " | ".join(cells) + " |")
        lines += ["", f"The bench runs add up to {total:.1f} minutes."]
        if cpu_minutes is not None:
            lines[-1] += (
                f" make check used {cpu_minutes:.1f} CPU minutes in all, summed over every process "
                "it ran (builds, tests, layout checks, simulations and planted faults), as CI printed it."
            )
    return "\n".join(lines)


def read_run(folder):
    """One configuration's output folder as a row of table()."""
    name = os.path.basename(os.path.normpath(folder))
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    verdict, items, drawn = read_report(os.path.join(folder, "report.json"))
    minutes = run_minutes(os.path.join(folder, "spec"))
    return name, values, items, verdict, drawn, minutes


def splice(readme_text, body, begin=BEGIN, end_marker=END):
    start = readme_text.find(begin)
    end = readme_text.find(end_marker)
    if start < 0 or end < start:
        raise ResultsError("the document has no results markers")
    return readme_text[: start + len(begin)] + "\n" + body + "\n" + readme_text[end:]


# Rows of the datasheet's characteristics, in the order shown
DATASHEET_ROWS = (
    "convert_neg", "convert_pos", "convert_neg_20mhz", "convert_pos_20mhz", "sndr", "agree_neg",
    "agree_pos", "power", "decision_up", "decision_down", "offset_nominal", "offset_sigma", "settle",
    "a0_share", "a0_cycles_hicm", "a0_cycles_locm", "reset_residue", "phase_gap", "phase_delay",
    "flow_setup_slow",
    "flow_hold_slow", "flow_setup_fast", "flow_hold_fast", "flow_route", "logic_bench",
    "logic_reset",
)
DATASHEET_BEGIN = ".. characteristics: written by python3 -m danpi.results from a signoff run; do not edit by hand"
DATASHEET_END = ".. end of characteristics"


def read_abouts(paths):
    """The about text of each row, from the configuration and its limits."""
    abouts = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise ResultsError(f"cannot read {path}: {err}") from err
        for row in config.get("spec", []):
            abouts[row["name"]] = row.get("about", "")
    return abouts


def datasheet_table(run_row, abouts, run):
    """reStructuredText of the characteristics from one configuration's run."""
    _name, values, items, verdict, _drawn, _minutes = run_row
    lines = [f"Figures from {run} (SIGNOFF {verdict}). Source is signoff's netlist column, "
             "or the model where the figure is the model's.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - conditions", "     - limit", "     - tt", "     - slow",
             "     - fast", "     - unit", "     - source", "     - status"]
    for row in DATASHEET_ROWS:
        if row not in values and row not in items:
            raise ResultsError(f"the run has no row {row}")
        by_corner = values.get(row, {})
        item = items.get(row, {})
        unit = next((entry[1] for entry in by_corner.values()), "")
        source = "model" if row == "sndr" else netlist_text(by_corner)
        cells = [row, abouts.get(row, ""), limit_text(item.get("text", ""))]
        cells += [format_value(by_corner.get(corner)) for corner in CORNERS]
        cells += [unit, source, item.get("status", "not judged")]
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run into the README")
    parser.add_argument("folders", nargs="+", help="signoff's output folders, such as build/signoff/danpi")
    parser.add_argument("--run", required=True, help="words naming the run, such as its commit and date")
    parser.add_argument("--cpu-minutes", type=float, help="CPU minutes of make check, as CI printed them")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", help="also write the characteristics of the first folder here")
    parser.add_argument("--config", action="append", default=[],
                        help="configuration and limits files with the rows' about texts")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(folder) for folder in args.folders]
        with open(args.readme, encoding="utf-8") as handle:
            text = handle.read()
        text = splice(text, table(runs, args.run, args.cpu_minutes))
        if args.datasheet:
            with open(args.datasheet, encoding="utf-8") as handle:
                sheet = handle.read()
            body = datasheet_table(runs[0], read_abouts(args.config), args.run)
            sheet = splice(sheet, "\n" + body + "\n", DATASHEET_BEGIN, DATASHEET_END)
    except (OSError, ResultsError) as err:
        print(f"results: {err}", file=sys.stderr)
        return 1
    with open(args.readme, "w", encoding="utf-8") as handle:
        handle.write(text)
    if args.datasheet:
        with open(args.datasheet, "w", encoding="utf-8") as handle:
            handle.write(sheet)
        print(f"results: wrote the characteristics into {args.datasheet}")
    rows = sum(len(values) for _, values, _, _, _, _ in runs)
    print(f"results: wrote {rows} rows of {len(runs)} configurations into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
