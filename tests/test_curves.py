import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "curves"))
import plot  # noqa: E402

ONE_DB = math.sqrt(10**0.1 - 1)   # |x| where 10 log10(1 + x^2) = 1
SPEC_CORNERS = {"tt": (27, 1.8), "slow_hot": (105, 1.62), "slow_cold": (-40, 1.62), "fast_cold": (-40, 1.98)}
SWEEP_CORNERS = {"temp_minus40": (-40, 1.8), "temp_105": (105, 1.8), "supply_1v62": (27, 1.62),
                 "supply_1v98": (27, 1.98)}
CENTRES = {"tt": 400e6, "slow_hot": 300e6, "slow_cold": 350e6, "fast_cold": 500e6}
POLES_2G4 = {"tt": 2.0e9, "slow_hot": 1.8e9, "slow_cold": 1.9e9, "fast_cold": 2.2e9}
MATCH_2G4 = {"tt": 2.3e9, "slow_hot": 2.2e9, "slow_cold": 2.5e9, "fast_cold": 2.6e9}
QUALITY = 2.0
PEAK = 19.0
STEP = 50e-9
OUT_REF, BIAS_REF = 1.2, 0.5


# SYNTHETIC CURVES
def grid():
    """100 MHz to 3 GHz, 400 points a decade, 1 GHz exactly on the grid."""
    return 1e9 * 10 ** (np.arange(-400, 191) / 400)


def grid_2g4():
    """100 MHz to 6 GHz, 400 points a decade, 2.4 GHz exactly on the grid."""
    return 2.4e9 * 10 ** (np.arange(-552, 160) / 400)


def on_grid(frequency, target):
    return frequency[np.argmin(np.abs(frequency - target))]


def resonance(frequency, centre, quality, peak=0.0):
    return peak - 10 * np.log10(1 + quality**2 * (frequency / centre - centre / frequency) ** 2)


def resonance_edges(centre, quality):
    half = ONE_DB / (2 * quality)
    root = math.sqrt(1 + half**2)
    return centre * (root - half), centre * (root + half)


def exponential(time, start, final, step, tau):
    return final + step * np.exp(-(time - start) / tau)


def entry(step, tau, window, length):
    """Time after the start at which final + step exp(-t / tau) enters the window about its value at length."""
    return -tau * math.log(window / abs(step) + math.exp(-length / tau))


