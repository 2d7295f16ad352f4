#!/usr/bin/env python3
"""Wake-up envelope read-out"""

import argparse
import math
import os
import sys

import numpy as np

from records import WaveError, column, read_info, read_wave

POINTS = 64
STEPS_PER_PERIOD = 16
WINDOW_DB = 1.0
SETTLED_PERIODS = 5
REFERENCE_FOLDER = "reference"

# Largest change of the reference carrier between its last two read windows
REFERENCE_DRIFT_DB = 0.02


def carrier_amplitude(time, values, flo):
    """Peak amplitude of the LO carrier over one LO period, slid along the record.

    Returns (window centres, amplitudes), one window every 1/16 of a period.
    """
    period = 1.0 / flo
    count = int(math.floor((time[-1] - time[0]) / period))
    if count < SETTLED_PERIODS:
        raise WaveError(f"the record holds {count} LO periods, fewer than {SETTLED_PERIODS}")
    starts = time[0] + np.arange((count - 1) * STEPS_PER_PERIOD + 1) * (period / STEPS_PER_PERIOD)
    grid = starts[:, None] + np.arange(POINTS)[None, :] * (period / POINTS)
    sample = np.interp(grid.ravel(), time, values).reshape(grid.shape)
    phase = np.exp(-2j * np.pi * np.arange(POINTS) / POINTS)
    amplitudes = np.abs(sample @ phase) * 2.0 / POINTS
    return starts + period / 2, amplitudes


def final_level(centres, amplitude, period):
    """Mean amplitude of the windows that lie within the last few periods."""
    last = centres >= centres[-1] - (SETTLED_PERIODS - 1) * period
    return float(np.mean(amplitude[last]))


def wakeup_time(centres, amplitude, settled, release, period, window_db=WINDOW_DB):
    """Time from release until the amplitude enters and stays within window_db of settled.

    Returns (time, final_db). The time is None when the record ends outside the window,
    because the settling time then cannot be measured.
    """
    level = 20.0 * np.log10(np.maximum(amplitude, 1e-30) / settled)
    final_db = 20.0 * math.log10(max(final_level(centres, amplitude, period), 1e-30) / settled)
    outside = np.abs(level) > window_db
    if outside[-1] or abs(final_db) > window_db:
        return None, final_db
    after = np.where(outside & (centres > release))[0]
    if len(after) == 0:
        return 0.0, final_db

    # Interpolate the 1 dB crossing between the last window outside and the next
    index = after[-1]
    above = abs(level[index]) - window_db
    below = window_db - abs(level[index + 1])
    crossing = centres[index] + (centres[index + 1] - centres[index]) * above / (above + below)
    return float(max(crossing - release, 0.0)), final_db


def reference_level(folder):
    """Settled carrier of the reference run, read over its last periods.

    Returns (flo, amplitude, drift_db), where drift_db compares the last SETTLED_PERIODS
    periods with the SETTLED_PERIODS before them.
    """
    info = read_info(os.path.join(folder, "wave_info.txt"), ["flo_hz"])
    header, data = read_wave(os.path.join(folder, "wave.dat"))
    flo = info["flo_hz"]
    if flo <= 0:
        raise WaveError("the reference's flo_hz is not positive")
    period = 1.0 / flo
    time = data[:, 0]
    if time[-1] - time[0] < 2 * SETTLED_PERIODS * period:
        raise WaveError(f"the reference record holds fewer than {2 * SETTLED_PERIODS} LO periods")
    centres, amplitude = carrier_amplitude(time, column(header, data, "v(load)"), flo)
    settled = final_level(centres, amplitude, period)
    if not settled > 0:
        raise WaveError("the reference gives no carrier")

    # Compare with the windows one read-out span earlier
    before = centres <= centres[-1] - SETTLED_PERIODS * period
    earlier = final_level(centres[before], amplitude[before], period)
    if not earlier > 0:
        raise WaveError("the reference gives no carrier before its last periods")
    drift_db = 20.0 * math.log10(settled / earlier)
    return flo, settled, drift_db


def analyse(folder, reference=None):
    reference = reference or os.path.join(folder, REFERENCE_FOLDER)
    info = read_info(os.path.join(folder, "wave_info.txt"), ["flo_hz", "release_ns", "ready_ns"])
    header, data = read_wave(os.path.join(folder, "wave.dat"))
    time = data[:, 0]
    flo = info["flo_hz"]
    if flo <= 0:
        raise WaveError("flo_hz is not positive")
    period = 1.0 / flo
    release = info["release_ns"] * 1e-9
    if not time[0] <= release <= time[-1] - SETTLED_PERIODS * period:
        raise WaveError(f"release at {info['release_ns']:.3f} ns leaves fewer than "
                        f"{SETTLED_PERIODS} LO periods of the record after it")

    # Read the settled level from the reference run, which must have settled where it is read
    reference_flo, settled, drift_db = reference_level(reference)
    if abs(reference_flo - flo) > 1e-6 * flo:
        raise WaveError(f"the reference runs at {reference_flo:.6g} Hz and the macro at {flo:.6g} Hz")
    if abs(drift_db) > REFERENCE_DRIFT_DB:
        raise WaveError(f"the reference carrier still moves {drift_db:+.3f} dB over its last "
                        f"{2 * SETTLED_PERIODS} LO periods, so it has not settled")
    print(f"envelope: reference carrier {settled * 1e3:.2f} mV, {drift_db:+.4f} dB against "
          f"{SETTLED_PERIODS} periods earlier", file=sys.stderr)

    # Read the macro's envelope
    centres, dut = carrier_amplitude(time, column(header, data, "v(load)"), flo)
    print(f"envelope: {len(time)} samples, release at {info['release_ns']:.3f} ns", file=sys.stderr)

    # Settling time, which fails when it cannot be measured
    wake, final_db = wakeup_time(centres, dut, settled, release, period)
    if wake is None:
        raise WaveError(f"the output ends {final_db:.2f} dB from the reference or outside "
                        f"{WINDOW_DB} dB of it, so its settling time cannot be measured")
    wakeup_ns = wake * 1e9
    return {
        "settled_mv": settled * 1e3,
        "reference_drift_db": drift_db,
        "final_db": final_db,
        "final_error_db": abs(final_db),
        "wakeup_ns": wakeup_ns,
        "ready_ns": info["ready_ns"],
        "ready_margin_ns": info["ready_ns"] - wakeup_ns,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time from the carrier envelope")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with wave.dat and wave_info.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--reference", help="folder of the reference run (default: DIR/reference)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("envelope: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = analyse(args.dir, args.reference)
    except WaveError as error:
        print(f"envelope: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
