#!/usr/bin/env python3
"""Coherent harmonic read-out"""

import argparse
import math
import os
import sys

import numpy as np

from records import WaveError, column, read_info, read_wave

LOAD_OHM = 50.0
POINTS = 8192

# Bins of one baseband period at LO = 16 fbb
LO_BINS = 16
BIN_WANTED = 17
BIN_IMAGE = 15
BIN_HR3 = 47
BIN_HR5 = 81
BIN_CARRIER = 16


def windows(time, values, fbb, count=None):
    """Split the record into whole baseband periods, counted back from its end.

    Returns a list of complex spectra (peak amplitude per bin), oldest first.
    """
    period = 1.0 / fbb
    span = time[-1] - time[0]
    whole = int(math.floor(span / period * (1 + 1e-9)))
    if whole < 1:
        raise WaveError(f"the record spans {span * 1e9:.3f} ns, less than one baseband period of {period * 1e9:.3f} ns")
    if count is not None:
        whole = min(whole, count)
    spectra = []
    for index in range(whole, 0, -1):
        start = time[-1] - index * period
        grid = start + np.arange(POINTS) * (period / POINTS)
        sample = np.interp(grid, time, values)
        spectra.append(np.fft.rfft(sample) * 2.0 / POINTS)
    return spectra


def period_mean(time, values, start, period):
    """Mean of the record over one period from start, on a uniform grid."""
    grid = start + (np.arange(POINTS) + 0.5) * (period / POINTS)
    return float(np.mean(np.interp(grid, time, values)))


def drift_mv(time, values, fbb, flo):
    """Change of the mean over one LO period across one baseband period, in mV.

    The LO period that ends the window is compared with the one just before it starts,
    exactly one baseband period earlier, so every steady tone of the record cancels and
    only the settling is left. Two LO periods inside the window would keep part of the
    wanted tone at LO + fbb, which is not a whole number of cycles in an LO period.
    """
    period = 1.0 / flo
    before = time[-1] - 1.0 / fbb - period
    if before < time[0] - 1e-6 * period:
        raise WaveError("the record does not hold the LO period before its last window")
    first = period_mean(time, values, before, period)
    last = period_mean(time, values, time[-1] - period, period)
    return (last - first) * 1e3


def db_ratio(wanted, unwanted):
    if unwanted == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20.0 * math.log10(wanted / unwanted)


def worse(*figures):
    """The worse (lower) of several rejection figures in dB."""
    return min(figures)


def chain_figures(spectrum_out, spectrum_load=None):
    wanted = abs(spectrum_out[BIN_WANTED])
    figures = {
        "hr3_db": db_ratio(wanted, abs(spectrum_out[BIN_HR3])),
        "hr5_db": db_ratio(wanted, abs(spectrum_out[BIN_HR5])),
        "image_db": db_ratio(wanted, abs(spectrum_out[BIN_IMAGE])),
        "vout_mv": wanted * 1e3,
    }
    figures["hr_db"] = worse(figures["hr3_db"], figures["hr5_db"])
    if spectrum_load is not None:
        peak = abs(spectrum_load[BIN_WANTED])
        watts = peak * peak / (2.0 * LOAD_OHM)
        figures["pout_dbm"] = 10.0 * math.log10(watts / 1e-3) if watts > 0 else -math.inf
    return figures


def ripple_figures(spectrum_out):
    carrier = abs(spectrum_out[BIN_CARRIER])
    lower = -db_ratio(carrier, abs(spectrum_out[BIN_CARRIER - 1]))
    upper = -db_ratio(carrier, abs(spectrum_out[BIN_CARRIER + 1]))
    return {
        "sideband_lower_dbc": lower,
        "sideband_upper_dbc": upper,
        "sideband_dbc": max(lower, upper),
        "carrier_mv": carrier * 1e3,
    }


def analyse(mode, folder):
    info = read_info(os.path.join(folder, "wave_info.txt"), ["flo_hz", "fbb_hz"])
    header, data = read_wave(os.path.join(folder, "wave.dat"))
    time = data[:, 0]
    flo = info["flo_hz"]
    fbb = info["fbb_hz"]
    if fbb <= 0:
        raise WaveError("fbb_hz is not positive")

    # Every bin assumes LO = 16 fbb exactly
    if abs(flo - LO_BINS * fbb) > 1e-6 * flo:
        raise WaveError(f"LO {flo:.6e} Hz is not {LO_BINS} times the tone {fbb:.6e} Hz")
    rfout = column(header, data, "v(rfout)")
    out = windows(time, rfout, fbb)
    drift = drift_mv(time, rfout, fbb, flo)

    if mode == "chain":
        load = windows(time, column(header, data, "v(load)"), fbb)
        figures = chain_figures(out[-1], load[-1])
        figures["drift_mv"] = drift
        if "core_i" in header:
            core = chain_figures(windows(time, column(header, data, "core_i"), fbb)[-1])
            for name in ("hr3_db", "hr5_db", "hr_db", "image_db"):
                figures["core_current_" + name] = core[name]
        if len(out) > 1:
            earlier = chain_figures(out[-2], load[-2])
            figures["window_delta_db"] = max(
                abs(figures[name] - earlier[name]) for name in ("hr3_db", "hr5_db", "pout_dbm"))
        return figures
    if mode == "ripple":
        figures = ripple_figures(out[-1])
        figures["drift_mv"] = drift
        return figures
    raise WaveError(f"unknown mode {mode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coherent harmonic read-out of a bench record")
    parser.add_argument("mode", choices=["chain", "ripple"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with wave.dat and wave_info.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("harmonics: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = analyse(args.mode, args.dir)
    except WaveError as error:
        print(f"harmonics: error: {error}", file=sys.stderr)
        return 1
    # Check every figure before printing any, so a failed run prints none
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"harmonics: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
