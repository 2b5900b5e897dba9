#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "sizing" / "nfet_params.json"
SIZES = ROOT / "build" / "sizing" / "sizes.json"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0

# TARGETS
FREQUENCY = 1e9
SOURCE = 50.0
GAIN_CORE_DB = 13.0          # core |Gv| at 1 GHz
NF_MAX_DB = 3.5
GAMMA = 0.8
RP_TARGET = 200.0
DROP_27C = 0.5               # ID * Ro at 27 C, held by the bias
CURRENT_BUDGET = 1.1e-3       # the first plan's core current, reported for comparison

# FIXED PARTS
COIL = 14e-9
COIL_Q = 8.0
C_BLOCK = 18.9e-12
C_FEEDBACK = 3e-12
R_BIG = 20e3
C_DRAIN_PLAN = 0.38e-12      # the plan's drain node with a 128 um device, mixer input included;
W_PLAN = 128e-6              # its device part is replaced by the chosen device's own
FINGER = 6.4e-6
REPLICA_RATIO = 20           # N: the core carries 20 x IREF and MR has 1/20 of its fingers
UNIT_WIDTH = 2.85e-6
UNIT_LENGTH = 8e-6           # RB of lna_bias is one such unit, so Ro and Rf take the same one
C_ADDED_MIN = 0.2e-12        # keep a Cgs' to tune the match with

CORNER_KEYS = ("process", "vdd", "temp", "n", "i_sq", "vt", "va", "vds", "cgs_per_m", "cgd_per_m",
               "cdb_per_m", "r_unit_l8", "r_unit_l16", "mim_per_m2")
POSITIVE_KEYS = ("vdd", "n", "i_sq", "vds", "cgs_per_m", "cgd_per_m", "cdb_per_m", "r_unit_l8",
                 "r_unit_l16", "mim_per_m2")


class SizingError(Exception):
    pass


# MODEL
# Equation numbers are those of "A gm/ID Design Methodology for 28 nm FD-SOI
# CMOS Resistive Feedback LNAs" (Bourdel et al., ICECS 2021), sections II to IV.

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def gm_over_id(ic, n, ut):
    """Eq. 11 in EKV's normalisation, IC = ID / (2 n mu Cox Ut^2 W / L).

    The paper's ACM level is i_f = 4 IC, so its sqrt(1 + i_f) is sqrt(1 + 4 IC) here.
    """
    return 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic))))


def solve_current(gm, corner, width, length):
    """Drain current at which the device reaches gm."""
    ut = thermal_voltage(corner["temp"])
    i_spec = corner["i_sq"] * width / length
    low, high = 1e-7, 1e-1
    for _ in range(80):
        middle = math.sqrt(low * high)
        if middle * gm_over_id(middle / i_spec, corner["n"], ut) < gm:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def rp_of(gm, rl, rf):
    """Eq. 2."""
    return (rl + rf) / (1.0 + gm * rl)


def rf_for_rp(rp, gm, rl):
    """Eq. 2 solved for Rf."""
    return rp * (1.0 + gm * rl) - rl


def core_gain(gm, rl, rf):
    """|Gv| at low frequency, eq. 7, which is eq. 14 once RL = Ro || rds."""
    return (gm * rf - 1.0) * rl / (rl + rf)


def parallel(*resistors):
    return 1.0 / sum(1.0 / r for r in resistors)


def feedback_core(gm, rl, rf, c_drain, c_gd, omega):
    """Gate admittance and gain Vd / Vg of the core at omega.

    These are eqs. 2 and 7 with admittances for the branches. At 1 GHz the
    drain node's reactance is close to Ro, which costs gain and adds a
    susceptance at the gate that the match has to absorb.
    """
    y_load = 1 / rl + 1j * omega * c_drain
    y_feedback = 1 / (rf + 1 / (1j * omega * C_FEEDBACK)) + 1j * omega * c_gd
    y_gate = y_feedback * (y_load + gm) / (y_load + y_feedback)
    return y_gate, abs((gm - y_feedback) / (y_load + y_feedback))


# PARAMETER FILE

