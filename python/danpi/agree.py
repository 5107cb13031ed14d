"""Model and transistor codes of the 256-cycle conversions side by side."""

import re
import sys

from danpi import blocks, codes, model
from danpi.model_bench import corner_supply, progress, run_folder

CONVERSIONS = {"neg": ("benches/convert_neg.sp", -0.45), "pos": ("benches/convert_pos.sp", 0.9)}
CYCLES = 256
SEED = 1

# Step limits of the transistor conversions, tried in turn. A conversion that
# stops with a time step too small is run again at the next, tighter limit.
STEP_LIMITS = ("5n", "2.5n")
TRAN = re.compile(r"^\.tran (\S+) \{tstop\} uic$", re.M)


def difference(model_code, transistor_code):
    """Model code minus transistor code."""
    return model_code - transistor_code


def with_step_limit(deck_text, limit):
    """The deck with its one transient line held to the given step limit."""
    found = TRAN.findall(deck_text)
    if len(found) != 1:
        raise blocks.BlockError(f"expected one '.tran STEP {{tstop}} uic' line, found {len(found)}")
    if found[0] != STEP_LIMITS[0]:
        raise blocks.BlockError(f"the deck's step limit is {found[0]}, not {STEP_LIMITS[0]}")
    return TRAN.sub(f".tran {limit} {{tstop}} uic", deck_text)


def convert(name, deck_text, process, log, run_path, folder):
    """Code of a transistor conversion, run again at a tighter step limit if it stopped."""
    for attempt, limit in enumerate(STEP_LIMITS):
        if attempt > 0:
            progress(f"convert_{name} stopped; running it again with a {limit} step limit")
            label = f"convert_{name}_attempt{attempt + 1}"
            process, log, run_path = blocks.start(label, with_step_limit(deck_text, limit), folder)
        try:
            blocks.finish(f"convert_{name}", process, log, run_path, ())
        except blocks.BlockError:
            text = (run_path / "run.log").read_text(encoding="utf-8", errors="replace")
            if "Timestep too small" not in text or attempt + 1 == len(STEP_LIMITS):
                raise
            continue
        text = (run_path / "run.log").read_text(encoding="utf-8", errors="replace")
        figures = codes.read_figures(text)
        if figures["valid_count"] < 1:
            raise blocks.BlockError(f"convert_{name}: no valid pulse was seen")
        print(f"transistor_{name}_attempt = {attempt + 1}")
        return int(figures["code"])
    raise blocks.BlockError(f"convert_{name}: no step limit left")


def main():
    try:
        folder = run_folder()
        vdd = corner_supply()
        header, netlist = blocks.signoff_inputs()

        # Start both transistor conversions, then the block simulations beside them
        running = {}
        decks = {}
        for name, (deck, _) in CONVERSIONS.items():
            progress(f"starting the transistor conversion {name}")
            decks[name] = with_step_limit(blocks.compose(deck, header, netlist), STEP_LIMITS[0])
            running[name] = blocks.start(f"convert_{name}", decks[name], folder)
        try:
            results, settle_ns, noise_mv = blocks.simulate(folder / "blocks")
            blocks.print_figures(results, settle_ns, noise_mv)

            # Read the transistor codes
            transistor = {}
            for name, (process, log, run_path) in list(running.items()):
                transistor[name] = convert(name, decks[name], process, log, run_path, folder)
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