def write_run(runs, bench, corner, data, points=None, **figures):
    folder = runs / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / f"{bench}.txt", data)
    figures["points"] = len(data) if points is None else points
    lines = ["Circuit: lna"] + [f"{name} = {value:.10e}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


# CONFIGURATION
def corner_table(corners):
    return "".join(f'\n[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = {vdd}\ntemp = {temp}\n'
                   for name, (temp, vdd) in corners.items())


def test_include_comes_first_and_adds_up(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(corner_table({"tt": (27, 1.8)}) + '\n[[spec]]\nfigure = "ac.gain_db"\nmin = 15.0\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{base}"\n' + corner_table({"temp_0": (0, 1.8)})
                   + '\n[[spec]]\nfigure = "noise.nf_db"\nmax = 5.0\n')
    corners, specs = plot.read_config(top)
    assert [corner["name"] for corner in corners] == ["tt", "temp_0"]
    assert [spec["figure"] for spec in specs] == ["ac.gain_db", "noise.nf_db"]


def test_config_including_itself_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(SystemExit):
        plot.read_config(path)


@pytest.mark.parametrize("case", ["missing", "missing include", "garbled"])
def test_unreadable_config_fails(tmp_path, case):
    path = tmp_path / "curves.toml"
    if case == "missing include":
        path.write_text(f'include = "{tmp_path / "absent.toml"}"\n')
    elif case == "garbled":
        path.write_text('[[corner]]\nname = "tt\n')
    with pytest.raises(SystemExit):
        plot.read_config(path)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_skips_stretch_and_mismatch_rows(order):
    specs = [{"figure": "ac.gain_db", "min": 15.0},
             {"figure": "ac.gain_db", "min": 14.0, "samples": 20},
             {"figure": "ac.gain_db", "max": 40.0, "min": 13.0, "stretch": True},
             {"figure": "noise.nf_db", "max": 5.0}][::order]
    assert plot.limit(specs, "ac.gain_db", "min") == 15.0
    assert plot.limit(specs, "noise.nf_db", "max") == 5.0


@pytest.mark.parametrize("figure, key", [("ac.gain_db", "max"), ("ac.s11_db", "max")])
def test_missing_limit_fails(figure, key):
    specs = [{"figure": "ac.gain_db", "min": 15.0}, {"figure": "ac.gain_db", "max": 40.0, "stretch": True}]
    with pytest.raises(SystemExit):
        plot.limit(specs, figure, key)


# RUN OUTPUTS
@pytest.fixture
def project(tmp_path, monkeypatch):
    runs = tmp_path / "build" / "curves"
    runs.mkdir(parents=True)
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(plot, "ROOT", tmp_path)
    monkeypatch.setattr(plot, "RUNS", runs)
    monkeypatch.setattr(plot, "CONFIG", runs / "curves.toml")
    monkeypatch.setattr(plot, "DOC", tmp_path / "doc")
    return tmp_path


def test_load_reads_rows_and_printed_figures(project):
    data = np.arange(12.0).reshape(3, 4)
    folder = write_run(plot.RUNS, "gain_sweep", "tt", data, gain_db=17.5)
    with open(folder / "run.log", "a") as log:
        log.write("note = text\n")
    rows, figures = plot.load("gain_sweep", "tt")
    np.testing.assert_array_equal(rows, data)
    assert figures == {"gain_db": 17.5, "points": 3.0}


@pytest.mark.parametrize("missing", ["folder", "run.log", "gain_sweep.txt"])
def test_missing_run_fails(project, missing):
    folder = write_run(plot.RUNS, "gain_sweep", "tt", np.ones((3, 4)))
    if missing == "folder":
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    else:
        (folder / missing).unlink()
    with pytest.raises(SystemExit):
        plot.load("gain_sweep", "tt")


@pytest.mark.parametrize("points", [2, 4, None])
def test_row_count_must_match_printed_points(project, points):
    folder = write_run(plot.RUNS, "gain_sweep", "tt", np.ones((3, 4)), points=points or 0)
    if points is None:
        (folder / "run.log").write_text("gain_db = 1.75e+01\n")
    with pytest.raises(SystemExit):
        plot.load("gain_sweep", "tt")


@pytest.mark.filterwarnings("ignore::UserWarning")
@pytest.mark.parametrize("text", ["", "1e8 17.0 1e8 nan\n"])
def test_empty_or_nan_data_fails(project, text):
    folder = write_run(plot.RUNS, "gain_sweep", "tt", np.ones((1, 4)))
    (folder / "gain_sweep.txt").write_text(text)
    with pytest.raises(SystemExit):
        plot.load("gain_sweep", "tt")


@pytest.mark.parametrize("line", ["1.1e8 17.0 1.1e8 x", "1.1e8 17.0 1.1e8"])
def test_garbled_line_fails(project, line):
    folder = write_run(plot.RUNS, "gain_sweep", "tt", np.ones((3, 4)))
    rows = (folder / "gain_sweep.txt").read_text().splitlines()
    rows[1] = line
    (folder / "gain_sweep.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(SystemExit):
        plot.load("gain_sweep", "tt")


def test_wrong_column_count_fails(project):
    write_run(plot.RUNS, "startup", "tt", np.ones((3, 6)))
    with pytest.raises(SystemExit):
        plot.load("startup", "tt")


def test_figure_of():
    assert plot.figure_of({"gain_db": 17.5}, "gain_db", "here") == 17.5
    with pytest.raises(SystemExit):
        plot.figure_of({"gain_db": 17.5}, "s11_db", "here")


# AT THE BAND FREQUENCY
@pytest.mark.parametrize("target", [1e9, 2.4e9])
def test_at_band_interpolates_in_log_frequency(target):
    # a straight line in log f, sampled coarsely, where linear-in-f interpolation reads 0.37 dB low at 1 GHz
    frequency = np.array([1e8, 3e8, 2e9, 3e9, 6e9])
    curve = 3 + 2 * np.log10(frequency / 1e8)
    exact = 3 + 2 * math.log10(target / 1e8)
    for printed in (exact, exact + 0.08, exact - 0.08):
        assert plot.at_band(frequency, curve, printed, "here", target) == printed


@pytest.mark.parametrize("target, printed", [(1e9, 5.2), (1e9, 4.8), (2.4e9, 5.0), (2.4e9, 5.9)])
def test_at_band_disagreeing_with_the_run_fails(target, printed):
    frequency = np.array([1e8, 3e8, 2e9, 3e9, 6e9])
    with pytest.raises(SystemExit):
        plot.at_band(frequency, 3 + 2 * np.log10(frequency / 1e8), printed, "here", target)


# CROSSINGS AND BANDWIDTH
@pytest.mark.parametrize("slope, level", [(-20.0, 3.0), (20.0, 17.0)])
def test_crossing_on_a_line_in_log_frequency(slope, level):
    x = np.array([1e9, 1e10])
    y = 10 + slope * np.log10(x / 1e9)
    assert plot.crossing(x, y, level, 0, 1) == pytest.approx(1e9 * 10 ** ((level - 10) / slope), rel=1e-9)


def test_low_pass_has_only_a_high_edge():
    frequency = grid()
    pole = 300e6
    gain = 12 - 10 * np.log10(1 + (frequency / pole) ** 2)
    peak, at, low, high = plot.bandwidth(frequency, gain)
    assert (peak, at, low) == (gain[0], frequency[0], None)
    assert high == pytest.approx(pole * math.sqrt((1 + (frequency[0] / pole) ** 2) * 10**0.1 - 1), rel=1e-4)


def test_high_pass_has_only_a_low_edge():
    frequency = grid()
    zero = 1e9
    gain = 12 - 10 * np.log10(1 + (zero / frequency) ** 2)
    peak, at, low, high = plot.bandwidth(frequency, gain)
    assert (peak, at, high) == (gain[-1], frequency[-1], None)
    assert low == pytest.approx(zero / math.sqrt((1 + (zero / frequency[-1]) ** 2) * 10**0.1 - 1), rel=1e-4)


def test_resonance_edges():
    frequency = grid()
    centre = on_grid(frequency, 400e6)
    peak, at, low, high = plot.bandwidth(frequency, resonance(frequency, centre, QUALITY, PEAK))
    assert peak == pytest.approx(PEAK, abs=1e-12) and at == centre
    assert (low, high) == pytest.approx(resonance_edges(centre, QUALITY), rel=1e-4)


@pytest.mark.parametrize("main, side", [(400e6, 1.6e9), (1.6e9, 400e6)])
def test_edges_are_the_first_crossings_about_the_highest_peak(main, side):
    # side peak 0.5 dB down, past a notch
    frequency = grid()
    main, side = on_grid(frequency, main), on_grid(frequency, side)
    gain = np.maximum(resonance(frequency, main, 3.0, PEAK), resonance(frequency, side, 3.0, PEAK - 0.5))
    peak, at, low, high = plot.bandwidth(frequency, gain)
    assert peak == pytest.approx(PEAK, abs=1e-12) and at == main
    assert (low, high) == pytest.approx(resonance_edges(main, 3.0), rel=1e-4)


def test_edge_text():
    assert plot.edge(None, "< 100 MHz") == "< 100 MHz"
    assert plot.edge(926.4e6, "> 3000 MHz") == "926 MHz"


# SETTLING
@pytest.mark.parametrize("step, tau", [(0.3, 1e-6), (-0.3, 1e-6), (0.3, 2e-6), (-0.05, 0.5e-6)])
def test_exponential_settling(step, tau):
    start, end = 65e-6, 105e-6
    time = np.arange(0, 110e-6, STEP)
    value = np.where(time < start, 0.0, exponential(time, start, OUT_REF, step, tau))
    value[time > end] = 5.0
    settle, final = plot.settle_time(time, value, 0.01, start, end)
    expected = entry(step, tau, 0.01, end - start)
    assert expected - STEP <= settle <= expected + 1e-12
    assert final == value[time <= end][-1]


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05)])
def test_last_excursion_counts(first, second):
    time = np.arange(0, 60e-6, STEP)
    value = np.full(len(time), OUT_REF)
    value[np.argmin(np.abs(time - 20e-6))] += first
    value[np.argmin(np.abs(time - 40e-6))] += second
    value[np.argmin(np.abs(time - 50e-6))] += 0.005
    settle, _ = plot.settle_time(time, value, 0.01, 10e-6, time[-1])
    assert settle == pytest.approx(30e-6, abs=STEP / 2)


