"""IIP3 from a two-tone transient written by benches/twotone.sp (wrdata: time, v(rfout), time, v(emf))."""

import argparse
import math
import sys

import numpy as np

SOURCE_OHMS = 50.0


def read_waveform(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"iip3: can't read {path}: {error}")
    if rows.shape[0] < 16 or rows.shape[1] != 4:
        raise SystemExit(f"iip3: {path} must hold four columns (time, output, time, EMF) and 16 rows or more")
    if not np.array_equal(rows[:, 0], rows[:, 2]):
        raise SystemExit(f"iip3: {path}: the two time columns differ, so the file is not one linearized run")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def tone_amplitude(time, values, frequency):
    """Peak amplitude at one frequency, by a DFT over the given samples."""
    phase = 2 * np.pi * frequency * time
    return 2 * abs(np.mean(values * np.exp(-1j * phase)))


def dbm(amplitude):
    """Available power of an EMF of this peak amplitude behind 50 ohm."""
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_OHMS) / 1e-3)


def iip3(time, output, emf, tones, window):
    low, high = sorted(tones)
    if not 0 < low < high:
        raise SystemExit(f"iip3: tones must be two different positive frequencies, not {tones}")
    step = np.diff(time).mean()
    keep = time > time[-1] - window + step / 2
    if keep.all():
        raise SystemExit(f"iip3: the run is shorter than the {window:g} s window")
    time, output, emf = time[keep], output[keep], emf[keep]
    steps = np.diff(time)
    if len(time) < 16 or np.ptp(steps) > 1e-3 * step:
        raise SystemExit("iip3: the window needs evenly spaced samples (linearize before wrdata)")
    span = len(time) * step
    for frequency in (low, high, 2 * low - high, 2 * high - low):
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-3:
            raise SystemExit(f"iip3: {frequency:g} Hz does not fit a whole number of cycles in the {span:g} s window")

    input_dbm = dbm((tone_amplitude(time, emf, low) + tone_amplitude(time, emf, high)) / 2)
    sides = []
    for fundamental, product in ((low, 2 * low - high), (high, 2 * high - low)):
        carrier = tone_amplitude(time, output, fundamental)
        distortion = tone_amplitude(time, output, product)
        if carrier <= 0 or distortion <= 0:
            raise SystemExit(f"iip3: no output at {fundamental:g} Hz or {product:g} Hz")
        sides.append(input_dbm + 10 * math.log10(carrier / distortion))
    return input_dbm, sides


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--tones", nargs=2, type=float, required=True, metavar="HZ")
    parser.add_argument("--window", type=float, required=True, metavar="SECONDS")
    arguments = parser.parse_args(argv)
    time, output, emf = read_waveform(arguments.waveform)
    input_dbm, sides = iip3(time, output, emf, arguments.tones, arguments.window)
    print(f"tone_dbm = {input_dbm:.4f}")
    print(f"iip3_low_dbm = {sides[0]:.4f}")
    print(f"iip3_high_dbm = {sides[1]:.4f}")
    print(f"iip3_dbm = {min(sides):.4f}")


if __name__ == "__main__":
    sys.exit(main())
