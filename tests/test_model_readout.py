import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
READOUT = ROOT / "benches" / "model" / "readout.py"


def model_run(path, gain=10.0, amplitude=3e-3, step=20e-12, samples=10000, frequency=1e9, noise=0.0):
    """A tone through an ideal amplifier, written as the tone bench writes it."""
    time = 5e-6 + np.arange(samples) * step
    rf_in = amplitude * np.sin(2 * np.pi * frequency * time)
    rf_out = gain * rf_in + noise * np.random.default_rng(1).standard_normal(samples)
    np.savetxt(path, np.column_stack([time, rf_in, rf_out]), fmt="%.9e")
    return path


def readout(path, *extra):
    return subprocess.run([sys.executable, str(READOUT), str(path), *extra], capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_known_gain(tmp_path):
    assert figures(readout(model_run(tmp_path / "ten.txt", gain=10.0)))["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures(readout(model_run(tmp_path / "five.txt", gain=5.0)))["gain_db"] == pytest.approx(
        20 * math.log10(5.0), abs=1e-3)


def test_inverting_gain_reads_its_magnitude(tmp_path):
    assert figures(readout(model_run(tmp_path / "inverting.txt", gain=-7.5)))["gain_db"] == pytest.approx(
        20 * math.log10(7.5), abs=1e-3)


def test_swapped_columns_read_as_loss(tmp_path):
    path = model_run(tmp_path / "run.txt", gain=10.0)
    rows = np.loadtxt(path)
    np.savetxt(path, rows[:, [0, 2, 1]])
    assert figures(readout(path))["gain_db"] == pytest.approx(-20.0, abs=1e-3)


def test_noise_does_not_move_the_tone(tmp_path):
    path = model_run(tmp_path / "noisy.txt", gain=7.5, noise=3e-4)
    assert figures(readout(path))["gain_db"] == pytest.approx(20 * math.log10(7.5), abs=0.01)


@pytest.mark.parametrize("model_gain, reference", [(10.0, 19.5), (10.0, 20.5)])
def test_error_is_a_magnitude_whichever_side(tmp_path, model_gain, reference):
    found = figures(readout(model_run(tmp_path / "run.txt", gain=model_gain), "--reference", str(reference)))
    assert found["gain_err_db"] == pytest.approx(0.5, abs=1e-3)


def test_missing_file_fails(tmp_path):
    done = readout(tmp_path / "absent.txt")
    assert done.returncode != 0 and "can't read" in done.stderr


def test_garbled_line_fails(tmp_path):
    path = model_run(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    lines[100] = "5.000002e-06 0.001 x"
    path.write_text("\n".join(lines) + "\n")
    assert readout(path).returncode != 0


def test_nan_output_fails(tmp_path):
    path = model_run(tmp_path / "run.txt")
    rows = np.loadtxt(path)
    rows[50, 2] = np.nan
    np.savetxt(path, rows)
    done = readout(path)
    assert done.returncode != 0 and "not finite" in done.stderr


def test_partial_cycle_fails(tmp_path):
    done = readout(model_run(tmp_path / "run.txt", samples=10010))
    assert done.returncode != 0 and "whole number of cycles" in done.stderr


def test_no_tone_fails(tmp_path):
    done = readout(model_run(tmp_path / "run.txt", gain=0.0))
    assert done.returncode != 0 and "no tone" in done.stderr


def test_second_band_tone_and_its_names(tmp_path):
    # 25 ps steps fit three 2.4 GHz periods in 50 samples, as the tone bench writes them
    path = model_run(tmp_path / "run.txt", gain=6.0, step=25e-12, frequency=2.4e9)
    found = figures(readout(path, "--frequency", "2.4e9", "--name", "gain_2g4", "--reference", "16.0"))
    assert sorted(found) == ["gain_2g4_db", "gain_2g4_err_db"]
    assert found["gain_2g4_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)
    assert found["gain_2g4_err_db"] == pytest.approx(16.0 - 20 * math.log10(6.0), abs=1e-3)


def test_second_band_read_at_the_first_band_frequency_fails(tmp_path):
    path = model_run(tmp_path / "run.txt", step=25e-12, samples=10010, frequency=2.4e9)
    assert readout(path, "--frequency", "1e9").returncode != 0


@pytest.mark.parametrize("name", ["Gain", "gain db", "", "2g4"])
def test_bad_figure_name_fails(tmp_path, name):
    done = readout(model_run(tmp_path / "run.txt"), "--name", name)
    assert done.returncode != 0 and "--name" in done.stderr
