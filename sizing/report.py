import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import fit
import size
from size import BANDS, SizingError

LEAF_DECK = size.ROOT / "sizing" / "lna_leaf.sp"
LEAF_RUNS = size.ROOT / "build" / "sizing" / "leaf"
LEAF_KEYS = tuple(f"{figure}_{tag}" for figure in ("id", "d", "gain", "s11", "nf") for tag in ("1g", "2g4")) + (
    "gm_1g", "supply_1g")
BAND_TAGS = {"1 GHz": "1g", "2.4 GHz": "2g4"}
NF_AGREEMENT_DB = 0.3
CGS_SIDE_TOLERANCE = 0.5     # um of MIM side, pick against built


# LEAF SCHEMATICS

def read_leaf(path):
    lines = [line.partition("=") for line in size.read_text(path, "not written (see run.log beside it)").splitlines()]
    values = {key.strip(): float(value) for key, _, value in lines if re.fullmatch(r"\s*[-+0-9.e]+\s*", value)}
    missing = [key for key in LEAF_KEYS if not math.isfinite(values.get(key, math.nan))]
    if missing:
        raise SizingError(f"{path}: lacks " + ", ".join(missing) + " (see run.log beside it)")
    return values


def start_leaf_runs(params, coil_2g4):
    """ngspice on the built lna's leaf schematics with the extracted wiring, two corners at a time.

    The runs go on while the search does, and the function returned waits for them and reads them.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not shutil.which("ngspice"):
        raise SizingError("PDK_ROOT is not set or ngspice is not on PATH, so the leaf schematics cannot run")
    corners = fit.load_corners()
    if set(corners) != set(params["corners"]):
        raise SizingError("the parameter file's corners are not those of " + str(fit.LIMITS))
    resistance = 2 * math.pi * BANDS[1].frequency * coil_2g4 / size.COIL_Q
    wiring = " ".join(f"{key} = {value:.4e}" for key, value in size.WIRING.items())

    def run(name, corner):
        folder = LEAF_RUNS / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "leaf.txt").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "corner.spice").write_text(fit.corner_netlist(corner, pdk_root) + f".param coil_2g4 = "
                                             f"{coil_2g4:.4e} rcoil_2g4 = {resistance:.4f}\n.param {wiring}\n")
        with (folder / "run.log").open("w") as log:
            if subprocess.run(["ngspice", "-b", str(LEAF_DECK)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=300).returncode != 0:
                raise SizingError(f"ngspice failed on the leaf schematics at {name} (see {folder}/run.log)")
        return read_leaf(folder / "leaf.txt")
    pool = ThreadPoolExecutor(fit.WORKERS)
    futures = {name: pool.submit(run, name, corner) for name, corner in corners.items()}
    return lambda: {name: future.result() for name, future in futures.items()}


def differences(nodal, runs, key):
    """Nodal less schematic for one figure, per band and corner."""
    return {band: {name: nodal[band][name][key] - runs[name][f"{key.split('_')[0]}_{tag}"] for name in runs}
            for band, tag in BAND_TAGS.items()}


# REPORT

def parts(params, design):
    """Every size of a core as (label, value, tolerance), None for exactly equal."""
    side = math.sqrt(design["c_gs_added"] / params["corners"]["tt"]["mim_per_m2"]) * 1e6
    return [("MI fingers of MB1's 5", design["mi"], None), ("M1 fingers", design["nf"], None),
            ("M1 finger, um", round(design["finger_w"] * 1e6, 2), None), ("MC fingers", design["mc_fingers"], None),
            ("Ro strings", design["ro_network"][1], None), ("Rf strings", design["rf_network"][1], None),
            ("2.4 GHz string units", design["rf_2g4_units"], None),
            ("feedback pfet, um", round(design["feedback_switch_w"] * 1e6), None),
            ("band switch, um", round(design["switch_w"] * 1e6), None),
            ("Cgs' MIM side, um", round(side, 1), CGS_SIDE_TOLERANCE),
            ("Cfb, pF", round(design["c_fb"] * 1e12, 2), 0.05),
            *((f"{band.name} coil, nH", round(design["coils"][band.name] * 1e9, 1), None) for band in BANDS)]


def agreement(params, pick, built):
    """Each size of the pick beside the built core's, and whether they agree."""
    return [(label, picked, as_built, picked == as_built if tolerance is None else abs(picked - as_built) <= tolerance)
            for (label, picked, tolerance), (_, as_built, _) in zip(parts(params, pick), parts(params, built))]


