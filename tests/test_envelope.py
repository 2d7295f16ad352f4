"""Tests of the wake-up read-out on carriers with known envelopes."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import envelope  # noqa: E402
import wavefile  # noqa: E402

FLO = 100e6
RELEASE = 30e-9
STOP = 400e-9
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "envelope.py")


def carriers(folder, dut_amplitude, reference=0.4, ready_ns=220.0, step=20e-12):
    time = np.arange(0.0, STOP, step)
    carrier = np.cos(2 * np.pi * FLO * time + 0.4)
    dut = dut_amplitude(time) * carrier
    ref = reference * carrier * (1 + 0.002 * np.cos(2 * np.pi * FLO / 16 * time))
    wavefile.write_record(folder, {"time": time, "v(load)": dut, "v(load_ref)": ref},
                          {"flo_hz": FLO, "release_ns": RELEASE * 1e9, "ready_ns": ready_ns})


def rising(final, tau, delay):
    def amplitude(time):
        age = np.clip(time - RELEASE - delay, 0.0, None)
        return final * (1 - np.exp(-age / tau))
    return amplitude


def test_exponential_rise(tmp_path):
    print("first-order rise: settles into 1 dB at delay + tau ln(1/(1-10^-1/20))")
    tau, delay = 30e-9, 60e-9
    carriers(tmp_path, rising(0.4, tau, delay))
    expected = (delay + tau * -math.log(1 - 10 ** (-1 / 20))) * 1e9
    figures = envelope.analyse(str(tmp_path))
    assert figures["wakeup_ns"] == pytest.approx(expected, abs=10.5)
    assert figures["final_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["ready_margin_ns"] == pytest.approx(220.0 - figures["wakeup_ns"])


def test_slower_rise_reads_longer(tmp_path):
    print("a rise three times slower reads later")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    fast = envelope.analyse(str(tmp_path))["wakeup_ns"]
    carriers(tmp_path, rising(0.4, 60e-9, 40e-9))
    slow = envelope.analyse(str(tmp_path))["wakeup_ns"]
    assert slow > fast + 50


def test_overshoot_counts(tmp_path):
    print("an overshoot beyond +1 dB keeps the output unsettled")
    def amplitude(time):
        age = np.clip(time - RELEASE, 0.0, None)
        return 0.4 * np.where(age < 150e-9, np.minimum(age / 50e-9, 1.3), 1.0)
    carriers(tmp_path, amplitude)
    assert envelope.analyse(str(tmp_path))["wakeup_ns"] == pytest.approx(150.0, abs=10.5)


def test_dead_state_fails(tmp_path):
    print("an output that settles 6 dB low reads as never settled")
    carriers(tmp_path, rising(0.2, 10e-9, 20e-9))
    figures = envelope.analyse(str(tmp_path))
    assert figures["final_db"] == pytest.approx(-6.02, abs=0.05)
    assert figures["wakeup_ns"] == pytest.approx((STOP - RELEASE) * 1e9, rel=1e-3)


def test_reference_sets_the_level(tmp_path):
    print("the settled level is the reference copy's, not the output's own end")
    carriers(tmp_path, rising(0.4, 10e-9, 20e-9), reference=0.3)
    figures = envelope.analyse(str(tmp_path))
    assert figures["final_db"] == pytest.approx(2.5, abs=0.05)
    assert figures["wakeup_ns"] == pytest.approx((STOP - RELEASE) * 1e9, rel=1e-3)


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder)], capture_output=True, text=True)


def test_missing_record_fails(tmp_path):
    print("a missing record fails")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_missing_reference_fails(tmp_path):
    print("a record without the reference column fails")
    time = np.arange(0.0, STOP, 20e-12)
    wavefile.write_record(tmp_path, {"time": time, "v(load)": np.cos(2 * np.pi * FLO * time)},
                          {"flo_hz": FLO, "release_ns": 30.0, "ready_ns": 200.0})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "v(load_ref)" in result.stderr


def test_missing_release_fails(tmp_path):
    print("an info file without release_ns fails")
    carriers(tmp_path, rising(0.4, 10e-9, 20e-9))
    with open(os.path.join(tmp_path, "wave_info.txt"), "w") as handle:
        handle.write("flo_hz = 1e8\nready_ns = 200\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "release_ns" in result.stderr
