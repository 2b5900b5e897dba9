import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "curves"
CONFIG = RUNS / "curves.toml"
DOC = ROOT / "doc"
SPEC_CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
SIZE = (9.0, 5.0)   # inches at 100 dpi
RAMP_END = 10e-6
EN_FALL = 60e-6
EN_RISE = 65e-6
SETTLE_WINDOW = 0.01   # V on RFOUT
BIAS_WINDOW = 0.01   # share of the reference drop
BAND_RISE = 2e-6
BAND_FALL = 32e-6
COLUMNS = {"gain_sweep": 4, "nf_sweep": 2, "gain_sweep_2g4": 4, "nf_sweep_2g4": 2,
           "startup": 8, "band_step": 4}   # wrdata writes x and y for each vector
BANDS = [
    {"frequency": 1e9, "name": "1 GHz", "suffix": "", "setting": "BAND low, 14 nH coil",
     "gain_ticks": [1e8, 2e8, 5e8, 1e9, 2e9, 3e9], "nf_ticks": [3e8, 4e8, 5e8, 7e8, 1e9, 1.5e9, 2e9]},
    {"frequency": 2.4e9, "name": "2.4 GHz", "suffix": "_2g4", "setting": "BAND high, 5.4 nH coil",
     "gain_ticks": [1e8, 2e8, 5e8, 1e9, 2e9, 4e9, 6e9], "nf_ticks": [5e8, 7e8, 1e9, 1.5e9, 2e9, 3e9, 4e9, 5e9]},
]
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
MODEL_HEADER = ["frequency_hz", "gain_db", "s11_db", "gain_2g4_db", "s11_2g4_db"]   # benches/model/frequency.sv


def fail(message):
    sys.exit(f"plot: {message}")


# CONFIGURATION
def read_config(path, seen=None):
    seen = seen or []
    if path in seen:
        fail(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"can't read {path}: {error}")
    corners, specs = [], []
    if "include" in data:
        corners, specs = read_config(ROOT / data["include"], seen + [path])
    return corners + data.get("corner", []), specs + data.get("spec", [])


def limit(specs, figure, key):
    for row in specs:
        if row["figure"] == figure and key in row and not row.get("stretch") and "samples" not in row:
            return row[key]
    fail(f"no {key} limit on {figure} in {CONFIG}")


# RUN OUTPUTS
def load(bench, corner):
    folder = RUNS / bench / corner
    path = folder / f"{bench}.txt"
    log = folder / "run.log"
    if not path.is_file() or not log.is_file():
        fail(f"{path} or its run.log is missing; make curves runs the benches first")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{path} is garbled: {error}")
    if data.size == 0 or not np.all(np.isfinite(data)):
        fail(f"{path} is empty or holds a non-number")
    if data.shape[1] != COLUMNS[bench]:
        fail(f"{path} has {data.shape[1]} columns, not the {COLUMNS[bench]} that wrdata writes for {bench}")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if figures.get("points") != len(data):
        fail(f"{path} has {len(data)} rows, its run printed points = {figures.get('points')}")
    return data, figures


