"""Conversion codes against their ideal ratiometric value."""

import math
import re
import sys

from danpi.post import input_path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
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
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in NEEDED:
            continue
        try:
            value = float(match.group(2))
        except ValueError as err:
            raise CodeError(f"unreadable figure line: {line.strip()!r}") from err
        if not math.isfinite(value):
            raise CodeError(f"figure is not finite: {line.strip()!r}")
        figures[match.group(1)] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise CodeError("missing figures: " + ", ".join(missing))
    return figures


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


def main(argv=None):
    path = input_path(sys.argv[1:] if argv is None else argv, "run.log", "codes")
    if path is None:
        return 2
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            error = judge(handle.read())
    except (OSError, CodeError) as err:
        print(f"codes: {path}: {err}", file=sys.stderr)
        return 1
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
