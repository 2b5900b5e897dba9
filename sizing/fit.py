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

# GM/ID AND NOISE TABLES
PLANNED_DROP_27C = 0.55      # the cascode core's drop, for RFOUT's level under MC and the feedback switch
M1_VDS = 0.3                 # node X, as VCAS sets it
M1_LENGTH = 0.15e-6
CORE_FINGERS = 100
FINGER_TAGS = (30, 35, 40, 45, 50)    # tenths of a um, as nfet_sweep.sp names its devices
FINGER_WIDTHS = tuple(tag * 0.1e-6 for tag in FINGER_TAGS)
MC_LENGTH = 0.15e-6
MC_FINGER = 3.5e-6
MC_WIDTH = 40 * MC_FINGER
DENSITIES = np.geomspace(0.5, 50.0, 25)    # A/m, which is uA/um
NOISE_DENSITIES = (0.6, 1.1, 2.0, 3.4, 6.0, 10.5, 18.5, 32.0, 50.0)    # as the deck's foreach lists them
NOISE_FREQUENCIES = (1e9, 2.4e9)
NOISE_FINGERS = {"m1": 3.5e-6, "mc": 3.5e-6}
SWITCH_FINGER_P = 5e-6       # one finger of the 2.4 GHz feedback switch
BIAS_FLOOR = 1e-6            # MB1 current under which a zero of the torn loop is the off state
WORKERS = 2                  # corners run at once
TABLE_FILES = tuple(f"m1w{tag}.txt" for tag in FINGER_TAGS) + ("mc.txt",)
SWEEP_FILES = ("idvg.txt", "idvd.txt", "op.txt", *TABLE_FILES, "noise.txt", "bias.txt", "switch.txt", "pswitch.txt")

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
    vout = corner["vdd"] - core_drop(corner["temp"], PLANNED_DROP_27C)
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd = {corner['vdd']} vcore = {vcore:.4f} vsat = {VDS_IDVG} idev = {CURRENT}")
    lines.append(f".param vm1 = {M1_VDS} vx = {M1_VDS} vout = {vout:.4f}")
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


def device_table(path, width, densities):
    """gm/ID, gmb/ID, gds/ID, capacitances per width, Vgs and Vdsat of one swept device over ID/W.

    The capacitances are split as in the operating point: Cgs, Cgd (overlap included), Cdb and Csb,
    and Cdg, the drain's charge against the gate voltage (overlap included), which in saturation is
    not Cgd.
    """
    sweep = read_sweep(path, 13)
    vgs, idrain = sweep[:, 0], sweep[:, 1]
    gm, gmb, gds, cgg, cgd, cgso, cgdo, cdb, csb, cdg, vdsat = (sweep[:, k] for k in range(2, 13))
    with np.errstate(divide="ignore", invalid="ignore"):
        columns = {"gm_id": gm / idrain, "gmb_id": gmb / idrain, "gds_id": gds / idrain,
                   "cgs_per_m": (cgg + cgso + cgd) / width, "cgd_per_m": (cgdo - cgd) / width,
                   "cdg_per_m": (cgdo - cdg) / width, "cdb_per_m": cdb / width, "csb_per_m": csb / width,
                   "vgs": vgs, "vdsat": vdsat}
    resampled = on_density(path, idrain, width, densities, list(columns.values()))
    return {key: rounded(column) for key, column in zip(columns, resampled)}


M1_COLUMNS = ("gm_id", "gds_id", "cgs_per_m", "cgd_per_m", "cdg_per_m", "cdb_per_m", "vdsat")


def gm_id_tables(folder):
    """M1 at each finger width, MC, the beta multiplier and both switches."""
    m1 = {"l": M1_LENGTH, "vds": M1_VDS, "finger_w": rounded(FINGER_WIDTHS), "density": rounded(DENSITIES),
          **{key: [] for key in M1_COLUMNS}}
    for tag, finger_w in zip(FINGER_TAGS, FINGER_WIDTHS):
        table = device_table(folder / f"m1w{tag}.txt", CORE_FINGERS * finger_w, DENSITIES)
        for key in M1_COLUMNS:
            m1[key].append(table[key])
    mc = {"l": MC_LENGTH, "finger_w": MC_FINGER, "density": rounded(DENSITIES),
          **device_table(folder / "mc.txt", MC_WIDTH, DENSITIES)}

    switch = {**read_operating_point(folder / "switch.txt"), **read_operating_point(folder / "pswitch.txt")}
    for key in ("gds", "pgds", "pgds_off", "cdb", "cgdo", "cp_on", "cp_off"):
        if not switch.get(key, 0) > 0:
            raise SizingError(f"switch.txt, pswitch.txt: '{key}' missing or not positive")
    switch_table = {"ron_w": float(f"{WIDTH / switch['gds']:.4e}"),
                    "coff_per_m": float(f"{(switch['cdb'] + switch['cgdo']) / WIDTH:.4e}"),
                    "p_ron_w": float(f"{SWITCH_FINGER_P / switch['pgds']:.4e}"),
                    "p_roff_w": float(f"{SWITCH_FINGER_P / switch['pgds_off']:.4e}"),
                    "p_con_per_m": float(f"{switch['cp_on'] / SWITCH_FINGER_P:.4e}"),
                    "p_coff_per_m": float(f"{switch['cp_off'] / SWITCH_FINGER_P:.4e}")}
    return m1, mc, bias_point(folder / "bias.txt"), switch_table


