"""Stand-in for signoff sim in the sweep's tests: a conversion at vin = 0 stops."""

import argparse
import sys
from pathlib import Path

CASES = Path(__file__).parent

parser = argparse.ArgumentParser()
parser.add_argument("action")
parser.add_argument("config")
parser.add_argument("bench")
parser.add_argument("--corner")
parser.add_argument("--at")
parser.add_argument("-j")
parser.add_argument("--out")
args = parser.parse_args()

vin = float(args.at.split("=")[1])
vdd = {"tt": 1.2, "slow": 1.08, "fast": 1.32}[args.corner]
cycles = 1024 if "long" in args.bench else 256
folder = Path(args.out) / "spec" / args.bench / f"{args.corner}_vin_{vin}"
folder.mkdir(parents=True)
if vin == 0 and not args.bench.endswith("tight"):
    (folder / "run.log").write_text((CASES / "stopped.log").read_text())
    print(f"{args.bench} {args.corner}: ngspice stopped")
    sys.exit(1)
code = round((cycles - 1) * (1 + vin / vdd) / 2)
(folder / "run.log").write_text(f"cycles = {cycles}\nvdd_v = {vdd}\nvin_v = {vin:.9g}\ncode = {code}\n"
                                "valid_count = 1\n")
print(f"{args.bench} {args.corner}: code={code}")
