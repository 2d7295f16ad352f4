#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import envelope  # noqa: E402
import harmonics  # noqa: E402
from records import WaveError, column, read_info, read_wave  # noqa: E402


def finish(figure, axes, output, title, legend=False):
    axes.set_title(title, fontsize=9)
    if legend:
        axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def spectrum_plot(folder, output, title):
    info = read_info(os.path.join(folder, "wave_info.txt"), ["fbb_hz"])
    header, data = read_wave(os.path.join(folder, "wave.dat"))
    time = data[:, 0]
    fbb = info["fbb_hz"]
    spectrum = harmonics.windows(time, column(header, data, "v(rfout)"), fbb)[-1]
    wanted = abs(spectrum[harmonics.BIN_WANTED])
    bins = np.arange(1, 100)
    level = 20 * np.log10(np.maximum(abs(spectrum[bins]), 1e-12) / wanted)

    # Draw the spectrum against LO multiples
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.vlines(bins * fbb / 1e6, -120, level, linewidth=1.2)
    for name, index in (("LO+fbb", harmonics.BIN_WANTED), ("image", harmonics.BIN_IMAGE),
                        ("3LO-fbb", harmonics.BIN_HR3), ("5LO+fbb", harmonics.BIN_HR5)):
        axes.annotate(name, (index * fbb / 1e6, level[index - 1]), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level at rfout (dBc)")
    axes.set_ylim(-100, 10)
    finish(figure, axes, output, title)


def wakeup_plot(folder, output, title):
    info = read_info(os.path.join(folder, "wave_info.txt"), ["flo_hz", "release_ns"])
    header, data = read_wave(os.path.join(folder, "wave.dat"))
    time = data[:, 0]
    centres, amplitude = envelope.carrier_amplitude(time, column(header, data, "v(load)"), info["flo_hz"])
    _, reference = envelope.carrier_amplitude(time, column(header, data, "v(load_ref)"), info["flo_hz"])

    # Draw both envelopes against time from release
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    start = info["release_ns"]
    axes.plot(centres * 1e9 - start, amplitude * 1e3, label="released from power-down")
    axes.plot(centres * 1e9 - start, reference * 1e3, "--", label="enabled from time zero")
    axes.set_xlabel("time from pd falling (ns)")
    axes.set_ylabel("carrier at the 50 ohm load (mV peak)")
    finish(figure, axes, output, title, legend=True)


def frequency_plot(folders, output, title):
    points = []
    for folder in folders:
        info = read_info(os.path.join(folder, "wave_info.txt"), ["fbb_hz"])
        figures = harmonics.analyse("chain", folder)
        points.append((16 * info["fbb_hz"] / 1e6, figures["hr3_db"], figures["hr5_db"]))
        print(f"plots: {folder}: LO {points[-1][0]:.1f} MHz, HR3 {points[-1][1]:.2f} dB, "
              f"HR5 {points[-1][2]:.2f} dB")
    points.sort()
    frequency, hr3, hr5 = (np.array(values) for values in zip(*points))

    # Draw HR3 and HR5 against the LO frequency
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency, hr3, "o-", label="HR3 (3LO - fbb)")
    axes.plot(frequency, hr5, "s-", label="HR5 (5LO + fbb)")
    axes.axhline(32, color="k", linewidth=0.8, linestyle=":", label="limit, 32 dB")
    axes.set_xlabel("LO frequency (MHz)")
    axes.set_ylabel("rejection at rfout (dB)")
    axes.set_ylim(20, 80)
    finish(figure, axes, output, title, legend=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from bench records")
    parser.add_argument("kind", choices=["spectrum", "wakeup", "frequency"])
    parser.add_argument("folder", nargs="+",
                        help="run folder holding wave.dat and wave_info.txt (several for frequency)")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if args.kind == "frequency":
            frequency_plot(args.folder, args.output, args.title)
        elif len(args.folder) != 1:
            raise WaveError(f"{args.kind} takes one run folder")
        elif args.kind == "spectrum":
            spectrum_plot(args.folder[0], args.output, args.title)
        else:
            wakeup_plot(args.folder[0], args.output, args.title)
    except WaveError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
