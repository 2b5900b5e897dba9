"""Gain at one frequency from a model run written as time, input and output columns."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from iip3 import tone_amplitude  # noqa: E402  the DFT of the transistor benches


class ReadoutError(Exception):
    pass


def read_run(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadoutError(f"can't read {path}: {error}")
    if rows.shape[1] != 3 or rows.shape[0] < 16:
        raise ReadoutError(f"{path} must hold three columns (time, input, output) and 16 rows or more")
    if not np.isfinite(rows).all():
        raise ReadoutError(f"{path} holds values that are not finite")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def gain_db(time, rf_in, rf_out, frequency):
    steps = np.diff(time)
    if steps.min() <= 0 or np.ptp(steps) > 1e-3 * steps.mean():
        raise ReadoutError("the samples must be evenly spaced in time")
    cycles = frequency * len(time) * steps.mean()
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise ReadoutError(f"{frequency:g} Hz does not fit a whole number of cycles in the run")
    source, response = tone_amplitude(time, rf_in, frequency), tone_amplitude(time, rf_out, frequency)
    if source <= 0 or response <= 0:
        raise ReadoutError(f"no tone at {frequency:g} Hz in the input or the output")
    return 20 * math.log10(response / source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run")
    parser.add_argument("--frequency", type=float, default=1e9)
    parser.add_argument("--reference", type=float, metavar="DB", help="the transistors' gain, for the error figure")
    parser.add_argument("--name", default="gain", help="figure names: NAME_db and NAME_err_db")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[a-z][a-z0-9_]*", arguments.name):
        parser.error(f"--name must be a figure name of lower-case letters, digits and underscores, not {arguments.name!r}")
    try:
        gain = gain_db(*read_run(arguments.run), arguments.frequency)
    except ReadoutError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name}_db = {gain:.4f}")
    if arguments.reference is not None:
        print(f"{arguments.name}_err_db = {abs(gain - arguments.reference):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
