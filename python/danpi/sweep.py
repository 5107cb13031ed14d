"""Conversion sweep over full scale, written into doc/records/sweep.rst."""

import argparse
import concurrent.futures
import datetime
import fnmatch
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from danpi import codes
from danpi.record import commit

STOP = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+): ([^.\n]*)")
ERROR = re.compile(r"^\s*(?:Error|ERROR)\b.*$", re.MULTILINE)
NEEDED = ("cycles", "vdd_v", "vin_v", "code", "valid_count")
KINDS = {"first": "as drawn", "tight": "ten times tighter tolerance", "shifted": "input moved"}


class SweepError(ValueError):
    """A sweep table or a run log that cannot be used."""


@dataclass(frozen=True)
class Point:
    corner: str
    share: float
    cycles: int
    bench: str
    tight: str
    vdd: float
    kind: str = "first"
    shift: float = 0.0

    @property
    def vin(self):
        return self.share * self.vdd + self.shift

    @property
    def name(self):
        base = f"{self.corner}_{self.cycles}_{self.share:+.4f}"
        return base if self.kind == "first" else f"{base}_{self.kind}"

    @property
    def deck(self):
        return self.tight if self.kind == "tight" else self.bench


@dataclass
class Result:
    point: Point
    status: str
    cpu_s: float
    code: int = None
    ideal: float = None
    stop_time: float = None
    message: str = ""
    folder: str = ""

    @property
    def error(self):
        return None if self.code is None else self.code - self.ideal


def read_table(path):
    """Points of the sweep table, with each corner's supply from the bench configuration."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        with open(table["config"], "rb") as handle:
            config = tomllib.load(handle)
        supplies = {corner["name"]: float(corner["vdd"]) for corner in config["corner"]}
        benches = {bench["name"] for bench in config["bench"]}
        shift = float(table["shift_v"])
        points = []
        for entry in table["set"]:
            for name in (entry["bench"], entry["tight"]):
                if name not in benches:
                    raise SweepError(f"{path}: bench {name} is not in {table['config']}")
            for corner in entry["corners"]:
                if corner not in supplies:
                    raise SweepError(f"{path}: corner {corner} is not in {table['config']}")
                for share in entry["inputs"]:
                    if not -1.0 < float(share) < 1.0:
                        raise SweepError(f"{path}: input {share} lies outside full scale")
                    points.append(Point(corner, float(share), int(entry["cycles"]), entry["bench"],
                                        entry["tight"], supplies[corner]))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as err:
        if isinstance(err, SweepError):
            raise
        raise SweepError(f"{path}: {err!r}") from err
    return table["config"], shift, points


def select(points, patterns):
    """Points whose names match any of the comma-separated patterns."""
    if not patterns:
        return points
    wanted = [pattern.strip() for pattern in patterns.split(",") if pattern.strip()]
    chosen = [point for point in points if any(fnmatch.fnmatch(point.name, p) for p in wanted)]
    if not chosen:
        raise SweepError(f"no point matches {patterns}")
    return chosen


def judge_log(text, point):
    """Code, ideal code and stop of one run's ngspice log."""
    stop = STOP.search(text)
    if stop:
        return dict(status="stopped", stop_time=float(stop.group(1)),
                    message=f"Timestep too small; time = {stop.group(1)}, timestep = {stop.group(2)}: "
                            f"{stop.group(3)}")
    try:
        figures = codes.read_figures(text)
    except codes.CodeError as err:
        errors = ERROR.findall(text)
        detail = f" ({errors[0].strip()})" if errors else ""
        raise SweepError(f"{err}{detail}") from err
    cycles, code = figures["cycles"], figures["code"]
    if cycles != point.cycles:
        raise SweepError(f"the log reports {cycles:g} cycles, the point has {point.cycles}")
    if abs(figures["vin_v"] - point.vin) > 1e-12 + 1e-6 * abs(point.vin):
        raise SweepError(f"the log reports vin {figures['vin_v']}, the point has {point.vin:.9g}")
    if abs(figures["vdd_v"] - point.vdd) > 1e-6:
        raise SweepError(f"the log reports vdd {figures['vdd_v']}, the corner has {point.vdd}")
    if figures["valid_count"] < 1 or code != int(code) or not 0 <= code <= cycles - 1:
        raise SweepError(f"no valid code (code {code:g}, valid pulses {figures['valid_count']:g})")
    ideal = codes.ideal_code(point.vin, point.vdd, point.cycles)
    return dict(status="code", code=int(code), ideal=ideal)


def run_point(point, signoff, config, folder):
    """Run one point through signoff sim and judge its log."""
    out = Path(folder) / point.name
    command = shlex.split(signoff) + ["sim", config, point.deck, "--corner", point.corner,
                                      "--at", f"vin={point.vin:.9g}", "-j", "1", "--out", str(out)]
    print(f"sweep: start {point.name}: {' '.join(command)}", flush=True)
    with open(f"{out}.log", "w", encoding="utf-8") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    logs = sorted(out.glob(f"spec/{point.deck}/*/run.log"))
    try:
        if len(logs) != 1:
            raise SweepError(f"expected one ngspice log under {out}, found {len(logs)}")
        outcome = judge_log(logs[0].read_text(encoding="utf-8", errors="replace"), point)
    except (OSError, SweepError) as err:
        outcome = dict(status="failed", message=str(err))
    result = Result(point, cpu_s=cpu, folder=str(out), **outcome)
    print(f"sweep: done {point.name}: {describe(result)}, {cpu:.0f} CPU s", flush=True)
    return result


