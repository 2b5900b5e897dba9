import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import linearity  # noqa: E402

SOURCE_OHMS = 50.0


def amplitude(dbm):
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def sweep(path, cubic=-20.0, gain_db=17.0, step=0.5, twotone=True, parameter=True):
    """Single-tone gain of y = x + c3 x^3 and a flat two-tone IIP3, as linearity.sv prints them."""
    lines = []
    for power in np.arange(-40.0, 0.01, step):
        a = amplitude(power)
        factor = max(1 + 0.75 * cubic * a * a, 0.01)
        lines.append(f"single {power:.1f} {gain_db + 20 * math.log10(factor):.4f}")
    if twotone:
        for power in np.arange(-40.0, -19.9, 2.0):
            lines.append(f"twotone {power:.1f} -5.0000 -5.2000 {gain_db:.4f}")
    if parameter:
        lines.append("model_iip3_dbm -5.0000")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_p1db_of_a_cubic(tmp_path):
    cubic = -20.0
    single, _, _ = linearity.read_sweep(sweep(tmp_path / "sweep.txt", cubic=cubic))
    expected = 10 * math.log10((1 - 10 ** (-1 / 20)) / (0.75 * abs(cubic)) / (2 * SOURCE_OHMS) / 1e-3)
    # the reference gain is the sweep's lowest point, a hair under the small-signal gain
    assert linearity.p1db(single) == pytest.approx(expected, abs=0.05)


def test_weaker_cubic_moves_p1db_up_by_its_square_root(tmp_path):
    strong, _, _ = linearity.read_sweep(sweep(tmp_path / "strong.txt", cubic=-40.0))
    weak, _, _ = linearity.read_sweep(sweep(tmp_path / "weak.txt", cubic=-10.0))
    assert linearity.p1db(weak) - linearity.p1db(strong) == pytest.approx(10 * math.log10(4), abs=0.05)


def test_sweep_that_never_compresses_fails(tmp_path):
    single, _, _ = linearity.read_sweep(sweep(tmp_path / "sweep.txt", cubic=-1e-3))
    with pytest.raises(linearity.LinearityError, match="never compresses"):
        linearity.p1db(single)


def test_missing_parts_fail(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.read_sweep(sweep(tmp_path / "no_twotone.txt", twotone=False))
    with pytest.raises(linearity.LinearityError):
        linearity.read_sweep(sweep(tmp_path / "no_parameter.txt", parameter=False))
    with pytest.raises(linearity.LinearityError, match="can't read"):
        linearity.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("bad", ["single -40.0 17.0x", "single -39.5 nan"])
def test_garbled_or_nan_line_fails(tmp_path, bad):
    path = sweep(tmp_path / "sweep.txt")
    lines = path.read_text().splitlines()
    lines[1] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(linearity.LinearityError):
        linearity.read_sweep(path)


@pytest.mark.parametrize("low, high", [(-5.0, -6.0), (-6.0, -5.0)])
def test_worse_side_is_taken_whichever_it_is(low, high):
    assert linearity.worse_iip3([-40.0, low, high, 17.0]) == -6.0


def test_record_holds_both_bands_and_fails_without_the_second(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    for corner in linearity.CORNERS:
        sweep(runs / f"sweep.{corner}.txt", cubic=-20.0)
        sweep(runs / f"sweep_2g4.{corner}.txt", cubic=-80.0)
    (runs / "twotone.tt.log").write_text("twotone tt: iip3_dbm=-2.2100\n")
    (runs / "twotone_2g4.tt.log").write_text("twotone_2g4 tt: iip3_dbm=-2.1600\n")
    record = tmp_path / "linearity.md"
    assert linearity.main([str(runs), str(record)]) == 0
    text = record.read_text()
    first, second = text.split("## 2.4 GHz band")
    assert "IIP3 -2.21 dBm" in first and "IIP3 -2.16 dBm" in second
    # the stronger cubic of the second band's sweeps gives a P1dB 6 dB lower
    p1db_first, p1db_second = (float(next(line for line in part.splitlines() if line.startswith("| tt ")).split("|")[4])
                               for part in (first, second))
    assert p1db_first - p1db_second == pytest.approx(10 * math.log10(4), abs=0.05)

    (runs / "sweep_2g4.fast_cold.txt").unlink()
    record.unlink()
    assert linearity.main([str(runs), str(record)]) == 1
    assert not record.exists()
