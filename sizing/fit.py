#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "nfet_sweep.sp"
BUILD = ROOT / "build" / "sizing"
PARAMS = ROOT / "sizing" / "nfet_params.json"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# EKV device of nfet_sweep.sp, at the previous core's density (2.0 mA over 640 um)
WIDTH = 12.8e-6
LENGTH = 0.15e-6
FINGERS = 2
CURRENT = 40e-6
VDS_IDVG = 1.2

# core drop, proportional to absolute temperature (0.5 V at 27 C)
DROP_27C = 0.5
IC_LOW, IC_HIGH = 0.03, 3.0

# GM/ID TABLES
PLANNED_DROP_27C = 0.6       # the two-band core's drop, for M1's gm/ID and capacitances
CORE_FINGERS = 100
# length in hundredths and finger width in tenths of a um, as nfet_sweep.sp names its devices
LENGTH_TAGS = (15, 20)
FINGER_TAGS = (20, 25, 30, 35, 40, 64)
CORE_LENGTHS = tuple(tag * 0.01e-6 for tag in LENGTH_TAGS)
FINGER_WIDTHS = tuple(tag * 0.1e-6 for tag in FINGER_TAGS)
DENSITIES = np.geomspace(0.5, 50.0, 25)    # A/m, which is uA/um
BIAS_FLOOR = 1e-6            # MB1 current under which a zero of the torn loop is the off state
WORKERS = 2                  # corners run at once
M1_FILES = tuple(f"m1_l{length}w{width}.txt" for length in LENGTH_TAGS for width in FINGER_TAGS)
SWEEP_FILES = ("idvg.txt", "idvd.txt", "op.txt", *M1_FILES, "bias.txt", "switch.txt")

RESISTOR_FILES = {"high": "parameters_res_high.spice", "low": "parameters_res_low.spice"}
CAPACITOR_FILES = {"high": "parameters_cap_high.spice", "low": "parameters_cap_low.spice"}


class SizingError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def core_drop(temp_c, drop_27c=DROP_27C):
    return drop_27c * (temp_c + 273.15) / 300.15


def ekv_current(vg, n, i_spec, vt, ut):
    """EKV interpolation at VS = 0, ID = I_spec ln^2(1 + exp((VG - Vt) / (2 n Ut)))."""
    x = (np.asarray(vg) - vt) / (2 * n * ut)
    return i_spec * np.logaddexp(0.0, x) ** 2


def fit_ekv(vg, idrain, ut, aspect):
    """n, I_SQ and Vt of one ID-VG sweep.

    These are three of the four parameters of "A gm/ID Design Methodology for
    28 nm FD-SOI CMOS Resistive Feedback LNAs" (Bourdel et al., ICECS 2021,
    section III), with I_SQ as EKV's 2 n mu Cox Ut^2 per square, which is 4 times
    the paper's. Only the moderate-inversion points (IC 0.03 to 3) are fitted.
    Above that, velocity saturation and mobility reduction at L = 0.15 um bend
    the square law, and fitting them would pull n and Vt off.
    """
    vg = np.asarray(vg, dtype=float)
    idrain = np.asarray(idrain, dtype=float)
    keep = idrain > 0
    vg, idrain = vg[keep], idrain[keep]
    if len(vg) < 10:
        raise SizingError("too few points with positive drain current")

    # start from the weak-inversion slope and the IC = 1 point
    gm_id = np.gradient(np.log(idrain), vg)
    peak = int(np.argmax(gm_id))
    n = 1.0 / (ut * gm_id[peak])
    unity = peak + int(np.argmin(np.abs(gm_id[peak:] - (1 - math.exp(-1)) * gm_id[peak])))
    i_spec = idrain[unity]
    vt = vg[unity] - 2 * n * ut * math.log(math.e - 1)

    for _ in range(6):
        ic = idrain / i_spec
        window = (ic >= IC_LOW) & (ic <= IC_HIGH)
        if window.sum() < 5:
            raise SizingError("moderate-inversion window holds too few points")
        n, i_spec, vt = _gauss_newton(vg[window], np.log(idrain[window]), n, i_spec, vt, ut)

    return n, i_spec / aspect, vt