def test_settled_trace_takes_no_time():
    time = np.arange(0, 60e-6, STEP)
    value = np.where(time < 10e-6, 0.0, OUT_REF)
    assert plot.settle_time(time, value, 0.01, 10e-6, time[-1]) == (0.0, OUT_REF)


# BAND EDGES
OUT_LOW, OUT_HIGH = 1.20, 1.23
BAND_END = 62e-6


def band_time():
    """10 ns steps, 10 ps for 200 ns after each edge"""
    fine = [edge + np.arange(0, 200e-9, 10e-12) for edge in (plot.BAND_RISE, plot.BAND_FALL)]
    return np.unique(np.concatenate([np.arange(0, BAND_END + 1e-12, 10e-9)] + fine))


def band_data(rise, fall, fall_offset=0.0):
    """RFOUT steps by (step, tau) after each edge and decays to the new band's operating point."""
    time = band_time()
    high = (time >= plot.BAND_RISE) & (time < plot.BAND_FALL)
    low_after = time >= plot.BAND_FALL
    band = np.where(high, 1.8, 0.0)
    out = np.full(len(time), OUT_LOW)
    out[high] = exponential(time[high], plot.BAND_RISE, OUT_HIGH, *rise)
    out[low_after] = exponential(time[low_after], plot.BAND_FALL, OUT_LOW + fall_offset, *fall)
    return np.column_stack([time, band, time, out])


