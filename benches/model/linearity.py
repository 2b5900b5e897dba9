"""P1dB and IIP3 of the model over input power, from benches/model/linearity.sh, written as a record."""

import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]


class LinearityError(Exception):
    pass


def read_sweep(path):
    single, twotone, parameter = [], [], None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LinearityError(f"can't read {path}: {error}")
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "single" and len(words) == 3:
                single.append([float(word) for word in words[1:]])
            elif words[0] == "twotone" and len(words) == 5:
                twotone.append([float(word) for word in words[1:]])
            elif words[0] == "model_iip3_dbm" and len(words) == 2:
                parameter = float(words[1])
        except ValueError:
            raise LinearityError(f"{path}: garbled line {line!r}")
    if len(single) < 4 or len(twotone) < 4 or parameter is None:
        raise LinearityError(f"{path} lacks the single-tone, two-tone or parameter lines")
    single, twotone = np.array(single), np.array(twotone)
    if not (np.isfinite(single).all() and np.isfinite(twotone).all()):
        raise LinearityError(f"{path} holds values that are not finite")
    return single, twotone, parameter


def p1db(single):
    """Input power where the gain is 1 dB below its value at the lowest power, by linear interpolation."""
    power, gain = single[:, 0], single[:, 1]
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise LinearityError("the sweep never compresses by 1 dB")
    above = beyond[0]
    below = above - 1
    share = (1.0 - drop[below]) / (drop[above] - drop[below])
    return power[below] + share * (power[above] - power[below])


def worse_iip3(row):
    """The lower of the two sides' IIP3 in one two-tone line (power, low side, high side, gain)."""
    return min(row[1], row[2])


def transistor_iip3(log):
    text = Path(log).read_text()
    match = re.search(r"iip3_dbm=(-?[\d.]+)", text)
    if not match:
        raise LinearityError(f"{log} holds no iip3_dbm")
    return float(match.group(1))


# Each band: title, sweep file prefix, transistor bench, the model's block-run tones and the bench's tones
BANDS = [
    ("1 GHz band (BAND low)", "sweep", "twotone", "960 and 1040 MHz", "980 and 1020 MHz"),
    ("2.4 GHz band (BAND high)", "sweep_2g4", "twotone_2g4", "2320 and 2480 MHz", "2380 and 2420 MHz"),
]


def band_rows(runs, prefix, bench):
    """The model's sweeps at each corner and the transistors' IIP3 at tt, for one band."""
    results = {corner: read_sweep(runs / f"{prefix}.{corner}.txt") for corner in CORNERS}
    transistors = transistor_iip3(runs / f"{bench}.tt.log")
    rows = [(corner, parameter, worse_iip3(twotone[0]), p1db(single), single[0, 1])
            for corner, (single, twotone, parameter) in results.items()]
    return results, transistors, rows


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 2:
        print("usage: linearity.py RUN_FOLDER RECORD.md", file=sys.stderr)
        return 2
    runs, record = Path(argv[0]), Path(argv[1])
    try:
        bands = [band_rows(runs, prefix, bench) for _, prefix, bench, _, _ in BANDS]
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Linearity records",
        "",
        "Written by benches/model/linearity.py (`make linearity`). Model figures come from model/lna.sv in Icarus with",
        "each corner's parameters from `signoff sim signoff/lna.toml model --corner CORNER`, whose cubic term in each",
        "band comes from a two-tone run of the joined leaf schematics at -30 dBm per tone. The sweep turns the model's",
        "noise off and sets BAND before it starts. The transistor figures are `signoff sim signoff/lna.toml twotone`",
        "and `twotone_2g4` at tt on the extracted lna, at -30 dBm per tone.",
    ]
    for (title, _, bench, model_tones, bench_tones), (_, transistors, rows) in zip(BANDS, bands):
        lines += [
            "",
            f"## {title}",
            "",
            f"Model cubic term from {model_tones}; the sweep's two tones are 20 MHz either side of the band's frequency.",
            "",
            "| Corner | Model IIP3 parameter (dBm) | Model two-tone IIP3 at -40 dBm (dBm) | Model P1dB, input (dBm) | Model small-signal gain (dB) |",
            "|---|---|---|---|---|",
        ]
        for corner, parameter, measured, compression, gain in rows:
            lines.append(f"| {corner} | {parameter:.2f} | {measured:.2f} | {compression:.2f} | {gain:.2f} |")
        lines += ["", f"Transistors at tt, extracted lna, {bench} ({bench_tones}): IIP3 {transistors:.2f} dBm."]
    record.write_text("\n".join(lines) + "\n")
    print(f"wrote {record}")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("linearity: matplotlib is missing, so the plot was not drawn", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(2, 2, figsize=(9, 7), dpi=100)
    for (title, _, bench, _, _), (results, transistors, _), (gain_axis, iip3_axis) in zip(BANDS, bands, axes):
        for corner, (single, twotone, _) in results.items():
            gain_axis.plot(single[:, 0], single[:, 1], label=corner)
            iip3_axis.plot(twotone[:, 0], [worse_iip3(row) for row in twotone], label=f"model, {corner}")
        iip3_axis.plot([-30.0], [transistors], "k*", markersize=12, label=f"transistors, tt ({bench}, extracted)")
        gain_axis.set_xlabel("Input power (dBm)")
        gain_axis.set_ylabel("Gain (dB)")
        gain_axis.set_title(f"Model single-tone gain, {title}", fontsize=9)
        iip3_axis.set_xlabel("Input power per tone (dBm)")
        iip3_axis.set_ylabel("IIP3 (dBm)")
        iip3_axis.set_title(f"Model two-tone IIP3, {title}", fontsize=9)
        for axis in (gain_axis, iip3_axis):
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=7)
    figure.suptitle("make linearity: model/lna.sv with each corner's model-bench parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(record.parent / "curve_linearity.png")
    print(f"wrote {record.parent / 'curve_linearity.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
