"""Run-time table and fallback count of a sign-off run"""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "run_times.py")
FALLBACK = "Transient op started\n"


def run_folder(path, start, end, log_text="", inner=None):
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, start), "w") as handle:
        handle.write("deck\n")
    with open(os.path.join(path, end), "w") as handle:
        handle.write(log_text)
    if inner:
        folder, name, text = inner
        os.makedirs(os.path.join(path, folder), exist_ok=True)
        with open(os.path.join(path, folder, name), "w") as handle:
            handle.write(text)


def run(*folders):
    return subprocess.run([sys.executable, SCRIPT, *folders], capture_output=True, text=True)


def test_fallbacks_are_listed(tmp_path):
    print("a fallback in a run's own log and one in a subfolder's log are both listed")
    top = tmp_path / "gosweave"
    run_folder(str(top / "spec" / "chain" / "tt"), "run.sp", "run.log", FALLBACK)
    run_folder(str(top / "spec" / "chain" / "ss_cold"), "run.sp", "run.log", "converged\n")
    run_folder(str(top / "spec" / "wakeup" / "tt"), "command.log.cmd", "command.log",
               inner=("reference", "reference.log", FALLBACK))
    result = run(str(top))
    assert result.returncode == 0, result.stderr
    assert "runs with a transient operating point: 2" in result.stdout
    assert "gosweave/spec/chain/tt" in result.stdout
    assert "gosweave/spec/wakeup/tt" in result.stdout
    assert "gosweave/spec/chain/ss_cold" not in result.stdout.split("transient operating point")[1]
    assert "| gosweave | chain | 2 |" in result.stdout


def test_clean_run_counts_none(tmp_path):
    print("a run without fallbacks counts none")
    top = tmp_path / "core"
    run_folder(str(top / "spec" / "core_hr" / "tt"), "run.sp", "run.log", "converged\n")
    result = run(str(top))
    assert result.returncode == 0, result.stderr
    assert "runs with a transient operating point: 0" in result.stdout


def test_missing_or_empty_folder_fails(tmp_path):
    print("a missing folder, or one without run folders, fails")
    assert run(str(tmp_path / "absent")).returncode != 0
    os.makedirs(tmp_path / "empty")
    assert run(str(tmp_path / "empty")).returncode != 0