def describe(result):
    if result.status == "code":
        return f"code {result.code}, ideal {result.ideal:.3f}, error {result.error:+.3f}"
    if result.status == "stopped":
        return f"stopped at {result.stop_time * 1e6:.4f} us"
    return f"failed: {result.message}"


def reruns(point, shift):
    return [replace(point, kind="tight"), replace(point, kind="shifted", shift=shift)]


def sweep(points, shift, jobs, signoff, config, folder):
    """Run every point, and rerun each stopped one, with jobs runs at a time."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    results = []
    # Start the longest conversions first, so they do not trail the rest
    longest_first = sorted(points, key=lambda point: -point.cycles)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        waiting = {pool.submit(run_point, point, signoff, config, folder) for point in longest_first}
        while waiting:
            done, waiting = concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                result = future.result()
                results.append(result)
                if result.status == "stopped" and result.point.kind == "first":
                    for point in reruns(result.point, shift):
                        waiting.add(pool.submit(run_point, point, signoff, config, folder))
    order = {point: index for index, point in enumerate(points)}
    kinds = list(KINDS)
    results.sort(key=lambda r: (order[replace(r.point, kind="first", shift=0.0)], kinds.index(r.point.kind)))
    return results


def text(results, command, trial, when, source):
    """The record as reStructuredText."""
    title = "Conversion sweep" + (" (trial)" if trial else "")
    first = [r for r in results if r.point.kind == "first"]
    through = [r for r in first if r.status == "code"]
    lines = [title, "=" * len(title), ""]
    if trial:
        lines += ["This is a trial of the runner on a selection of points, not the record of the sweep.", ""]
    lines += ["Written by ``python3 -m danpi.sweep`` from the runs of", "", f"   ``{command}``", "",
              f"on {when} ({source}). Each run is one ``signoff sim`` of a noiseless conversion on the "
              "extracted core, at an input given as a share of full scale (VDD at the corner). A run that "
              "stopped was run again at ten times tighter tolerance and, separately, with its input moved "
              "at the source. CPU time is that of the whole ``signoff sim`` run.", ""]
    lines.append(f"{len(through)} of {len(first)} conversions ran through.")
    if through:
        worst = max(through, key=lambda r: abs(r.error))
        lines[-1] += (f" The largest error is {worst.error:+.3f} code ({worst.point.name}), and the CPU "
                      f"time of a run ranged from {min(r.cpu_s for r in results) / 60:.1f} to "
                      f"{max(r.cpu_s for r in results) / 60:.1f} minutes.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - cycles", "     - input (share)", "     - input (V)", "     - run",
              "     - code", "     - ideal", "     - error (codes)", "     - CPU (s)", "     - outcome"]
    for r in results:
        p = r.point
        code = "" if r.code is None else str(r.code)
        ideal = "" if r.ideal is None else f"{r.ideal:.3f}"
        error = "" if r.error is None else f"{r.error:+.3f}"
        if r.status == "code":
            outcome = "ran through"
        elif r.status == "stopped":
            outcome = f"stopped at {r.stop_time * 1e6:.4f} us: {r.message}"
        else:
            outcome = f"unreadable: {r.message}"
        lines += [f"   * - {p.corner}", f"     - {p.cycles}", f"     - {p.share:+.4f}", f"     - {p.vin:+.9f}",
                  f"     - {KINDS[p.kind]}", f"     - {code}", f"     - {ideal}", f"     - {error}",
                  f"     - {r.cpu_s:.0f}", f"     - {outcome}"]
    return "\n".join(lines) + "\n"


def write(results, command, trial, out):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(results, command, trial, when, commit()), encoding="utf-8")
    print(f"sweep: wrote {path} ({len(results)} runs)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the conversion sweep and record it")
    parser.add_argument("--table", default="benches/sweep.toml")
    parser.add_argument("--points", default="", help="comma-separated patterns of point names")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/sweep")
    parser.add_argument("--out", default="doc/records/sweep.rst")
    parser.add_argument("--trial", action="store_true", help="mark the record as a trial")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--list", action="store_true", help="print the point names and stop")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise SweepError("at least one job is needed")
        config, shift, points = read_table(args.table)
        points = select(points, args.points)
    except SweepError as err:
        print(f"sweep: {err}", file=sys.stderr)
        return 1
    if args.list:
        for point in points:
            print(point.name)
        return 0
    command = shlex.join(["python3", "-m", "danpi.sweep"] + (sys.argv[1:] if argv is None else list(argv)))
    results = sweep(points, shift, args.jobs, args.signoff, config, args.folder)
    write(results, command, args.trial, args.out)
    stopped = [r.point.name for r in results if r.point.kind == "first" and r.status != "code"]
    unreadable = [r.point.name for r in results if r.status == "failed"]
    if stopped or unreadable:
        print(f"sweep: {len(stopped)} points did not run through: {', '.join(stopped)}", file=sys.stderr)
        if unreadable:
            print(f"sweep: unreadable runs: {', '.join(unreadable)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