def _gauss_newton(vg, log_id, n, i_spec, vt, ut):
    theta = np.array([n, math.log(i_spec), vt])
    for _ in range(50):
        n, log_is, vt = theta
        x = (vg - vt) / (2 * n * ut)
        soft = np.logaddexp(0.0, x)
        sigma = 1.0 / (1.0 + np.exp(-x))
        residual = log_is + 2 * np.log(soft) - log_id
        slope = 2 * sigma / soft
        jacobian = np.column_stack([-slope * x / n, np.ones_like(x), -slope / (2 * n * ut)])
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        theta = theta + step
        if abs(step[0]) < 1e-9 and abs(step[2]) < 1e-9:
            break
    n, log_is, vt = theta
    return n, math.exp(log_is), vt


def early_voltage(vd, idrain, vds):
    """VA in the sense of rds = (VA + VDS) / ID, from a local fit of ID-VD."""
    vd = np.asarray(vd, dtype=float)
    idrain = np.asarray(idrain, dtype=float)
    window = np.abs(vd - vds) <= 0.04
    if window.sum() < 5:
        raise SizingError(f"ID-VD sweep does not cover VDS = {vds:.3f} V")
    slope, offset = np.polyfit(vd[window] - vds, idrain[window], 1)
    return offset / slope - vds


# SWEEPS

def load_corners():
    if not LIMITS.exists():
        raise SizingError(f"{LIMITS.relative_to(ROOT)} not found")
    with LIMITS.open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner for corner in corners}


def corner_netlist(corner, pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [f".lib {combined / 'sky130.lib.spice'} {corner['process']}"]

    # The kit has no section for ss devices with high resistors, so the
    # res and cap parameter files are included after it and override.
    if corner.get("res", "nom") in RESISTOR_FILES:
        lines.append(f".include {combined / 'continuous' / RESISTOR_FILES[corner['res']]}")
    if corner.get("cap", "nom") in CAPACITOR_FILES:
        lines.append(f".include {combined / 'continuous' / CAPACITOR_FILES[corner['cap']]}")

    vcore = corner["vdd"] - core_drop(corner["temp"])
    vm1 = corner["vdd"] - core_drop(corner["temp"], PLANNED_DROP_27C)
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd = {corner['vdd']} vcore = {vcore:.4f} vsat = {VDS_IDVG} idev = {CURRENT}")
    lines.append(f".param vm1 = {vm1:.4f}")
    return "\n".join(lines) + "\n"


def run_sweeps():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")

    names = []
    running = []
    failed = []
    for name, corner in load_corners().items():
        folder = BUILD / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in SWEEP_FILES:
            (folder / stale).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "corner.spice").write_text(corner_netlist(corner, pdk_root))
        if len(running) == WORKERS:
            failed += finish(running.pop(0))
        log = (folder / "run.log").open("w")
        running.append((name, subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT), log))
        names.append(name)
    for job in running:
        failed += finish(job)
    if failed:
        raise SizingError("ngspice failed at " + ", ".join(failed) + " (see build/sizing/<corner>/run.log)")
    print("sweeps written to build/sizing/" + "{" + ",".join(names) + "}")


def finish(job):
    """Waits for one corner's run, and names the corner if it failed."""
    name, process, log = job
    process.wait()
    log.close()
    outputs = [BUILD / name / f for f in SWEEP_FILES]
    if process.returncode != 0 or not all(p.exists() and p.stat().st_size for p in outputs):
        return [name]
    return []


# FIT

def read_operating_point(path):
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            key, value = line.split("=", 1)
            try:
                values[key.strip()] = float(value)
            except ValueError:
                raise SizingError(f"{path.name}: '{key.strip()}' is not a number") from None
    return values