def measure(data, out_low=OUT_LOW, out_high=OUT_HIGH):
    return plot.band_edges(data[:, 0], data[:, 1], data[:, 3], out_low, out_high)


@pytest.mark.parametrize("rise, fall", [((0.02, 1e-9), (-0.025, 0.6e-9)), ((-0.04, 3e-9), (0.015, 2e-9))])
def test_band_edges_known_answer(rise, fall):
    (rise_peak, rise_settle), (fall_peak, fall_settle), worst = measure(band_data(rise, fall))
    expected = [tau * math.log(abs(step) / plot.SETTLE_WINDOW) for step, tau in (rise, fall)]
    assert (rise_settle, fall_settle) == pytest.approx(expected, abs=20e-12)
    assert (rise_peak, fall_peak) == pytest.approx([rise[0], fall[0]], rel=1e-6)
    assert worst == max(rise_settle, fall_settle)


def test_band_references_are_not_swapped():
    # against the wrong band's operating point the rising edge would sit 30 mV off for good
    (_, rise_settle), (_, fall_settle), _ = measure(band_data((0.02, 1e-9), (-0.02, 1e-9)))
    assert math.isfinite(rise_settle) and math.isfinite(fall_settle)
    (_, rise_settle), _, worst = measure(band_data((0.02, 1e-9), (-0.02, 1e-9)), OUT_HIGH, OUT_LOW)
    assert math.isinf(rise_settle) and math.isinf(worst)


@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-9, 8e-9), (8e-9, 1e-9)])
def test_band_worse_edge_is_picked(rise_tau, fall_tau):
    (_, rise_settle), (_, fall_settle), worst = measure(band_data((0.03, rise_tau), (-0.03, fall_tau)))
    slower = max(rise_tau, fall_tau) * math.log(3)
    assert worst == pytest.approx(slower, abs=20e-12)
    assert min(rise_settle, fall_settle) == pytest.approx(slower / 8, abs=20e-12)


def test_band_step_that_never_settles():
    (_, rise_settle), (fall_peak, fall_settle), worst = measure(band_data((0.02, 1e-9), (0.02, 1e-9), 0.015))
    assert math.isfinite(rise_settle)
    assert math.isinf(fall_settle) and math.isinf(worst)
    assert fall_peak == pytest.approx(0.035, rel=1e-6)
    assert plot.nanoseconds(worst) == "never"


def test_band_trace_inside_the_window_takes_no_time():
    _, _, worst = measure(band_data((0.005, 1e-9), (-0.009, 1e-9)))
    assert worst == 0.0


