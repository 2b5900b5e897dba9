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
COLUMNS = {"gain_sweep": 4, "nf_sweep": 2, "startup": 8}   # wrdata writes x and y for each vector
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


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


def figure_of(figures, name, where):
    if name not in figures:
        fail(f"{where} printed no {name}")
    return figures[name]


def at_1g(frequency, curve, printed, where):
    value = np.interp(np.log10(1e9), np.log10(frequency), curve)
    if abs(value - printed) > 0.1:
        fail(f"{where}: the curve reads {value:.3f} dB at 1 GHz, the run printed {printed:.3f}")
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


def save(figure, name, bench, corners="/".join(SPEC_CORNERS)):
    figure.suptitle(f"extracted lna, signoff sim curves.toml {bench}, corners {corners}", fontsize=10)
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    kilobytes = path.stat().st_size / 1024
    if kilobytes > 150:
        fail(f"{path} is {kilobytes:.0f} kB")
    print(f"wrote {path.relative_to(ROOT)} ({kilobytes:.0f} kB)")


# GAIN AND S11 AGAINST FREQUENCY
def gain_s11(limits):
    figure, (gain_axes, s11_axes) = plt.subplots(1, 2, figsize=SIZE)
    rows = {}
    for corner in SPEC_CORNERS:
        data, figures = load("gain_sweep", corner)
        frequency, gain, s11 = data[:, 0], data[:, 1], data[:, 3]
        where = f"gain_sweep at {corner}"
        gain_1g = at_1g(frequency, gain, figure_of(figures, "gain_db", where), where)
        s11_1g = at_1g(frequency, s11, figure_of(figures, "s11_db", where), where)
        colour = COLOURS[corner]
        gain_axes.plot(frequency, gain, color=colour, label=f"{corner}  {gain_1g:.1f} dB")
        gain_axes.plot(1e9, gain_1g, "o", color=colour, markersize=4)
        s11_axes.plot(frequency, s11, color=colour, label=f"{corner}  {s11_1g:.1f} dB")
        s11_axes.plot(1e9, s11_1g, "o", color=colour, markersize=4)
        peak, peak_frequency, low, high = bandwidth(frequency, gain)
        rows[corner] = {"gain": gain_1g, "s11": s11_1g, "peak": peak, "peak_frequency": peak_frequency,
                        "low": edge(low, f"< {frequency[0] / 1e6:.0f} MHz"),
                        "high": edge(high, f"> {frequency[-1] / 1e6:.0f} MHz")}
    gain_axes.axhline(limits["gain"], color="grey", linestyle="--", linewidth=0.8)
    gain_axes.set_ylabel("gain, Vout / (EMF / 2) (dB)")
    gain_axes.set_title(f"gain (min {limits['gain']:g} dB at 1 GHz)", fontsize=10)
    s11_axes.axhline(limits["s11"], color="grey", linestyle="--", linewidth=0.8)
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_title(f"S11 (max {limits['s11']:g} dB at 1 GHz)", fontsize=10)
    for axes in (gain_axes, s11_axes):
        axes.axvline(1e9, color="grey", linewidth=0.5)
        frequency_axis(axes, [1e8, 2e8, 5e8, 1e9, 2e9, 3e9])
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8, title="at 1 GHz", title_fontsize=8)
    save(figure, "curve_gain_s11.png", "gain_sweep")
    return rows


# NOISE FIGURE AGAINST FREQUENCY
def noise_figure(limits):
    figure, axes = plt.subplots(figsize=SIZE)
    nf_1g = {}
    for corner in SPEC_CORNERS:
        data, figures = load("nf_sweep", corner)
        frequency, nf = data[:, 0], data[:, 1]
        nf_1g[corner] = figure_of(figures, "nf_db", f"nf_sweep at {corner}")
        colour = COLOURS[corner]
        axes.plot(frequency, nf, color=colour, label=f"{corner}  {nf_1g[corner]:.2f} dB")
        axes.plot(1e9, nf_1g[corner], "o", color=colour, markersize=4)
    axes.axhline(limits["nf"], color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(1e9, color="grey", linewidth=0.5)
    frequency_axis(axes, [3e8, 4e8, 5e8, 7e8, 1e9, 1.5e9, 2e9])
    axes.set_ylabel("NF, 290 K source (dB)")
    axes.set_title(f"noise figure (max {limits['nf']:g} dB at 1 GHz)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, title="at 1 GHz", title_fontsize=8)
    save(figure, "curve_nf.png", "nf_sweep")
    return nf_1g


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


def main():
    if not CONFIG.is_file():
        fail(f"{CONFIG} is missing; make curves writes it")
    corners, specs = read_config(CONFIG)
    names = [corner["name"] for corner in corners]
    for name in SPEC_CORNERS:
        if name not in names:
            fail(f"corner {name} is not in {CONFIG}")
    limits = {"gain": limit(specs, "ac.gain_db", "min"), "s11": limit(specs, "ac.s11_db", "max"),
              "nf": limit(specs, "noise.nf_db", "max"), "settle": limit(specs, "supply.settle_us", "max")}

    # Every run is read once before any figure is drawn, so a missing one leaves all figures as they were.
    for bench, runs in (("gain_sweep", names), ("nf_sweep", SPEC_CORNERS), ("startup", SPEC_CORNERS)):
        for name in runs:
            load(bench, name)

    rows = gain_s11(limits)
    nf_1g = noise_figure(limits)
    lines = ["extracted lna, signoff sim build/curves/curves.toml BENCH --corner CORNER --samples 0", "",
             "AT 1 GHZ, SPECIFICATION CORNERS",
             f"{'corner':<10} {'gain':>9} {'S11':>10} {'NF':>8} {'peak gain':>10} {'at':>9} "
             f"{'-1 dB low':>11} {'-1 dB high':>11}"]
    for corner in SPEC_CORNERS:
        row = rows[corner]
        lines.append(f"{corner:<10} {row['gain']:>6.2f} dB {row['s11']:>7.2f} dB {nf_1g[corner]:>5.2f} dB "
                     f"{row['peak']:>7.2f} dB {row['peak_frequency'] / 1e6:>5.0f} MHz "
                     f"{row['low']:>11} {row['high']:>11}")
    lines.append("The -1 dB edges are taken from the peak gain of the 100 MHz to 3 GHz sweep; "
                 "an edge outside the sweep is given as a bound.")
    lines.append("")
    lines += gain_temperature_supply(limits, corners)
    lines.append("")
    lines += startup(limits)

    text = "\n".join(lines) + "\n"
    (RUNS / "summary.txt").write_text(text)
    print()
    print(text, end="")


if __name__ == "__main__":
    main()
