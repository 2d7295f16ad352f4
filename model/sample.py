#!/usr/bin/env python3
"""Model yield sample"""

import argparse
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import bench  # noqa: E402
import core_netlist  # noqa: E402
import decks  # noqa: E402
import hrmodel  # noqa: E402
import measure  # noqa: E402
import records  # noqa: E402

# LO path run: settling before the window, and the chain bench's window of LO periods
SETTLE = 8e-9
PERIODS = hrmodel.PERIODS


def blocks(folder, header, netlist_path, netlist, vclk, flo):
    """Transfer, branch-node capacitance and switch curve, shared by every sample."""
    bench.run_spice(folder, "block", decks.block_deck(header, netlist_path, sorted(netlist), flo,
                                                      max(hrmodel.BINS) + 1))
    unit = netlist[sorted(netlist)[0]]
    bench.run_spice(folder, "switch", decks.switch_deck(header, bench.unit_deck_line(unit), vclk))
    transfer = measure.transfer(folder, flo / hrmodel.PERIODS)
    capacitance = measure.branch_capacitance(os.path.join(folder, "branch_farad.txt"))
    figures = {
        "transfer_3lo_db": 20 * math.log10(abs(transfer.table[hrmodel.BIN_HR3]["sum_p"][2])
                                           / abs(transfer.table[hrmodel.BIN_WANTED]["sum_p"][2])),
        "transfer_5lo_db": 20 * math.log10(abs(transfer.table[hrmodel.BIN_HR5]["sum_p"][2])
                                           / abs(transfer.table[hrmodel.BIN_WANTED]["sum_p"][2])),
        "branch_farad_mean_ff": float(np.mean(list(capacitance.values()))) * 1e15,
    }
    return figures


def ideal_baseband():
    """The bench DAC's tone, I = cos and Q = -sin, at the baseband nodes."""
    peak = decks.chain_value("bb_pk")
    i_tone = peak * 1j
    q_tone = -peak
    return {"bb_ip": {1: i_tone}, "bb_in": {1: -i_tone}, "bb_qp": {1: q_tone}, "bb_qn": {1: -q_tone}}


def sample(folder, header, netlist_path, netlist, vclk, flo, block_folder):
    """The model's HR3, HR5 and image for this run's mismatch draw."""
    period = 1.0 / flo
    bench.run_spice(folder, "lo_path", decks.lo_path_deck(header, netlist_path, netlist, flo, SETTLE, PERIODS))
    phases, conductance = measure.lo_record(os.path.join(folder, "lo.dat"), netlist, period, vclk, PERIODS)
    units = measure.unit_resistance(os.path.join(folder, "units.txt"))

    # Shared block records
    capacitance = measure.branch_capacitance(os.path.join(block_folder, "branch_farad.txt"))
    unit = netlist[sorted(netlist)[0]]
    channel = measure.read_pairs(os.path.join(block_folder, "channel.txt"), 2)[0][1] \
        * core_netlist.UNIT_WIDTH / unit.unit_width
    switch = measure.switch_curve(os.path.join(block_folder, "switch.dat"))
    transfer = measure.transfer(block_folder, flo / hrmodel.PERIODS)

    core = bench.build_core(netlist, units, conductance, capacitance, channel, switch)
    model = hrmodel.predict(core, phases, ideal_baseband(), transfer, period, steps=bench.STEPS)
    figures = {
        "model_hr_db": model["hr_db"],
        "model_hr3_db": model["hr3_db"],
        "model_hr5_db": model["hr5_db"],
        "model_image_db": model["image_db"],
    }
    figures.update(bench.edge_figures(phases, period))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="One sample of the model's mismatch yield")
    parser.add_argument("mode", choices=["blocks", "sample"])
    parser.add_argument("--blocks", help="folder of the shared block runs (mode sample)")
    args = parser.parse_args(argv)
    folder = bench.setting("SIGNOFF_DIR")
    header = bench.setting("SIGNOFF_HEADER")
    netlist_path = bench.setting("SIGNOFF_NETLIST")
    vclk = float(bench.setting("SIGNOFF_VCLK"))
    flo = float(os.environ.get("SIGNOFF_FLO") or decks.chain_value("flo"))
    netlist = core_netlist.read_core(netlist_path)
    if args.mode == "blocks":
        figures = blocks(folder, header, netlist_path, netlist, vclk, flo)
    else:
        if not args.blocks or not os.path.isdir(args.blocks):
            raise bench.BenchError("mode sample needs --blocks with the shared block runs")
        figures = sample(folder, header, netlist_path, netlist, vclk, flo, args.blocks)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise bench.BenchError(f"{name} is not finite")
    record = dict(figures, seed=os.environ.get("SIGNOFF_SEED", ""))
    with open(os.path.join(folder, "result.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, core_netlist.NetlistError, decks.DeckError, hrmodel.ModelError,
            measure.MeasureError, records.WaveError) as error:
        print(f"sample: error: {error}", file=sys.stderr)
        sys.exit(1)
