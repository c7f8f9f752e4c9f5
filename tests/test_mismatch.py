"""Mismatch run summary tests."""

import pathlib
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def summarise(name):
    return subprocess.run([sys.executable, "-m", "blue_ladder.mismatch", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)


def test_worst_sample_last():
    result = summarise("mismatch_worst_last")
    print(result.stdout)
    assert result.returncode == 0
    assert "worst step_ratio = 0.9100 (tt_1v80_27C_sample_2, 2 samples)" in result.stdout


def test_worst_sample_first():
    result = summarise("mismatch_worst_first")
    print(result.stdout)
    assert result.returncode == 0
    assert "worst step_ratio = 0.8800 (tt_1v80_27C_sample_1, 2 samples)" in result.stdout


def test_offsets_printed_per_slice():
    result = summarise("mismatch_worst_last")
    row = [line for line in result.stdout.splitlines() if line.startswith("tt_1v80_27C_sample_2")][0]
    assert row.split()[1:] == ["0.9100", "3.00", "-1.50", "0.70"]


def test_sample_without_ratio_fails():
    result = summarise("mismatch_missing_ratio")
    print(result.stderr)
    assert result.returncode != 0
    assert "no step_ratio printed" in result.stderr
    assert "worst" not in result.stdout


def test_garbled_ratio_fails():
    result = summarise("mismatch_garbled_ratio")
    print(result.stderr)
    assert result.returncode != 0
    assert "worst" not in result.stdout


def test_missing_folder_fails(tmp_path):
    result = summarise(tmp_path / "absent")
    print(result.stderr)
    assert result.returncode != 0
    assert "no mismatch samples" in result.stderr
