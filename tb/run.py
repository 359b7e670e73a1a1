#!/usr/bin/env python3
"""Sequencer testbench runner"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Functional cell models with no delay
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]

BENCHES = {
    "reset": {
        "top": "sequencer_reset_tb",
        "sources": ["rtl/sequencer.sv", "tb/sequencer_reset_tb.sv"],
        "params": None,
        "figure": "unknown_outputs",
    },
    "bench": {
        "top": "sequencer_tb",
        "sources": ["model/sram64x4.sv", "rtl/sequencer.sv", "tb/sequencer_tb.sv"],
        "params": "model/tt.params",
        "figure": "failures",
    },
}


class BenchError(Exception):
    pass


def run(command, log_path):
    """Run a command from the project root, echo and log its output."""
    try:
        result = subprocess.run(command, cwd=PROJECT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    Path(log_path).write_text(result.stdout)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def figure(output, name):
    """Return the one value printed as 'name = N'."""
    values = re.findall(rf"^{name} = (-?\d+)\s*$", output, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def plusargs(bench, params=None):
    """Return the simulator's plusargs, with the model's parameter file checked."""
    if bench["params"] is None:
        if params is not None:
            raise BenchError("this bench takes no parameter file")
        return []
    path = Path(params or bench["params"])
    if not (PROJECT / path).is_file():
        raise BenchError(f"missing parameter file {path}")
    return [f"+params={path}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", help="folder for the compiled bench and logs")
    parser.add_argument("--params", help="model parameter file, relative to the project (bench only)")
    args = parser.parse_args()

    bench = BENCHES[args.bench]
    arguments = plusargs(bench, args.params)
    default_work = os.environ.get("SIGNOFF_DIR") or PROJECT / "build/tb" / args.bench
    work = Path(args.work or default_work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Check the sources
    sources = [PROJECT / source for source in bench["sources"]]
    for path in KIT_MODELS + sources:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # Compile with the kit's cell models
    image = work / f"{bench['top']}.vvp"
    image.unlink(missing_ok=True)
    print(f"seq{args.bench}: compiling {bench['top']} in Icarus from {', '.join(bench['sources'])} "
          f"with the kit's cell models {', '.join(path.name for path in KIT_MODELS)} ({' '.join(KIT_DEFINES)})",
          flush=True)
    compile_output = run(["iverilog", "-g2012", *KIT_DEFINES, "-s", bench["top"],
                          "-o", str(image), *map(str, KIT_MODELS), *map(str, sources)],
                         work / "compile.log")
    if re.search(r"\berror\b", compile_output, re.I):
        raise BenchError("the compiler reported an error")

    # Simulate from the project root, so that plusargs name project files
    print(f"seq{args.bench}: simulating" + "".join(f" with {plusarg}" for plusarg in arguments), flush=True)
    output = run(["vvp", "-n", str(image), *arguments], work / "simulation.log")
    if re.search(r"^(ERROR|FATAL)", output, re.M):
        raise BenchError("the simulation reported an error")
    figure(output, bench["figure"])


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tb: error: {error}", file=sys.stderr)
        sys.exit(1)