def load_model(corner):
    """The model's node solution over frequency at one corner: frequency, then gain and S11 in each band."""
    path = RUNS / "model" / corner / "model.txt"
    if not path.is_file():
        fail(f"{path} is missing; make curves runs the model first")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != MODEL_HEADER:
        fail(f"{path} does not begin with the header {' '.join(MODEL_HEADER)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        fail(f"{path} is garbled: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(MODEL_HEADER) or not np.all(np.isfinite(data)):
        fail(f"{path} must hold two rows or more of {len(MODEL_HEADER)} finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path}: the frequencies do not rise")
    return data


def model_difference(model_frequency, model_gain, frequency, gain):
    """Model less transistors at the model's frequencies, the transistors' sweep interpolated in log frequency."""
    if model_frequency[0] < frequency[0] or model_frequency[-1] > frequency[-1]:
        fail(f"the model's {model_frequency[0] / 1e9:g} to {model_frequency[-1] / 1e9:g} GHz reach outside the "
             f"transistors' sweep of {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    return model_gain - np.interp(np.log(model_frequency), np.log(frequency), gain)


def figure_of(figures, name, where):
    if name not in figures:
        fail(f"{where} printed no {name}")
    return figures[name]


def at_band(frequency, curve, printed, where, target):
    value = np.interp(np.log10(target), np.log10(frequency), curve)
    if abs(value - printed) > 0.1:
        fail(f"{where}: the curve reads {value:.3f} dB at {target / 1e9:g} GHz, the run printed {printed:.3f}")
    return printed


def crossing(x, y, level, index_from, index_to):
    """x where y meets level between two neighbouring samples, interpolated in log x"""
    a, b = y[index_from] - level, y[index_to] - level
    fraction = a / (a - b)
    lx = np.log10(x[index_from]) + fraction * (np.log10(x[index_to]) - np.log10(x[index_from]))
    return 10**lx


def bandwidth(frequency, gain):
    peak = int(np.argmax(gain))
    level = gain[peak] - 1.0
    low = high = None
    for i in range(peak, 0, -1):
        if gain[i - 1] < level:
            low = crossing(frequency, gain, level, i - 1, i)
            break
    for i in range(peak, len(gain) - 1):
        if gain[i + 1] < level:
            high = crossing(frequency, gain, level, i, i + 1)
            break
    return gain[peak], frequency[peak], low, high


def settle_time(time, value, window, start, end):
    """last time in [start, end] that value lies outside window of its value at end, less start"""
    phase = (time >= start) & (time <= end)
    final = value[phase][-1]
    outside = phase & (np.abs(value - final) > window)
    return (time[outside][-1] - start if outside.any() else 0.0), final


def edge_settling(time, value, reference, window, start, end):
    """largest signed excursion from reference in [start, end), and the instant after start at which
    value last enters the window about reference, interpolated; inf if it is outside at end"""
    phase = (time >= start) & (time < end)
    moments, error = time[phase], value[phase] - reference
    if len(error) < 2:
        fail(f"fewer than two samples between {start * 1e6:g} and {end * 1e6:g} us")
    peak = error[np.argmax(np.abs(error))]
    outside = np.flatnonzero(np.abs(error) > window)
    if outside.size == 0:
        return peak, 0.0
    last = outside[-1]
    if last == len(error) - 1:
        return peak, math.inf
    level = math.copysign(window, error[last])
    fraction = (error[last] - level) / (error[last] - error[last + 1])
    return peak, moments[last] + fraction * (moments[last + 1] - moments[last]) - start


def band_edges(time, band, out, out_low, out_high):
    """(peak, settling) of RFOUT after BAND rises and after it falls, and the worse settling"""
    # A deck whose edges moved would be measured at the wrong instants, so BAND itself is checked.
    high = band.max()
    for moment, wanted in ((BAND_RISE - 1e-8, 0), (BAND_RISE + 1e-7, 1), (BAND_FALL - 1e-8, 1),
                           (BAND_FALL + 1e-7, 0)):
        level = np.interp(moment, time, band) / high
        if abs(level - wanted) > 0.1:
            fail(f"BAND is not {'high' if wanted else 'low'} at {moment * 1e6:g} us, where plot.py expects it")
    rise = edge_settling(time, out, out_high, SETTLE_WINDOW, BAND_RISE, BAND_FALL)
    fall = edge_settling(time, out, out_low, SETTLE_WINDOW, BAND_FALL, math.inf)
    return rise, fall, max(rise[1], fall[1])


# TEXT AND FILES
def edge(value, bound):
    return bound if value is None else f"{value / 1e6:.0f} MHz"


def frequency_axis(axes, ticks):
    axes.set_xscale("log")
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick / 1e9:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlim(ticks[0], ticks[-1])
    axes.set_xlabel("frequency (GHz)")


def nanoseconds(settle):
    return "never" if math.isinf(settle) else f"{settle * 1e9:.2f}"


def save(figure, name, bench, corners="/".join(SPEC_CORNERS), setting=""):
    setting = f", {setting}" if setting else ""
    figure.suptitle(f"extracted lna{setting}, signoff sim curves.toml {bench}, corners {corners}", fontsize=10)
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=100, metadata={"Software": "benches/curves/plot.py"})
    plt.close(figure)
    kilobytes = path.stat().st_size / 1024
    if kilobytes > 150:
        fail(f"{path} is {kilobytes:.0f} kB")
    print(f"wrote {path.relative_to(ROOT)} ({kilobytes:.0f} kB)")


# GAIN AND S11 AGAINST FREQUENCY
def gain_s11(limits, band):
    suffix, target, name = band["suffix"], band["frequency"], band["name"]
    bench = f"gain_sweep{suffix}"
    figure, (gain_axes, s11_axes) = plt.subplots(1, 2, figsize=SIZE)
    rows = {}
    for corner in SPEC_CORNERS:
        data, figures = load(bench, corner)
        frequency, gain, s11 = data[:, 0], data[:, 1], data[:, 3]
        where = f"{bench} at {corner}"
        gain_band = at_band(frequency, gain, figure_of(figures, "gain_db", where), where, target)
        s11_band = at_band(frequency, s11, figure_of(figures, "s11_db", where), where, target)
        colour = COLOURS[corner]
        gain_axes.plot(frequency, gain, color=colour, label=f"{corner}  {gain_band:.1f} dB")
        gain_axes.plot(target, gain_band, "o", color=colour, markersize=4)
        s11_axes.plot(frequency, s11, color=colour, label=f"{corner}  {s11_band:.1f} dB")
        s11_axes.plot(target, s11_band, "o", color=colour, markersize=4)
        peak, peak_frequency, low, high = bandwidth(frequency, gain)
        lowest = int(np.argmin(s11))
        rows[corner] = {"gain": gain_band, "s11": s11_band, "peak": peak, "peak_frequency": peak_frequency,
                        "low": edge(low, f"< {frequency[0] / 1e6:.0f} MHz"),
                        "high": edge(high, f"> {frequency[-1] / 1e6:.0f} MHz"),
                        "s11_min": s11[lowest], "s11_min_frequency": frequency[lowest]}
    gain_axes.axhline(limits[f"gain{suffix}"], color="grey", linestyle="--", linewidth=0.8)
    gain_axes.set_ylabel("gain, Vout / (EMF / 2) (dB)")
    gain_axes.set_title(f"gain (min {limits[f'gain{suffix}']:g} dB at {name})", fontsize=10)
    s11_axes.axhline(limits[f"s11{suffix}"], color="grey", linestyle="--", linewidth=0.8)
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_title(f"S11 (max {limits[f's11{suffix}']:g} dB at {name})", fontsize=10)
    for axes in (gain_axes, s11_axes):
        axes.axvline(target, color="grey", linewidth=0.5)
        frequency_axis(axes, band["gain_ticks"])
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8, title=f"at {name}", title_fontsize=8)
    save(figure, f"curve_gain_s11{suffix}.png", bench, setting=band["setting"])
    return rows


