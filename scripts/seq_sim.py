#!/usr/bin/env python3
"""Build and run the sequencer's Icarus benches, or the d_cosim image, from the project root."""

import re
import subprocess
import sys

RTL = "rtl/sequencer.sv"
BUILD = "build/rtl"

BENCHES = {
    "tb": ("tests/seq/seq_tb.sv", ["failures", "checks"]),
    "reset": ("tests/seq/seq_reset_tb.sv", ["unknown_outputs"]),
}


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"{command[0]} failed with exit code {result.returncode}")
    return result.stdout


def build_cosim():
    # d_cosim loads this image by path, see benches/common/sequencer.spice
    run(["iverilog", "-g2012", "-o", f"{BUILD}/sequencer.vvp", RTL])


def run_bench(name):
    source, figures = BENCHES[name]
    image = f"{BUILD}/seq_{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, RTL, source])
    output = run(["vvp", "-n", image])

    for figure in figures:
        found = re.findall(rf"^{figure} = (-?\d+)$", output, flags=re.M)
        if len(found) != 1:
            sys.stderr.write(output)
            sys.exit(f"{figure} missing from the {name} bench output")
        print(f"{figure} = {found[0]}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tb", "reset", "cosim"):
        sys.exit("usage: seq_sim.py tb|reset|cosim")
    subprocess.run(["mkdir", "-p", BUILD], check=True)
    if sys.argv[1] == "cosim":
        build_cosim()
    else:
        run_bench(sys.argv[1])


if __name__ == "__main__":
    main()
