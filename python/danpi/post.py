"""Inputs of the benches' post scripts."""

import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    """A log whose figures cannot be read."""


def read_figures(text, needed):
    """Figures printed as `name = number`; the last one of each name counts."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in needed:
            continue
        try:
            value = float(match.group(2))
        except ValueError as err:
            raise FigureError(f"unreadable figure line: {line.strip()!r}") from err
        if not math.isfinite(value):
            raise FigureError(f"figure is not finite: {line.strip()!r}")
        figures[match.group(1)] = value
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    return figures


def input_path(argv, default_name, tool):
    """The file named on the command line, else default_name in signoff's run folder."""
    if argv:
        return argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: no input given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    return os.path.join(folder, default_name)
