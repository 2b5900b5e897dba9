import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import iip3  # noqa: E402

LOW, HIGH, WINDOW = 980e6, 1020e6, 50e-9


def two_tone(path, amplitude=0.02, a1=10.0, a3=-40.0, extra_low=0.0, extra_high=0.0):
    """A cubic amplifier fed by two equal tones, written as wrdata writes it."""
    time = np.arange(0, 75e-9 + 1e-15, 5e-12)
    emf = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    output = a1 * emf + a3 * emf**3
    output += extra_low * np.cos(2 * np.pi * (2 * LOW - HIGH) * time)
    output += extra_high * np.cos(2 * np.pi * (2 * HIGH - LOW) * time)
    np.savetxt(path, np.column_stack([time, output, time, emf]))
    return path


def run(path, *tones):
    tones = tones or (LOW, HIGH)
    return subprocess.run([sys.executable, str(ROOT / "benches/iip3.py"), str(path), "--tones", *map(str, tones),
                           "--window", str(WINDOW)], capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_cubic_amplifier_gives_its_textbook_iip3(tmp_path):
    a1, a3 = 10.0, -40.0
    expected = iip3.dbm(math.sqrt(4 / 3 * a1 / abs(a3)))
    found = figures(run(two_tone(tmp_path / "wave.txt", a1=a1, a3=a3)))
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert found["tone_dbm"] == pytest.approx(iip3.dbm(0.02), abs=0.01)


def test_weaker_cubic_term_raises_iip3_by_its_square_root(tmp_path):
    strong = figures(run(two_tone(tmp_path / "strong.txt", a3=-40.0)))["iip3_dbm"]
    weak = figures(run(two_tone(tmp_path / "weak.txt", a3=-10.0)))["iip3_dbm"]
    assert weak - strong == pytest.approx(10 * math.log10(4), abs=0.05)


@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)])
def test_worse_side_is_reported_whichever_it_is(tmp_path, tones):
    upper_worse = figures(run(two_tone(tmp_path / "upper.txt", extra_high=2e-3), *tones))
    lower_worse = figures(run(two_tone(tmp_path / "lower.txt", extra_low=2e-3), *tones))
    assert upper_worse["iip3_high_dbm"] < upper_worse["iip3_low_dbm"] - 1
    assert upper_worse["iip3_dbm"] == upper_worse["iip3_high_dbm"]
    assert lower_worse["iip3_low_dbm"] < lower_worse["iip3_high_dbm"] - 1
    assert lower_worse["iip3_dbm"] == lower_worse["iip3_low_dbm"]


def test_missing_waveform_fails(tmp_path):
    done = run(tmp_path / "absent.txt")
    assert done.returncode != 0 and "can't read" in done.stderr and "iip3_dbm" not in done.stdout


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1 0 0.2\n5e-12 nonsense 5e-12 0.1\n")
    done = run(path)
    assert done.returncode != 0 and "iip3_dbm" not in done.stdout


def test_waveform_with_missing_column_fails(tmp_path):
    path = two_tone(tmp_path / "wave.txt")
    rows = np.loadtxt(path)
    np.savetxt(path, rows[:, :3])
    done = run(path)
    assert done.returncode != 0 and "four columns" in done.stderr


def test_tones_off_the_window_grid_fail(tmp_path):
    done = run(two_tone(tmp_path / "wave.txt"), 985e6, 1020e6)
    assert done.returncode != 0 and "whole number of cycles" in done.stderr


def test_run_shorter_than_window_fails(tmp_path):
    path = two_tone(tmp_path / "wave.txt")
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 0] < 40e-9])
    done = run(path)
    assert done.returncode != 0 and "shorter than" in done.stderr
