"""Tests of the coherent harmonic read-out on records with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import harmonics  # noqa: E402
import wavefile  # noqa: E402

FLO = 250e6
FBB = FLO / 16
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "harmonics.py")


def tone_set(tones, start=100e-9, periods=1, step=2e-12, seed=1):
    """Sample a sum of (bin, amplitude, phase) tones on a jittered ngspice-like grid.

    The record starts two LO periods before its first whole window, as the decks' do.
    """
    rng = np.random.default_rng(seed)
    stop = start + periods / FBB
    start = start - 2 / FLO
    steps = rng.uniform(0.3, 1.0, size=int((stop - start) / (0.3 * step)) + 10) * step
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    time = np.append(time, stop)
    value = np.zeros_like(time)
    for bin_number, amplitude, phase in tones:
        value += amplitude * np.cos(2 * np.pi * bin_number * FBB * time + phase)
    return time, value


def write_record(folder, columns, fbb=FBB, flo=FLO):
    wavefile.write_record(folder, columns, {"flo_hz": flo, "fbb_hz": fbb})


def chain_record(folder, out_tones, load_tones, periods=1):
    time, out = tone_set(out_tones, periods=periods)
    _, load = tone_set(load_tones, periods=periods)
    write_record(folder, {"time": time, "v(rfout)": out, "v(load)": load})


def db(value):
    return 20 * math.log10(value)


def test_known_harmonics(tmp_path):
    print("known tones: HR3 40 dB, HR5 50 dB, image 30 dB")
    tones = [(17, 0.5, 0.3), (47, 0.005, 1.0), (81, 0.0015811, 2.0), (15, 0.015811, 0.5)]
    chain_record(tmp_path, tones, [(17, 0.2, 0.0)])
    figures = harmonics.analyse("chain", str(tmp_path))
    assert figures["hr3_db"] == pytest.approx(40.0, abs=0.02)
    assert figures["hr5_db"] == pytest.approx(50.0, abs=0.02)
    assert figures["image_db"] == pytest.approx(30.0, abs=0.02)
    assert figures["hr_db"] == pytest.approx(40.0, abs=0.02)
    assert figures["vout_mv"] == pytest.approx(500.0, rel=1e-3)


def test_worse_pick_both_orders(tmp_path):
    print("worse of HR3 and HR5, each order")
    chain_record(tmp_path, [(17, 1.0, 0), (47, 0.001, 0), (81, 0.01, 0)], [(17, 0.1, 0)])
    assert harmonics.analyse("chain", str(tmp_path))["hr_db"] == pytest.approx(40.0, abs=0.02)
    chain_record(tmp_path, [(17, 1.0, 0), (47, 0.01, 0), (81, 0.001, 0)], [(17, 0.1, 0)])
    assert harmonics.analyse("chain", str(tmp_path))["hr_db"] == pytest.approx(40.0, abs=0.02)
    assert harmonics.worse(45.0, 38.0) == 38.0
    assert harmonics.worse(38.0, 45.0) == 38.0


def test_output_power_into_fifty_ohm(tmp_path):
    print("1 V peak into 50 ohm is +10 dBm; half the amplitude is 6 dB less")
    chain_record(tmp_path, [(17, 1.0, 0), (47, 1e-4, 0), (81, 1e-4, 0)], [(17, 1.0, 0.7)])
    assert harmonics.analyse("chain", str(tmp_path))["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    chain_record(tmp_path, [(17, 1.0, 0), (47, 1e-4, 0), (81, 1e-4, 0)], [(17, 0.5, 0.7)])
    assert harmonics.analyse("chain", str(tmp_path))["pout_dbm"] == pytest.approx(3.98, abs=0.01)


def test_swapped_sideband_reads_negative_image(tmp_path):
    print("a tone on the lower sideband reads as a negative image rejection")
    chain_record(tmp_path, [(15, 1.0, 0), (17, 0.1, 0), (47, 1e-4, 0), (81, 1e-4, 0)], [(15, 0.2, 0)])
    figures = harmonics.analyse("chain", str(tmp_path))
    assert figures["image_db"] == pytest.approx(-20.0, abs=0.02)


def test_floor_of_a_pure_tone(tmp_path):
    print("pure tone: the read-out's own floor is below -70 dBc")
    chain_record(tmp_path, [(17, 0.3, 0.2)], [(17, 0.1, 0)])
    figures = harmonics.analyse("chain", str(tmp_path))
    assert figures["hr3_db"] > 70
    assert figures["hr5_db"] > 70
    assert figures["image_db"] > 70


def test_last_window_and_window_delta(tmp_path):
    print("two windows: the last one is read, and their difference is reported")
    time, out = tone_set([(17, 1.0, 0), (47, 0.01, 0), (81, 0.001, 0)], periods=2)
    settle = np.where(time < time[-1] - 1 / FBB, 0.5, 1.0)
    _, load = tone_set([(17, 0.1, 0)], periods=2)
    write_record(tmp_path, {"time": time, "v(rfout)": out * settle, "v(load)": load * settle})
    figures = harmonics.analyse("chain", str(tmp_path))
    assert figures["hr3_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["vout_mv"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["pout_dbm"] == pytest.approx(db(0.1 / math.sqrt(2)) - 10 * math.log10(50e-3), abs=0.02)
    assert figures["window_delta_db"] == pytest.approx(6.02, abs=0.1)


def test_drift_of_the_mean(tmp_path):
    print("a ramp of 3 mV per baseband period reads 3 mV, with its sign")
    tones = [(17, 0.5, 0.4), (16, 0.005, 1.1), (15, 0.003, 0.2), (47, 0.002, 0.0), (1, 0.004, 0.3)]
    for ramp_mv in (3.0, -3.0):
        time, out = tone_set(tones)
        out = out + 0.75 + ramp_mv * 1e-3 * (time - time[0]) * FBB
        _, load = tone_set([(17, 0.1, 0)])
        write_record(tmp_path, {"time": time, "v(rfout)": out, "v(load)": load})
        figures = harmonics.analyse("chain", str(tmp_path))
        assert figures["drift_mv"] == pytest.approx(ramp_mv, abs=0.01)


def test_drift_needs_the_period_before(tmp_path):
    print("a record that starts at its window cannot give the drift, so it fails")
    time, out = tone_set([(17, 1.0, 0)])
    keep = time >= time[-1] - 1 / FBB - 0.5 / FLO
    write_record(tmp_path, {"time": time[keep], "v(rfout)": out[keep], "v(load)": out[keep]})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "LO period before" in result.stderr


def test_drift_ignores_the_tones(tmp_path):
    print("a steady record with a large tone at LO + fbb reads no drift")
    for phase in (0.0, 1.0, 2.5):
        time, out = tone_set([(17, 0.6, phase), (16, 0.006, phase), (34, 0.01, 0.3), (2, 0.005, phase)])
        _, load = tone_set([(17, 0.1, 0)])
        write_record(tmp_path, {"time": time, "v(rfout)": out + 0.7, "v(load)": load})
        assert abs(harmonics.analyse("chain", str(tmp_path))["drift_mv"]) < 0.02


def test_core_current_figures(tmp_path):
    print("a core current column gives core_current figures, apart from rfout's")
    time, out = tone_set([(17, 1.0, 0), (47, 0.001, 0), (81, 0.001, 0)])
    _, core = tone_set([(17, 1e-3, 0), (47, 1e-5, 0), (81, 3e-6, 0)])
    _, load = tone_set([(17, 0.1, 0)])
    write_record(tmp_path, {"time": time, "v(rfout)": out, "v(load)": load, "core_i": core})
    figures = harmonics.analyse("chain", str(tmp_path))
    assert figures["hr_db"] == pytest.approx(60.0, abs=0.02)
    assert figures["core_current_hr3_db"] == pytest.approx(40.0, abs=0.02)
    assert figures["core_current_hr_db"] == pytest.approx(40.0, abs=0.02)
    assert "core_hr_db" not in figures


def test_lo_not_sixteen_tones_fails(tmp_path):
    print("a record whose LO is not 16 times the tone fails")
    time, out = tone_set([(17, 1.0, 0)])
    write_record(tmp_path, {"time": time, "v(rfout)": out, "v(load)": out}, flo=200e6)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "16 times" in result.stderr
    assert " = " not in result.stdout


def test_ripple_sidebands_both_orders(tmp_path):
    print("ripple: the worse sideband is picked on either side")
    for lower, upper in ((0.01, 0.003), (0.003, 0.01)):
        time, out = tone_set([(16, 1.0, 0), (15, lower, 0), (17, upper, 0)])
        write_record(tmp_path, {"time": time, "v(rfout)": out})
        figures = harmonics.analyse("ripple", str(tmp_path))
        assert figures["sideband_dbc"] == pytest.approx(-40.0, abs=0.02)
        assert figures["sideband_lower_dbc"] == pytest.approx(db(lower), abs=0.02)
        assert figures["sideband_upper_dbc"] == pytest.approx(db(upper), abs=0.02)


def run_script(folder, mode="chain"):
    return subprocess.run([sys.executable, SCRIPT, mode, "--dir", str(folder)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    print("the command prints name = number lines")
    chain_record(tmp_path, [(17, 1.0, 0), (47, 0.01, 0), (81, 0.001, 0)], [(17, 0.1, 0)])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["hr_db"]) == pytest.approx(40.0, abs=0.02)


def test_missing_record_fails(tmp_path):
    print("a missing record fails")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_record_fails(tmp_path):
    print("a garbled record fails")
    chain_record(tmp_path, [(17, 1.0, 0)], [(17, 0.1, 0)])
    with open(os.path.join(tmp_path, "wave.dat"), "a") as handle:
        handle.write("2.3e-7 nan-ish 0.1\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "line" in result.stderr


def test_missing_column_fails(tmp_path):
    print("a record without the load column fails")
    time, out = tone_set([(17, 1.0, 0)])
    write_record(tmp_path, {"time": time, "v(rfout)": out})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "v(load)" in result.stderr


def test_short_record_fails(tmp_path):
    print("a record shorter than one baseband period fails")
    time, out = tone_set([(17, 1.0, 0)])
    keep = time < time[0] + 0.5 / FBB
    write_record(tmp_path, {"time": time[keep], "v(rfout)": out[keep], "v(load)": out[keep]})
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_garbled_info_fails(tmp_path):
    print("an info file without fbb_hz fails")
    chain_record(tmp_path, [(17, 1.0, 0)], [(17, 0.1, 0)])
    with open(os.path.join(tmp_path, "wave_info.txt"), "w") as handle:
        handle.write("flo = 250e6\n")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_info_without_lo_fails(tmp_path):
    print("an info file without flo_hz fails, since the bins cannot be checked")
    chain_record(tmp_path, [(17, 1.0, 0)], [(17, 0.1, 0)])
    with open(os.path.join(tmp_path, "wave_info.txt"), "w") as handle:
        handle.write(f"fbb_hz = {FBB:.6e}\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "flo_hz" in result.stderr
