#!/usr/bin/env python3
"""Wake-up bench"""

import os
import subprocess
import sys

import envelope
from records import WaveError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MACRO_DECK = os.path.join(ROOT, "benches", "wakeup.sp")
REFERENCE_DECK = os.path.join(ROOT, "benches", "wakeup_reference.sp")

# Failure words in an ngspice log
FAILURES = ("error", "simulation interrupted", "timestep too small", "singular matrix", "no convergence")


class BenchError(Exception):
    """A run that leaves the bench without a figure."""


def say(message):
    print(f"wakeup: {message}", file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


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
    """Write and run one deck in the folder, and fail on any sign of a failed simulation."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for stale in ("wave.dat", "wave_info.txt"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(deck, "w") as handle:
        handle.write(text)
    say(f"running {deck}")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        lines = handle.read().lower().splitlines()
    found = [line for line in lines if any(word in line for word in FAILURES)
             and "warning" not in line and line.strip() != "errors"]
    if status != 0 or found:
        detail = found[0].strip() if found else f"exit status {status}"
        raise BenchError(f"{name}.sp failed ({detail}), see {log}")
    if any("transient op started" in line for line in lines):
        say(f"{name}.sp took its operating point from the transient fallback")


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