@pytest.mark.parametrize("moved", ["rise", "fall", "inverted"])
def test_band_edges_elsewhere_fail(moved):
    data = band_data((0.02, 1e-9), (-0.02, 1e-9))
    if moved == "rise":
        data[:, 1] = np.where((data[:, 0] >= 3e-6) & (data[:, 0] < plot.BAND_FALL), 1.8, 0.0)
    elif moved == "fall":
        data[:, 1] = np.where((data[:, 0] >= plot.BAND_RISE) & (data[:, 0] < 40e-6), 1.8, 0.0)
    else:
        data[:, 1] = 1.8 - data[:, 1]
    with pytest.raises(SystemExit, match="BAND is not"):
        measure(data)


def write_band(runs, corner, rise, fall):
    write_run(runs, "band_step", corner, band_data(rise, fall), out_low_v=OUT_LOW, out_high_v=OUT_HIGH)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_band_run_unreadable_draws_nothing(project, case):
    write_project(project)
    path = plot.RUNS / "band_step" / "slow_cold" / "band_step.txt"
    if case == "missing":
        path.unlink()
    else:
        rows = path.read_text().splitlines()
        rows[5] = rows[5].rsplit(maxsplit=1)[0]
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SystemExit, match="band_step"):
        plot.main()
    assert list((project / "doc").iterdir()) == []


def test_band_run_without_reference_fails(project):
    write_project(project)
    write_run(plot.RUNS, "band_step", "tt", band_data((0.02, 1e-9), (-0.02, 1e-9)), out_low_v=OUT_LOW)
    with pytest.raises(SystemExit, match="out_high_v"):
        plot.main()


# START-UP TABLE
def startup_data(tau_out, tau_bias, out_end=OUT_REF):
    """RFOUT rises into its window from the ramp and falls into it after EN; the reference drop does the opposite."""
    time = np.arange(0, 105e-6 + STEP / 2, STEP)
    ramp, low = time <= plot.EN_FALL, time < plot.EN_RISE
    out = np.where(ramp, exponential(time, 0.0, OUT_REF, -OUT_REF, tau_out),
                   np.where(low, 0.0, exponential(time, plot.EN_RISE, out_end, 0.2, tau_out)))
    drop = np.where(ramp, exponential(time, 0.0, BIAS_REF, 0.5 * BIAS_REF, tau_bias),
                    np.where(low, 0.1 * BIAS_REF, exponential(time, plot.EN_RISE, BIAS_REF, -0.9 * BIAS_REF, tau_bias)))
    enable = np.where(low & ~ramp, 0.0, 1.8)
    return np.column_stack([time, np.full(len(time), 1.8), time, enable, time, out, time, drop])


def startup_times(tau_out, tau_bias):
    ramp, enable = plot.EN_FALL, 105e-6 - plot.EN_RISE
    return [entry(OUT_REF, tau_out, plot.SETTLE_WINDOW, ramp), entry(0.2, tau_out, plot.SETTLE_WINDOW, enable),
            entry(0.5 * BIAS_REF, tau_bias, plot.BIAS_WINDOW * BIAS_REF, ramp),
            entry(0.9 * BIAS_REF, tau_bias, plot.BIAS_WINDOW * BIAS_REF, enable)]


def write_startup(runs, corner, tau_out, tau_bias, out_end=OUT_REF):
    write_run(runs, "startup", corner, startup_data(tau_out, tau_bias, out_end), out_ref_v=OUT_REF,
              bias_ref_v=BIAS_REF)


def test_startup_table(project):
    taus = {"tt": (2e-6, 1e-6), "slow_hot": (3e-6, 1.5e-6), "slow_cold": (1.5e-6, 2.5e-6), "fast_cold": (1e-6, 0.5e-6)}
    for corner, (tau_out, tau_bias) in taus.items():
        write_startup(plot.RUNS, corner, tau_out, tau_bias, OUT_REF - 0.05 if corner == "fast_cold" else OUT_REF)
    lines = plot.startup({"settle": 20.0})
    rows = {line.split()[0]: line for line in lines if line.split()[0] in taus}
    for corner, (tau_out, tau_bias) in taus.items():
        shown = re.findall(r"(\d+\.\d+) us|off op", rows[corner])
        expected = startup_times(tau_out, tau_bias)
        if corner == "fast_cold":
            assert shown[1] == "" and "off op" in rows[corner]
            shown[1], expected[1] = "0", 0.0
        assert [float(time) for time in shown] == pytest.approx([time * 1e6 for time in expected], abs=0.06)
    assert (project / "doc" / "curve_startup.png").is_file()


