"""Block simulations that give the modulator model its parameters."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from danpi import post

# Decks are read from the project root that the command starts in
ROOT = Path.cwd()
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)

# Decks of the block simulations and the figures that each must print
DECKS = {
    "comparator": ("benches/model_comparator.sp", None,
                   ("offset_mv", "decision_up_0", "decision_down_0", "decision_up_1",
                    "decision_down_1", "decision_up_2", "decision_down_2", "integration_ns",
                    "ramp_trip_v")),
    "share": ("benches/model_share.sp", None,
              ("a0_share", "reset_residue_mv", "ph1_delay_ns")),
    "a0_hicm": ("benches/model_a0.sp", 0.1, ("a0_cycles", "pair_first_mv")),
    "a0_locm": ("benches/model_a0.sp", -0.1, ("a0_cycles", "pair_first_mv")),
}
NOISE_DECK = "benches/model_noise.sp"

# Solver settings of the A0 runs, tried in turn. Some long runs stop with a time
# step too small in a bench buffer at one setting and run through at another.
A0_ATTEMPTS = (("5n", "1e12"), ("2n", "1e12"), ("5n", "1e15"))

RESET_START_MV = 64.0
CLOCK_HZ = 10e6
LONG_CYCLES = 1024


class BlockError(RuntimeError):
    """A block simulation that failed or printed no usable figure."""


def progress(message):
    print(f"blocks: {message}", file=sys.stderr, flush=True)


def kit_stdcells():
    """The kit's standard-cell netlist, for the bench buffers."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / \
        "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BlockError(f"the kit's standard-cell netlist is missing: {path}")
    return path


