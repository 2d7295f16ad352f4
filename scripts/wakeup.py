#!/usr/bin/env python3
"""Wake-up bench"""

import os
import sys

import envelope
import spice_run
from records import WaveError
from spice_run import BenchError, setting

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MACRO_DECK = os.path.join(ROOT, "benches", "wakeup.sp")
REFERENCE_DECK = os.path.join(ROOT, "benches", "wakeup_reference.sp")


def say(message):
    print(f"wakeup: {message}", file=sys.stderr, flush=True)


def deck_text(path, header, netlist):
    """The deck with the corner header and the cells ahead of its body, every include absolute."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2:
            include = words[1].strip("\"'")
            if not os.path.isabs(include):
                include = os.path.join(ROOT, include)
            if not os.path.isfile(include):
                raise BenchError(f"{path} includes {include}, which is missing")
            line = f".include {include}"
        body.append(line)
    return "\n".join(body) + "\n"


def run_spice(folder, name, text):
    """Run one deck with the records of an earlier run in its folder cleared."""
    spice_run.run_spice(folder, name, text, say, clear=("wave.dat", "wave_info.txt"))


def main():
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")

    # Run the macro from power-down, then the reference alone in its own folder
    run_spice(folder, "macro", deck_text(MACRO_DECK, header, netlist))
    run_spice(os.path.join(folder, envelope.REFERENCE_FOLDER), "reference",
              deck_text(REFERENCE_DECK, header, netlist))

    # Read both envelopes
    figures = envelope.analyse(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveError) as error:
        print(f"wakeup: error: {error}", file=sys.stderr)
        sys.exit(1)
