"""Tests of the record readers' guards on garbled records."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import records  # noqa: E402
import wavefile  # noqa: E402
from records import WaveError  # noqa: E402

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
FLO = 250e6
FBB = FLO / 16
ROWS = 4096


def chain_record(folder, rfout=None):
    time = np.linspace(-2.0 / FLO, 1.0 / FBB, ROWS)
    if rfout is None:
        rfout = np.cos(2 * np.pi * 17 * FBB * time) + 0.01 * np.cos(2 * np.pi * 47 * FBB * time)
    load = 0.1 * np.cos(2 * np.pi * 17 * FBB * time)
    wavefile.write_record(folder, {"time": time, "v(rfout)": rfout, "v(load)": load}, {"flo_hz": FLO, "fbb_hz": FBB})


def edit_line(folder, name, number, text):
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = handle.readlines()
    lines[number] = text + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)


def keep_lines(folder, name, count):
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = handle.readlines()[:count]
    with open(path, "w") as handle:
        handle.writelines(lines)


def run_harmonics(folder, mode="chain"):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "harmonics.py"), mode, "--dir", str(folder)],
                          capture_output=True, text=True)


# Each case garbles a good record and names the message that the guard gives
WAVE_CASES = {
    "column_count": (lambda folder: edit_line(folder, "wave.dat", 40, "1.0e-9 0.5"), "columns"),
    "unparsed_line": (lambda folder: edit_line(folder, "wave.dat", 40, "1.0e-9 0.5 abc"), "not numeric"),
    "time_header": (lambda folder: edit_line(folder, "wave.dat", 0, "Index v(rfout) v(load)"), "header"),
    "short_record": (lambda folder: keep_lines(folder, "wave.dat", 16), "holds 15 samples"),
    "non_finite": (lambda folder: edit_line(folder, "wave.dat", 40, "9.7e-10 nan 0.1"), "not finite"),
    "time_order": (lambda folder: edit_line(folder, "wave.dat", 40, "1.0e-12 0.5 0.1"), "does not increase"),
    "missing": (lambda folder: os.remove(os.path.join(folder, "wave.dat")), "missing"),
}

INFO_CASES = {
    "unparsed_line": ("fbb_hz 15.625e6\n", "unparsed line"),
    "unparsed_value": ("fbb_hz = 15.6 MHz\n", "unparsed value"),
    "absent_name": ("flo_hz = 250e6\n", "gives no fbb_hz"),
    "non_finite": ("flo_hz = 250e6\nfbb_hz = nan\n", "gives no fbb_hz"),
}


def test_good_record_reads(tmp_path):
    print("the untouched record reads, so every failure below comes from its guard")
    chain_record(tmp_path)
    header, data = records.read_wave(os.path.join(tmp_path, "wave.dat"))
    assert header == ["time", "v(rfout)", "v(load)"]
    assert data.shape == (ROWS, 3)
    assert records.read_info(os.path.join(tmp_path, "wave_info.txt"), ["fbb_hz"])["fbb_hz"] == FBB
    assert run_harmonics(tmp_path).returncode == 0


@pytest.mark.parametrize("case", sorted(WAVE_CASES))
def test_garbled_wave_fails(tmp_path, case):
    garble, message = WAVE_CASES[case]
    print(f"wave.dat garbled ({case}) must fail with '{message}'")
    chain_record(tmp_path)
    garble(tmp_path)
    with pytest.raises(WaveError, match=message):
        records.read_wave(os.path.join(tmp_path, "wave.dat"))
    result = run_harmonics(tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert message in result.stderr


@pytest.mark.parametrize("case", sorted(INFO_CASES))
def test_garbled_info_fails(tmp_path, case):
    text, message = INFO_CASES[case]
    print(f"wave_info.txt garbled ({case}) must fail with '{message}'")
    chain_record(tmp_path)
    with open(os.path.join(tmp_path, "wave_info.txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(WaveError, match=message):
        records.read_info(os.path.join(tmp_path, "wave_info.txt"), ["fbb_hz"])
    result = run_harmonics(tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert message in result.stderr


def test_missing_info_fails(tmp_path):
    print("a missing wave_info.txt fails")
    with pytest.raises(WaveError, match="missing"):
        records.read_info(os.path.join(tmp_path, "wave_info.txt"), ["fbb_hz"])


def test_missing_column_fails(tmp_path):
    print("a column the read-out needs but the record lacks fails")
    chain_record(tmp_path)
    header, data = records.read_wave(os.path.join(tmp_path, "wave.dat"))
    with pytest.raises(WaveError, match="v\\(load_ref\\)"):
        records.column(header, data, "v(load_ref)")


def test_harmonics_non_finite_figure_fails(tmp_path):
    print("a silent output gives infinite rejection, which must fail and print nothing")
    chain_record(tmp_path, rfout=np.zeros(ROWS))
    result = run_harmonics(tmp_path)
    assert result.returncode != 0
    assert "not finite" in result.stderr
    assert result.stdout.strip() == ""


def test_harmonics_late_non_finite_figure_prints_nothing(tmp_path):
    print("a silent load gives pout of -inf after finite rejection figures, and nothing is printed")
    chain_record(tmp_path)
    time = np.linspace(-2.0 / FLO, 1.0 / FBB, ROWS)
    rfout = np.cos(2 * np.pi * 17 * FBB * time) + 0.01 * np.cos(2 * np.pi * 47 * FBB * time)
    wavefile.write_record(tmp_path, {"time": time, "v(rfout)": rfout, "v(load)": np.zeros(ROWS)},
                          {"flo_hz": FLO, "fbb_hz": FBB})
    result = run_harmonics(tmp_path)
    assert result.returncode != 0
    assert "pout_dbm is not finite" in result.stderr
    assert result.stdout.strip() == ""
