"""Conversion codes against their ideal ratiometric value."""

import os
import sys

import numpy as np

from danpi import post
from danpi.post import input_path
from danpi.settle import SettleError, crossings, read_waveform

SELECTS = ("dl", "firstl", "rstl")
SELECT_FILE = "select.txt"

NEEDED = ("cycles", "vdd_v", "vin_v", "code", "valid_count")


class CodeError(ValueError):
    """A conversion log that cannot be judged."""


def ideal_code(vin, vdd, cycles):
    """Ideal count of ones for a differential input vin over cycles - 1 shares."""
    if vdd <= 0:
        raise CodeError(f"supply must be positive, got {vdd}")
    return (cycles - 1) * (1.0 + vin / vdd) / 2.0


def error_pct(code, vin, vdd, cycles):
    """Code error as a percentage of the span of codes (cycles - 1)."""
    if cycles < 2:
        raise CodeError(f"a conversion needs at least 2 cycles, got {cycles}")
    if not 0 <= code <= cycles - 1:
        raise CodeError(f"code {code} lies outside 0 to {cycles - 1}")
    return 100.0 * (code - ideal_code(vin, vdd, cycles)) / (cycles - 1)


def read_figures(text):
    """Figures printed as `name = number`; the last one of each name counts."""
    try:
        return post.read_figures(text, NEEDED)
    except post.FigureError as error:
        raise CodeError(str(error)) from error


def judge(text):
    """Error of the conversion that a deck's log reports."""
    figures = read_figures(text)
    cycles = figures["cycles"]
    code = figures["code"]
    if cycles != int(cycles) or code != int(code):
        raise CodeError(f"cycles {cycles} and code {code} must be whole numbers")
    if figures["valid_count"] < 1:
        raise CodeError("no valid pulse was seen")
    return error_pct(int(code), figures["vin_v"], figures["vdd_v"], int(cycles))


def select_margin(columns):
    """Shortest time from the fall of ph2d to a change of a latched select, in s.

    A change while ph2d is high counts against the fall that ends that phase,
    so it gives a negative margin. Changes before the first fall of ph2d
    (power-up and reset) and after the last one are not judged.
    """
    time = columns["time"]
    ph2d = columns.get("ph2d")
    if ph2d is None or any(name not in columns for name in SELECTS):
        raise CodeError("the select waveform needs ph2d, " + ", ".join(SELECTS))
    threshold = 0.5 * (ph2d.max() + ph2d.min())
    rises, falls = (np.array(edges) for edges in crossings(time, ph2d, threshold))
    if falls.size < 2:
        raise CodeError("ph2d falls fewer than twice")
    margins = []
    for name in SELECTS:
        up, down = crossings(time, columns[name], threshold)
        for instant in up + down:
            if instant <= falls[0] or instant > falls[-1]:
                continue
            last_fall = falls[falls <= instant].max()
            if np.any((rises > last_fall) & (rises <= instant)):
                margins.append(instant - falls[falls > instant].min())
            else:
                margins.append(instant - last_fall)
    if not margins:
        raise CodeError("no latched select changed after the first share")
    return min(margins)


def read_select_margin(folder):
    """Select margin of the run whose files lie in folder, in ns."""
    try:
        columns = read_waveform(os.path.join(folder, SELECT_FILE))
    except (OSError, SettleError) as err:
        raise CodeError(f"select waveform: {err}") from err
    return 1e9 * select_margin(columns)


def main(argv=None):
    path = input_path(sys.argv[1:] if argv is None else argv, "run.log", "codes")
    if path is None:
        return 2
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            error = judge(handle.read())
        margin = read_select_margin(os.path.dirname(os.path.abspath(path)))
    except (OSError, CodeError) as err:
        print(f"codes: {path}: {err}", file=sys.stderr)
        return 1
    print(f"error_pct = {error:.4f}")
    print(f"select_margin_ns = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
