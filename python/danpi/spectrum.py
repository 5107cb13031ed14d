"""SNDR of a coherently sampled sine."""

import argparse
import math
import re
import sys

import numpy as np
from scipy import fft

MIN_SAMPLES = 64


class SpectrumError(ValueError):
    """A record of codes that cannot be judged."""


def read_codes(path, cycles, count=None):
    """Codes written one integer a line, each within 0 to cycles - 1."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise SpectrumError(f"cannot read codes: {err}") from err
    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not re.fullmatch(r"[0-9]+", text):
            raise SpectrumError(f"{path}:{number}: not a code: {line!r}")
        code = int(text)
        if code > cycles - 1:
            raise SpectrumError(f"{path}:{number}: code {code} lies above {cycles - 1}")
        codes.append(code)
    if not codes:
        raise SpectrumError(f"{path} holds no codes")
    if count is not None and len(codes) != count:
        raise SpectrumError(f"{path} holds {len(codes)} codes, {count} expected")
    return codes


def to_volts(codes, cycles, vdda):
    """Differential input that each code stands for, codes 0 to cycles - 1 over -vdda to +vdda."""
    if vdda <= 0:
        raise SpectrumError(f"supply must be positive, got {vdda}")
    if cycles < 2:
        raise SpectrumError(f"a conversion needs at least 2 cycles, got {cycles}")
    record = np.asarray(codes, dtype=float)
    return vdda * (2.0 * record / (cycles - 1) - 1.0)


def coherent_frequency(target_hz, samples, rate_hz):
    """Frequency near target_hz on an odd bin coprime with the record length."""
    if samples < MIN_SAMPLES or rate_hz <= 0 or not 0 < target_hz < rate_hz / 2:
        raise SpectrumError(f"no coherent bin for {target_hz} Hz, {samples} samples at {rate_hz} Hz")
    nearest = round(target_hz * samples / rate_hz)

    # Try the bins outward from the nearest one
    for step in range(samples):
        for candidate in (nearest - step, nearest + step):
            if 0 < candidate < samples // 2 and candidate % 2 == 1 \
                    and math.gcd(candidate, samples) == 1:
                return candidate * rate_hz / samples, candidate
    raise SpectrumError(f"no odd bin coprime with {samples} below Nyquist")


def analyse(codes, cycles, vdda, signal_bin=None):
    """SNDR in dB and the fundamental's amplitude, phase and the record's mean."""
    volts = to_volts(codes, cycles, vdda)
    if volts.ndim != 1 or volts.size < MIN_SAMPLES:
        raise SpectrumError(f"a record needs at least {MIN_SAMPLES} samples, got {volts.size}")
    if not np.all(np.isfinite(volts)):
        raise SpectrumError("record holds a value that is not finite")
    samples = volts.size

    # Take the one-sided spectrum without a window, the record being coherent
    spectrum = fft.rfft(volts) / samples
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if samples % 2 == 0:
        power[-1] /= 2.0

    # Find the fundamental away from DC
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    if not 0 < signal_bin < power.size:
        raise SpectrumError(f"signal bin {signal_bin} lies outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    noise = power[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise SpectrumError("record holds no signal or no noise to compare")

    return {
        "sndr_db": 10.0 * math.log10(signal / noise),
        "signal_bin": signal_bin,
        "amplitude_v": math.sqrt(2.0 * signal),
        "phase_rad": float(np.angle(spectrum[signal_bin])),
        "mean_v": float(volts.mean()),
    }


def sndr_db(codes, cycles, vdda, signal_bin=None):
    """SNDR in dB of a coherent record of codes."""
    return analyse(codes, cycles, vdda, signal_bin)["sndr_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="danpi.spectrum", description=__doc__)
    parser.add_argument("codes", help="file of codes, one integer a line")
    parser.add_argument("--cycles", type=int, required=True, help="cycles of one conversion")
    parser.add_argument("--vdda", type=float, required=True, help="analog supply in volts")
    parser.add_argument("--bin", type=int, default=None, help="bin of the fundamental")
    args = parser.parse_args(argv)
    try:
        result = analyse(read_codes(args.codes, args.cycles), args.cycles, args.vdda, args.bin)
    except SpectrumError as err:
        print(f"spectrum: {err}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "signal_bin", "amplitude_v", "mean_v"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
