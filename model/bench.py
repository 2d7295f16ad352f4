#!/usr/bin/env python3
"""Model bench: model against transistors on one sample"""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import core_netlist  # noqa: E402
import decks  # noqa: E402
import harmonics  # noqa: E402
import hrmodel  # noqa: E402
import measure  # noqa: E402
import records  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError, setting  # noqa: E402

# Steps per LO period in the model's time grid
STEPS = 2000


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_spice(folder, name, text):
    """Write and run one deck in the folder; fail on any sign of a failed simulation."""
    spice_run.run_spice(folder, name, text, say)


def chain_parameters():
    """Values of the chain deck's .param lines that the run's environment sets."""
    overrides = {}
    for name in decks.chain_parameter_names():
        value = os.environ.get("SIGNOFF_" + name.upper())
        if value:
            overrides[name] = value
    return overrides


def unit_deck_line(branch):
    words = branch.unit_line.split()
    positional = [word for word in words[1:] if "=" not in word]
    named = [word for word in words[1:] if "=" in word]
    return " ".join(["xsw", "sw_d", "sw_g", "sw_s", "0", positional[-1]] + named)


def build_core(netlist, units, conductance, capacitance, channel, switch):
    branches = []
    for name in sorted(netlist):
        wiring = netlist[name]
        if name not in units or name not in capacitance or name not in conductance:
            raise BenchError(f"no record of branch {name}")
        resistor = sum(1.0 / ohm for ohm in units[name])
        branches.append(hrmodel.Branch(
            name, wiring.baseband, resistor, conductance[name],
            {node: wiring.phase_to(node) for node in hrmodel.SUM_NODES},
            capacitance=capacitance[name], channel=channel * wiring.units))
    couplings = {}
    for name, wiring in netlist.items():
        for other, farad in wiring.capacitors.items():
            if other in netlist and name < other:
                couplings[(name, other)] = farad
    return hrmodel.Core(branches, switch, couplings)


def hr_error(model_db, chain_db):
    """Agreement of the model with the transistors on the worse of HR3 and HR5, in dB."""
    return abs(model_db - chain_db)


def edge_figures(phases, period):
    """Spread of the rising and falling mid-level edges about their ideal eighth-period grid (ps)."""
    figures = {}
    for label, pick in (("rise", lambda phase: phase.rise), ("fall", lambda phase: phase.fall)):
        offsets = np.array([(pick(phase).middle() - k * period / 8 + 0.5 * period) % period
                            for k, phase in enumerate(phases)])
        offsets = np.unwrap(offsets / period * 2 * np.pi) / (2 * np.pi) * period
        figures[f"lo_{label}_skew_ps"] = float(np.ptp(offsets)) * 1e12
    highs = [((phase.fall.middle() - phase.rise.middle()) % period) / period for phase in phases]
    figures["lo_duty_spread_pct"] = float(np.ptp(highs)) * 100
    return figures


def main():
    folder = setting("SIGNOFF_DIR")
    header = setting("SIGNOFF_HEADER")
    netlist_path = setting("SIGNOFF_NETLIST")
    vclk = float(setting("SIGNOFF_VCLK"))
    netlist = core_netlist.read_core(netlist_path)
    say(f"read {len(netlist)} branches from {netlist_path}")

    # Chain run with the records the model reads
    run_spice(folder, "chain", decks.chain_deck(header, netlist_path, netlist, chain_parameters()))
    info = records.read_info(os.path.join(folder, "wave_info.txt"), ["fbb_hz"])
    period = 1.0 / (hrmodel.PERIODS * info["fbb_hz"])

    # Block runs at the same corner
    run_spice(folder, "block", decks.block_deck(header, netlist_path, sorted(netlist), 1.0 / period,
                                                max(hrmodel.BINS) + 1))
    unit = netlist[sorted(netlist)[0]]
    run_spice(folder, "switch", decks.switch_deck(header, unit_deck_line(unit), vclk))

    figures = evaluate(folder, netlist, vclk)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def parameters(folder, netlist, vclk):
    """The model's core, LO phases, baseband tones and transfer, from the runs in the folder."""
    info = records.read_info(os.path.join(folder, "wave_info.txt"), ["fbb_hz"])
    fbb = info["fbb_hz"]
    period = 1.0 / (hrmodel.PERIODS * fbb)
    names, data = records.read_wave(os.path.join(folder, "wave.dat"))
    unit = netlist[sorted(netlist)[0]]
    phases, conductance = measure.lo_record(os.path.join(folder, "lo.dat"), netlist, period, vclk)
    units = measure.unit_resistance(os.path.join(folder, "units.txt"))
    baseband = measure.baseband_tones(names, data, period, core_netlist.BASEBAND_NODES)
    capacitance = measure.branch_capacitance(os.path.join(folder, "branch_farad.txt"))
    scale = core_netlist.UNIT_WIDTH / unit.unit_width
    channel = measure.read_pairs(os.path.join(folder, "channel.txt"), 2)[0][1] * scale
    switch = measure.switch_curve(os.path.join(folder, "switch.dat"))
    transfer = measure.transfer(folder, fbb)
    core = build_core(netlist, units, conductance, capacitance, channel, switch)
    return core, phases, baseband, transfer, period


def evaluate(folder, netlist, vclk):
    """Model and transistor figures of the runs in the folder."""
    chain = harmonics.analyse("chain", folder)
    core, phases, baseband, transfer, period = parameters(folder, netlist, vclk)
    say("solving the model")
    model = hrmodel.predict(core, phases, baseband, transfer, period, steps=STEPS)
    figures = {
        "hr_error_db": hr_error(model["hr_db"], chain["hr_db"]),
        "model_hr_db": model["hr_db"],
        "model_hr3_db": model["hr3_db"],
        "model_hr5_db": model["hr5_db"],
        "model_image_db": model["image_db"],
        "chain_hr_db": chain["hr_db"],
        "chain_hr3_db": chain["hr3_db"],
        "chain_hr5_db": chain["hr5_db"],
        "chain_image_db": chain["image_db"],
        "chain_drift_mv": chain["drift_mv"],
    }
    figures.update(edge_figures(phases, period))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, core_netlist.NetlistError, decks.DeckError, hrmodel.ModelError,
            measure.MeasureError, records.WaveError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
