#!/usr/bin/env python3
import json
import math
import os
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

# device of nfet_sweep.sp, at the core's density (2.0 mA over 640 um)
WIDTH = 12.8e-6
LENGTH = 0.15e-6
FINGERS = 2
CURRENT = 40e-6
VDS_IDVG = 1.2

# core drop, proportional to absolute temperature (0.5 V at 27 C)
DROP_27C = 0.5
IC_LOW, IC_HIGH = 0.03, 3.0

RESISTOR_FILES = {"high": "parameters_res_high.spice", "low": "parameters_res_low.spice"}
CAPACITOR_FILES = {"high": "parameters_cap_high.spice", "low": "parameters_cap_low.spice"}


class SizingError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def core_drop(temp_c):
    return DROP_27C * (temp_c + 273.15) / 300.15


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
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd = {corner['vdd']} vcore = {vcore:.4f} vsat = {VDS_IDVG} idev = {CURRENT}")
    return "\n".join(lines) + "\n"


def run_sweeps():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")

    jobs = {}
    for name, corner in load_corners().items():
        folder = BUILD / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("idvg.txt", "idvd.txt", "op.txt"):
            (folder / stale).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "corner.spice").write_text(corner_netlist(corner, pdk_root))
        log = (folder / "run.log").open("w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)

    failed = []
    for name, (process, log) in jobs.items():
        process.wait()
        log.close()
        outputs = [BUILD / name / f for f in ("idvg.txt", "idvd.txt", "op.txt")]
        if process.returncode != 0 or not all(p.exists() and p.stat().st_size for p in outputs):
            failed.append(name)
    if failed:
        raise SizingError("ngspice failed at " + ", ".join(failed) + " (see build/sizing/<corner>/run.log)")
    print("sweeps written to build/sizing/" + "{" + ",".join(jobs) + "}")


# FIT

def read_operating_point(path):
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            key, value = line.split("=", 1)
            values[key.strip()] = float(value)
    return values


def fit_corner(corner):
    folder = BUILD / corner["name"]
    paths = [folder / f for f in ("idvg.txt", "idvd.txt", "op.txt")]
    for path in paths:
        if not path.exists():
            raise SizingError(f"{path.relative_to(ROOT)} missing, run the sweeps first")
    idvg = np.loadtxt(paths[0])
    idvd = np.loadtxt(paths[1])
    op = read_operating_point(paths[2])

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
    }


def write_params(path=PARAMS):
    corners = {name: fit_corner(corner) for name, corner in load_corners().items()}
    document = {
        "generated_by": "sizing/fit.py fit, from build/sizing/<corner>/{idvg,idvd,op}.txt "
                        "written by sizing/nfet_sweep.sp (python3 sizing/fit.py sweep)",
        "model": "sky130_fd_pr__nfet_01v8",
        "w": WIDTH,
        "l": LENGTH,
        "nf": FINGERS,
        "id": CURRENT,
        "vds_idvg": VDS_IDVG,
        "units": "SI; i_sq is EKV's 2 n mu Cox Ut^2 per square; rds = (va + vds) / id at the core density",
        "resistor_unit": "res_high_po w = 2.85 um, r_unit_l8 and r_unit_l16 at l = 8 and 16 um",
        "corners": corners,
    }
    path.write_text(json.dumps(document, indent=2) + "\n")
    for name, values in corners.items():
        print(f"{name:10s} n {values['n']:.3f}  i_sq {values['i_sq'] * 1e9:6.1f} nA  "
              f"vt {values['vt']:.3f} V  va {values['va']:.3f} V")
    print(f"wrote {path}")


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
