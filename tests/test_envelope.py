"""Tests of the wake-up read-out on carriers with known envelopes."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import envelope  # noqa: E402
import wavefile  # noqa: E402
from records import WaveError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "envelope.py")
DECK = os.path.join(ROOT, "benches", "wakeup.sp")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Below one LO period at 100 MHz
TOLERANCE_NS = 2.0


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_timing():
    """Release, record length after release and maximum step, as the wakeup deck sets them."""
    params = {}
    maximum_step = None
    with open(DECK) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".param":
                name, _, value = "".join(words[1:]).partition("=")
                if value.startswith("{"):
                    expression = re.sub(r"[0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[fpnumkg])?",
                                        lambda found: repr(spice_number(found.group(0))), value.strip("{}"))
                    params[name] = eval(expression, {"__builtins__": {}}, dict(params))
                else:
                    params[name] = spice_number(value)
            elif words[0].lower() == ".tran":
                maximum_step = spice_number(words[-1])
    return params["release"], params["span"], maximum_step


RELEASE, SPAN, STEP = deck_timing()
FLO = 100e6
STOP = RELEASE + SPAN


def carriers(folder, dut_amplitude, reference=0.4, ready_ns=220.0, step=STEP):
    time = np.arange(0.0, STOP + step / 2, step)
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


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder)], capture_output=True, text=True)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def assert_fails_without_figures(folder):
    with pytest.raises(WaveError):
        envelope.analyse(str(folder))
    result = run_script(folder)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    return result


def test_bench_record_covers_the_limit():
    print(f"the deck releases pd at {RELEASE * 1e9:.3f} ns and records {SPAN * 1e9:.0f} ns after it "
          f"in steps of at most {STEP * 1e12:.0f} ps")
    assert SPAN >= 350e-9
    assert STEP <= 10e-12


def test_exponential_rise(tmp_path):
    print("first-order rise: settles into 1 dB at delay + tau ln(1/(1-10^-1/20))")
    tau, delay = 30e-9, 60e-9
    carriers(tmp_path, rising(0.4, tau, delay))
    expected = (delay + tau * -math.log(1 - 10 ** (-1 / 20))) * 1e9
    figures = envelope.analyse(str(tmp_path))
    assert figures["wakeup_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)
    assert figures["final_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["final_error_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["ready_margin_ns"] == pytest.approx(220.0 - figures["wakeup_ns"])


def test_slower_rise_reads_longer(tmp_path):
    print("a rise three times slower reads later")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    fast = envelope.analyse(str(tmp_path))["wakeup_ns"]
    carriers(tmp_path, rising(0.4, 60e-9, 40e-9))
    slow = envelope.analyse(str(tmp_path))["wakeup_ns"]
    assert slow - fast == pytest.approx(40 * -math.log(1 - 10 ** (-1 / 20)), abs=TOLERANCE_NS)


def test_late_settling_reads_past_the_limit(tmp_path):
    print("an output that steps up 300 ns after release reads 300 ns, past the 250 ns limit")
    def amplitude(time):
        return np.where(time > RELEASE + 300e-9, 0.4, 0.1)
    carriers(tmp_path, amplitude, ready_ns=280.0)
    figures = envelope.analyse(str(tmp_path))

    # A one-period window reads a step up to half a period late, never early
    assert 300.0 <= figures["wakeup_ns"] < 305.0
    assert figures["ready_margin_ns"] < 0


def test_overshoot_counts(tmp_path):
    print("an overshoot beyond +1 dB keeps the output unsettled")
    def amplitude(time):
        age = np.clip(time - RELEASE, 0.0, None)
        return 0.4 * np.where(age < 150e-9, np.minimum(age / 50e-9, 1.3), 1.0)
    carriers(tmp_path, amplitude)
    assert envelope.analyse(str(tmp_path))["wakeup_ns"] == pytest.approx(150.0, abs=TOLERANCE_NS)


def test_dead_output_fails(tmp_path):
    print("an output that never starts gives no figure and fails")
    carriers(tmp_path, lambda time: np.zeros_like(time))
    result = assert_fails_without_figures(tmp_path)
    assert "cannot be measured" in result.stderr


def test_low_output_fails(tmp_path):
    print("an output that settles 6 dB low gives no figure and fails")
    carriers(tmp_path, rising(0.2, 10e-9, 20e-9))
    result = assert_fails_without_figures(tmp_path)
    assert "-6.0" in result.stderr


def test_reference_sets_the_level(tmp_path):
    print("the settled level is the reference copy's, so an output 2.5 dB above it fails")
    carriers(tmp_path, rising(0.4, 10e-9, 20e-9), reference=0.3)
    assert_fails_without_figures(tmp_path)


def test_output_running_before_release(tmp_path):
    print("an output already running before release reads zero")
    carriers(tmp_path, lambda time: np.full_like(time, 0.4), ready_ns=150.0)
    figures = envelope.analyse(str(tmp_path))
    assert figures["wakeup_ns"] == pytest.approx(0.0, abs=TOLERANCE_NS)
    assert figures["ready_margin_ns"] == pytest.approx(150.0, abs=TOLERANCE_NS)


def test_command_prints_figures(tmp_path):
    print("the command prints name = number lines, final_error_db among them")
    carriers(tmp_path, rising(0.4, 30e-9, 60e-9), reference=0.42)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert float(figures["final_db"]) == pytest.approx(20 * math.log10(0.4 / 0.42), abs=0.05)
    assert float(figures["final_error_db"]) == pytest.approx(-float(figures["final_db"]), abs=1e-3)
    assert float(figures["wakeup_ns"]) > 100


def test_missing_record_fails(tmp_path):
    print("a missing record fails")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_garbled_record_fails(tmp_path):
    print("a record cut off in the middle of a line fails")
    carriers(tmp_path, rising(0.4, 10e-9, 20e-9))
    with open(os.path.join(tmp_path, "wave.dat"), "a") as handle:
        handle.write("3.9e-07 0.1\n")
    assert_fails_without_figures(tmp_path)


def test_missing_reference_fails(tmp_path):
    print("a record without the reference column fails")
    time = np.arange(0.0, STOP, STEP)
    wavefile.write_record(tmp_path, {"time": time, "v(load)": np.cos(2 * np.pi * FLO * time)},
                          {"flo_hz": FLO, "release_ns": RELEASE * 1e9, "ready_ns": 200.0})
    result = assert_fails_without_figures(tmp_path)
    assert "v(load_ref)" in result.stderr


def test_missing_release_fails(tmp_path):
    print("an info file without release_ns fails")
    carriers(tmp_path, rising(0.4, 10e-9, 20e-9))
    with open(os.path.join(tmp_path, "wave_info.txt"), "w") as handle:
        handle.write("flo_hz = 1e8\nready_ns = 200\n")
    result = assert_fails_without_figures(tmp_path)
    assert "release_ns" in result.stderr


def test_release_past_the_record_fails(tmp_path):
    print("a release too close to the record's end fails")
    carriers(tmp_path, rising(0.4, 10e-9, 20e-9))
    with open(os.path.join(tmp_path, "wave_info.txt"), "w") as handle:
        handle.write(f"flo_hz = 1e8\nrelease_ns = {STOP * 1e9 - 20:.3f}\nready_ns = 200\n")
    assert_fails_without_figures(tmp_path)