def report(params, surveyed, built, runs):
    pick, aside = size.choose(surveyed)
    print(f"SEARCH  {len(surveyed)} matched trials; the rows with their margins are held by "
          f"{sum(not size.missed(found.rows) for found in surveyed)}")
    for check in aside:
        print(f"  OUT OF REACH  {check.name} {check.bound}: the best the search reaches with the rows and the "
              f"targets before it is {check.worst}")
    if pick is None:
        print("PICK    none: no core of the search meets every row")
        shown = [("built", built)]
    else:
        print("PICK    the least current that meets the rows and the targets kept, then the lowest worst 1 GHz NF, "
              "then the largest worst 2.4 GHz gain\nBUILT   spice/lna_core.spice with MI of spice/lna_bias.spice "
              "and the coil of benches/ac_2g4.sp")
        shown = [("pick", pick), ("built", built)]
        rows = agreement(params, pick.design, built.design)
        for label, picked, as_built, same in rows:
            print(f"  {label:22s} {str(picked):>16s} {str(as_built):>16s}  {'' if same else 'DIFFER'}")
        differ = [row[0] for row in rows if not row[3]]
        print("  pick and built AGREE in every size" if not differ else
              "  pick and built DIFFER in " + ", ".join(differ))
    print(f"\n{'figures, nodal':19s}" + "".join(f"{name + ' gain dB':>15s} {'S11 dB':>7s} {'NF dB':>6s}"
                                             for name, _ in shown) + f"  {'gm*Rf':>11s} {'ID mA':>13s} {'D V':>13s}")
    for band in BANDS:
        for name in built.results[band.name]:
            figures = [found.results[band.name][name] for _, found in shown]
            print(f"{band.name:8s} {name:10s}" + "".join(f"{c['gain_db']:15.2f} {c['s11_db']:7.1f} {c['nf_db']:6.2f}"
                                                       for c in figures)
                  + "".join(f"  {'/'.join(format(c[key] * scale, form) for c in figures):>{width}s}"
                            for key, scale, form, width in (("gm_rf", 1, ".1f", 11), ("id", 1e3, ".3f", 13),
                                                            ("d", 1, ".3f", 13))))
    print(f"\n{'rows, then targets in order':37s}" + "".join(f"{name:>22s}{'':7s}" for name, _ in shown))
    for k, check in enumerate(built.rows + built.targets):
        cells = [(found.rows + found.targets)[k] for _, found in shown]
        print(f"  {check.name:14s} {check.bound:20s}"
              + "".join(f"{c.worst:>22s} {'met' if c.excess <= 0 else 'MISSED':6s}" for c in cells))

    nf, gain = (differences(built.results, runs, key) for key in ("nf_db", "gain_db"))
    worst = max(abs(value) for corners in nf.values() for value in corners.values())
    print("\nNODAL AGAINST THE LEAF SCHEMATICS of the built core, nodal/schematic, both with the extracted wiring "
          "(sizing/lna_leaf.sp, ngspice at each corner)")
    print(f"{'band':8s} {'corner':10s} {'gain dB':>13s} {'S11 dB':>13s} {'NF dB':>11s} {'gm*Rf':>11s} "
          f"{'ID mA':>13s} {'D V':>13s}")
    for band, tag in BAND_TAGS.items():
        for name, run in runs.items():
            c = built.results[band][name]
            gm_rf = run["gm_1g"] * built.points[name]["rf"]
            print(f"{band:8s} {name:10s} {c['gain_db']:6.2f}/{run['gain_' + tag]:6.2f} "
                  f"{c['s11_db']:6.1f}/{run['s11_' + tag]:6.1f} {c['nf_db']:5.2f}/{run['nf_' + tag]:5.2f} "
                  f"{c['gm_rf']:5.1f}/{gm_rf:5.1f} {c['id'] * 1e3:6.3f}/{run['id_' + tag] * 1e3:6.3f} "
                  f"{c['d']:6.3f}/{run['d_' + tag]:6.3f}")
    print(f"  NF differs by at most {worst:.2f} dB, {'within' if worst <= NF_AGREEMENT_DB else 'OUTSIDE'} "
          f"{NF_AGREEMENT_DB:.1f} dB; the nodal 2.4 GHz gain is at most {max(gain[BANDS[1].name].values()):.2f} dB "
          f"over the schematic's, against a gap of {size.GAIN_GAP_2G4_DB:.2f} dB; supply at tt "
          f"{built.design['supply'] * 1e3:.2f} mA nodal, {runs['tt']['supply_1g'] * 1e3:.2f} mA on the schematic")
    return pick, aside, {"nf_db": nf, "gain_db": gain}, worst <= NF_AGREEMENT_DB


def main(argv=None):
    parser = argparse.ArgumentParser(prog="size.py")
    parser.add_argument("--params", default=str(size.PARAMS))
    parser.add_argument("--core", default=str(size.CORE_NETLIST))
    parser.add_argument("--bias", default=str(size.BIAS_NETLIST))
    parser.add_argument("--out", default=str(size.SIZES))
    args = parser.parse_args(argv)
    try:
        params = size.load_params(args.params)
        coil_2g4 = size.read_coil(size.BENCH_2G4)
        design = size.built_design(params, size.read_core(args.core), size.read_bias(args.bias), coil_2g4)
        points = size.operating_points(params, design)
        built = size.trial(design, points, size.evaluate(design, points, BANDS))
        finish = start_leaf_runs(params, coil_2g4)
        surveyed = size.survey(params, BANDS)
        pick, aside, leaf, agrees = report(params, surveyed, built, finish())
    except (SizingError, fit.SizingError) as error:
        print(f"size.py: error: {error}", file=sys.stderr)
        return 1

    def record(found):
        return {"design": found.design, "bands": found.results, "missed": size.missed(found.rows + found.targets)}
    document = {"built": record(built), "aside": [check._asdict() for check in aside], "nodal_less_schematic": leaf}
    if pick is not None:
        document["pick"] = record(pick)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=2, default=str) + "\n")
    if pick is None or not agrees:
        print("size.py: error: " + ("no core meets every row" if pick is None else
                                    f"the nodal NF is more than {NF_AGREEMENT_DB} dB from the leaf schematics"),
              file=sys.stderr)
        return 1
    return 0
