"""Curves of the datasheet."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import fft  # noqa: E402

from danpi import spectrum  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def spectrum_plot(codes_path, cycles, vdda, conversions, rate_hz, title, out):
    """Output spectrum of a sine record in dB below full scale."""
    codes = spectrum.read_codes(codes_path, cycles, conversions)
    result = spectrum.analyse(codes, cycles, vdda)
    volts = spectrum.to_volts(codes, cycles, vdda)
    power = np.abs(fft.rfft(volts) / volts.size) ** 2
    power[1:] *= 2.0
    frequency = np.arange(power.size) * rate_hz / volts.size
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (vdda ** 2 / 2))

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency[1:] / 1e3, dbfs[1:], linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"{title}: SNDR {result['sndr_db']:.1f} dB", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}", file=sys.stderr)


def linearity_plot(csv_path, title, out):
    """Code error against the input, one curve for each conversion length."""
    curves = {}
    with open(csv_path, encoding="utf-8") as handle:
        for row in csv.DictReader(handle):
            cycles = int(row["cycles"])
            curves.setdefault(cycles, []).append((float(row["vin_v"]), float(row["error_codes"])))
    if not curves:
        raise ValueError(f"{csv_path} holds no point")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for cycles, points in sorted(curves.items()):
        vin, error = np.array(points).T
        axes.plot(vin, error, ".", markersize=2, label=f"{cycles} cycles")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code error (codes)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves")
    parser.add_argument("--codes", required=True, help="codes of a 1024-cycle sine run")
    parser.add_argument("--vdda", type=float, required=True)
    parser.add_argument("--linearity", required=True, help="CSV of make linearity")
    parser.add_argument("--run", required=True, help="words naming the runs")
    parser.add_argument("--spectrum-out", default="doc/model_spectrum.png")
    parser.add_argument("--linearity-out", default="doc/model_linearity.png")
    args = parser.parse_args(argv)
    try:
        spectrum_plot(args.codes, 1024, args.vdda, 1024, 10e6 / 1024,
                      f"Model, -1 dBFS, 1024 cycles\n{args.run}", args.spectrum_out)
        linearity_plot(args.linearity, f"Model code error\n{args.run}", args.linearity_out)
    except (OSError, ValueError, spectrum.SpectrumError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