def load_params(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found (make sizing-fit writes it)") from None
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None

    if not isinstance(document, dict) or not isinstance(document.get("corners"), dict):
        raise SizingError(f"{path}: no 'corners' table")
    if not is_number(document.get("l")) or document["l"] <= 0:
        raise SizingError(f"{path}: 'l' missing or not a positive number")
    corners = document["corners"]
    if "tt" not in corners:
        raise SizingError(f"{path}: corner 'tt' missing")
    for name, values in corners.items():
        if not isinstance(values, dict):
            raise SizingError(f"{path}: corner '{name}' is not a table")
        for key in CORNER_KEYS:
            if key not in values:
                raise SizingError(f"{path}: corner '{name}' lacks '{key}'")
            if key != "process" and not is_number(values[key]):
                raise SizingError(f"{path}: corner '{name}': '{key}' is not a number")
        for key in POSITIVE_KEYS:
            if values[key] <= 0:
                raise SizingError(f"{path}: corner '{name}': '{key}' must be positive")
        if values["va"] + values["vds"] <= 0:
            raise SizingError(f"{path}: corner '{name}': va + vds must be positive")
    return document


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# RESISTOR UNITS

def unit_resistance(corner, length):
    slope = (corner["r_unit_l16"] - corner["r_unit_l8"]) / 8e-6
    return corner["r_unit_l8"] + slope * (length - 8e-6)


def choose_units(corner, ro, rf):
    """Ro and Rf from the bias resistor's unit, each up to 4 in series by 6 in parallel.

    Rf takes the nearest value. Ro rounds up, because the replica OTA's headroom shrinks with D
    at the cold corners, while a larger D costs only a little of the drain pole.
    """
    length = UNIT_LENGTH
    unit = unit_resistance(corner, length)
    combinations = [(s, p) for s in range(1, 5) for p in range(1, 7)]
    above = [(math.log(unit * s / p / ro), s * p, s, p) for s, p in combinations if unit * s / p >= ro]
    if not above:
        raise SizingError(f"Ro of {ro:.0f} ohm is above four units in series")
    _, _, ro_s, ro_p = min(above)
    _, _, rf_s, rf_p = min((abs(math.log(unit * s / p / rf)), s * p, s, p) for s, p in combinations)
    return {"unit_l": length, "unit_r": unit,
            "ro_series": ro_s, "ro_parallel": ro_p, "ro": unit * ro_s / ro_p,
            "rf_series": rf_s, "rf_parallel": rf_p, "rf": unit * rf_s / rf_p}


# CHOICE

def size_core(corner, length, c_drain_fixed, gm, ic=None, width=None):
    """Device, Ro, Rf and Cgs' for a gm at a given IC or width."""
    ut = thermal_voltage(corner["temp"])
    omega = 2 * math.pi * FREQUENCY
    if width is None:
        idrain = gm / gm_over_id(ic, corner["n"], ut)
        width = length * idrain / (ic * corner["i_sq"])
    else:
        idrain = solve_current(gm, corner, width, length)
        ic = idrain * length / (width * corner["i_sq"])

    # Ro from the drop the bias holds; rds in the paper's form (VA + VDS) / ID
    drop = DROP_27C * (corner["temp"] + 273.15) / 300.15
    ro = drop / idrain
    rds = (corner["va"] + corner["vdd"] - drop) / idrain
    rl = parallel(ro, rds)
    rf = rf_for_rp(RP_TARGET, gm, rl)

    c_drain = c_drain_fixed + (corner["cdb_per_m"] + corner["cgd_per_m"]) * width
    c_gd = corner["cgd_per_m"] * width
    y_gate, gain = feedback_core(gm, rl, rf, c_drain, c_gd, omega)
    return {"gm": gm, "ic": ic, "id": idrain, "w": width, "ro": ro, "rds": rds, "rf": rf,
            "c_drain": c_drain, "c_gd": c_gd, "gain": gain,
            "c_gs_added": match_capacitance(y_gate, corner["cgs_per_m"] * width),
            "pole": 1 / (2 * math.pi * rl * c_drain)}


def match_terms():
    """Q of the match from eq. 3, with the coil's loss taking its share of the 50 ohm."""
    omega = 2 * math.pi * FREQUENCY
    q = math.sqrt(RP_TARGET / (SOURCE - omega * COIL / COIL_Q) - 1)
    return q, q / (RP_TARGET * omega)


def match_capacitance(y_gate, c_gs):
    """Cgs' from eq. 5, less the device's Cgs and the core's own susceptance at the gate."""
    omega = 2 * math.pi * FREQUENCY
    return match_terms()[1] - c_gs - y_gate.imag / omega


def choose(params):
    tt = params["corners"]["tt"]
    length = params["l"]
    omega = 2 * math.pi * FREQUENCY
    gain_target = 10 ** (GAIN_CORE_DB / 20)
    c_drain_fixed = C_DRAIN_PLAN - (tt["cdb_per_m"] + tt["cgd_per_m"]) * W_PLAN

    # gm for noise, eq. 18 with the 50 ohm source at the gate (Q = 0)
    gm_noise = (GAMMA + 1 / gain_target) / (SOURCE * (10 ** (NF_MAX_DB / 10) - 1))

    # per IC the least gm that meets the gain, then the highest IC within 5 % of the least current
    cores = []
    for ic in np.geomspace(0.1, 5.0, 60):
        gm = gm_noise
        for _ in range(150):
            core = size_core(tt, length, c_drain_fixed, gm, ic=ic)
            if core["gain"] >= gain_target and core["pole"] > FREQUENCY and core["c_gs_added"] >= C_ADDED_MIN:
                cores.append(core)
                break
            gm *= 1.01
    if not cores:
        raise SizingError("no inversion level meets the core gain with a positive Cgs'")
    least = min(core["id"] for core in cores)
    best = max((core for core in cores if core["id"] <= 1.05 * least), key=lambda core: core["ic"])

    # whole fingers, a multiple of the replica ratio so that MR is M1's own finger
    fingers = REPLICA_RATIO * max(1, round(best["w"] / FINGER / REPLICA_RATIO))
    core = size_core(tt, length, c_drain_fixed, best["gm"], width=fingers * FINGER)
    units = choose_units(tt, core["ro"], core["rf"])

    # match with the resistors as built; eq. 4 gives the coil it asks for
    rl = parallel(units["ro"], core["rds"])
    y_gate, gain = feedback_core(core["gm"], rl, units["rf"], core["c_drain"], core["c_gd"], omega)
    c_added = match_capacitance(y_gate, tt["cgs_per_m"] * core["w"])
    q, c_gate = match_terms()
    reactance = q ** 2 / ((1 + q ** 2) * c_gate * omega)

    return {
        "gm_noise": gm_noise, "gm": core["gm"], "ic": core["ic"], "id": core["id"], "w": core["w"],
        "l": length, "nf": fingers, "ro_ideal": core["ro"], "rf_ideal": core["rf"], **units,
        "c_gs_added": c_added, "c_feedback": C_FEEDBACK, "q_match": q,
        "coil_needed": (reactance + 1 / (omega * C_BLOCK)) / omega,
        "mim_side": math.sqrt(c_added / tt["mim_per_m2"]),
        "c_drain_fixed": c_drain_fixed, "c_drain": core["c_drain"], "pole": core["pole"],
        "gv_1ghz_db": 20 * math.log10(gain),
        "budget_gv_1ghz_db": best_gain_at(tt, length, c_drain_fixed, CURRENT_BUDGET),
    }


def best_gain_at(corner, length, c_drain_fixed, idrain):
    """Highest core gain at 1 GHz over IC for a given drain current, in dB."""
    ut = thermal_voltage(corner["temp"])
    gains = [0.0]
    for ic in np.geomspace(0.1, 5.0, 60):
        core = size_core(corner, length, c_drain_fixed, idrain * gm_over_id(ic, corner["n"], ut), ic=ic)
        if core["c_gs_added"] >= C_ADDED_MIN:
            gains.append(core["gain"])
    return 20 * math.log10(max(gains)) if max(gains) > 0 else float("-inf")


# CORNER CHECK

def evaluate(design, corner, tt):
    """Gain, S11 and NF at 1 GHz of the core with its match, by nodal analysis."""
    omega = 2 * math.pi * FREQUENCY
    temp = corner["temp"] + 273.15
    res = corner["r_unit_l8"] / tt["r_unit_l8"]
    cap = corner["mim_per_m2"] / tt["mim_per_m2"]

    # the bias holds gm * RB, and RB is built from the same unit as Ro and Rf
    gm = design["gm"] / res
    idrain = solve_current(gm, corner, design["w"], design["l"])
    ro = design["ro"] * res
    rf = design["rf"] * res
    drop = idrain * ro
    rds = (corner["va"] + corner["vdd"] - drop) / idrain
    rl = parallel(ro, rds)

    c_gs = corner["cgs_per_m"] * design["w"] + design["c_gs_added"] * cap
    c_gd = corner["cgd_per_m"] * design["w"]
    c_drain = design["c_drain_fixed"] + (corner["cdb_per_m"] + corner["cgd_per_m"]) * design["w"]
    r_coil = omega * COIL / COIL_Q
    series = r_coil + 1j * omega * COIL + 1 / (1j * omega * C_BLOCK * cap)

    # nodes gate and drain; the source branch is a Norton current into the gate
    y_source = 1 / (SOURCE + series)
    y_rf = 1 / (rf + 1 / (1j * omega * C_FEEDBACK * cap))
    y_feedback = y_rf + 1j * omega * c_gd
    core = np.array([[1j * omega * c_gs + 1 / (R_BIG * res) + y_feedback, -y_feedback],
                     [gm - y_feedback, 1 / rl + 1j * omega * c_drain + y_feedback]])
    z = np.linalg.inv(core + np.array([[y_source, 0], [0, 0]]))
    z_in = series + np.linalg.inv(core)[0, 0]

    # output noise; the source at T0, everything else at the corner
    to_out_gate = abs(z[1, 0]) ** 2
    to_out_drain = abs(z[1, 1]) ** 2
    source = 4 * BOLTZMANN * T0 * SOURCE * abs(y_source) ** 2 * to_out_gate
    others = 4 * BOLTZMANN * temp * (r_coil * abs(y_source) ** 2 * to_out_gate
                                     + to_out_gate / (R_BIG * res)
                                     + rf * abs(y_rf) ** 2 * abs(z[1, 0] - z[1, 1]) ** 2
                                     + to_out_drain / ro
                                     + GAMMA * gm * to_out_drain)

    return {
        "gm": gm, "id": idrain, "ic": idrain * design["l"] / (design["w"] * corner["i_sq"]), "d": drop,
        "gv_db": 20 * math.log10(core_gain(gm, rl, rf)), "rp": rp_of(gm, rl, rf),
        "gain_db": 20 * math.log10(2 * abs(z[1, 0] * y_source)),
        "s11_db": 20 * math.log10(abs((z_in - SOURCE) / (z_in + SOURCE))),
        "nf_db": 10 * math.log10(1 + others / source),
    }


# REPORT

def report(design, checks):
    print(f"M1      W {design['w'] * 1e6:.1f} um  L {design['l'] * 1e6:.2f} um  nf {design['nf']}  "
          f"IC {design['ic']:.2f}  gm {design['gm'] * 1e3:.1f} mS  ID {design['id'] * 1e3:.2f} mA")
    for name in ("ro", "rf"):
        print(f"{name.capitalize():7s} {design[name]:.0f} ohm ({design[name + '_ideal']:.0f} wanted), "
              f"{design[name + '_series']} in series x {design[name + '_parallel']} in parallel")
    print(f"unit    res_high_po w {UNIT_WIDTH * 1e6:.2f} um  l {design['unit_l'] * 1e6:.2f} um  "
          f"{design['unit_r']:.0f} ohm")
    print(f"Cgs'    {design['c_gs_added'] * 1e12:.2f} pF (MIM {design['mim_side'] * 1e6:.1f} um square)  "
          f"Cfb {design['c_feedback'] * 1e12:.1f} pF  Q {design['q_match']:.2f}  "
          f"coil by eq. 4 {design['coil_needed'] * 1e9:.2f} nH (fitted {COIL * 1e9:.0f} nH)")
    print(f"core    {design['gv_1ghz_db']:.1f} dB at 1 GHz, drain node {design['c_drain'] * 1e12:.2f} pF, "
          f"pole {design['pole'] / 1e9:.2f} GHz, gm for the noise alone {design['gm_noise'] * 1e3:.1f} mS")
    print(f"budget  at {CURRENT_BUDGET * 1e3:.1f} mA the best core gain at 1 GHz is "
          f"{design['budget_gv_1ghz_db']:.1f} dB")
    print()
    print(f"{'':17s} {'gm mS':>6s} {'ID mA':>6s} {'IC':>5s} {'D V':>5s} {'Gv dB':>6s} "
          f"{'Rp ohm':>7s} {'gain dB':>8s} {'S11 dB':>7s} {'NF dB':>6s}")
    for name, c in checks.items():
        print(f"{name:17s} {c['gm'] * 1e3:6.1f} {c['id'] * 1e3:6.3f} {c['ic']:5.2f} {c['d']:5.3f} "
              f"{c['gv_db']:6.1f} {c['rp']:7.0f} {c['gain_db']:8.1f} {c['s11_db']:7.1f} {c['nf_db']:6.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="size.py")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", default=str(SIZES))
    args = parser.parse_args(argv)
    try:
        params = load_params(args.params)
        design = choose(params)
        tt = params["corners"]["tt"]
        checks = {name: evaluate(design, corner, tt) for name, corner in params["corners"].items()}
    except SizingError as error:
        print(f"size.py: error: {error}", file=sys.stderr)
        return 1

    report(design, checks)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"design": design, "corners": checks}, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
