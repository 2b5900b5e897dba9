import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import fit
import size
from size import BANDS, SizingError

LEAF_DECK = size.ROOT / "sizing" / "lna_leaf.sp"
JOINED = size.ROOT / "benches" / "lna_joined.spice"
LEAF_RUNS = size.ROOT / "build" / "sizing" / "leaf"
LEAF_KEYS = ("id_1g", "id_2g4", "d_1g", "d_2g4", "gain_1g", "s11_1g", "gain_2g4", "s11_2g4", "nf_1g", "nf_2g4")
BAND_TAGS = {"1 GHz": "1g", "2.4 GHz": "2g4"}
NF_AGREEMENT_DB = 0.3
CGS_SIDE_TOLERANCE = 0.5e-6  # pick against built, MIM side


# LEAF SCHEMATICS

def leaf_wiring(path=JOINED):
    """The wire loads that lna_joined puts on RFIN, GATE and RFOUT, in the design's keys."""
    text = size.read_text(path)
    wiring = {}
    for key, net in (("c_rfin", "RFIN"), ("c_gate_wiring", "GATE"), ("c_rfout_wiring", "RFOUT")):
        match = re.search(rf"^cwire_\w+\s+{net}\s+VSS\s+([0-9.]+)f\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SizingError(f"{path}: no wire load from {net} to VSS")
        wiring[key] = float(match.group(1)) * 1e-15
    return wiring


def read_leaf(path):
    lines = [line.partition("=") for line in size.read_text(path, "not written (see run.log beside it)").splitlines()]
    values = {key.strip(): float(value) for key, _, value in lines if re.fullmatch(r"\s*[-+0-9.e]+\s*", value)}
    missing = [key for key in LEAF_KEYS if not math.isfinite(values.get(key, math.nan))]
    if missing:
        raise SizingError(f"{path}: lacks " + ", ".join(missing) + " (see run.log beside it)")
    return values


def schematic_runs(params, coil_2g4):
    """Gain, S11, NF, core current and D of the built lna's leaf schematics at every corner, from ngspice."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set, so the leaf schematics cannot run")
    try:
        corners = fit.load_corners()
    except fit.SizingError as error:
        raise SizingError(str(error)) from None
    if set(corners) != set(params["corners"]):
        raise SizingError("the parameter file's corners are not those of " + str(fit.LIMITS))
    resistance = 2 * math.pi * BANDS[1].frequency * coil_2g4 / size.COIL_Q
    jobs = []
    for name, corner in corners.items():
        folder = LEAF_RUNS / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "leaf.txt").unlink(missing_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "corner.spice").write_text(fit.corner_netlist(corner, pdk_root)
                                             + f".param coil_2g4 = {coil_2g4:.4e} rcoil_2g4 = {resistance:.4f}\n")
        if len(jobs) >= fit.WORKERS:
            jobs[-fit.WORKERS][1].wait()
        log = (folder / "run.log").open("w")
        jobs.append((name, subprocess.Popen(["ngspice", "-b", str(LEAF_DECK)], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT), log))
    runs = {}
    for name, process, log in jobs:
        process.wait()
        log.close()
        if process.returncode != 0:
            raise SizingError(f"ngspice failed on the leaf schematics at {name} (see {LEAF_RUNS / name}/run.log)")
        runs[name] = read_leaf(LEAF_RUNS / name / "leaf.txt")
    return runs


def nodal_for_leaf(params, built):
    """The nodal solution of the built core with lna_joined's wire loads in place of the extracted ones."""
    design = dict(built, **leaf_wiring())
    return size.evaluate(design, size.operating_points(params, design), BANDS)


def differences(nodal, runs, key):
    """Nodal less schematic for one figure, per band and corner."""
    return {band: {name: nodal[band][name][key] - runs[name][f"{key.split('_')[0]}_{tag}"] for name in runs}
            for band, tag in BAND_TAGS.items()}


# REPORT

def describe(network):
    length, series, parallel_count = network
    return f"{parallel_count} strings of {series} l = {length * 1e6:.0f} um units"


def report_core(params, design, points, results):
    tt = params["corners"]["tt"]
    print(f"M1      {design['nf']} fingers of {design['finger_w'] * 1e6:.1f} um ({design['w'] * 1e6:.0f} um), "
          f"L {design['l'] * 1e6:.2f} um, {design['id'] * 1e3:.2f} mA, IC {design['ic']:.2f}, "
          f"gm {design['gm'] * 1e3:.1f} mS at tt")
    print(f"MC      {design['mc_fingers']} fingers of {size.MC_FINGER * 1e6:.1f} um ({design['w_mc'] * 1e6:.0f} um), "
          f"L {tt['mc']['l'] * 1e6:.2f} um; MI {design['mi']:g} of MB1's {size.MB1[2]} fingers, IREF "
          f"{design['id'] / size.REPLICA_RATIO * 1e6:.1f} uA at tt")
    print(f"Ro      {design['ro']:.0f} ohm, {describe(design['ro_network'])}")
    print(f"Rf      {design['rf']:.0f} ohm, {describe(design['rf_network'])}, gm*Rf {design['gm_rf_tt']:.1f} at tt; "
          f"with BAND high a second string of {design['rf_2g4_units']} and a "
          f"{design['feedback_switch_w'] * 1e6:.0f} um pfet beside it")
    print(f"Cgs'    {design['c_gs_added'] * 1e12:.3f} pF (MIM {cgs_side(params, design) * 1e6:.1f} um square) behind a "
          f"{design['switch_w'] * 1e6:.0f} um switch, Cfb {design['c_fb'] * 1e12:.2f} pF; coils "
          + ", ".join(f"{design['coils'][band.name] * 1e9:.1f} nH at {band.name}" for band in BANDS)
          + f", Q {size.COIL_Q:.0f}; supply {design['supply'] * 1e3:.2f} mA at tt")
    print(f"\n{'band':8s} {'corner':10s} {'gain dB':>8s} {'S11 dB':>7s} {'NF dB':>6s} {'Rp ohm':>7s} {'gm*Rf':>6s} "
          f"{'ID mA':>6s} {'D V':>6s} {'X V':>6s} {'M1 mV':>6s} {'MC mV':>6s}")
    for band, corners in results.items():
        for name, c in corners.items():
            point = points[name]
            print(f"{band:8s} {name:10s} {c['gain_db']:8.2f} {c['s11_db']:7.1f} {c['nf_db']:6.2f} {c['rp']:7.0f} "
                  f"{c['gm_rf']:6.1f} {c['id'] * 1e3:6.3f} {c['d']:6.3f} {point['v_x']:6.3f} "
                  f"{point['m1_margin'] * 1e3:6.0f} {point['mc_margin'] * 1e3:6.0f}")
    rows = size.checks(design, points, results)
    print("\ntargets worst over corners (M1 mV and MC mV are Vds - Vdsat)")
    for check in rows:
        print(f"  {check.name:18s} {check.worst:>18s}  {check.bound:22s} {'met' if check.holds else 'MISSED'}")
    missed = size.shortfalls(rows)
    print("  all met\n" if not missed else f"  {len(missed)} missed: " + ", ".join(missed) + "\n")


def cgs_side(params, design):
    return math.sqrt(design["c_gs_added"] / params["corners"]["tt"]["mim_per_m2"])


def agreement(params, pick, built):
    """Each part of the pick beside the built core's, and whether they agree."""
    def parts(design):
        return {"MI fingers": design["mi"], "M1 finger, um": round(design["finger_w"] * 1e6, 1),
                "MC fingers": design["mc_fingers"], "Ro units": design["ro_network"][1:],
                "Rf units": design["rf_network"][1:], "2.4 GHz string units": design["rf_2g4_units"],
                "band switch, um": round(design["switch_w"] * 1e6),
                "Cgs' MIM side, um": round(cgs_side(params, design) * 1e6, 1),
                "2.4 GHz coil, nH": round(design["coils"][BANDS[1].name] * 1e9, 1)}

    picked, as_built = parts(pick), parts(built)
    return [(label, picked[label], as_built[label], abs(picked[label] - as_built[label]) <= CGS_SIDE_TOLERANCE * 1e6
             if "MIM" in label else picked[label] == as_built[label]) for label in picked]


def report(params, surveyed, built, runs):
    design, points, results = built
    chosen, near = size.choose(surveyed, BANDS), size.closest(surveyed, BANDS)
    if chosen is None:
        print("PICK    none: no core of the search meets every target; its lowest worst-corner nodal NF is "
              + ", ".join(f"{min(max(c['nf_db'] for c in found[2][band.name].values()) for found in surveyed):.2f} dB "
                          f"at {band.name}" for band in BANDS))
        if near is not None:
            print("CLOSEST of the cores that miss no target but NF, the least NF over its target in the worse "
                  "band, then the largest worst 2.4 GHz gain")
            report_core(params, *near)
    else:
        print("PICK    the least current of whole MI fingers that meets every target, then the lowest worst "
              "1 GHz NF, then the largest worst 2.4 GHz gain")
        report_core(params, *chosen)
    centred = size.centre_coil(design, points, BANDS[1]._replace(coil=size.Coil(None, size.COIL_Q)))
    print("BUILT   spice/lna_core.spice at the current of the bias and replica as built, on the benches' 2.4 GHz coil "
          f"(the nodal solution centres {centred * 1e9:.1f} nH on it)")
    report_core(params, design, points, results)

    shown = chosen or near
    if shown is not None:
        rows = agreement(params, shown[0], design)
        agree = "   all agree" if all(row[3] for row in rows) else ""
        print(f"{'PICK' if chosen else 'CLOSEST'} AGAINST BUILT{agree}")
        for label, pick, as_built, same in rows:
            print(f"  {label:22s} {str(pick):>10s} {str(as_built):>10s}  {'agree' if same else 'DIFFER'}")
        print()

    nodal = nodal_for_leaf(params, design)
    nf = differences(nodal, runs, "nf_db")
    gain = differences(nodal, runs, "gain_db")
    worst = max(abs(value) for corners in nf.values() for value in corners.values())
    print("NODAL AGAINST THE LEAF SCHEMATICS of the built core, nodal / schematic, both with lna_joined's wire "
          "loads (sizing/lna_leaf.sp, ngspice at each corner)")
    print(f"{'band':8s} {'corner':10s} {'gain dB':>13s} {'S11 dB':>13s} {'NF dB':>11s} {'ID mA':>13s} {'D V':>13s}")
    for band, tag in BAND_TAGS.items():
        for name, run in runs.items():
            c = nodal[band][name]
            print(f"{band:8s} {name:10s} {c['gain_db']:6.2f}/{run['gain_' + tag]:6.2f} "
                  f"{c['s11_db']:6.1f}/{run['s11_' + tag]:6.1f} {c['nf_db']:5.2f}/{run['nf_' + tag]:5.2f} "
                  f"{c['id'] * 1e3:6.3f}/{run['id_' + tag] * 1e3:6.3f} {c['d']:6.3f}/{run['d_' + tag]:6.3f}")
    print(f"  NF differs by at most {worst:.2f} dB, {'within' if worst <= NF_AGREEMENT_DB else 'OUTSIDE'} "
          f"{NF_AGREEMENT_DB:.1f} dB; the nodal 2.4 GHz gain is at most {max(gain[BANDS[1].name].values()):.2f} dB "
          f"over the schematic's, against a gap of {size.GAIN_GAP_2G4_DB:.2f} dB in its target")
    return {"nf_db": nf, "gain_db": gain}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="size.py")
    parser.add_argument("--params", default=str(size.PARAMS))
    parser.add_argument("--core", default=str(size.CORE_NETLIST))
    parser.add_argument("--bias", default=str(size.BIAS_NETLIST))
    parser.add_argument("--out", default=str(size.SIZES))
    args = parser.parse_args(argv)
    try:
        params = size.load_params(args.params)
        core = size.read_core(args.core)
        coil_2g4 = size.read_coil(size.BENCH_2G4)
        built = size.built_design(params, core, size.read_bias(args.bias), coil_2g4)
        points = size.operating_points(params, built)
        results = size.evaluate(built, points, BANDS)
        surveyed = size.survey(params, BANDS)
        chosen, near = size.choose(surveyed, BANDS), size.closest(surveyed, BANDS)
        runs = schematic_runs(params, coil_2g4)
        leaf = report(params, surveyed, (built, points, results), runs)
    except SizingError as error:
        print(f"size.py: error: {error}", file=sys.stderr)
        return 1

    document = {"built": {"design": built, "bands": results,
                          "missed": size.shortfalls(size.checks(built, points, results))},
                "schematic": runs, "nodal_less_schematic": leaf}
    for key, found in (("pick", chosen), ("closest", near)):
        if found is not None:
            document[key] = {"design": found[0], "bands": found[2]}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=2) + "\n")
    if chosen is None:
        print("size.py: error: no core meets every target", file=sys.stderr)
        return 1
    return 0
