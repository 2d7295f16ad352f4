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
import wakeup  # noqa: E402
import wavefile  # noqa: E402
from records import WaveError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "envelope.py")
DECK = os.path.join(ROOT, "benches", "wakeup.sp")
REFERENCE_DECK = os.path.join(ROOT, "benches", "wakeup_reference.sp")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Below one LO period at 100 MHz
TOLERANCE_NS = 2.0


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_timing(path):
    """The .param values and the maximum step of a deck."""
    params = {}
    maximum_step = None
    with open(path) as handle:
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
    return params, maximum_step


MACRO_PARAMS, STEP = deck_timing(DECK)
REFERENCE_PARAMS, REFERENCE_STEP = deck_timing(REFERENCE_DECK)
RELEASE, SPAN = MACRO_PARAMS["release"], MACRO_PARAMS["span"]
REFERENCE_SPAN = REFERENCE_PARAMS["span"]
FLO = 100e6
STOP = RELEASE + SPAN


def write_reference(folder, amplitude, span=REFERENCE_SPAN, flo=FLO, step=STEP):
    """Reference record of a carrier with the given amplitude(time)."""
    folder = os.path.join(folder, envelope.REFERENCE_FOLDER)
    os.makedirs(folder, exist_ok=True)
    time = np.arange(0.0, span + step / 2, step)
    carrier = amplitude(time) * np.cos(2 * np.pi * flo * time + 1.1)
    wavefile.write_record(folder, {"time": time, "v(load)": carrier}, {"flo_hz": flo})


def carriers(folder, dut_amplitude, reference=0.4, ready_ns=220.0, step=STEP):
    time = np.arange(0.0, STOP + step / 2, step)
    dut = dut_amplitude(time) * np.cos(2 * np.pi * FLO * time + 0.4)
    wavefile.write_record(folder, {"time": time, "v(load)": dut},
                          {"flo_hz": FLO, "release_ns": RELEASE * 1e9, "ready_ns": ready_ns})
    write_reference(folder, lambda time: np.full_like(time, reference))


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


def test_reference_deck_matches_the_macro_deck():
    print(f"the reference deck runs {REFERENCE_SPAN * 1e9:.0f} ns at the macro deck's LO and step")
    assert REFERENCE_PARAMS["flo"] == MACRO_PARAMS["flo"] == FLO
    assert REFERENCE_STEP == STEP
    assert 2 * envelope.SETTLED_PERIODS / FLO < REFERENCE_SPAN < STOP


