"""Runs of the modulator model with the decimator RTL."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

from danpi import spectrum
from danpi.codes import ideal_code

# Sources are read from the project root that the command starts in, which is a
# patched copy when signoff runs a planted fault.
ROOT = Path.cwd()
SOURCES = ("rtl/danpi_decimator.sv", "model/danpi_model.sv", "model/danpi_model_tb.sv")
PARAMETERS = (
    "a0_share", "a0_cycles", "settle_error", "offset_mv", "noise_mv", "seed",
    "decision_ns", "regeneration_ns", "decision_min_ns", "ph1_delay_ns", "reset_fraction",
)
TYPICAL = {
    "a0_share": 1040.0,
    "a0_cycles": 940.0,
    "settle_error": 1e-12,
    "offset_mv": -0.09,
    "noise_mv": 0.3,
    "seed": 1,
    "decision_ns": 2.3,
    "regeneration_ns": 0.25,
    "decision_min_ns": 1.0,
    "ph1_delay_ns": 2.2,
    "reset_fraction": 2e-5,
}
CLOCK_NS = 100.0
LENGTH_PIN = {1024: 0, 256: 1}
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

_built = {}


class ModelError(RuntimeError):
    """A model run that failed or left codes that cannot be read."""


def build(folder):
    """Compile the model bench once per process into folder; return the vvp file."""
    folder = Path(folder).resolve()
    if folder in _built:
        return _built[folder]
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "danpi_model.vvp"
    log = folder / "iverilog.log"
    if vvp.exists():
        vvp.unlink()
    command = ["iverilog", "-g2012", "-s", "danpi_model_tb", "-o", str(vvp)]
    command += [str(ROOT / source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as err:
        raise ModelError(f"cannot run iverilog: {err}") from err
    log.write_text(result.stdout + result.stderr, encoding="utf-8")
    if result.returncode != 0 or not vvp.is_file():
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{result.stderr[-2000:]}")
    _built[folder] = vvp
    return vvp


def plusarg_value(name, value):
    """A finite value as vvp reads it."""
    if isinstance(value, bool):
        raise ModelError(f"{name} = {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{name} = {value!r} is not a number") from err
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return repr(value)


def plusargs(parameters, stimulus, conversions, length):
    """Plusargs of one run; every model parameter must be given."""
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"model parameters missing: {missing}, unknown: {unknown}")
    if length not in LENGTH_PIN:
        raise ModelError(f"a conversion is 256 or 1024 cycles, got {length}")
    if not isinstance(conversions, int) or conversions < 1:
        raise ModelError(f"conversions must be a positive integer, got {conversions!r}")

    # Model parameters
    args = []
    for name in PARAMETERS:
        if name == "seed":
            seed = parameters[name]
            if isinstance(seed, bool) or not isinstance(seed, int) or abs(seed) >= 2**31:
                raise ModelError(f"seed = {seed!r} is not a 32-bit integer")
            args.append(f"+seed={seed}")
        else:
            args.append(f"+{name}={plusarg_value(name, parameters[name])}")

    # Bench settings and input
    kind = stimulus.get("input")
    args += [
        f"+clock_ns={plusarg_value('clock_ns', stimulus.get('clock_ns', CLOCK_NS))}",
        f"+vdda_v={plusarg_value('vdda_v', stimulus.get('vdda_v'))}",
        f"+length={LENGTH_PIN[length]}",
        f"+conversions={conversions}",
        f"+input={kind}",
    ]
    if kind == "dc":
        args.append(f"+vin_v={plusarg_value('vin_v', stimulus.get('vin_v'))}")
    elif kind == "sine":
        args.append(f"+amplitude_v={plusarg_value('amplitude_v', stimulus.get('amplitude_v'))}")
        args.append(f"+frequency_hz={plusarg_value('frequency_hz', stimulus.get('frequency_hz'))}")
    elif kind == "sequence":
        values = list(stimulus.get("vin_list") or [])
        if len(values) < conversions:
            raise ModelError(f"{conversions} conversions need as many values in vin_list")
        args.append("+vin_list=" + ",".join(plusarg_value("vin_list", value) for value in values))
    else:
        raise ModelError(f"input must be dc, sine or sequence, got {kind!r}")
    return args


def run(vvp, parameters, stimulus, conversions, length, folder, name="run"):
    """Codes of conversions whole conversions of length cycles (256 or 1024).

    stimulus holds vdda_v, input (dc, sine or sequence) and vin_v,
    amplitude_v and frequency_hz, or vin_list, and may hold clock_ns.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes_path = folder / f"{name}.codes"
    log_path = folder / f"{name}.log"
    command = ["vvp", "-n", str(vvp)] + plusargs(parameters, stimulus, conversions, length)
    command.append(f"+codes={codes_path}")
    if codes_path.exists():
        codes_path.unlink()

    # Run the bench and keep its log
    # The bench stops itself when a valid pulse is overdue, so no time limit is set here.
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as err:
        raise ModelError(f"cannot run vvp: {err}") from err
    log_path.write_text(" ".join(command) + "\n" + result.stdout + result.stderr,
                        encoding="utf-8")
    if result.returncode != 0:
        raise ModelError(f"vvp failed for {name} (exit {result.returncode}), see {log_path}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    if f"conversions = {conversions}" not in result.stdout:
        raise ModelError(f"vvp ended without finishing {conversions} conversions, see {log_path}")

    try:
        return spectrum.read_codes(codes_path, length, conversions)
    except spectrum.SpectrumError as err:
        raise ModelError(str(err)) from err


def read_parameters(path):
    """Model parameters written as `name = value` lines; # starts a comment."""
    parameters = {}
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise ModelError(f"cannot read parameters: {err}") from err
    for line_number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        if not match or match.group(1) not in PARAMETERS:
            raise ModelError(f"{path}:{line_number}: not a model parameter: {line!r}")
        name, value = match.groups()
        try:
            parameters[name] = int(value) if name == "seed" else float(value)
        except ValueError as err:
            raise ModelError(f"{path}:{line_number}: unreadable value: {line!r}") from err
    return parameters


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="danpi.model", description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="file of `name = value` model parameters")
    source.add_argument("--typical", action="store_true", help="use the typical parameters")
    parser.add_argument("--seed", type=int, help="seed in place of the one given")
    parser.add_argument("--folder", required=True, help="folder for the build and the runs")
    parser.add_argument("--name", default="run", help="name of the run's files")
    parser.add_argument("--vdda", type=float, required=True, help="analog supply in volts")
    parser.add_argument("--clock-ns", type=float, default=CLOCK_NS, help="clock period")
    parser.add_argument("--cycles", type=int, choices=sorted(LENGTH_PIN), required=True)
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--input", choices=("dc", "sine", "sequence"), required=True)
    parser.add_argument("--vin", type=float, help="dc input in volts")
    parser.add_argument("--vin-list", help="comma-separated volts, one conversion each")
    parser.add_argument("--amplitude-dbfs", type=float, help="sine amplitude against vdda")
    parser.add_argument("--near-hz", type=float, default=1000.0,
                        help="the sine lands on the coherent bin nearest this frequency")
    args = parser.parse_args(argv)

    try:
        parameters = dict(TYPICAL) if args.typical else read_parameters(args.params)
        if args.seed is not None:
            parameters["seed"] = args.seed
        stimulus = {"input": args.input, "vdda_v": args.vdda, "clock_ns": args.clock_ns}
        signal_bin = None
        if args.input == "dc":
            stimulus["vin_v"] = args.vin
            values = [args.vin] * args.conversions
        elif args.input == "sequence":
            values = [float(value) for value in (args.vin_list or "").split(",") if value]
            stimulus["vin_list"] = values
        else:
            if args.amplitude_dbfs is None:
                raise ModelError("a sine needs --amplitude-dbfs")
            rate_hz = 1e9 / (args.clock_ns * args.cycles)
            frequency, signal_bin = spectrum.coherent_frequency(args.near_hz, args.conversions,
                                                                rate_hz)
            stimulus["amplitude_v"] = args.vdda * 10.0 ** (args.amplitude_dbfs / 20.0)
            stimulus["frequency_hz"] = frequency

        # Compile and run
        print(f"model: compiling into {args.folder}", file=sys.stderr)
        vvp = build(args.folder)
        print(f"model: running {args.conversions} conversions of {args.cycles} cycles",
              file=sys.stderr)
        start = child_cpu_s()
        codes = run(vvp, parameters, stimulus, args.conversions, args.cycles, args.folder,
                    args.name)
        cpu = child_cpu_s() - start

        # Report
        if args.input == "sine":
            result = spectrum.analyse(codes, args.cycles, args.vdda, signal_bin)
            print(f"frequency_hz = {stimulus['frequency_hz']:.9g}")
            print(f"signal_bin = {signal_bin}")
            print(f"amplitude_v = {result['amplitude_v']:.6g}")
            print(f"sndr_db = {result['sndr_db']:.3f}")
        else:
            for value, code in zip(values, codes):
                print(f"vin_v = {value:.6g}")
                print(f"ideal_code = {ideal_code(value, args.vdda, args.cycles):.3f}")
                print(f"code = {code}")
        print(f"cpu_s = {cpu:.3f}")
    except (ModelError, spectrum.SpectrumError, ValueError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