def read_sweep(path, columns):
    """Columns of a wrdata file, with the scale first."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SizingError(f"{path.name}: not a numeric table ({error})") from None
    if table.shape[0] < 10 or table.shape[1] != columns:
        raise SizingError(f"{path.name}: expected {columns} columns and 10 or more rows, "
                          f"got {table.shape[1]} by {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{path.name}: holds a value that is not a number")
    return table


def on_density(path, idrain, width, densities, columns):
    """Columns resampled from a VG sweep onto a grid of drain current per width."""
    density = idrain / width
    keep = density > 0
    if not np.all(np.diff(density[keep]) > 0):
        raise SizingError(f"{path.name}: drain current does not rise with the gate voltage")
    low, high = density[keep][0], density[keep][-1]
    if low > densities[0] or high < densities[-1]:
        raise SizingError(f"{path.name}: sweep covers {low:.3g} to {high:.3g} A/m, "
                          f"not {densities[0]:.3g} to {densities[-1]:.3g}")
    grid = np.log(densities)
    return [np.interp(grid, np.log(density[keep]), column[keep]) for column in columns]


def rounded(values):
    return [float(f"{value:.4e}") for value in values]


def gm_id_tables(folder):
    """gm/ID, gds/ID and capacitances per width of the core, over drain current per width.

    A row of each column per length and finger width. The capacitances are split as in the operating
    point: Cgs, Cgd (overlap included) and Cdb.
    """
    keys = ("gm_id", "gds_id", "cgs_per_m", "cgd_per_m", "cdb_per_m")
    core = {"length": [float(f"{length:.4e}") for length in CORE_LENGTHS],
            "finger_w": [float(f"{width:.4e}") for width in FINGER_WIDTHS], "density": rounded(DENSITIES),
            **{key: [[] for _ in LENGTH_TAGS] for key in keys}}
    for k, length_tag in enumerate(LENGTH_TAGS):
        for width_tag, finger_w in zip(FINGER_TAGS, FINGER_WIDTHS):
            path = folder / f"m1_l{length_tag}w{width_tag}.txt"
            width = CORE_FINGERS * finger_w
            m1 = read_sweep(path, 9)
            idrain = m1[:, 1]
            gm, gds, cgg, cgd, cgso, cgdo, cdb = (m1[:, column] for column in range(2, 9))
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_id, gds_id = gm / idrain, gds / idrain
            cgs = (cgg + cgso + cgd) / width
            cgd_total = (cgdo - cgd) / width
            columns = on_density(path, idrain, width, DENSITIES, [gm_id, gds_id, cgs, cgd_total, cdb / width])
            for key, column in zip(keys, columns):
                core[key][k].append(rounded(column))

    switch = read_operating_point(folder / "switch.txt")
    for key in ("gds", "cdb", "cgdo"):
        if key not in switch:
            raise SizingError(f"switch.txt: '{key}' missing")
    if switch["gds"] <= 0:
        raise SizingError("switch.txt: the switch does not conduct")
    switch_table = {"ron_w": float(f"{WIDTH / switch['gds']:.4e}"),
                    "coff_per_m": float(f"{(switch['cdb'] + switch['cgdo']) / WIDTH:.4e}")}
    return core, bias_point(folder / "bias.txt"), switch_table


def bias_point(path):
    """The beta multiplier's operating point, where the torn loop's residual current crosses zero.

    Only crossings with MB1 above BIAS_FLOOR count, since the loop also balances with no current.
    """
    sweep = read_sweep(path, 7)
    residual, idrain, gm, vgs, vds, vrb = (sweep[:, k] for k in range(1, 7))
    crossings = [k for k in range(len(residual) - 1)
                 if (residual[k] * residual[k + 1] < 0 or residual[k + 1] == 0 != residual[k])
                 and min(idrain[k], idrain[k + 1]) > BIAS_FLOOR]
    if len(crossings) != 1:
        raise SizingError(f"{path.name}: the beta multiplier has {len(crossings)} operating points "
                          f"above {BIAS_FLOOR * 1e6:.0f} uA in the sweep, not one")
    k = crossings[0]
    share = residual[k] / (residual[k] - residual[k + 1])
    at = {name: column[k] + share * (column[k + 1] - column[k])
          for name, column in (("ib", idrain), ("gm", gm), ("vgs", vgs), ("vds", vds), ("vrb", vrb))}
    return {"ib": float(f"{at['ib']:.5e}"), "gm_id": round(float(at["gm"] / at["ib"]), 4),
            "vgs": round(float(at["vgs"]), 4), "vds": round(float(at["vds"]), 4), "vrb": round(float(at["vrb"]), 5)}


def fit_corner(corner):
    folder = BUILD / corner["name"]
    paths = [folder / f for f in SWEEP_FILES]
    for path in paths:
        if not path.exists():
            raise SizingError(f"{corner['name']}/{path.name} missing, run the sweeps first (make sizing-sweeps)")
    idvg = np.loadtxt(paths[0])
    idvd = np.loadtxt(paths[1])
    op = read_operating_point(paths[2])
    core, bias, switch = gm_id_tables(folder)

    vds = corner["vdd"] - core_drop(corner["temp"])
    if abs(op["id"] / CURRENT - 1) > 0.01:
        raise SizingError(f"{corner['name']}: operating point missed the core density")

    ut = thermal_voltage(corner["temp"])
    n, i_sq, vt = fit_ekv(idvg[:, 0], idvg[:, 1], ut, WIDTH / LENGTH)
    va = early_voltage(idvd[:, 0], idvd[:, 1], vds)

    # gate-drain is the overlap, the intrinsic part is near zero in saturation
    cgd = op["cgdo"] - op["cgd"]
    cgs = op["cgg"] + op["cgso"] + op["cgdo"] - cgd
    return {
        "process": corner["process"],
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "n": round(n, 4),
        "i_sq": float(f"{i_sq:.4e}"),
        "vt": round(vt, 4),
        "va": round(va, 4),
        "vds": round(vds, 4),
        "vgs": round(op["vg"], 4),
        "cgs_per_m": float(f"{cgs / WIDTH:.4e}"),
        "cgd_per_m": float(f"{cgd / WIDTH:.4e}"),
        "cdb_per_m": float(f"{op['cdb'] / WIDTH:.4e}"),
        "r_unit_l8": round(op["r8"], 2),
        "r_unit_l16": round(op["r16"], 2),
        "mim_per_m2": float(f"{op['cmim'] / 400e-12:.4e}"),
        "vds_m1": round(corner["vdd"] - core_drop(corner["temp"], PLANNED_DROP_27C), 4),
        "m1": core,
        "bias": bias,
        "switch": switch,
    }


def write_params(path=PARAMS):
    corners = {name: fit_corner(corner) for name, corner in load_corners().items()}
    document = {
        "generated_by": "sizing/fit.py fit, from build/sizing/<corner>/*.txt "
                        "written by sizing/nfet_sweep.sp (python3 sizing/fit.py sweep)",
        "model": "sky130_fd_pr__nfet_01v8",
        "w": WIDTH,
        "l": LENGTH,
        "nf": FINGERS,
        "id": CURRENT,
        "vds_idvg": VDS_IDVG,
        "units": "SI; i_sq is EKV's 2 n mu Cox Ut^2 per square; rds = (va + vds) / id at the core density",
        "resistor_unit": "res_high_po w = 2.85 um, r_unit_l8 and r_unit_l16 at l = 8 and 16 um",
        "tables": "m1: 100 fingers of each length and finger_w at vds_m1, a row of each column per length and "
                  "finger_w; density "
                  "is ID/W in A/m; bias: the beta multiplier of spice/lna_bias.spice, MB1's current ib, "
                  "gm_id, gate voltage vgs and drain voltage vds, and the drop vrb across RB; switch: the "
                  "6.4 um finger at Vds = 0, ron_w at Vgs = vdd, coff_per_m (drain junction and overlap) at Vgs = 0",
        "corners": corners,
    }
    path.write_text(compact_lists(json.dumps(document, indent=2)) + "\n")
    for name, values in corners.items():
        print(f"{name:10s} n {values['n']:.3f}  i_sq {values['i_sq'] * 1e9:6.1f} nA  "
              f"vt {values['vt']:.3f} V  va {values['va']:.3f} V")
    print(f"wrote {path}")


def compact_lists(text):
    """Puts each list of numbers on one line."""
    return re.sub(r"\[\s+([^\[\]{}\"]*?)\s+\]",
                  lambda match: "[" + ", ".join(item.strip() for item in match.group(1).split(",")) + "]", text)


def main(argv):
    if not (len(argv) == 2 and argv[1] == "sweep" or len(argv) in (2, 3) and argv[1] == "fit"):
        print("usage: fit.py sweep | fit.py fit [OUT.json]", file=sys.stderr)
        return 2
    try:
        if argv[1] == "sweep":
            run_sweeps()
        else:
            write_params(Path(argv[2]) if len(argv) == 3 else PARAMS)
    except (SizingError, OSError, ValueError, KeyError) as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