def noise_table(path, temp_c):
    """Drain noise over 4kT*gm of one finger of M1 and of MC at each density and band frequency.

    noise.txt holds one block of lines per density, in the order of NOISE_DENSITIES.
    """
    keys = ("density", "m1_id", "m1_gm", "mc_id", "mc_gm", "m1_1g", "m1_2g4", "mc_1g", "mc_2g4")
    values = {key: [] for key in keys}
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() not in values:
            continue
        try:
            values[key.strip()].append(float(value))
        except ValueError:
            raise SizingError(f"{path.name}: '{key.strip()}' is not a number") from None
    counts = {len(column) for column in values.values()}
    if counts != {len(NOISE_DENSITIES)}:
        raise SizingError(f"{path.name}: expected {len(NOISE_DENSITIES)} densities of "
                          + ", ".join(keys) + f", got {sorted(counts)}")
    if not all(math.isfinite(v) and v > 0 for column in values.values() for v in column):
        raise SizingError(f"{path.name}: holds a value that is not a positive number")
    if any(abs(a - b) > 1e-9 for a, b in zip(values["density"], NOISE_DENSITIES)):
        raise SizingError(f"{path.name}: densities are not those of NOISE_DENSITIES")
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    table = {"density": list(NOISE_DENSITIES), "frequency": list(NOISE_FREQUENCIES)}
    for device, finger in NOISE_FINGERS.items():
        found = [current / finger for current in values[f"{device}_id"]]
        if any(abs(a / b - 1) > 0.02 for a, b in zip(found, NOISE_DENSITIES)):
            raise SizingError(f"{path.name}: {device} missed its densities")
        gm = np.array(values[f"{device}_gm"])
        table[device] = [rounded(np.array(values[f"{device}_{band}"]) ** 2 / (four_kt * gm)) for band in ("1g", "2g4")]
    return table


def bias_point(path):
    """The beta multiplier's operating point, where the torn loop's residual current crosses zero.

    Only crossings with MB1 above BIAS_FLOOR count, since the loop also balances with no current.
    """
    sweep = read_sweep(path, 8)
    residual, idrain, gm, vgs, vds, vrb, vcas = (sweep[:, k] for k in range(1, 8))
    crossings = [k for k in range(len(residual) - 1)
                 if (residual[k] * residual[k + 1] < 0 or residual[k + 1] == 0 != residual[k])
                 and min(idrain[k], idrain[k + 1]) > BIAS_FLOOR]
    if len(crossings) != 1:
        raise SizingError(f"{path.name}: the beta multiplier has {len(crossings)} operating points "
                          f"above {BIAS_FLOOR * 1e6:.0f} uA in the sweep, not one")
    k = crossings[0]
    share = residual[k] / (residual[k] - residual[k + 1])
    at = {name: column[k] + share * (column[k + 1] - column[k])
          for name, column in (("ib", idrain), ("gm", gm), ("vgs", vgs), ("vds", vds), ("vrb", vrb), ("vcas", vcas))}
    return {"ib": float(f"{at['ib']:.5e}"), "gm_id": round(float(at["gm"] / at["ib"]), 4),
            "vgs": round(float(at["vgs"]), 4), "vds": round(float(at["vds"]), 4), "vrb": round(float(at["vrb"]), 5),
            "vcas": round(float(at["vcas"]), 4)}


def fit_corner(corner):
    folder = BUILD / corner["name"]
    paths = [folder / f for f in SWEEP_FILES]
    for path in paths:
        if not path.exists():
            raise SizingError(f"{corner['name']}/{path.name} missing, run the sweeps first (make sizing-sweeps)")
    idvg = np.loadtxt(paths[0])
    idvd = np.loadtxt(paths[1])
    op = read_operating_point(paths[2])
    m1, mc, bias, switch = gm_id_tables(folder)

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
        "c_unit_l8": float(f"{op['cunit']:.4e}"),
        "vout": round(corner["vdd"] - core_drop(corner["temp"], PLANNED_DROP_27C), 4),
        "m1": m1,
        "mc": mc,
        "noise": noise_table(folder / "noise.txt", corner["temp"]),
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
        "resistor_unit": "res_high_po w = 2.85 um, r_unit_l8 and r_unit_l16 at l = 8 and 16 um, c_unit_l8 to the "
                         "substrate with both ends tied (the kit puts half at each end)",
        "tables": "m1: 100 fingers of each finger_w at Vds = vds, a row of each column per finger_w; mc: 40 "
                  "fingers with the source at m1's vds and the drain at vout; density is ID/W in A/m; noise: "
                  "drain noise over 4kT*gm of one 3.5 um finger of m1 and of mc at each density, a row "
                  "per frequency; bias: the beta multiplier of spice/lna_bias.spice, MB1's current ib, "
                  "gm_id, gate voltage vgs and drain voltage vds, the drop vrb across RB and VCAS; switch: the "
                  "6.4 um finger at Vds = 0, ron_w at Vgs = vdd, coff_per_m (drain junction and overlap) at "
                  "Vgs = 0; the feedback pfet at vout, ron_w, capacitance per width to its gate and well with drain "
                  "and source tied, on (gate at 0) and off (gate at vdd)",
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
