#!/usr/bin/env python3
"""Wake-up envelope read-out"""

import argparse
import math
import os
import sys

import numpy as np

from records import WaveError, column, read_info, read_wave

POINTS = 64
WINDOW_DB = 1.0
SETTLED_PERIODS = 5


def carrier_amplitude(time, values, flo):
    """Peak amplitude of the LO carrier in each whole LO period; returns (period ends, amplitudes)."""
    period = 1.0 / flo
    count = int(math.floor((time[-1] - time[0]) / period))
    if count < SETTLED_PERIODS:
        raise WaveError(f"the record holds {count} LO periods, fewer than {SETTLED_PERIODS}")
    ends = []
    amplitudes = []
    phase = np.exp(-2j * np.pi * np.arange(POINTS) / POINTS)
    for index in range(count):
        start = time[0] + index * period
        grid = start + np.arange(POINTS) * (period / POINTS)
        sample = np.interp(grid, time, values)
        amplitudes.append(abs(np.sum(sample * phase)) * 2.0 / POINTS)
        ends.append(start + period)
    return np.array(ends), np.array(amplitudes)


def wakeup_time(ends, amplitude, settled, release, window_db=WINDOW_DB):
    """Time from release until the amplitude enters and stays within window_db of settled.

    Returns (time, final_db): time is None where the record ends outside the window.
    """
    level = 20.0 * np.log10(np.maximum(amplitude, 1e-30) / settled)
    final_db = float(np.mean(level[-SETTLED_PERIODS:]))
    outside = np.abs(level) > window_db
    if outside[-1] or abs(final_db) > window_db:
        return None, final_db
    after = np.where(outside & (ends > release))[0]
    if len(after) == 0:
        return 0.0, final_db
    return float(ends[after[-1]] - release), final_db


def analyse(folder):
    info = read_info(os.path.join(folder, "wave_info.txt"), ["flo_hz", "release_ns", "ready_ns"])
    header, data = read_wave(os.path.join(folder, "wave.dat"))
    time = data[:, 0]
    flo = info["flo_hz"]
    if flo <= 0:
        raise WaveError("flo_hz is not positive")
    release = info["release_ns"] * 1e-9
    ends, dut = carrier_amplitude(time, column(header, data, "v(load)"), flo)
    _, reference = carrier_amplitude(time, column(header, data, "v(load_ref)"), flo)
    settled = float(np.mean(reference[-SETTLED_PERIODS:]))
    if not settled > 0:
        raise WaveError("the reference copy gives no carrier")
    span = (time[-1] - release) * 1e9
    wake, final_db = wakeup_time(ends, dut, settled, release)
    figures = {
        "settled_mv": settled * 1e3,
        "final_db": final_db,
    }
    if wake is None:
        print(f"envelope: the output ends {final_db:.2f} dB from the reference copy, outside "
              f"{WINDOW_DB} dB; wakeup_ns is the record's length after release")
        figures["wakeup_ns"] = span
    else:
        figures["wakeup_ns"] = wake * 1e9
    figures["ready_margin_ns"] = info["ready_ns"] - figures["wakeup_ns"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time from the carrier envelope")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with wave.dat and wave_info.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("envelope: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = analyse(args.dir)
    except WaveError as error:
        print(f"envelope: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
