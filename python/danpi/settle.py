"""Settling time of an integrator share."""

import math
import sys

import numpy as np

from danpi.post import input_path

WAVEFORM = "settle.txt"
BAND = 1e-3


class SettleError(ValueError):
    """A waveform that cannot be judged."""


def read_waveform(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 3 or header[0] != "time":
        raise SettleError(f"expected a header starting with time, got {header!r}")
    if len(rows) < 10:
        raise SettleError(f"only {len(rows)} samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise SettleError(f"unreadable sample: {err}") from err
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SettleError("rows and header differ in length")
    if not np.all(np.isfinite(data)):
        raise SettleError("waveform holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SettleError("time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def shares(columns):
    """Pairs of state and ph2 columns, named NAME_d and NAME_ph2."""
    names = sorted(name[:-2] for name in columns if name.endswith("_d"))
    pairs = [(name, columns[name + "_d"], columns[name + "_ph2"]) for name in names
             if name + "_ph2" in columns]
    if not pairs:
        raise SettleError("no NAME_d and NAME_ph2 columns")
    return pairs


def crossings(time, values, level):
    """Rising and falling times where values cross level, linearly interpolated."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for index in edges:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(instant)
    return rising, falling


def longest_pulse(time, ph2):
    """Rise and fall of the longest ph2 pulse that ends inside the waveform."""
    low, high = float(np.min(ph2)), float(np.max(ph2))
    if high - low <= 0:
        raise SettleError("ph2 never switches")
    rising, falling = crossings(time, ph2, low + 0.5 * (high - low))
    pulses = []
    for start in rising:
        ends = [end for end in falling if end > start]
        if ends:
            pulses.append((ends[0] - start, start, ends[0]))
    if not pulses:
        raise SettleError("no whole ph2 pulse")
    _, start, end = max(pulses)
    return start, end, low, high


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def settle_time(time, state, ph2, band=BAND):
    """Time from the rise of ph2 after which the state stays within band of its step.

    The step runs from the state just before ph2 leaves its low level to the state
    just before ph2 leaves its high level at the end of the (long) share.
    """
    rise, fall, low, high = longest_pulse(time, ph2)
    swing = high - low
    before = np.nonzero((time <= rise) & (ph2 <= low + 0.1 * swing))[0]
    ending = np.nonzero((time <= fall) & (ph2 >= low + 0.9 * swing))[0]
    if len(before) == 0 or len(ending) == 0:
        raise SettleError("ph2 edges are not resolved")
    start_value = state[before[-1]]
    end_instant = time[ending[-1]]
    end_value = state[ending[-1]]
    step = end_value - start_value
    if not math.isfinite(step) or step == 0:
        raise SettleError("the share makes no step")
    limit = band * abs(step)

    inside = (time >= rise) & (time <= end_instant)
    indices = np.nonzero(inside)[0]
    error = np.abs(state[indices] - end_value)
    outside = np.nonzero(error > limit)[0]
    if len(outside) == 0:
        return 0.0, step
    last = indices[outside[-1]]
    if last + 1 >= len(time):
        return time[last] - rise, step
    before_error = abs(state[last] - end_value)
    after_error = abs(state[last + 1] - end_value)
    fraction = (before_error - limit) / (before_error - after_error)
    instant = time[last] + fraction * (time[last + 1] - time[last])
    return instant - rise, step


def worst_settle(columns):
    """Longest settling time over the shares in the waveform."""
    time = columns["time"]
    results = []
    for name, state, ph2 in shares(columns):
        settle, step = settle_time(time, state, ph2)
        print(f"settle: {name} steps {step * 1e3:.4f} mV, settles in {settle * 1e9:.3f} ns",
              file=sys.stderr)
        results.append(settle)
    return max(results)


def main(argv=None):
    path = input_path(sys.argv[1:] if argv is None else argv, WAVEFORM, "settle")
    if path is None:
        return 2
    print(f"settle: reading {path}", file=sys.stderr)
    try:
        settle = worst_settle(read_waveform(path))
    except (OSError, SettleError) as err:
        print(f"settle: {path}: {err}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
