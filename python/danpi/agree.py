"""Model and transistor codes of the 256-cycle conversions side by side."""

import sys

from danpi import blocks, codes, model
from danpi.model_bench import corner_supply, progress, run_folder

CONVERSIONS = {"neg": ("benches/convert_neg.sp", -0.45), "pos": ("benches/convert_pos.sp", 0.9)}
CYCLES = 256
SEED = 1


def difference(model_code, transistor_code):
    """Model code minus transistor code."""
    return model_code - transistor_code


def main():
    try:
        folder = run_folder()
        vdd = corner_supply()
        header, netlist = blocks.signoff_inputs()

        # Start both transistor conversions, then the block simulations beside them
        running = {}
        for name, (deck, _) in CONVERSIONS.items():
            progress(f"starting the transistor conversion {name}")
            running[name] = blocks.start(f"convert_{name}", blocks.compose(deck, header, netlist),
                                         folder)
        try:
            results, settle_ns, noise_mv = blocks.simulate(folder / "blocks")
            blocks.print_figures(results, settle_ns, noise_mv)

            # Read the transistor codes
            transistor = {}
            for name, (process, log, run_path) in running.items():
                blocks.finish(f"convert_{name}", process, log, run_path, ())
                text = (run_path / "run.log").read_text(encoding="utf-8", errors="replace")
                figures = codes.read_figures(text)
                if figures["valid_count"] < 1:
                    raise blocks.BlockError(f"convert_{name}: no valid pulse was seen")
                transistor[name] = int(figures["code"])
        finally:
            # Stop a conversion still going when anything before has failed
            blocks.stop(running.values())

        # Run the model at the same inputs
        parameters = blocks.parameters(results, settle_ns, noise_mv, SEED)
        vvp = model.build(folder / "model")
        for name, (_, vin) in CONVERSIONS.items():
            stimulus = {"input": "dc", "vdda_v": vdd, "vin_v": vin}
            (model_code,) = model.run(vvp, parameters, stimulus, 1, CYCLES, folder / "model",
                                      f"dc_{name}")
            print(f"transistor_{name}_code = {transistor[name]}")
            print(f"model_{name}_code = {model_code}")
            print(f"diff_{name}_codes = {difference(model_code, transistor[name])}")
    except (blocks.BlockError, codes.CodeError, model.ModelError, OSError) as err:
        print(f"agree: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
