#!/usr/bin/env python3
"""Sequencer logic checks in Icarus and Verilator"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/sequencer.sv"]
BENCH = ["tests/rtl/sequencer_tb.sv", "tests/rtl/sequencer_model.sv"]
RESET = ["tests/rtl/sequencer_reset.sv"]
TOOLS = ["iverilog", "vvp", "verilator"]


class CheckError(Exception):
    pass


def log(message):
    print(f"sequencer_check: {message}", flush=True)


def run(command, log_path, echo_prefix=None):
    """Run one command in the project root, keep its output in log_path and return it."""
    log(" ".join(command))
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        lines = []
        for line in process.stdout:
            log_file.write(line)
            lines.append(line.rstrip("\n"))

            # Echo progress only, so that no tool line can pass for a figure
            if echo_prefix and line.startswith(echo_prefix):
                print(line.rstrip("\n"), flush=True)
        status = process.wait()
    return status, lines


def figure(lines, name):
    values = [match.group(1) for line in lines
              for match in [re.fullmatch(rf"{name} = (\d+)", line.strip())] if match]
    if len(values) != 1:
        raise CheckError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def build(command, folder, name):
    status, lines = run(command, os.path.join(folder, f"{name}.log"))
    if status != 0:
        print("\n".join(lines[-30:]), file=sys.stderr)
        raise CheckError(f"{name} failed with exit status {status}")


def simulate(command, folder, name, prefix, figure_name):
    status, lines = run(command, os.path.join(folder, f"{name}.log"), prefix)
    if status != 0:
        print("\n".join(lines[-30:]), file=sys.stderr)
        raise CheckError(f"{name} stopped with exit status {status}")
    return figure(lines, figure_name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, help="stimulus seed (default: the bench's own)")
    parser.add_argument("--require-zero", action="store_true",
                        help="exit non-zero unless every figure is 0")
    args = parser.parse_args()

    if not args.folder:
        log("no work folder given and SIGNOFF_DIR is not set")
        return 2
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        log(f"missing on PATH: {', '.join(missing)}")
        return 2

    # Record the tool versions, since the stimulus streams differ between them
    for command in (["iverilog", "-V"], ["verilator", "--version"]):
        version = subprocess.run(command, capture_output=True, text=True)
        first = (version.stdout or version.stderr).splitlines()
        log(f"{shutil.which(command[0])}: {first[0] if first else 'no version'}")

    plusargs = [f"+seed={args.seed}"] if args.seed is not None else []
    results = {}
    try:
        # Run the bench in Icarus
        log("Icarus bench")
        icarus_bench = os.path.join(folder, "sequencer_tb.vvp")
        # The RTL has no timescale and no delays, so it takes the bench's in silence
        build(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", icarus_bench] + BENCH + RTL,
              folder, "icarus_build")
        results["icarus_failures"] = simulate(["vvp", "-n", icarus_bench] + plusargs, folder,
                                              "icarus_bench", "sequencer_tb:", "icarus_failures")

        # Run the reset test in Icarus
        log("Icarus reset test")
        reset_test = os.path.join(folder, "sequencer_reset.vvp")
        build(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", reset_test] + RESET + RTL,
              folder, "reset_build")
        results["reset_unknowns"] = simulate(["vvp", "-n", reset_test], folder,
                                             "reset_test", "sequencer_reset:", "reset_unknowns")

        # Lint the RTL and run the bench under Verilator
        log("Verilator bench")
        build(["verilator", "--lint-only", "-Wall"] + RTL, folder, "verilator_lint")
        model_dir = os.path.join(folder, "verilator")
        shutil.rmtree(model_dir, ignore_errors=True)
        build(["verilator", "--binary", "--timing", "-j", "1",
               "--x-assign", "unique", "--x-initial", "unique",
               "--top-module", "sequencer_tb", "-Mdir", model_dir, "-o", "sequencer_tb"]
              + BENCH + RTL, folder, "verilator_build")
        # Randomise every flop that pd does not set, as a missing reset would leave it
        results["verilator_failures"] = simulate(
            [os.path.join(model_dir, "sequencer_tb"), "+verilator+seed+1",
             "+verilator+rand+reset+2"] + plusargs,
            folder, "verilator_bench", "sequencer_tb:", "verilator_failures")
    except CheckError as error:
        log(f"{error}, so no figure is given")
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    if args.require_zero and any(results.values()):
        log("failed: " + ", ".join(name for name, value in results.items() if value))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
