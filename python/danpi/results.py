"""Results table of a sign-off run, written into the README."""

import argparse
import csv
import json
import os
import sys

CORNERS = ("tt", "slow", "fast")
BEGIN = "<!-- results table: written by python3 -m danpi.results from a signoff run; do not edit by hand -->"
END = "<!-- end of results table -->"
STRETCH = "stretch row "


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
        corner = row["where"].split(",")[0].strip()
        values.setdefault(row["row"], {})[corner] = (value, row["unit"], row["netlist"])
    return values


def read_report(path):
    """Verdict and spec items of signoff's report.json."""
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        verdict = report["verdict"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"].get("notes", [])
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise ResultsError(f"cannot read the verdict and spec items of {path}: {err}") from err
    for note in notes:
        if note.startswith(STRETCH):
            name, _, text = note[len(STRETCH):].partition(", ")
            status = text.split(":")[0].split(" on the ")[0]
            items[name] = {"name": name, "status": f"stretch, {status}", "text": text}
    return verdict, items


def run_minutes(spec_folder):
    """Wall minutes of each single-threaded run, summed over samples, by bench and corner."""
    minutes = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            deck = os.path.join(bench_folder, run, "run.sp")
            log = os.path.join(bench_folder, run, "run.log")
            if not (os.path.exists(deck) and os.path.exists(log)):
                continue
            corner = run.split("_sample_")[0]
            spent = max(0.0, os.path.getmtime(log) - os.path.getmtime(deck)) / 60.0
            key = (bench, corner)
            minutes[key] = minutes.get(key, 0.0) + spent
    return minutes


def format_value(entry):
    if entry is None:
        return "not run"
    value, _unit, _netlist = entry
    return f"{value:.4g}"


def limit_text(status_text):
    start = status_text.find("(")
    end = status_text.find(")", start)
    return status_text[start + 1:end] if start >= 0 and end > start else ""


def table(values, items, verdict, run, minutes):
    lines = [
        f"Figures from {run}. Verdict of that run: SIGNOFF {verdict}. "
        "Every circuit figure is simulated on the schematic, with estimated wire loads; nothing is extracted yet.",
        "",
        "| row | limit | unit | tt | slow | fast | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in sorted(set(values) | set(items)):
        by_corner = values.get(name, {})
        unit = next((entry[1] for entry in by_corner.values()), "")
        item = items.get(name, {})
        cells = [format_value(by_corner.get(corner)) for corner in CORNERS]
        status = item.get("status", "not judged")
        lines.append(f"| {name} | {limit_text(item.get('text', ''))} | {unit} | " + " | ".join(cells) + f" | {status} |")
    if minutes:
        lines += [
            "",
            "Wall minutes of each bench at each corner in that run, from the times of each run's deck "
            "and log files. Every ngspice run is on one thread and several ran at once, so a run "
            "that shared the machine reads longer than its CPU time. Mismatch samples are summed.",
            "",
            "| bench | " + " | ".join(CORNERS) + " |",
            "|---|" + "---|" * len(CORNERS),
        ]
        for bench in sorted({bench for bench, _ in minutes}):
            cells = [f"{minutes[(bench, c)]:.1f}" if (bench, c) in minutes else "" for c in CORNERS]
            lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def splice(readme_text, body):
    start = readme_text.find(BEGIN)
    end = readme_text.find(END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results markers")
    return readme_text[: start + len(BEGIN)] + "\n" + body + "\n" + readme_text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run into the README")
    parser.add_argument("folder", help="signoff's output folder, such as build/signoff/danpi")
    parser.add_argument("--run", required=True, help="words naming the run, such as its commit and date")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        values = read_values(os.path.join(args.folder, "spec", "values.csv"))
        verdict, items = read_report(os.path.join(args.folder, "report.json"))
        minutes = run_minutes(os.path.join(args.folder, "spec"))
        with open(args.readme, encoding="utf-8") as handle:
            text = handle.read()
        text = splice(text, table(values, items, verdict, args.run, minutes))
    except (OSError, ResultsError) as err:
        print(f"results: {err}", file=sys.stderr)
        return 1
    with open(args.readme, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"results: wrote {len(values)} rows into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
