"""Modulator model at one corner, with parameters from its block simulations."""

import os
import sys
from pathlib import Path

from danpi import blocks, model, spectrum
from danpi.codes import ideal_code

SEEDS = (1, 2)
LONG_CYCLES = 1024
SHORT_CYCLES = 256
SINE_CONVERSIONS = 1024
SINE_DBFS = -1.0
SINE_NEAR_HZ = 1000.0
OVERLOAD = 1.08
AFTER_OVERLOAD_V = -0.45


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def corner_supply():
    """The corner's supply, as signoff sets it."""
    value = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(value)
    except (TypeError, ValueError) as err:
        raise blocks.BlockError(f"SIGNOFF_VDD is not a number: {value!r}") from err
    if vdd <= 0:
        raise blocks.BlockError(f"SIGNOFF_VDD must be positive, got {vdd}")
    return vdd


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise blocks.BlockError("SIGNOFF_DIR is not set")
    return Path(folder)


def sine_sndr(vvp, parameters, vdd, folder, seed):
    """SNDR of a -1 dBFS sine near 1 kHz over 1024 conversions of 1024 cycles."""
    rate_hz = 1e9 / (model.CLOCK_NS * LONG_CYCLES)
    frequency, signal_bin = spectrum.coherent_frequency(SINE_NEAR_HZ, SINE_CONVERSIONS, rate_hz)
    stimulus = {"input": "sine", "vdda_v": vdd, "amplitude_v": vdd * 10 ** (SINE_DBFS / 20),
                "frequency_hz": frequency}
    codes = model.run(vvp, dict(parameters, seed=seed), stimulus, SINE_CONVERSIONS,
                      LONG_CYCLES, folder, f"sine_seed{seed}")
    return spectrum.analyse(codes, LONG_CYCLES, vdd, signal_bin)["sndr_db"], frequency


def write_parameters(path, parameters):
    """The model's parameters as `name = value` lines, for runs by hand."""
    lines = [f"{name} = {value!r}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def worst_sndr(values):
    """The lowest SNDR of the seeds."""
    if not values:
        raise blocks.BlockError("no SNDR to judge")
    return min(values)


def main():
    try:
        folder = run_folder()
        vdd = corner_supply()

        # Block simulations
        progress(f"block simulations at {os.environ.get('SIGNOFF_CORNER', '?')}")
        results, settle_ns, noise_mv = blocks.simulate(folder / "blocks")
        blocks.print_figures(results, settle_ns, noise_mv)
        print("model: the comparator noise above is an estimate from .noise",
              file=sys.stderr)

        # Model with those parameters
        parameters = blocks.parameters(results, settle_ns, noise_mv, SEEDS[0])
        for name, value in parameters.items():
            progress(f"{name} = {value:.6g}")
        vvp = model.build(folder / "model")
        runs = folder / "model"
        write_parameters(runs / "parameters.txt", parameters)

        # Sine at two seeds
        values = []
        for seed in SEEDS:
            sndr, frequency = sine_sndr(vvp, parameters, vdd, runs, seed)
            progress(f"seed {seed}: {sndr:.2f} dB at {frequency:.1f} Hz")
            print(f"sndr_seed{seed}_db = {sndr:.3f}")
            values.append(sndr)
        print(f"sndr_db = {worst_sndr(values):.3f}")

        # Overload, then -0.45 V
        stimulus = {"input": "sequence", "vdda_v": vdd,
                    "vin_list": [OVERLOAD * vdd, AFTER_OVERLOAD_V]}
        overload, after = model.run(vvp, parameters, stimulus, 2, SHORT_CYCLES, runs,
                                    "overload")
        print(f"overload_code = {overload}")
        print(f"after_overload_code = {after}")
        error = after - ideal_code(AFTER_OVERLOAD_V, vdd, SHORT_CYCLES)
        print(f"after_overload_error_codes = {error:.3f}")
    except (blocks.BlockError, model.ModelError, spectrum.SpectrumError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