def signoff_inputs():
    """Header and netlist that signoff wrote for this corner."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise BlockError(f"{name} is not set or names no file")
        paths.append(Path(value))
    return paths


def expand(path, depth=0):
    """Lines of a project deck with its project includes written in place.

    An include is looked up beside the including file, then from the project's
    root; absolute paths (the kit's) are kept as includes.
    """
    if depth > 8:
        raise BlockError(f"includes nest too deep at {path}")
    lines = []
    for line in path.read_text(encoding="utf-8").splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            name = match.group(2)
            found = [place for place in (path.parent / name, ROOT / name) if place.is_file()]
            if not found:
                raise BlockError(f"{path}: include {name} not found")
            lines += expand(found[0], depth + 1)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, header, netlist, settings=""):
    """A runnable deck: the bench's title, the corner, the cells, then its body.

    An optional control block of settings goes ahead of the body.
    """
    lines = expand(ROOT / deck)
    if not lines:
        raise BlockError(f"{deck} is empty")
    parts = [lines[0], f".include {header}", f".include {netlist}",
             f".include {kit_stdcells()}"]
    if settings:
        parts += [".control", settings, ".endc"]
    return "\n".join(parts + lines[1:]) + "\n"


def prepare_folder(folder):
    """A run folder whose .spiceinit loads the kit's device models."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BlockError(f"the kit's .spiceinit is missing: {init}")
    shutil.copyfile(init, folder / ".spiceinit")


def read_figures(text, needed):
    """Figures printed as `name = number`; the last one of each name counts."""
    try:
        return post.read_figures(text, needed)
    except post.FigureError as error:
        raise BlockError(str(error)) from error


def start(name, deck_text, folder):
    """Start one ngspice run on one thread in its own folder."""
    run_folder = folder / name
    prepare_folder(run_folder)
    (run_folder / "run.sp").write_text(deck_text, encoding="utf-8")
    log = open(run_folder / "run.log", "w", encoding="utf-8")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return process, log, run_folder


def finish(name, process, log, run_folder, needed):
    """Wait for a run and read its figures; any ngspice error voids it."""
    status = process.wait()
    log.close()
    text = (run_folder / "run.log").read_text(encoding="utf-8", errors="replace")
    if status != 0:
        raise BlockError(f"{name}: ngspice exited {status} (see {run_folder}/run.log)")
    for marker in ("Error", "error:", "timestep too small", "Timestep too small"):
        if marker in text:
            raise BlockError(f"{name}: ngspice reported '{marker}' (see {run_folder}/run.log)")
    progress(f"{name} done")
    return read_figures(text, needed)


def settings_of(common_mode, attempt):
    """The control block that the runner puts ahead of a deck's body."""
    if common_mode is None:
        return ""
    max_step, shunt = A0_ATTEMPTS[attempt]
    return f"set common_mode = {common_mode}\nset max_step = {max_step}\nset shunt = {shunt}"


def run_all(folder, jobs=3):
    """Run every block deck, at most jobs at a time, and gather their figures.

    An A0 run that fails is run again at the next of A0_ATTEMPTS, in a folder
    of its own, and the figures say which attempt gave them.
    """
    header, netlist = signoff_inputs()
    queue = [(name, 0) for name in DECKS]
    results = {}
    running = []
    try:
        while queue or running:
            while queue and len(running) < jobs:
                name, attempt = queue.pop(0)
                deck, common_mode, needed = DECKS[name]
                text = compose(deck, header, netlist, settings_of(common_mode, attempt))
                label = name if attempt == 0 else f"{name}_attempt{attempt + 1}"
                progress(f"starting {label}")
                running.append((name, attempt, needed) + start(label, text, folder))
            name, attempt, needed, process, log, run_folder = running[0]
            try:
                results[name] = finish(name, process, log, run_folder, needed)
                results[name]["attempt"] = attempt + 1
            except BlockError as error:
                if DECKS[name][1] is None or attempt + 1 >= len(A0_ATTEMPTS):
                    raise
                progress(f"{error}; trying again with {A0_ATTEMPTS[attempt + 1]}")
                queue.append((name, attempt + 1))
            running.pop(0)
    finally:
        stop([entry[3:] for entry in running])
    return results


def stop(runs):
    """Stop the runs still going, given as (process, log, folder), and close their logs."""
    for process, log, _ in runs:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.close()


def run_noise(folder, ramp_trip_v):
    """The comparator's input-referred noise density at its integrating point."""
    header, netlist = signoff_inputs()
    text = compose(NOISE_DECK, header, netlist)
    text = text.replace(".param ramp_trip=0.4", f".param ramp_trip={ramp_trip_v:.6g}")
    if f".param ramp_trip={ramp_trip_v:.6g}" not in text:
        raise BlockError("the noise deck has no ramp_trip parameter to set")
    process, log, run_folder = start("noise", text, folder)
    finish("noise", process, log, run_folder, ())
    return read_spectrum(run_folder / "noise.txt")


def read_spectrum(path):
    """Frequency and input-referred noise density from a wrdata file."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise BlockError(f"no noise spectrum: {err}") from err
    if header[:1] != ["frequency"] or len(header) < 2:
        raise BlockError(f"expected a header starting with frequency, got {header!r}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise BlockError(f"unreadable noise sample: {err}") from err
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] < 2:
        raise BlockError("the noise spectrum is too short")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0)
            and np.all(density >= 0)):
        raise BlockError("the noise spectrum holds a bad sample")
    return frequency, density


def integrated_noise(frequency, density, integration_s, low_hz):
    """Rms noise that an integration over integration_s passes, from low_hz up.

    The input stage integrates the input for integration_s before the latch
    takes over, which weights the input-referred density by the transfer of a
    boxcar window, sinc(pi f T)^2, whose noise bandwidth is 1/(2T). Below
    low_hz, the rate of a long conversion, noise acts as a slowly moving offset
    and is left out. This is an estimate: ngspice has no periodic noise
    analysis, and the latch's own noise, divided by the input stage's gain, is
    not included.
    """
    if integration_s <= 0 or low_hz <= 0:
        raise BlockError("integration time and lowest frequency must be positive")
    if frequency[0] > low_hz or frequency[-1] < 10 / integration_s:
        raise BlockError("the noise spectrum does not span the band to integrate")
    band = frequency >= low_hz
    f = frequency[band]
    weight = np.sinc(f * integration_s) ** 2
    return math.sqrt(trapezoid(density[band] ** 2 * weight, f))


def regeneration_ns(decision_1mv_ns, decision_30uv_ns):
    """Added decision time per e-fold of smaller overdrive."""
    slope = (decision_30uv_ns - decision_1mv_ns) / math.log(1e-3 / 30e-6)
    if slope <= 0:
        raise BlockError(f"decisions at 30 uV ({decision_30uv_ns} ns) are not slower than "
                         f"at 1 mV ({decision_1mv_ns} ns)")
    return slope


def decision_times(comparator):
    """Decision times for the model: the slower sign at 1 mV and 30 uV, the faster at 100 mV.

    The runs are numbered 0, 1 and 2 for 100 mV, 1 mV and 30 uV of overdrive.
    """
    return {
        "decision_100mv_ns": min(comparator["decision_up_0"], comparator["decision_down_0"]),
        "decision_1mv_ns": max(comparator["decision_up_1"], comparator["decision_down_1"]),
        "decision_30uv_ns": max(comparator["decision_up_2"], comparator["decision_down_2"]),
    }


def worst_a0(high, low):
    """The lower of the A0 values over cycles at the two input common modes."""
    return min(high, low)


def settle_error(settle_ns, share_ns):
    """Fraction of a share's step left when it ends, for an exponential settling.

    settle_ns is the time to 0.1 % of the step, so each settle_ns divides the
    remaining error by 1000.
    """
    if settle_ns <= 0 or share_ns <= 0:
        raise BlockError("settling and share times must be positive")
    return 1e-3 ** (share_ns / settle_ns)


def parameters(results, settle_ns, noise_mv, seed, clock_hz=CLOCK_HZ):
    """Model parameters from the block figures."""
    comparator = results["comparator"]
    decisions = decision_times(comparator)
    share = results["share"]
    half_period_ns = 0.5e9 / clock_hz
    return {
        "a0_share": share["a0_share"],
        "a0_cycles": worst_a0(results["a0_hicm"]["a0_cycles"], results["a0_locm"]["a0_cycles"]),
        "settle_error": settle_error(settle_ns, half_period_ns - share["ph1_delay_ns"]),
        "offset_mv": comparator["offset_mv"],
        "noise_mv": noise_mv,
        "seed": seed,
        "decision_ns": decisions["decision_1mv_ns"],
        "regeneration_ns": regeneration_ns(decisions["decision_1mv_ns"],
                                           decisions["decision_30uv_ns"]),
        "decision_min_ns": decisions["decision_100mv_ns"],
        "ph1_delay_ns": share["ph1_delay_ns"],
        "reset_fraction": share["reset_residue_mv"] / RESET_START_MV,
    }


def settle_of(folder):
    """Settling time of the share run, by the settling measurement."""
    waveform = folder / "share" / "settle.txt"
    result = subprocess.run([sys.executable, "-m", "danpi.settle", str(waveform)],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BlockError(f"settling measurement failed: {result.stderr.strip()}")
    return read_figures(result.stdout, ("settle_ns",))["settle_ns"]


def simulate(folder, jobs=3):
    """Every block figure, the noise estimate and the model parameters' sources."""
    folder = Path(folder)
    results = run_all(folder, jobs)
    comparator = results["comparator"]
    frequency, density = run_noise(folder, comparator["ramp_trip_v"])
    noise_mv = 1e3 * integrated_noise(frequency, density, 1e-9 * comparator["integration_ns"],
                                      CLOCK_HZ / LONG_CYCLES)
    settle_ns = settle_of(folder)
    return results, settle_ns, noise_mv


def print_figures(results, settle_ns, noise_mv):
    """The block figures, as the bench prints them."""
    comparator = results["comparator"]
    share = results["share"]
    print(f"offset_mv = {comparator['offset_mv']:.6g}")
    for name, value in decision_times(comparator).items():
        print(f"{name} = {value:.6g}")
    print(f"integration_ns = {comparator['integration_ns']:.6g}")
    print(f"noise_estimate_mv = {noise_mv:.6g}")
    print(f"a0_share = {share['a0_share']:.6g}")
    print(f"a0_cycles_hicm = {results['a0_hicm']['a0_cycles']:.6g}")
    print(f"a0_cycles_locm = {results['a0_locm']['a0_cycles']:.6g}")
    print(f"a0_attempt_hicm = {results['a0_hicm']['attempt']}")
    print(f"a0_attempt_locm = {results['a0_locm']['attempt']}")
    print(f"settle_ns = {settle_ns:.6g}")
    print(f"reset_residue_mv = {share['reset_residue_mv']:.6g}")
    print(f"ph1_delay_ns = {share['ph1_delay_ns']:.6g}")