# WHOLE SCRIPT
BAND_STEPS = {"tt": ((0.02, 1e-9), (-0.023, 0.7e-9)), "slow_hot": ((0.025, 1.5e-9), (-0.02, 2e-9)),
              "slow_cold": ((-0.015, 3e-9), (0.03, 1e-9)), "fast_cold": ((0.02, 1e-9), (-0.02, 1e-9))}


def low_pass(frequency, corner):
    return PEAK - 1 - 10 * np.log10(1 + (frequency / POLES_2G4[corner]) ** 2)


def nf_2g4(frequency, corner):
    return 3 + 10 * np.log10(frequency / MATCH_2G4[corner]) ** 2


def s11_2g4(frequency, corner):
    return -20 + 30 * np.abs(np.log10(frequency / MATCH_2G4[corner]))


MODEL_OFFSETS = {"tt": (0.05, -0.08), "slow_hot": (-0.1, 0.2), "slow_cold": (0.0, 0.3), "fast_cold": (0.2, -0.3)}
MODEL_FREQUENCY = 0.4e9 + 50e6 * np.arange(51)   # to 2.9 GHz, inside the synthetic sweep's 2.985 GHz


def write_model(runs, corner, gain, gain_2g4, header=" ".join(plot.MODEL_HEADER)):
    folder = runs / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    points = len(MODEL_FREQUENCY)
    rows = np.column_stack([MODEL_FREQUENCY, gain, np.full(points, -20.0), gain_2g4, np.full(points, -15.0)])
    lines = [header] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "model.txt").write_text("\n".join(lines) + "\n")
    return folder / "model.txt"


def write_project(root):
    (root / "limits.toml").write_text(corner_table(SPEC_CORNERS) + "".join(
        f'\n[[spec]]\nfigure = "{figure}"\n{key} = {value}\n'
        for figure, key, value in [("ac.gain_db", "min", 15.0), ("ac.s11_db", "max", -10.0),
                                   ("noise.nf_db", "max", 5.0), ("supply.settle_us", "max", 20.0),
                                   ("ac_2g4.gain_db", "min", 14.0), ("ac_2g4.s11_db", "max", -9.0),
                                   ("noise_2g4.nf_db", "max", 6.0), ("band.band_settle_us", "max", 20.0)]))
    plot.CONFIG.write_text('include = "limits.toml"\n' + corner_table(SWEEP_CORNERS))
    frequency = grid()
    for corner, (temp, vdd) in {**SPEC_CORNERS, **SWEEP_CORNERS}.items():
        centre = on_grid(frequency, CENTRES.get(corner, 400e6))
        gain = resonance(frequency, centre, QUALITY, PEAK + temp / 100 + (vdd - 1.8))
        s11 = -15 - 5 * np.log10(frequency / 1e9)
        write_run(plot.RUNS, "gain_sweep", corner, np.column_stack([frequency, gain, frequency, s11]),
                  gain_db=gain[frequency == 1e9][0], s11_db=-15.0)
    for corner in SPEC_CORNERS:
        nf_frequency = frequency[(frequency >= 3e8) & (frequency <= 2e9)]
        nf = 2 + np.log10(nf_frequency / 1e9) ** 2
        write_run(plot.RUNS, "nf_sweep", corner, np.column_stack([nf_frequency, nf]), nf_db=2.0)
        write_startup(plot.RUNS, corner, 2e-6, 1e-6)
        write_band(plot.RUNS, corner, *BAND_STEPS[corner])

    # 2.4 GHZ BAND
    frequency_2g4 = grid_2g4()
    for corner in SPEC_CORNERS:
        match = on_grid(frequency_2g4, MATCH_2G4[corner])
        gain = low_pass(frequency_2g4, corner)
        s11 = s11_2g4(frequency_2g4, corner)
        write_run(plot.RUNS, "gain_sweep_2g4", corner, np.column_stack([frequency_2g4, gain, frequency_2g4, s11]),
                  gain_db=gain[frequency_2g4 == 2.4e9][0], s11_db=s11_2g4(2.4e9, corner))
        nf_frequency = frequency_2g4[(frequency_2g4 >= 8e8) & (frequency_2g4 <= 5e9)]
        assert match in nf_frequency
        write_run(plot.RUNS, "nf_sweep_2g4", corner, np.column_stack([nf_frequency, nf_2g4(nf_frequency, corner)]),
                  nf_db=nf_2g4(2.4e9, corner))

    # MODEL
    # The transistors' curves moved by a known offset in each band
    for corner, (temp, vdd) in SPEC_CORNERS.items():
        centre = on_grid(frequency, CENTRES[corner])
        top = PEAK + temp / 100 + (vdd - 1.8)
        offset, offset_2g4 = MODEL_OFFSETS[corner]
        write_model(plot.RUNS, corner, resonance(MODEL_FREQUENCY, centre, QUALITY, top) + offset,
                    low_pass(MODEL_FREQUENCY, corner) + offset_2g4)
    return frequency


