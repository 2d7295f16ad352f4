"""Tests of the harmonic rejection model's arithmetic, with known answers."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import core_netlist  # noqa: E402
import decks  # noqa: E402
import hrmodel  # noqa: E402
import measure  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import records  # noqa: E402

CASES = os.path.join(HERE, "cases")
FLO = 250e6
PERIOD = 1 / FLO
AMPLITUDE = 0.15

# Quads: path, phase to sum_p of the p branch, phase to sum_n
QUADS = {
    "im45": ("i", 7, 3),
    "i0": ("i", 0, 4),
    "ip45": ("i", 1, 5),
    "qp45": ("q", 1, 5),
    "q90": ("q", 2, 6),
    "qp135": ("q", 3, 7),
}
OUTER = ("im45", "ip45", "qp45", "qp135")


def ideal_phases(delays=None, widths=None, high=1.8):
    """Eight phases one eighth of a period apart, 50% duty, hard edges.

    delays shifts both edges of a phase, widths adds to its high time (both s, by phase).
    """
    levels = np.linspace(0.1, 0.9, 9) * high
    delays = np.zeros(8) if delays is None else np.asarray(delays, dtype=float)
    widths = np.zeros(8) if widths is None else np.asarray(widths, dtype=float)
    phases = []
    for k in range(8):
        rise = k * PERIOD / 8 + delays[k]
        fall = rise + PERIOD / 2 + widths[k]
        phases.append(hrmodel.Phase(hrmodel.Edge(levels, np.full(9, rise)), hrmodel.Edge(levels, np.full(9, fall)),
                                    high))
    return phases


def ideal_switch(high=1.8):
    """A switch that conducts fully above half the rail and not at all below it."""
    return hrmodel.Switch([0.0, 0.5 * high - 1e-6, 0.5 * high, high], [0.0, 0.0, 1.0, 1.0])


def make_core(outer=5.0, middle=7.0, capacitance=None, channel=0.0):
    """Six quads with the given unit weights and a stiff ideal switch."""
    branches = []
    for quad, (path, to_p, to_n) in QUADS.items():
        weight = outer if quad in OUTER else middle
        for side in "pn":
            phase = {"sum_p": to_p, "sum_n": to_n} if side == "p" else {"sum_p": to_n, "sum_n": to_p}
            farad = 0.0 if capacitance is None else capacitance[quad]
            branches.append(hrmodel.Branch(f"{quad}_{side}", f"bb_{path}{side}", weight * 1e-3,
                                           {"sum_p": 1e3, "sum_n": 1e3}, phase, farad, channel))
    return hrmodel.Core(branches, ideal_switch())


def baseband(i_gain=1.0, q_gain=1.0, swap=False):
    """I = cos and Q = -sin, which puts the tone on LO + fbb."""
    i_tone = i_gain * AMPLITUDE * 1j
    q_tone = q_gain * AMPLITUDE * -1.0
    if swap:
        i_tone, q_tone = q_tone, i_tone
    return {"bb_ip": {1: i_tone}, "bb_in": {1: -i_tone}, "bb_qp": {1: q_tone}, "bb_qn": {1: -q_tone}}


def flat():
    """Grounded sum nodes, rfout from sum_p alone at unit gain."""
    return hrmodel.Transfer({index: {"sum_p": (0.0, 0.0, 1.0), "sum_n": (0.0, 0.0, 0.0)} for index in hrmodel.BINS})


def predict(core, phases=None, tones=None, transfer=None, steps=800):
    return hrmodel.predict(core, phases or ideal_phases(), tones or baseband(), transfer or flat(), PERIOD,
                           steps=steps)


def skew_db(weight_ratio, dt):
    return 20 * math.log10(weight_ratio / (2 * math.pi * dt * FLO))


# Ideal edges and weights


def test_exact_weights_cancel_third_and_fifth():
    print("ideal edges, 1 : sqrt(2) : 1: no 3rd or 5th harmonic, no image")
    figures = predict(make_core(1.0, math.sqrt(2)))
    assert figures["hr3_db"] > 120
    assert figures["hr5_db"] > 120
    assert figures["image_db"] > 120


def test_five_seven_five_residue():
    print("ideal edges, 5 : 7 : 5: HR3 55.47 dB and HR5 59.91 dB")
    figures = predict(make_core())
    assert figures["hr3_db"] == pytest.approx(20 * math.log10(3 * 14.0711 / 0.0711), abs=0.05)
    assert figures["hr5_db"] == pytest.approx(20 * math.log10(5 * 14.0711 / 0.0711), abs=0.05)
    assert figures["hr_db"] == pytest.approx(55.47, abs=0.05)


def test_weight_error_scales():
    print("7 : 7 : 7 leaves a 3rd harmonic of 1/3 of the composite's fundamental ratio")
    figures = predict(make_core(7.0, 7.0))
    composite_1 = 7 + 14 * math.cos(math.pi / 4)
    composite_3 = 7 + 14 * math.cos(3 * math.pi / 4)
    assert figures["hr3_db"] == pytest.approx(20 * math.log10(3 * composite_1 / abs(composite_3)), abs=0.05)


# Skew


def test_phase_pair_late():
    print("lo1 and lo5 late by 20 ps: the two +45 degree quads, I and Q, each late")
    dt = 20e-12
    delays = np.zeros(8)
    delays[[1, 5]] = dt
    figures = predict(make_core(), ideal_phases(delays=delays), steps=2000)
    expected = skew_db(math.sqrt(2) * 14.0711 / 5, dt)
    assert figures["hr3_db"] == pytest.approx(expected, abs=0.5)
    assert figures["hr5_db"] == pytest.approx(expected, abs=0.5)


def test_one_quad_late_on_one_path():
    print("I path alone, lo1 and lo5 late by 20 ps: 20 log10(F1 / (w 2 pi dt f_LO)), F1 / w = 2.83 for exact weights")
    dt = 20e-12
    delays = np.zeros(8)
    delays[[1, 5]] = dt
    figures = predict(make_core(1.0, math.sqrt(2)), ideal_phases(delays=delays),
                      baseband(q_gain=0.0), steps=2000)
    assert figures["hr3_db"] == pytest.approx(skew_db(2 * math.sqrt(2), dt), abs=0.5)
    assert figures["hr5_db"] == pytest.approx(skew_db(2 * math.sqrt(2), dt), abs=0.5)


def test_one_phase_late_counts_half():
    print("lo1 alone late by 20 ps acts as its quads late by 10 ps")
    single = np.zeros(8)
    single[1] = 20e-12
    pair = np.zeros(8)
    pair[[1, 5]] = 10e-12
    alone = predict(make_core(1.0, math.sqrt(2)), ideal_phases(delays=single), steps=2000)
    both = predict(make_core(1.0, math.sqrt(2)), ideal_phases(delays=pair), steps=2000)
    assert alone["hr3_db"] == pytest.approx(both["hr3_db"], abs=0.5)
    assert alone["hr3_db"] == pytest.approx(skew_db(math.sqrt(2) * 2 * math.sqrt(2), 10e-12), abs=0.5)


def test_late_phase_and_early_phase_agree():
    print("a phase 20 ps late and 20 ps early cost the same")
    late = np.zeros(8)
    late[[2, 6]] = 20e-12
    early = -late
    one = predict(make_core(1.0, math.sqrt(2)), ideal_phases(delays=late), steps=2000)
    two = predict(make_core(1.0, math.sqrt(2)), ideal_phases(delays=early), steps=2000)
    assert one["hr3_db"] == pytest.approx(two["hr3_db"], abs=0.1)
    assert one["hr3_db"] < 50


def test_one_falling_edge_late():
    print("lo3 falls 20 ps late alone: its two quads each move one transition by 10 ps, "
          "HR3 = HR5 = 20 log10(8 / (pi dt f_LO)) = 54.1 dB")
    widths = np.zeros(8)
    widths[3] = 20e-12
    figures = predict(make_core(1.0, math.sqrt(2)), ideal_phases(widths=widths), steps=2000)
    expected = 20 * math.log10(8 / (math.pi * 20e-12 * FLO))
    assert figures["hr3_db"] == pytest.approx(expected, abs=0.5)
    assert figures["hr5_db"] == pytest.approx(expected, abs=0.5)


# Sidebands


def test_swapped_iq_moves_tone_to_image():
    print("I and Q swapped: the tone moves to LO - fbb")
    figures = predict(make_core(), tones=baseband(swap=True))
    assert figures["image_db"] < -120


def test_iq_gain_error_gives_image():
    print("Q 10% low: image at 20 log10(1.9 / 0.1) = 25.6 dB")
    figures = predict(make_core(1.0, math.sqrt(2)), tones=baseband(q_gain=0.9))
    assert figures["image_db"] == pytest.approx(20 * math.log10(1.9 / 0.1), abs=0.05)


# Branch-node charge


def charge_transfer(impedance):
    table = {index: {"sum_p": (impedance, 0.0, 1.0), "sum_n": (0.0, 0.0, 0.0)} for index in hrmodel.BINS}
    return hrmodel.Transfer(table)


def edge_capacitance(outer, middle):
    return {quad: (outer if quad in OUTER else middle) for quad in QUADS}


def test_branch_charge_four_lo_pattern():
    print("branch charge: 100 fF on every branch, 10 ohm on sum_p: HR3 = 1 / (4 (C7 - 2 C5) f_LO Z) = 60 dB")
    core = make_core(1.0, math.sqrt(2), edge_capacitance(100e-15, 100e-15))
    figures = predict(core, transfer=charge_transfer(10.0))
    assert figures["hr3_db"] == pytest.approx(60.0, abs=0.5)
    assert figures["hr5_db"] == pytest.approx(60.0, abs=0.5)


def test_branch_charge_doubles():
    print("branch charge doubled: 6 dB less")
    core = make_core(1.0, math.sqrt(2), edge_capacitance(200e-15, 200e-15))
    figures = predict(core, transfer=charge_transfer(10.0))
    assert figures["hr3_db"] == pytest.approx(54.0, abs=0.5)


def test_branch_charge_balanced_per_edge():
    print("C7 = 2 C5: every LO edge moves equal charge, no 4LO pattern, no HR")
    core = make_core(1.0, math.sqrt(2), edge_capacitance(100e-15, 200e-15))
    figures = predict(core, transfer=charge_transfer(10.0))
    assert figures["hr3_db"] > 120


def test_channel_half_on_branch_node():
    print("channel of 200 fF per switch: half of it moves with the branch node, as 100 fF would")
    with_channel = make_core(1.0, math.sqrt(2), edge_capacitance(0.0, 0.0), channel=200e-15)
    figures = predict(with_channel, transfer=charge_transfer(10.0))
    assert figures["hr3_db"] == pytest.approx(60.0, abs=0.5)


def test_runaway_sum_node_fails():
    print("a sum-node impedance so high that the switched load cannot settle fails, not a figure")
    core = make_core(1.0, math.sqrt(2), edge_capacitance(100e-15, 100e-15))
    with pytest.raises(hrmodel.ModelError):
        predict(core, transfer=charge_transfer(1e6))


# Worst pick and agreement


def weighted_transfer(index, gain):
    table = {bin_index: {"sum_p": (0.0, 0.0, gain if bin_index == index else 1.0), "sum_n": (0.0, 0.0, 0.0)}
             for bin_index in hrmodel.BINS}
    return hrmodel.Transfer(table)


def test_worse_pick_both_orders():
    print("hr_db is the worse of HR3 and HR5, whichever it is")
    hr3_low = predict(make_core(), transfer=weighted_transfer(hrmodel.BIN_HR3, 10.0))
    assert hr3_low["hr3_db"] == pytest.approx(55.47 - 20, abs=0.05)
    assert hr3_low["hr_db"] == hr3_low["hr3_db"]
    hr5_low = predict(make_core(), transfer=weighted_transfer(hrmodel.BIN_HR5, 100.0))
    assert hr5_low["hr5_db"] == pytest.approx(59.91 - 40, abs=0.05)
    assert hr5_low["hr_db"] == hr5_low["hr5_db"]


def test_transfer_scales_harmonic():
    print("a transfer 10 times lower at 3LO reads HR3 20 dB better")
    figures = predict(make_core(), transfer=weighted_transfer(hrmodel.BIN_HR3, 0.1))
    assert figures["hr3_db"] == pytest.approx(75.47, abs=0.05)


def test_agreement_both_orders():
    print("hr_error_db is the distance either way")
    assert bench.hr_error(50.0, 48.5) == pytest.approx(1.5)
    assert bench.hr_error(48.5, 50.0) == pytest.approx(1.5)


# Measurement from records


def lo_record(delays, rise=60e-12, fall=50e-12, high=1.8, step=1e-12):
    """Trapezoidal LO phases over 17 periods, each delayed (s) as given."""
    time = np.arange(0, 17 * PERIOD, step)
    names = ["time"]
    columns = [time]
    for k in range(8):
        start = k * PERIOD / 8 + delays[k]
        phase = (time - start) % PERIOD
        value = np.clip(phase / rise + 0.5, 0, 1)
        value = np.minimum(value, np.clip((PERIOD / 2 - phase) / fall + 0.5, 0, 1))
        value = np.where(phase > PERIOD - rise, np.clip((phase - PERIOD) / rise + 0.5, 0, 1), value)
        names.append(f"lo{k}")
        columns.append(high * value)
    return names, np.column_stack(columns)


def test_edges_measured_from_record():
    print("edges read from a record: lo3 3 ps late, rise 60 ps, fall 50 ps")
    delays = np.zeros(8)
    delays[3] = 3e-12
    names, data = lo_record(delays)
    phases = measure.lo_phases(names, data, PERIOD, 1.8)
    start = data[-1, 0] - 16 * PERIOD
    for k, phase in enumerate(phases):
        expected_rise = (k * PERIOD / 8 + delays[k] - start) % PERIOD
        expected_fall = (expected_rise + PERIOD / 2) % PERIOD
        assert phase.rise.middle() % PERIOD == pytest.approx(expected_rise, abs=0.05e-12)
        assert phase.fall.middle() % PERIOD == pytest.approx(expected_fall, abs=0.05e-12)
        assert phase.rise.times[-1] - phase.rise.times[0] == pytest.approx(0.9 * 60e-12, abs=0.1e-12)
        assert phase.fall.times[0] - phase.fall.times[-1] == pytest.approx(0.9 * 50e-12, abs=0.1e-12)


def test_stuck_phase_fails():
    print("a phase that never switches fails")
    names, data = lo_record(np.zeros(8))
    data[:, 4] = 1.8
    with pytest.raises(measure.MeasureError):
        measure.lo_phases(names, data, PERIOD, 1.8)


def gds_record(branch, on_siemens, off_siemens=1e-9, step=1e-12):
    """An LO record with the branch's summed gds columns.

    Each switch reads on_siemens (by sum node) while its phase is high, off_siemens while it is
    low, three times on_siemens within 0.05 of a period of any edge of its phase, and ten times
    on_siemens in the first LO period, before the window.
    """
    names, data = lo_record(np.zeros(8), step=step)
    time = data[:, 0]
    columns = []
    for node in ("sum_p", "sum_n"):
        lo = data[:, 1 + branch.phase_to(node)]
        value = np.where(lo > 0.9, on_siemens[node], off_siemens)
        for edge in measure.crossings(time, lo, 0.9, True).tolist() + measure.crossings(time, lo, 0.9, False).tolist():
            value = np.where(np.abs(time - edge) < 0.05 * PERIOD, 3 * on_siemens[node], value)
        value = np.where(time < time[-1] - 16 * PERIOD, 10 * on_siemens[node], value)
        names.append(f"g_{branch.name}_{node}")
        columns.append(value)
    return names, np.column_stack([data] + columns)


def test_channel_conductance_from_record():
    print("switch conductance from the gds record: 20 mS towards sum_p, 30 mS towards sum_n")
    netlist = core_netlist.read_core(os.path.join(ROOT, "spice", "core.spice"))
    branch = netlist["ip45_n"]
    names, data = gds_record(branch, {"sum_p": 20e-3, "sum_n": 30e-3}, step=2e-12)
    found = measure.channel_conductance(names, data, PERIOD, branch, 1.8)
    assert found["sum_p"] == pytest.approx(20e-3, rel=1e-9)
    assert found["sum_n"] == pytest.approx(30e-3, rel=1e-9)


def test_channel_conductance_garbled_fails(tmp_path):
    print("a gds record without the branch, with a switch that never conducts, or garbled fails")
    netlist = core_netlist.read_core(os.path.join(ROOT, "spice", "core.spice"))
    branch = netlist["ip45_n"]
    names, data = gds_record(branch, {"sum_p": 20e-3, "sum_n": 30e-3}, step=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.channel_conductance(names, data, PERIOD, netlist["i0_p"], 1.8)
    dead = data.copy()
    dead[:, names.index("g_ip45_n_sum_n")] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.channel_conductance(names, dead, PERIOD, branch, 1.8)
    path = os.path.join(tmp_path, "lo.dat")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data[:40]:
            handle.write(" ".join(f"{value:.6e}" for value in row[:-1]) + "\n")
    with pytest.raises(records.WaveError):
        measure.lo_record(path, {"ip45_n": branch}, PERIOD, 1.8)
    with pytest.raises(records.WaveError):
        measure.lo_record(os.path.join(tmp_path, "missing.dat"), {"ip45_n": branch}, PERIOD, 1.8)


# Missing and garbled inputs


def test_garbled_model_inputs_fail():
    print("garbled model inputs fail")
    with pytest.raises(hrmodel.ModelError):
        hrmodel.Edge([0.9, 0.2], [1e-12, 2e-12])
    with pytest.raises(hrmodel.ModelError):
        hrmodel.Edge([0.2, 0.9], [1e-12])
    with pytest.raises(hrmodel.ModelError):
        hrmodel.Branch("x_p", "bb_ip", 1e-3, {"sum_p": 1.0, "sum_n": 1.0}, {"sum_p": 0, "sum_n": 3})
    with pytest.raises(hrmodel.ModelError):
        hrmodel.Branch("x_p", "bb_ip", -1e-3, {"sum_p": 1.0, "sum_n": 1.0}, {"sum_p": 0, "sum_n": 4})
    with pytest.raises(hrmodel.ModelError):
        hrmodel.Switch([0.0, 1.0, 1.8], [0.0, 0.0, 0.0])
    with pytest.raises(hrmodel.ModelError):
        predict(make_core(), ideal_phases()[:7])
    with pytest.raises(hrmodel.ModelError):
        predict(make_core(), tones={"bb_ip": {1: 0.1}})
    table = {index: {"sum_p": (0, 0, 1), "sum_n": (0, 0, 0)} for index in hrmodel.BINS if index != hrmodel.BIN_HR5}
    with pytest.raises(hrmodel.ModelError):
        hrmodel.Transfer(table)


def test_phase_with_overlapping_edges_fails():
    print("a phase whose fall comes before its rise has ended fails")
    levels = [0.18, 0.9, 1.62]
    rise = hrmodel.Edge(levels, [0.0, 1e-9, 2e-9])
    fall = hrmodel.Edge(levels, [2.5e-9, 1.5e-9, 1.2e-9])
    phase = hrmodel.Phase(rise, fall, 1.8)
    with pytest.raises(hrmodel.ModelError):
        phase.waveform(np.linspace(0, PERIOD, 100), PERIOD)


def test_garbled_records_fail(tmp_path):
    print("garbled or missing records fail")
    with pytest.raises(measure.MeasureError):
        measure.read_pairs(os.path.join(tmp_path, "nothing.txt"), 3)
    with pytest.raises(measure.MeasureError):
        measure.unit_resistance(os.path.join(CASES, "model_units_garbled.txt"))
    with pytest.raises(measure.MeasureError):
        measure.read_complex(os.path.join(CASES, "model_transfer_garbled.dat"))
    with pytest.raises(measure.MeasureError):
        measure.switch_curve(os.path.join(CASES, "model_transfer_garbled.dat"))
    frequency, values = measure.read_complex(os.path.join(CASES, "model_transfer_p.dat"))
    assert values["v(rfout)"][1] == pytest.approx(3 - 4j)
    shutil.copy(os.path.join(CASES, "model_transfer_p.dat"), os.path.join(tmp_path, "transfer_p.dat"))
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path), FLO / 16)


def test_core_netlist_read():
    print("the schematic core holds 12 branches of 5 and 7 units on complementary phases")
    netlist = core_netlist.read_core(os.path.join(ROOT, "spice", "core.spice"))
    assert len(netlist) == 12
    assert netlist["i0_p"].units == 7 and netlist["ip45_n"].units == 5
    assert netlist["i0_p"].phase_to("sum_p") == 0 and netlist["i0_p"].phase_to("sum_n") == 4
    assert netlist["im45_n"].phase_to("sum_p") == 3 and netlist["im45_n"].baseband == "bb_in"


def edited_core(tmp_path, drop=None, replace=None):
    with open(os.path.join(ROOT, "spice", "core.spice")) as handle:
        lines = handle.read().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        old, new = replace
        lines = [line.replace(old, new) for line in lines]
    path = os.path.join(tmp_path, "core.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def test_core_netlist_faults_fail(tmp_path):
    print("a core with a unit missing or a switch on the wrong phase fails")
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.read_core(edited_core(tmp_path, drop="xr_q90_n3"))
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.read_core(edited_core(tmp_path, drop="xs_i0_pn2"))
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.read_core(edited_core(tmp_path, replace=("xs_ip45_pp3 ip45_p lo1", "xs_ip45_pp3 ip45_p lo2")))
    with pytest.raises(core_netlist.NetlistError):
        core_netlist.read_core(os.path.join(CASES, "model_units_garbled.txt"))


CHAIN_DECK = """test chain
.param flo=250e6
.param fbb={flo/16} settle = 100n
.param release=2n ; cnt_run edge
.include benches/sources.inc
.nodeset v(xdut.sum_p)=0.35
.ic v(xdut.cnt)=0
vrun run_src 0 pwl(0 0 {release} 0
+ {release + 200p} {vdd})
.save v(rfout)
.tran 1p {settle + 1/fbb} {settle - 2/flo} 4p
.control
run
.endc
.end
"""


def test_chain_circuit_reads_ordinary_lines(tmp_path):
    print("the chain deck's circuit with .nodeset, .ic, a PWL on two lines and two .params on a line")
    path = os.path.join(tmp_path, "chain.sp")
    with open(path, "w") as handle:
        handle.write(CHAIN_DECK)
    lines = decks.chain_circuit(path, {"settle": "10n", "flo": "100e6"})
    assert ".param fbb={flo/16} settle=10n" in lines
    assert ".param flo=100e6" in lines
    assert "vrun run_src 0 pwl(0 0 {release} 0 {release + 200p} {vdd})" in lines
    assert ".nodeset v(xdut.sum_p)=0.35" in lines and ".ic v(xdut.cnt)=0" in lines
    assert not any(line.startswith(".save") or line.startswith("run") for line in lines)
    assert f".include {os.path.join(decks.ROOT, 'benches', 'sources.inc')}" in lines
    assert decks.chain_value("flo", path) == pytest.approx(250e6)
    assert decks.chain_parameter_names(path) == ["flo", "fbb", "settle", "release"]


def test_chain_circuit_faults_fail(tmp_path):
    print("a chain deck without .control or .tran, or an override of no .param, fails")
    path = os.path.join(tmp_path, "chain.sp")
    with open(path, "w") as handle:
        handle.write(CHAIN_DECK)
    with pytest.raises(decks.DeckError):
        decks.chain_circuit(path, {"windows": "2"})
    with pytest.raises(decks.DeckError):
        decks.chain_value("release", path)
    for cut in (".control", ".tran"):
        with open(path, "w") as handle:
            handle.write("\n".join(line for line in CHAIN_DECK.splitlines() if not line.startswith(cut)) + "\n")
        with pytest.raises(decks.DeckError):
            decks.chain_circuit(path)


def test_bench_without_run_prints_nothing(tmp_path):
    print("the bench with no run folder, or a garbled core, exits non-zero and prints no figure")
    script = os.path.join(ROOT, "model", "bench.py")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, script], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": os.path.join(tmp_path, "header.spice"),
                        "SIGNOFF_NETLIST": edited_core(tmp_path, drop="xr_i0_p1"), "SIGNOFF_VCLK": "1.8"})
    result = subprocess.run([sys.executable, script], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "i0_p" in result.stderr