# NOISE FIGURE AGAINST FREQUENCY
def noise_figure(limits, band):
    suffix, target, name = band["suffix"], band["frequency"], band["name"]
    bench = f"nf_sweep{suffix}"
    figure, axes = plt.subplots(figsize=SIZE)
    rows = {}
    for corner in SPEC_CORNERS:
        data, figures = load(bench, corner)
        frequency, nf = data[:, 0], data[:, 1]
        where = f"{bench} at {corner}"
        nf_band = at_band(frequency, nf, figure_of(figures, "nf_db", where), where, target)
        lowest = int(np.argmin(nf))
        rows[corner] = {"nf": nf_band, "nf_min": nf[lowest], "nf_min_frequency": frequency[lowest]}
        colour = COLOURS[corner]
        axes.plot(frequency, nf, color=colour, label=f"{corner}  {nf_band:.2f} dB")
        axes.plot(target, nf_band, "o", color=colour, markersize=4)
    axes.axhline(limits[f"nf{suffix}"], color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(target, color="grey", linewidth=0.5)
    frequency_axis(axes, band["nf_ticks"])
    axes.set_ylabel("NF, 290 K source (dB)")
    axes.set_title(f"noise figure (max {limits[f'nf{suffix}']:g} dB at {name})", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, title=f"at {name}", title_fontsize=8)
    save(figure, f"curve_nf{suffix}.png", bench, setting=band["setting"])
    return rows


def band_table(band, rows, nf_rows):
    name = band["name"]
    lines = [f"AT {name.upper()} ({band['setting']}), SPECIFICATION CORNERS",
             f"{'':<10} {'at ' + name + ' (dB)':^22} {'peak gain':^14} {'-1 dB band (MHz)':^19} "
             f"{'S11 minimum':^15} {'NF minimum':^14}",
             f"{'corner':<10} {'gain':>6} {'S11':>7} {'NF':>6} {'dB':>6} {'MHz':>7} {'low':>9} {'high':>9} "
             f"{'dB':>7} {'MHz':>7} {'dB':>6} {'MHz':>7}"]
    for corner in SPEC_CORNERS:
        row, nf = rows[corner], nf_rows[corner]
        low, high = (text.replace(" MHz", "").replace(" ", "") for text in (row["low"], row["high"]))
        lines.append(f"{corner:<10} {row['gain']:>6.2f} {row['s11']:>7.2f} {nf['nf']:>6.2f} {row['peak']:>6.2f} "
                     f"{row['peak_frequency'] / 1e6:>7.0f} {low:>9} {high:>9} {row['s11_min']:>7.2f} "
                     f"{row['s11_min_frequency'] / 1e6:>7.0f} {nf['nf_min']:>6.2f} "
                     f"{nf['nf_min_frequency'] / 1e6:>7.0f}")
    return lines


# GAIN AGAINST TEMPERATURE AND SUPPLY
def gain_temperature_supply(limits, corners):
    # tt is the 27 C point of the one sweep and the 1.8 V point of the other
    tt = next(corner for corner in corners if corner["name"] == "tt")
    sweeps = {}
    for prefix, key in (("temp_", "temp"), ("supply_", "vdd")):
        points = [corner for corner in corners if corner["name"].startswith(prefix)] + [tt]
        if len(points) < 3:
            fail(f"{CONFIG} holds too few {prefix}* corners")
        values = []
        for corner in sorted(points, key=lambda corner: corner[key]):
            _, figures = load("gain_sweep", corner["name"])
            values.append((corner[key], figure_of(figures, "gain_db", f"gain_sweep at {corner['name']}")))
        sweeps[key] = np.array(values)

    figure, (temperature_axes, supply_axes) = plt.subplots(1, 2, figsize=SIZE)
    temperature_axes.plot(sweeps["temp"][:, 0], sweeps["temp"][:, 1], "o-", color="black", markersize=4)
    temperature_axes.set_xlabel("temperature (C)")
    temperature_axes.set_title(f"tt, {tt['vdd']:g} V", fontsize=10)
    supply_axes.plot(sweeps["vdd"][:, 0], sweeps["vdd"][:, 1], "o-", color="black", markersize=4)
    supply_axes.set_xlabel("VDD (V)")
    supply_axes.set_title(f"tt, {tt['temp']:g} C", fontsize=10)
    gains = np.concatenate([sweeps["temp"][:, 1], sweeps["vdd"][:, 1]])
    for axes in (temperature_axes, supply_axes):
        axes.axhline(limits["gain"], color="grey", linestyle="--", linewidth=0.8)
        axes.set_ylabel("gain at 1 GHz (dB)")
        axes.set_ylim(min(limits["gain"], gains.min()) - 0.5, gains.max() + 0.5)
        axes.grid(True, linewidth=0.3)
    save(figure, "curve_gain_temp_supply.png", "gain_sweep",
         "tt plus temp_* and supply_* (tt process, typical passives)")

    lines = [f"GAIN AT 1 GHZ AGAINST TEMPERATURE (tt, {tt['vdd']:g} V)"]
    lines += [f"{temp:>6.0f} C  {gain:6.2f} dB" for temp, gain in sweeps["temp"]]
    lines += ["", f"GAIN AT 1 GHZ AGAINST SUPPLY (tt, {tt['temp']:g} C)"]
    lines += [f"{vdd:>6.2f} V  {gain:6.2f} dB" for vdd, gain in sweeps["vdd"]]
    return lines


# START-UP
def startup(limits):
    lines = [f"START-UP (max {limits['settle']:g} us), from the ramp start at 0 and from EN rising at "
             f"{EN_RISE * 1e6:g} us",
             f"{'corner':<10} {'RFOUT 10 mV':>22} {'reference drop 1 %':>22} {'RFOUT':>8} {'drop':>8}",
             f"{'':<10} {'ramp':>10} {'EN':>11} {'ramp':>10} {'EN':>11} {'op':>8} {'op':>8}"]
    figure, (out_axes, bias_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in SPEC_CORNERS:
        data, figures = load("startup", corner)
        time, enable, out, drop = data[:, 0], data[:, 3], data[:, 5], data[:, 7]
        where = f"startup at {corner}"
        out_ref = figure_of(figures, "out_ref_v", where)
        bias_ref = figure_of(figures, "bias_ref_v", where)

        # A phase that ends away from the operating point has not started, however still it sits.
        text = []
        for trace, reference, window in ((out, out_ref, SETTLE_WINDOW), (drop, bias_ref, BIAS_WINDOW * bias_ref)):
            for start, end in ((0.0, EN_FALL), (EN_RISE, time[-1])):
                settle, final = settle_time(time, trace, window, start, end)
                text.append("off op" if abs(final - reference) > window else f"{settle * 1e6:.2f} us")
        lines.append(f"{corner:<10} {text[0]:>10} {text[1]:>11} {text[2]:>10} {text[3]:>11} "
                     f"{out_ref:>6.3f} V {bias_ref:>6.3f} V")

        colour = COLOURS[corner]
        out_axes.plot(time * 1e6, out, color=colour, linewidth=1.0, label=corner)
        bias_axes.plot(time * 1e6, drop, color=colour, linewidth=1.0, label=corner)
        if corner == "tt":
            out_axes.plot(time * 1e6, enable, color="grey", linewidth=1.0, linestyle="--", label="EN (tt)")

    for axes in (out_axes, bias_axes):
        axes.axvspan(0, RAMP_END * 1e6, color="gold", alpha=0.15, linewidth=0)
        axes.axvspan(EN_FALL * 1e6, EN_RISE * 1e6, color="grey", alpha=0.2, linewidth=0)
        axes.axvline(EN_RISE * 1e6, color="grey", linewidth=0.6)
        axes.grid(True, linewidth=0.3)
    bias_axes.text(RAMP_END * 1e6 / 2, 0.75, "VDD, EN\nramp", ha="center", fontsize=7)
    bias_axes.text((EN_FALL + EN_RISE) * 1e6 / 2, 0.75, "EN\nlow", ha="center", fontsize=7)
    out_axes.set_ylabel("V(RFOUT) (V)")
    out_axes.legend(fontsize=7, loc="lower right", ncol=5)
    bias_axes.set_ylabel("reference drop (V)")
    bias_axes.set_xlabel("time (us)")
    bias_axes.set_xlim(0, time[-1] * 1e6)
    save(figure, "curve_startup.png", "startup")

    lines.append("A time is when the trace last leaves its window about the phase's final value (10 mV on RFOUT, "
                 "1 % of the reference drop); 'off op' is a phase ending away from the operating point at full supply.")
    return lines


# BAND CHANGE
def band_change(limits):
    lines = [f"BAND EDGES (14 nH coil, amplifier running), RFOUT against its operating point in the new band, "
             f"{SETTLE_WINDOW * 1e3:g} mV window (max {limits['band_settle']:g} us)",
             f"{'':<10} {'BAND rising':^23} {'BAND falling':^23} {'worst':>11}",
             f"{'corner':<10} {'peak mV':>11} {'settled ns':>11} {'peak mV':>11} {'settled ns':>11} "
             f"{'ns':>11}"]
    figure, axes = plt.subplots(3, 2, figsize=(9.0, 6.5), height_ratios=[3, 1.2, 2.2], sharey="row")
    settles = {}
    for corner in SPEC_CORNERS:
        data, figures = load("band_step", corner)
        time, band, out = data[:, 0], data[:, 1], data[:, 3]
        where = f"band_step at {corner}"
        out_low = figure_of(figures, "out_low_v", where)
        out_high = figure_of(figures, "out_high_v", where)
        rise, fall, worst = band_edges(time, band, out, out_low, out_high)
        settles[corner] = (rise[1], fall[1])
        lines.append(f"{corner:<10} {rise[0] * 1e3:>+11.2f} {nanoseconds(rise[1]):>11} "
                     f"{fall[0] * 1e3:>+11.2f} {nanoseconds(fall[1]):>11} {nanoseconds(worst):>11}")

        colour = COLOURS[corner]
        for column, (start, end, reference, (_, settle)) in enumerate(
                ((BAND_RISE, BAND_FALL, out_high, rise), (BAND_FALL, time[-1], out_low, fall))):
            near = (time >= start - 20e-9) & (time <= end)
            after = near & (time > start)
            moments, error = time[near] - start, (out[near] - reference) * 1e3
            axes[0, column].plot(moments * 1e9, error, color=colour, linewidth=1.0,
                                 label=f"{corner}  {nanoseconds(settle)} ns")
            if math.isfinite(settle):
                axes[0, column].plot(settle * 1e9, np.interp(settle, moments, error), "o", color=colour,
                                     markersize=4)
            axes[1, column].plot(moments * 1e9, band[near], color=colour, linewidth=1.0)
            axes[2, column].plot((time[after] - start) * 1e6, (out[after] - reference) * 1e3, color=colour,
                                 linewidth=1.0)

    finite = [settle for pair in settles.values() for settle in pair if math.isfinite(settle)]
    span = max([10e-9] + [1.5 * settle for settle in finite])
    for column, title in enumerate(("BAND rising, 1 GHz to 2.4 GHz band", "BAND falling, 2.4 GHz to 1 GHz band")):
        top, middle, bottom = axes[:, column]
        top.set_title(title, fontsize=10)
        for panel in (top, bottom):
            panel.axhspan(-SETTLE_WINDOW * 1e3, SETTLE_WINDOW * 1e3, color="grey", alpha=0.15, linewidth=0)
            panel.axhline(0, color="grey", linewidth=0.5)
            panel.grid(True, linewidth=0.3)
        for panel in (top, middle):
            panel.set_xlim(-2, span * 1e9)
            panel.axvline(0, color="grey", linewidth=0.5)
        top.legend(fontsize=7, title="settled (dot)", title_fontsize=7, loc="upper right")
        middle.set_xlabel("time after the BAND edge (ns)")
        middle.grid(True, linewidth=0.3)
        bottom.set_xscale("log")
        bottom.set_xticks([1e-3, 1e-2, 1e-1, 1, 10])
        bottom.set_xticklabels(["0.001", "0.01", "0.1", "1", "10"])
        bottom.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        bottom.set_xlim(1e-3, 30)
        bottom.set_xlabel("time after the BAND edge (us)")
    axes[0, 0].set_ylabel("RFOUT - op (mV)")
    axes[1, 0].set_ylabel("BAND (V)")
    axes[2, 0].set_ylabel("RFOUT - op (mV)")
    save(figure, "curve_band_change.png", "band_step", setting="14 nH coil, 10 mV window shaded")

    lines.append("A peak is the largest excursion from the operating point after the edge; 'settled' is when RFOUT "
                 "last enters the window, interpolated between samples, and 'never' a trace still outside at the "
                 "phase's end.")
    return lines


# MODEL AGAINST TRANSISTORS
def model_agreement():
    figure, axes = plt.subplots(2, 2, figsize=(9, 7), sharex="col")
    lines = ["MODEL AGAINST TRANSISTORS (model/lna.sv node solution, extracted lna)",
             "corner     band      model dB  transistors dB  difference dB  worst 0.5-3 GHz dB"]
    for column, band in enumerate(BANDS):
        suffix, target, name = band["suffix"], band["frequency"], band["name"]
        gain_axes, difference_axes = axes[0, column], axes[1, column]
        for corner in SPEC_CORNERS:
            model = load_model(corner)
            data, figures = load(f"gain_sweep{suffix}", corner)
            model_frequency, model_gain = model[:, 0], model[:, 1 + 2 * column]
            difference = model_difference(model_frequency, model_gain, data[:, 0], data[:, 1])
            colour = COLOURS[corner]
            gain_axes.plot(data[:, 0], data[:, 1], color=colour, label=f"{corner}, transistors")
            gain_axes.plot(model_frequency, model_gain, color=colour, linestyle="--", label=f"{corner}, model")
            difference_axes.plot(model_frequency, difference, color=colour, label=corner)
            model_band = float(np.interp(np.log(target), np.log(model_frequency), model_gain))
            transistors = figure_of(figures, "gain_db", f"gain_sweep{suffix} at {corner}")
            worst = difference[model_frequency >= 0.5e9]
            worst = worst[np.argmax(np.abs(worst))]
            lines.append(f"{corner:<10} {name:<8} {model_band:9.2f} {transistors:15.2f} {model_band - transistors:14.3f}"
                         f" {worst:19.3f}")
        gain_axes.set_title(f"{name} band ({band['setting']}): gain", fontsize=10)
        gain_axes.set_ylabel("gain, Vout / (EMF / 2) (dB)")
        gain_axes.set_xlim(0.4e9, 3.0e9)
        gain_axes.set_ylim(5, 21)
        difference_axes.set_title("model less transistors", fontsize=10)
        difference_axes.set_ylabel("difference (dB)")
        difference_axes.set_xlabel("frequency (GHz)")
        difference_axes.axhline(0.0, color="grey", linewidth=0.5)
        for limit_line in (-0.5, 0.5):
            difference_axes.axhline(limit_line, color="grey", linestyle="--", linewidth=0.8)
        for each in (gain_axes, difference_axes):
            each.axvline(target, color="grey", linewidth=0.5)
            each.grid(True, linewidth=0.3)
        difference_axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value / 1e9:g}"))
        gain_axes.legend(fontsize=6, ncol=2)
        difference_axes.legend(fontsize=7)
    save(figure, "curve_model.png", "gain_sweep*, model", setting="model dashed")
    lines.append("The model bench's gain_err_db and gain_2g4_err_db compare the model's tone with the ac decks.")
    return lines


def main():
    if not CONFIG.is_file():
        fail(f"{CONFIG} is missing; make curves writes it")
    corners, specs = read_config(CONFIG)
    names = [corner["name"] for corner in corners]
    for name in SPEC_CORNERS:
        if name not in names:
            fail(f"corner {name} is not in {CONFIG}")
    limits = {"settle": limit(specs, "supply.settle_us", "max"),
              "band_settle": limit(specs, "band.band_settle_us", "max")}
    for band in BANDS:
        suffix = band["suffix"]
        limits[f"gain{suffix}"] = limit(specs, f"ac{suffix}.gain_db", "min")
        limits[f"s11{suffix}"] = limit(specs, f"ac{suffix}.s11_db", "max")
        limits[f"nf{suffix}"] = limit(specs, f"noise{suffix}.nf_db", "max")

    # Every run is read once before any figure is drawn, so a missing one leaves all figures as they were.
    for bench, runs in (("gain_sweep", names), ("nf_sweep", SPEC_CORNERS), ("gain_sweep_2g4", SPEC_CORNERS),
                        ("nf_sweep_2g4", SPEC_CORNERS), ("startup", SPEC_CORNERS), ("band_step", SPEC_CORNERS)):
        for name in runs:
            load(bench, name)
    for name in SPEC_CORNERS:
        load_model(name)

    lines = ["extracted lna, signoff sim build/curves/curves.toml BENCH --corner CORNER --samples 0"]
    for band in BANDS:
        lines += [""] + band_table(band, gain_s11(limits, band), noise_figure(limits, band))
    lines.append("The -1 dB edges are taken from the peak gain of each band's gain sweep; "
                 "an edge outside the sweep is given as a bound.")
    lines.append("")
    lines += gain_temperature_supply(limits, corners)
    lines.append("")
    lines += startup(limits)
    lines.append("")
    lines += band_change(limits)
    lines.append("")
    lines += model_agreement()

    text = "\n".join(lines) + "\n"
    (RUNS / "summary.txt").write_text(text)
    print()
    print(text, end="")


if __name__ == "__main__":
    main()