def test_summary_from_runs(project):
    frequency = write_project(project)
    plot.main()
    summary = (plot.RUNS / "summary.txt").read_text().splitlines()
    for corner, (temp, vdd) in SPEC_CORNERS.items():
        row = next(line for line in summary if line.startswith(f"{corner} "))
        gain, s11, nf, peak, at, low, high, s11_min, s11_at, nf_min, nf_at = map(
            float, re.findall(r"-?\d+(?:\.\d+)?", row))
        centre = on_grid(frequency, CENTRES[corner])
        top = PEAK + temp / 100 + (vdd - 1.8)
        assert (gain, s11, nf, peak) == pytest.approx(
            (resonance(1e9, centre, QUALITY, top), -15.0, 2.0, top), abs=0.006)
        edges = [edge / 1e6 for edge in resonance_edges(centre, QUALITY)]
        assert (at, low, high) == pytest.approx([centre / 1e6] + edges, abs=0.6)
        assert (s11_min, s11_at, nf_min, nf_at) == pytest.approx((-15 - 5 * math.log10(3), 2985, 2.0, 1000), abs=0.6)
    temperatures = summary[summary.index("GAIN AT 1 GHZ AGAINST TEMPERATURE (tt, 1.8 V)") + 1:][:3]
    assert [line.split()[0] for line in temperatures] == ["-40", "27", "105"]
    assert sorted(path.name for path in (project / "doc").iterdir()) == [
        "curve_band_change.png", "curve_gain_s11.png", "curve_gain_s11_2g4.png", "curve_gain_temp_supply.png",
        "curve_model.png", "curve_nf.png", "curve_nf_2g4.png", "curve_startup.png"]


def table_row(summary, title, corner):
    start = next(index for index, line in enumerate(summary) if line.startswith(title))
    return next(line for line in summary[start:] if line.startswith(f"{corner} "))


def test_summary_of_the_2g4_band(project):
    write_project(project)
    plot.main()
    summary = (plot.RUNS / "summary.txt").read_text().splitlines()
    frequency = grid_2g4()
    for corner in SPEC_CORNERS:
        row = table_row(summary, "AT 2.4 GHZ (BAND high, 5.4 nH coil)", corner)
        numbers = re.findall(r"[<>]?-?\d+(?:\.\d+)?", row)
        gain, s11, nf, peak, at = map(float, numbers[:5])
        low, high = numbers[5:7]
        s11_min, s11_at, nf_min, nf_at = map(float, numbers[7:])
        pole, match = POLES_2G4[corner], on_grid(frequency, MATCH_2G4[corner])
        edge = pole * math.sqrt((1 + (frequency[0] / pole) ** 2) * 10**0.1 - 1)
        assert (gain, s11, nf, peak) == pytest.approx(
            (low_pass(2.4e9, corner), s11_2g4(2.4e9, corner), nf_2g4(2.4e9, corner), low_pass(frequency[0], corner)),
            abs=0.006)
        assert (at, low, float(high)) == (round(frequency[0] / 1e6), "<100", pytest.approx(edge / 1e6, abs=0.6))
        # the V of S11 meets its floor between two grid points
        assert (s11_min, nf_min) == pytest.approx((-20.0, 3.0), abs=0.05)
        assert (s11_at, nf_at) == pytest.approx((match / 1e6, match / 1e6), abs=0.6)