def test_exponential_rise(tmp_path):
    print("first-order rise: settles into 1 dB at delay + tau ln(1/(1-10^-1/20))")
    tau, delay = 30e-9, 60e-9
    carriers(tmp_path, rising(0.4, tau, delay))
    expected = (delay + tau * -math.log(1 - 10 ** (-1 / 20))) * 1e9
    figures = envelope.analyse(str(tmp_path))
    assert figures["wakeup_ns"] == pytest.approx(expected, abs=TOLERANCE_NS)
    assert figures["final_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["final_error_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["ready_margin_ns"] == pytest.approx(220.0 - expected, abs=TOLERANCE_NS)


def test_ready_margin_known_by_construction(tmp_path):
    print("output steps into the window 120 ns after release, ready at 200 ns: 80 ns of margin")
    def amplitude(time):
        return np.where(time > RELEASE + 120e-9, 0.4, 0.1)
    carriers(tmp_path, amplitude, ready_ns=200.0)
    figures = envelope.analyse(str(tmp_path))

    # A one-period window reads a step up to half a period late, never early
    assert 75.0 < figures["ready_margin_ns"] <= 80.0
    assert figures["ready_ns"] == pytest.approx(200.0)

    print("the same output with ready at 100 ns: 20 ns short")
    carriers(tmp_path, amplitude, ready_ns=100.0)
    assert -25.0 < envelope.analyse(str(tmp_path))["ready_margin_ns"] <= -20.0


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
    assert -25.0 < figures["ready_margin_ns"] <= -20.0


def test_overshoot_counts(tmp_path):
    print("an overshoot beyond +1 dB keeps the output unsettled")
    def amplitude(time):
        age = np.clip(time - RELEASE, 0.0, None)
        return 0.4 * np.where(age < 150e-9, np.minimum(age / 50e-9, 1.3), 1.0)
    carriers(tmp_path, amplitude)

    # The overshoot ends in a step, which a one-period window reads up to half a period late
    assert 150.0 <= envelope.analyse(str(tmp_path))["wakeup_ns"] < 155.0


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
    print("a macro record without a reference run fails")
    time = np.arange(0.0, STOP, STEP)
    wavefile.write_record(tmp_path, {"time": time, "v(load)": np.cos(2 * np.pi * FLO * time)},
                          {"flo_hz": FLO, "release_ns": RELEASE * 1e9, "ready_ns": 200.0})
    result = assert_fails_without_figures(tmp_path)
    assert "reference" in result.stderr


def test_reference_is_read_over_its_last_periods(tmp_path):
    print("a reference that starts 3.5 dB high and settles to 0.4 V sets the level at 0.4 V")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    write_reference(tmp_path, lambda time: 0.4 * (1 + 0.5 * np.exp(-time / 20e-9)))
    figures = envelope.analyse(str(tmp_path))
    assert figures["settled_mv"] == pytest.approx(400.0, abs=0.5)
    assert figures["final_db"] == pytest.approx(0.0, abs=0.01)


def test_reference_drift_is_read_with_its_sign(tmp_path):
    print("a reference rising 0.01 dB every 5 periods reads +0.01 dB of drift, and passes")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    write_reference(tmp_path, lambda time: 0.4 * 10 ** (0.01 * time * FLO / 5 / 20))
    assert envelope.analyse(str(tmp_path))["reference_drift_db"] == pytest.approx(0.01, abs=0.002)

    print("one falling 0.015 dB every 5 periods reads -0.015 dB")
    write_reference(tmp_path, lambda time: 0.4 * 10 ** (-0.015 * time * FLO / 5 / 20))
    assert envelope.analyse(str(tmp_path))["reference_drift_db"] == pytest.approx(-0.015, abs=0.002)


def test_unsettled_reference_fails(tmp_path):
    print("a reference still rising 0.03 dB every 5 periods has not settled, and fails")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    write_reference(tmp_path, lambda time: 0.4 * 10 ** (-0.03 * (REFERENCE_SPAN - time) * FLO / 5 / 20))
    result = assert_fails_without_figures(tmp_path)
    assert "not settled" in result.stderr


def test_dead_reference_fails(tmp_path):
    print("a reference with no carrier fails")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    write_reference(tmp_path, lambda time: np.zeros_like(time))
    result = assert_fails_without_figures(tmp_path)
    assert "no carrier" in result.stderr


def test_short_reference_fails(tmp_path):
    print("a reference of 8 LO periods is too short to show that it settled, and fails")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    write_reference(tmp_path, lambda time: np.full_like(time, 0.4), span=8 / FLO)
    result = assert_fails_without_figures(tmp_path)
    assert "fewer than" in result.stderr


def test_reference_at_another_lo_fails(tmp_path):
    print("a reference run at 125 MHz against a macro at 100 MHz fails")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    write_reference(tmp_path, lambda time: np.full_like(time, 0.4), flo=125e6)
    assert_fails_without_figures(tmp_path)


def test_garbled_reference_fails(tmp_path):
    print("a reference record cut off in the middle of a line fails")
    carriers(tmp_path, rising(0.4, 20e-9, 40e-9))
    with open(os.path.join(tmp_path, envelope.REFERENCE_FOLDER, "wave.dat"), "a") as handle:
        handle.write("2.6e-07\n")
    assert_fails_without_figures(tmp_path)


def test_bench_decks_take_header_and_cells_first():
    print("the bench puts the corner header and the cells after the title, every include absolute")
    for path in (wakeup.MACRO_DECK, wakeup.REFERENCE_DECK):
        lines = wakeup.deck_text(path, "/corner/header.spice", "/corner/cells.spice").splitlines()
        assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
        includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
        assert includes and all(os.path.isabs(name) and os.path.isfile(name) for name in includes)


def test_bench_missing_include_fails(tmp_path):
    print("a deck that includes a missing file fails before it runs")
    deck = tmp_path / "broken.sp"
    deck.write_text("title\n.include benches/no_such_file.inc\n.end\n")
    with pytest.raises(wakeup.BenchError):
        wakeup.deck_text(str(deck), "/corner/header.spice", "/corner/cells.spice")


def test_bench_failed_simulation_fails(tmp_path):
    print("a deck that ngspice rejects fails the bench")
    with pytest.raises(wakeup.BenchError):
        wakeup.run_spice(str(tmp_path), "broken", "broken deck\nr1 a 0 1k\nx1 a b no_such_cell\n.tran 1n 10n\n.end\n")


def test_bench_without_its_folder_fails(monkeypatch):
    print("the bench fails when signoff gives it no folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(wakeup.BenchError):
        wakeup.main()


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
