#!/usr/bin/env python3
"""Run times and operating points of a sign-off run"""

import argparse
import os
import sys
from collections import defaultdict

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log")
FALLBACK = "Transient op started"


def runs(top):
    """Every run folder below top, with its bench class, wall seconds and fallback count."""
    for folder, _, files in os.walk(top):
        start = next((name for name in STARTS if name in files), None)
        end = next((name for name in ENDS if name in files), None)
        if start is None or end is None:
            continue
        seconds = os.path.getmtime(os.path.join(folder, end)) - os.path.getmtime(os.path.join(folder, start))
        fallbacks = 0
        for inner, _, names in os.walk(folder):
            for name in names:
                if name.endswith(".log"):
                    with open(os.path.join(inner, name), errors="replace") as handle:
                        fallbacks += handle.read().count(FALLBACK)
        parts = os.path.relpath(folder, top).split(os.sep)
        yield parts, max(seconds, 0.0), fallbacks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run times and fallback operating points of a sign-off run")
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/gosweave")
    args = parser.parse_args(argv)

    # Sum each bench class, faults apart
    total = defaultdict(float)
    count = defaultdict(int)
    fell = []
    for top in args.folders:
        if not os.path.isdir(top):
            print(f"run_times: error: {top} is not a folder", file=sys.stderr)
            return 1
        config = os.path.basename(os.path.normpath(top))
        for parts, seconds, fallbacks in runs(top):
            group = "fault " + parts[1] if parts[0] == "faults" and len(parts) > 2 else parts[-2] if len(parts) > 1 else parts[-1]
            key = (config, group)
            total[key] += seconds
            count[key] += 1
            if fallbacks:
                fell.append("/".join([config] + parts))
    if not total:
        print("run_times: error: no run folders found", file=sys.stderr)
        return 1

    # Print the table, one thread per run, so wall time is CPU time
    print("| Configuration | Bench | Runs | CPU-minutes |")
    print("|---|---|---|---|")
    for key in sorted(total, key=lambda item: -total[item]):
        print(f"| {key[0]} | {key[1]} | {count[key]} | {total[key] / 60:.1f} |")
    print(f"| all | all | {sum(count.values())} | {sum(total.values()) / 60:.1f} |")
    print(f"runs with a transient operating point: {len(fell)}")
    for name in sorted(fell):
        print(f"  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