def test_summary_of_the_band_edges(project):
    write_project(project)
    plot.main()
    summary = (plot.RUNS / "summary.txt").read_text().splitlines()
    for corner, (rise, fall) in BAND_STEPS.items():
        row = table_row(summary, "BAND EDGES", corner).split()
        settles = [tau * math.log(abs(step) / plot.SETTLE_WINDOW) * 1e9 for step, tau in (rise, fall)]
        assert [float(text) for text in row[1:5]] == pytest.approx(
            [rise[0] * 1e3, settles[0], fall[0] * 1e3, settles[1]], abs=0.006)
        assert float(row[5]) == pytest.approx(max(settles), abs=0.006)


@pytest.mark.parametrize("bench, corner", [("startup", "fast_cold"), ("gain_sweep", "supply_1v98")])
def test_missing_run_draws_nothing(project, bench, corner):
    write_project(project)
    (plot.RUNS / bench / corner / "run.log").unlink()
    with pytest.raises(SystemExit):
        plot.main()
    assert list((project / "doc").iterdir()) == []
    assert not (plot.RUNS / "summary.txt").exists()


def test_missing_config_fails(project):
    with pytest.raises(SystemExit, match="is missing"):
        plot.main()
    assert list((project / "doc").iterdir()) == []


def test_missing_spec_corner_fails(project):
    write_project(project)
    limits = project / "limits.toml"
    limits.write_text(limits.read_text().replace('name = "fast_cold"', 'name = "fast_hot"'))
    with pytest.raises(SystemExit, match="fast_cold"):
        plot.main()
    assert list((project / "doc").iterdir()) == []


# MODEL AGAINST TRANSISTORS
def test_model_difference_known_answer():
    frequency = 1e8 * 10 ** (np.arange(0, 301) / 200)   # 100 MHz to 3.16 GHz
    gain = 20 - 2 * np.log10(frequency / 1e9)           # a line in log frequency, so the interpolation is exact
    model_frequency = np.array([0.5e9, 1.0e9, 2.4e9])
    model_gain = 20 - 2 * np.log10(model_frequency / 1e9) + np.array([0.3, -0.1, 0.0])
    assert plot.model_difference(model_frequency, model_gain, frequency, gain) == pytest.approx([0.3, -0.1, 0.0],
                                                                                                  abs=1e-9)


def test_model_outside_the_sweep_fails():
    frequency = np.array([1e8, 1e9, 3e9])
    with pytest.raises(SystemExit, match="outside"):
        plot.model_difference(np.array([0.4e9, 3.4e9]), np.zeros(2), frequency, np.zeros(3))


def test_model_table_signs_and_bands(project):
    write_project(project)
    plot.main()
    summary = (plot.RUNS / "summary.txt").read_text().splitlines()
    start = summary.index(next(line for line in summary if line.startswith("MODEL AGAINST TRANSISTORS")))
    rows = [line.split() for line in summary[start + 2:start + 10]]
    for corner, (offset, offset_2g4) in MODEL_OFFSETS.items():
        first = next(row for row in rows if row[0] == corner and row[1] == "1")
        second = next(row for row in rows if row[0] == corner and row[1] == "2.4")
        assert float(first[-2]) == pytest.approx(offset, abs=0.006)
        assert float(second[-2]) == pytest.approx(offset_2g4, abs=0.006)
        assert float(first[-1]) == pytest.approx(offset, abs=0.006)
    assert (project / "doc" / "curve_model.png").is_file()


@pytest.mark.parametrize("case", ["missing", "header", "garbled", "columns", "falling"])
def test_bad_model_run_draws_nothing(project, case):
    write_project(project)
    path = plot.RUNS / "model" / "slow_cold" / "model.txt"
    lines = path.read_text().splitlines()
    if case == "missing":
        path.unlink()
    elif case == "header":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif case == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "columns":
        path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:4]) for line in lines[1:]]) + "\n")
    else:
        lines[3], lines[4] = lines[4], lines[3]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        plot.main()
    assert not list((project / "doc").glob("*.png"))
