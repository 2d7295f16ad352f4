#!/usr/bin/env python3
"""ngspice runs for the command benches"""

import os
import subprocess

# Failure words in an ngspice log
FAILURES = ("error", "simulation interrupted", "timestep too small", "singular matrix", "no convergence")
FALLBACK = "transient op started"


class BenchError(Exception):
    """A run or record that leaves a bench without a figure."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_spice(folder, name, text, say, clear=()):
    """Write and run one deck in the folder, and fail on any sign of a failed simulation.

    clear names records of an earlier run in the folder that must not outlive it.
    """
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for stale in clear:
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
    if any(FALLBACK in line for line in lines):
        say(f"{name}.sp took its operating point from the transient fallback")
