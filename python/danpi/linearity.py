"""Code error of the modulator model over the whole input range."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from danpi import model
from danpi.codes import ideal_code

LENGTHS = (256, 1024)
POINTS = 513


class LinearityError(ValueError):
    """A sweep whose codes cannot be judged."""


def code_errors(vins, codes, cycles, vdda):
    """Each code less its ideal value, in codes."""
    if len(vins) != len(codes) or not vins:
        raise LinearityError(f"{len(vins)} inputs against {len(codes)} codes")
    if vdda <= 0 or cycles < 2:
        raise LinearityError(f"cannot judge {cycles} cycles at {vdda} V")
    errors = []
    for vin, code in zip(vins, codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code <= cycles - 1:
            raise LinearityError(f"code {code!r} is not an integer from 0 to {cycles - 1}")
        if not math.isfinite(vin):
            raise LinearityError(f"input {vin!r} is not finite")
        errors.append(code - ideal_code(vin, vdda, cycles))
    return errors


def worst(vins, codes, cycles, vdda):
    """The point of largest code error; the first one wins a tie."""
    errors = code_errors(vins, codes, cycles, vdda)
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return {
        "vin_v": vins[index],
        "code": codes[index],
        "error_codes": errors[index],
        "error_pct": 100.0 * errors[index] / (cycles - 1),
    }


def write_csv(path, rows):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(("cycles", "vin_v", "code", "ideal_code", "error_codes"))
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="danpi.linearity", description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="file of `name = value` model parameters")
    source.add_argument("--typical", action="store_true", help="use the typical parameters")
    parser.add_argument("--folder", required=True, help="folder for the build, runs and CSV")
    parser.add_argument("--vdda", type=float, required=True, help="analog supply in volts")
    parser.add_argument("--points", type=int, default=POINTS, help="inputs from -vdda to +vdda")
    args = parser.parse_args(argv)

    try:
        if args.points < 2 or args.vdda <= 0:
            raise LinearityError("the sweep needs at least 2 points and a positive supply")
        parameters = dict(model.TYPICAL) if args.typical else model.read_parameters(args.params)
        folder = Path(args.folder)
        vins = [float(vin) for vin in np.linspace(-args.vdda, args.vdda, args.points)]
        stimulus = {"input": "sequence", "vdda_v": args.vdda, "vin_list": vins}
        vvp = model.build(folder)

        # Sweep each length in one run, one conversion a point
        rows = []
        for cycles in LENGTHS:
            print(f"linearity: {args.points} conversions of {cycles} cycles", file=sys.stderr)
            start = model.child_cpu_s()
            codes = model.run(vvp, parameters, stimulus, args.points, cycles, folder,
                              f"linearity_{cycles}")
            cpu = model.child_cpu_s() - start
            errors = code_errors(vins, codes, cycles, args.vdda)
            rows += [(cycles, f"{vin:.6f}", code, f"{code - error:.4f}", f"{error:.4f}")
                     for vin, code, error in zip(vins, codes, errors)]
            result = worst(vins, codes, cycles, args.vdda)
            print(f"worst_error_codes_{cycles} = {result['error_codes']:.4f}")
            print(f"worst_error_pct_{cycles} = {result['error_pct']:.4f}")
            print(f"worst_vin_v_{cycles} = {result['vin_v']:.6f}")
            print(f"cpu_s_{cycles} = {cpu:.3f}")

        write_csv(folder / "linearity.csv", rows)
        print(f"linearity: wrote {folder / 'linearity.csv'}", file=sys.stderr)
    except (LinearityError, model.ModelError) as err:
        print(f"linearity: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
