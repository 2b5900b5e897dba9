#!/usr/bin/env python3
import json
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "sizing" / "nfet_params.json"
SIZES = ROOT / "build" / "sizing" / "sizes.json"
CORE_NETLIST = ROOT / "spice" / "lna_core.spice"
BIAS_NETLIST = ROOT / "spice" / "lna_bias.spice"
BENCH_2G4 = ROOT / "benches" / "ac_2g4.sp"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0

Coil = namedtuple("Coil", "inductance q")
Band = namedtuple("Band", "name frequency high coil")
Check = namedtuple("Check", "name worst bound holds")

# TARGETS
# The 2.4 GHz NF is held at the nf_2g4 row's limit; the architecture's 4.1 dB for that band is
# printed and not held.
SOURCE = 50.0
NF_TARGETS_DB = {"1 GHz": 4.1, "2.4 GHz": 5.0}    # worst corner, on the extracted lna
GAIN_2G4_TARGET_DB = 15.8    # worst corner, on the extracted lna
S11_TARGET_DB = -14.0        # both bands, against a limit of -10 dB
SUPPLY_TARGET = 2.6e-3       # at tt
GM_RF_LOW, GM_RF_HIGH = 47.0, 53.0
SATURATION_MARGIN = 0.1      # Vds - Vdsat of M1 and MC, every corner

# EXTRACTION MARGIN
# The nodal solution carries the extracted wiring of RFIN, GATE and RFOUT. The previous core read
# 0.23 dB more NF on its extraction than on its leaf schematics at slow_hot (4.45 against 4.22 dB),
# and this is held whole against what the wiring figures leave out: node X and the coupling.
NF_EXTRACTION_DB = 0.25

# NODAL GAIN AT 2.4 GHZ
# The nodal solution reads the built core's 2.4 GHz gain up to 0.43 dB over its leaf schematics
# (slow_cold). VCAS, which the solution holds at AC ground, moves by a tenth of the gate's swing
# there and takes 0.16 dB of it. The gain target is held with this gap.
GAIN_GAP_2G4_DB = 0.45

# RP SPREAD AT 2.4 GHZ
# Largest over least Rp at 2.4 GHz over the corners. With the coil's loss at Q 8, a real part that
# spreads by 2.8 about the centre of the match takes S11 to -14 dB by itself, so no coil and no
# reactance can hold the target beyond it. Within it, S11 over the corners decides.
RP_SPREAD_2G4 = 2.8

# DROP
# D = ID * Ro at every corner. The floor is the D near 0.34 V at the cold corners for which the
# replica OTA is re-sized (the cascode moves gm/ID up at the fixed gm of the match). The ceiling is
# the earlier window's top at slow_hot (0.6 V at 27 C, proportional to absolute temperature), which
# holds the OTA's tail there.
DROP_RANGE = (0.33, 0.75)

# BANDS
# BAND low puts Cgs' in through its switch. BAND high leaves Cgs' in series with the switch's off
# capacitance and puts the second feedback string in parallel with Rf through its pfet.
COIL_Q = 8.0
BANDS = (Band("1 GHz", 1e9, False, Coil(14e-9, COIL_Q)),
         Band("2.4 GHz", 2.4e9, True, Coil(None, COIL_Q)))
COIL_STEP = 0.1e-9

# FIXED PARTS
C_BLOCK = 18.9e-12
C_FEEDBACK = 3e-12
R_BIG = 20e3
C_LOAD = 150e-15             # mixer input
FINGERS = 100
FINGER_GRID = tuple(round(3.0 + 0.2 * k, 1) * 1e-6 for k in range(10))    # the sweep's 3 to 4.8 um
MC_FINGER = 3.5e-6
MC_FINGER_COUNTS = (20, 40, 60)     # MRC is one, two or three of them at N = 20
REPLICA_RATIO = 20           # N: MR is five of M1's fingers
OTHER_CURRENT = 0.26e-3      # beta multiplier, OTA, pfet stage, VCAS branch and start-up
SWITCH_WIDTHS = (80e-6, 100e-6, 120e-6, 140e-6)
FEEDBACK_SWITCH_W = 40e-6    # pfet of the second string, 8 fingers of 5 um
RF_2G4_UNITS = range(1, 9)   # the second string, units in series

# RESISTORS
# Ro and Rf are whole units of RB's geometry, so that gm*Rf and D hold their ratios over the resistor corners.
UNIT_WIDTH = 2.85e-6
UNIT_LENGTH = 8e-6
RO_PARALLEL_MAX = 8
RF_UNITS_MAX = 24
RF_RANGE = (600.0, 2500.0)

# EXTRACTED WIRING
# to VSS, from the redrawn lna, flat
C_GATE_WIRING = 60e-15
C_RFIN = 138e-15             # Cblock's bottom plate and the pad wiring
C_RFOUT_WIRING = 57e-15

# BIAS
# The beta multiplier and the VCAS branch of spice/lna_bias.spice, which sizing/nfet_sweep.sp solves
# from the kit's devices (width and length in um, fingers). IREF is MI/MB1 times MB1's current, and
# the replica loop sets M1 at N times IREF, so the core current follows MB1's current over the corners.
MB1 = (60.0, 1.0, 5)
SWEPT_BIAS = {"xmb1": MB1, "xmb2": (480.0, 1.0, 40), "xrb": (2.85, 8.0),
              "xpcas": (200.0, 2.0, 20), "xmcb": (1.4, 0.15, 1), "xrcas": (0.69, 30.0)}

CORNER_KEYS = ("process", "vdd", "temp", "n", "i_sq", "vt", "va", "vds", "cgs_per_m", "cgd_per_m",
               "cdb_per_m", "r_unit_l8", "r_unit_l16", "c_unit_l8", "mim_per_m2")
POSITIVE_KEYS = ("vdd", "n", "i_sq", "vds", "cgs_per_m", "cgd_per_m", "cdb_per_m", "r_unit_l8",
                 "r_unit_l16", "c_unit_l8", "mim_per_m2")
M1_KEYS = ("gm_id", "gds_id", "cgs_per_m", "cgd_per_m", "cdg_per_m", "cdb_per_m", "vdsat")
MC_KEYS = ("gm_id", "gmb_id", "gds_id", "cgs_per_m", "cgd_per_m", "cdb_per_m", "csb_per_m", "vgs", "vdsat")
BIAS_KEYS = ("ib", "gm_id", "vds", "vrb", "vcas")
SWITCH_KEYS = ("ron_w", "coff_per_m", "p_ron_w", "p_roff_w", "p_con_per_m", "p_coff_per_m")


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


def coil_loss(coil, frequency):
    return 2 * math.pi * frequency * coil.inductance / coil.q


def match_terms(frequency, coil, rp):
    """Q of the match and the gate's total shunt capacitance, eq. 3.

    The coil's series loss takes its share of the 50 ohm.
    """
    omega = 2 * math.pi * frequency
    r_series = SOURCE - coil_loss(coil, frequency)
    if not 0 < r_series < rp:
        raise SizingError(f"no L-match from {rp:.0f} ohm to {r_series:.0f} ohm")
    q = math.sqrt(rp / r_series - 1)
    return q, q / (rp * omega)


def match_capacitance(y_gate, frequency, coil):
    """Cgs' from eq. 5, less the susceptance that the gate already has."""
    omega = 2 * math.pi * frequency
    return match_terms(frequency, coil, 1 / y_gate.real)[1] - y_gate.imag / omega


def coil_for_match(y_gate, frequency, c_block):
    """Series inductance that cancels the gate's reactance and Cblock's, eq. 4."""
    omega = 2 * math.pi * frequency
    reactance = y_gate.imag / abs(y_gate) ** 2
    return (reactance + 1 / (omega * c_block)) / omega


# NODE SOLUTION
# Nodes RFIN, GATE, X (M1's drain), RFOUT and FB (Cfb's bottom plate); VCAS is an AC ground.
# A circuit is a dict of element values; math.inf stands for an open resistor or a shorted series
# capacitor. Each feedback string is a ladder of resistor units, since at 2.4 GHz a string of
# four units and its capacitance to the substrate is far from a plain resistor.
RFIN, GATE, X, RFOUT, FB = range(5)


def series_admittance(omega, resistance, *capacitances):
    if math.isinf(resistance) or any(c == 0 for c in capacitances):
        return 0j
    return 1 / (resistance + sum(1 / (1j * omega * c) for c in capacitances if math.isfinite(c)))


def section(omega, resistance, capacitance):
    """Chain matrix of a resistance with half its capacitance to ground at each end."""
    half = 1j * omega * capacitance / 2
    return np.array([[1 + resistance * half, resistance], [2 * half + resistance * half ** 2, 1 + resistance * half]])


def ladder(omega, resistance, capacitance, series, parallel_count=1, r_end=0.0, c_end=0.0):
    """Two-port admittance of parallel strings of resistor units, each ending in a switch of r_end and c_end."""
    chain = np.linalg.matrix_power(section(omega, resistance, capacitance), series) @ section(omega, r_end, c_end)
    (a, b), (_, d) = chain
    return parallel_count / b * np.array([[d, -1], [-1, a]])


def branch(matrix, a, b, admittance):
    """A two-terminal element from node a to node b, or to ground with b None."""
    matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def admittance_matrices(circuit, omega):
    """Nodal matrices of the passive parts and of the two transistors, rows of the currents leaving each node.

    M1 sinks gm * v(GATE) from X, and its drain charge follows the gate through Cdg, which in the
    kit's model is about twice the Cgd that the gate sees from X, so the difference is a term of
    its own, like gm not reciprocal. MC carries gm_c * (0 - v(X)) + gds_c * (v(RFOUT) - v(X)) from
    RFOUT to X, gm_c holding the body's transconductance as well, since its source moves and its bulk does not.
    """
    passive = np.zeros((5, 5), dtype=complex)
    y_shunt = series_admittance(omega, circuit["r_switch"], circuit["c_added"], circuit["c_switch"])
    branch(passive, RFIN, None, 1j * omega * circuit["c_rfin"])
    branch(passive, RFIN, GATE, 1j * omega * circuit["c_block"])
    branch(passive, GATE, None, 1j * omega * circuit["c_gate"] + 1 / circuit["r_gate"] + y_shunt)
    branch(passive, GATE, X, 1j * omega * circuit["c_gd"])
    branch(passive, GATE, FB, 1j * omega * circuit["c_fb"])
    branch(passive, X, None, 1j * omega * circuit["c_x"])
    branch(passive, RFOUT, None, 1 / circuit["ro"] + 1j * omega * circuit["c_out"])
    for string in circuit["feedback"]:
        passive[np.ix_([RFOUT, FB], [RFOUT, FB])] += ladder(omega, *string)

    active = np.zeros((5, 5), dtype=complex)
    gm_c, gds_c = circuit["gm_c"], circuit["gds_c"]
    active[X, GATE] += circuit["gm"] + 1j * omega * (circuit["c_gd"] - circuit["c_dg"])
    active[X, X] += circuit["gds"] + gm_c + gds_c
    active[X, RFOUT] -= gds_c
    active[RFOUT, X] -= gm_c + gds_c
    active[RFOUT, RFOUT] += gds_c
    return passive, active


def gate_admittance(circuit, frequency):
    """Admittance into GATE with RFIN and Cblock taken away, the nodes beyond GATE eliminated."""
    omega = 2 * math.pi * frequency
    matrix = sum(admittance_matrices(circuit, omega))
    gate = matrix[GATE, GATE] - 1j * omega * circuit["c_block"]
    return gate - matrix[GATE, X:] @ np.linalg.solve(matrix[X:, X:], matrix[X:, GATE])


def pad_impedance(circuit, frequency):
    """Impedance into RFIN."""
    return np.linalg.inv(sum(admittance_matrices(circuit, 2 * math.pi * frequency)))[RFIN, RFIN]


def reflection_db(z_pad, frequency, coil, source=SOURCE):
    z_in = z_pad + coil_loss(coil, frequency) + 2j * math.pi * frequency * coil.inductance
    return 20 * math.log10(max(abs((z_in - source) / (z_in + source)), 1e-12)), z_in


def input_reflection(circuit, frequency, coil):
    """S11 in dB at the source, through the coil, and the impedance there."""
    return reflection_db(pad_impedance(circuit, frequency), frequency, coil, circuit["source"])


def solve(circuit, frequency, coil):
    """Gain (Vout over half the EMF), S11 and NF of the amplifier with its match.

    The passive parts' noise currents have the correlation 4kT Re(Y) of their own nodal matrix, and
    M1 and MC each add a drain noise current of 4kT times its noise conductance.
    """
    omega = 2 * math.pi * frequency
    r_coil = coil_loss(coil, frequency)
    y_source = 1 / (circuit["source"] + r_coil + 1j * omega * coil.inductance)
    passive, active = admittance_matrices(circuit, omega)
    matrix = passive + active
    matrix[RFIN, RFIN] += y_source
    z = np.linalg.inv(matrix)[RFOUT]
    s11_db = input_reflection(circuit, frequency, coil)[0]

    # output noise; the source at T0, everything else at the circuit's temperature
    source = 4 * BOLTZMANN * T0 * circuit["source"] * abs(y_source * z[RFIN]) ** 2
    others = 4 * BOLTZMANN * circuit["temp"] * (r_coil * abs(y_source * z[RFIN]) ** 2
                                                + (z @ (passive + passive.conj().T) / 2 @ z.conj()).real
                                                + circuit["noise_m1"] * abs(z[X]) ** 2
                                                + circuit["noise_mc"] * abs(z[X] - z[RFOUT]) ** 2)
    gain = 2 * abs(z[RFIN] * y_source)
    return {
        "gain_db": 20 * math.log10(max(gain, 1e-12)),
        "s11_db": s11_db,
        "nf_db": 10 * math.log10(1 + others / source) if source > 0 else math.inf,
    }


# PARAMETER FILE

def read_text(path, missing="not found"):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: {missing}") from None
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None


def load_params(path):
    text = read_text(path, "not found (make sizing-fit writes it)")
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
        where = f"{path}: corner '{name}': sweep table"
        check_table(f"{where} 'm1'", values.get("m1"), M1_KEYS, "finger_w")
        check_table(f"{where} 'mc'", values.get("mc"), MC_KEYS)
        check_table(f"{where} 'noise'", values.get("noise"), ("m1", "mc"), "frequency")
        if {band.frequency for band in BANDS} - set(values["noise"]["frequency"]):
            raise SizingError(f"{where} 'noise': 'frequency' lacks a band")
        check_numbers(f"{where} 'bias'", values.get("bias"), BIAS_KEYS)
        check_numbers(f"{where} 'switch'", values.get("switch"), SWITCH_KEYS)
    return document


def check_table(where, values, keys, rows_by=None):
    """A table over 'density', each key a row of it or, with rows_by, one row per entry of that column."""
    if not isinstance(values, dict):
        raise SizingError(f"{where} missing (make sizing-fit writes it)")
    columns = ("density",) + ((rows_by,) if rows_by else ())
    for key in columns:
        column = values.get(key)
        if not isinstance(column, list) or not column:
            raise SizingError(f"{where} lacks '{key}'")
        if not all(is_number(value) and value > 0 for value in column):
            raise SizingError(f"{where}: '{key}' holds a value that is not a positive number")
        if not all(b > a for a, b in zip(column, column[1:])):
            raise SizingError(f"{where}: '{key}' does not rise")
    density = values["density"]
    if len(density) < 5:
        raise SizingError(f"{where}: fewer than 5 densities")
    for key in keys:
        rows = values.get(key)
        if not isinstance(rows, list):
            raise SizingError(f"{where} lacks '{key}'")
        if not rows_by:
            rows = [rows]
        elif len(rows) != len(values[rows_by]):
            raise SizingError(f"{where}: '{key}' has {len(rows)} rows, '{rows_by}' has {len(values[rows_by])}")
        for row in rows:
            if not isinstance(row, list) or not all(is_number(value) and value > 0 for value in row):
                raise SizingError(f"{where}: '{key}' holds a value that is not a positive number")
            if len(row) != len(density):
                raise SizingError(f"{where}: '{key}' has a row of {len(row)} entries, 'density' has {len(density)}")


def check_numbers(where, values, keys):
    if not isinstance(values, dict):
        raise SizingError(f"{where} missing (make sizing-fit writes it)")
    for key in keys:
        if not is_number(values.get(key)) or values[key] <= 0:
            raise SizingError(f"{where}: '{key}' missing or not a positive number")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def lookup(table, key, density, along=None, at=None):
    """A column of a sweep table at a drain current per width, over log density, and with along,
    linearly between its rows at 'at', which within one bin of the kit's model follows the sweep closely."""
    grid = table["density"]
    if not grid[0] <= density <= grid[-1]:
        raise SizingError(f"a density of {density:.3g} A/m is outside the sweep's {grid[0]:.3g} to {grid[-1]:.3g} A/m")
    if along is None:
        return float(np.interp(math.log(density), np.log(grid), table[key]))
    column = table[along]
    if not column[0] * (1 - 1e-9) <= at <= column[-1] * (1 + 1e-9):
        raise SizingError(f"{along} {at:.3g} is outside the sweep's {column[0]:.3g} to {column[-1]:.3g}")
    rows = [float(np.interp(math.log(density), np.log(grid), row)) for row in table[key]]
    return float(np.interp(at, column, rows))


# RESISTOR UNITS

def unit_resistance(corner, length):
    slope = (corner["r_unit_l16"] - corner["r_unit_l8"]) / 8e-6
    return corner["r_unit_l8"] + slope * (length - 8e-6)


def network_resistance(corner, network):
    length, series, parallel_count = network
    return unit_resistance(corner, length) * series / parallel_count


def feedback_options(corner):
    """Rf as s in series by p in parallel, s * p up to RF_UNITS_MAX, fewest units for each value."""
    unit = unit_resistance(corner, UNIT_LENGTH)
    arrangements = [(s, p) for s in range(1, RF_UNITS_MAX + 1) for p in range(1, RF_UNITS_MAX + 1)
                    if s * p <= RF_UNITS_MAX and math.gcd(s, p) == 1]
    return [(UNIT_LENGTH, s, p) for s, p in sorted(arrangements, key=lambda sp: sp[0] * sp[1])
            if RF_RANGE[0] <= unit * s / p <= RF_RANGE[1]]


# BIAS MODEL

def bias_scale(corner, tt):
    """Core current at a corner over its tt value: MB1's current in the solved beta multiplier."""
    return corner["bias"]["ib"] / tt["bias"]["ib"]


def gm_rf_over_corners(params, finger_w, idrain, rf_network):
    """gm * Rf at every corner of a core of FINGERS fingers with this current at tt."""
    corners = params["corners"]
    values = {}
    for name, corner in corners.items():
        current = idrain * bias_scale(corner, corners["tt"])
        gm = current * lookup(corner["m1"], "gm_id", current / (FINGERS * finger_w), "finger_w", finger_w)
        values[name] = gm * network_resistance(corner, rf_network)
    return values


def gm_rf_holds(values):
    return GM_RF_LOW <= min(values) and max(values) <= GM_RF_HIGH


def supply_current(idrain):
    return idrain * (1 + 2 / REPLICA_RATIO) + OTHER_CURRENT


def finger_current(params, mirror_fingers):
    """Core current at tt with MI of this many of MB1's fingers."""
    return REPLICA_RATIO * params["corners"]["tt"]["bias"]["ib"] * mirror_fingers / MB1[2]


def mirror_counts(params):
    """Whole MI fingers whose core keeps the supply target, fewest first."""
    return [n for n in range(1, 64) if supply_current(finger_current(params, n)) <= SUPPLY_TARGET]


# CORNERS

def operating_point(design, corner, tt):
    idrain = design["id"] * bias_scale(corner, tt)
    w, w_mc = design["w"], design["w_mc"]
    density, density_mc = idrain / w, idrain / w_mc

    def m1(key):
        return lookup(corner["m1"], key, density, "finger_w", design["finger_w"])

    def mc(key):
        return lookup(corner["mc"], key, density_mc)

    noise = corner["noise"]
    gamma = {device: [lookup(noise, device, table_density, "frequency", frequency) for frequency in noise["frequency"]]
             for device, table_density in (("m1", density), ("mc", density_mc))}
    gm, gm_mc = idrain * m1("gm_id"), idrain * mc("gm_id")
    ro = network_resistance(corner, design["ro_network"])
    rf = network_resistance(corner, design["rf_network"])
    v_x = corner["bias"]["vcas"] - mc("vgs")

    # MC's gate is at AC ground, so its Cgs loads X and its Cgd loads RFOUT
    return {
        "id": idrain, "gm": gm, "gds": idrain * m1("gds_id"), "c_gs": m1("cgs_per_m") * w,
        "c_gd": m1("cgd_per_m") * w, "c_dg": m1("cdg_per_m") * w,
        "c_x": m1("cdb_per_m") * w + (mc("csb_per_m") + mc("cgs_per_m")) * w_mc,
        "gm_c": gm_mc + idrain * mc("gmb_id"), "gds_c": idrain * mc("gds_id"),
        "c_out": (mc("cdb_per_m") + mc("cgd_per_m")) * w_mc,
        "noise": {f: (gamma["m1"][k] * gm, gamma["mc"][k] * gm_mc) for k, f in enumerate(noise["frequency"])},
        "ro": ro, "rf": rf, "unit": unit_resistance(corner, UNIT_LENGTH), "c_unit": corner["c_unit_l8"],
        "res": corner["r_unit_l8"] / tt["r_unit_l8"],
        "cap": corner["mim_per_m2"] / tt["mim_per_m2"], "ic": idrain * design["l"] / (w * corner["i_sq"]),
        "d": idrain * ro, "gm_rf": gm * rf, "v_x": v_x, "m1_margin": v_x - m1("vdsat"),
        "mc_margin": corner["vdd"] - idrain * ro - v_x - mc("vdsat"),
        "switch": corner["switch"], "temp": corner["temp"] + 273.15,
    }


def band_circuit(design, point, band):
    """The amplifier at one corner in one band, Cgs' and the second string each behind its switch."""
    switch = point["switch"]
    unit = point["unit"], point["c_unit"]
    pfet_w = design["feedback_switch_w"]
    pfet = ((switch["p_ron_w"] / pfet_w, switch["p_con_per_m"] * pfet_w) if band.high
            else (switch["p_roff_w"] / pfet_w, switch["p_coff_per_m"] * pfet_w))
    feedback = [(*unit, *design["rf_network"][1:]), (*unit, design["rf_2g4_units"], 1, *pfet)]
    noise_m1, noise_mc = point["noise"][band.frequency]
    return {
        "source": SOURCE, "c_rfin": design["c_rfin"], "c_block": C_BLOCK * point["cap"],
        "c_gate": point["c_gs"] + design["c_gate_wiring"], "r_gate": R_BIG * point["res"],
        "c_added": design["c_gs_added"] * point["cap"],
        "r_switch": 0.0 if band.high else switch["ron_w"] / design["switch_w"],
        "c_switch": switch["coff_per_m"] * design["switch_w"] if band.high else math.inf,
        "feedback": feedback, "c_fb": design["c_fb"] * point["cap"], "c_gd": point["c_gd"], "c_dg": point["c_dg"],
        "gm": point["gm"], "gds": point["gds"], "c_x": point["c_x"], "gm_c": point["gm_c"], "gds_c": point["gds_c"],
        "ro": point["ro"], "c_out": point["c_out"] + C_LOAD + design["c_rfout_wiring"]
        + design["ro_network"][2] * point["c_unit"] / 2,
        "noise_m1": noise_m1, "noise_mc": noise_mc, "temp": point["temp"],
    }


def operating_points(params, design):
    corners = params["corners"]
    return {name: operating_point(design, corner, corners["tt"]) for name, corner in corners.items()}


# CHOICE

def minimise(function, low, high, points=12, steps=16):
    """Least of a function over an interval, a coarse grid and then golden-section steps."""
    grid = np.linspace(low, high, points)
    k = int(np.argmin([function(x) for x in grid]))
    a, b = grid[max(k - 1, 0)], grid[min(k + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def centre_shunt(design, points, band):
    """Cgs' for the best worst-corner S11 on the band's coil, searched around eq. 5 at tt."""
    trial = dict(design, c_gs_added=0.0)
    y_gate = gate_admittance(band_circuit(trial, points["tt"], band), band.frequency)
    seed = match_capacitance(y_gate, band.frequency, band.coil)
    if seed <= 0:
        raise SizingError(f"the gate already holds more than the {band.name} match needs")
    return minimise(lambda c: max(input_reflection(band_circuit(dict(design, c_gs_added=c), point, band),
                                                   band.frequency, band.coil)[0] for point in points.values()),
                    0.5 * seed, 1.5 * seed)


def centre_coil(design, points, band):
    """The band's coil for the best worst-corner S11, searched around eq. 4 at tt, on a 0.1 nH step."""
    y_gate = gate_admittance(band_circuit(design, points["tt"], band), band.frequency)
    seed = coil_for_match(y_gate, band.frequency, C_BLOCK)
    if seed <= 0:
        raise SizingError(f"the {band.name} gate is inductive")
    pads = [pad_impedance(band_circuit(design, point, band), band.frequency) for point in points.values()]
    inductance = minimise(lambda l: max(reflection_db(z, band.frequency, Coil(l, band.coil.q))[0] for z in pads),
                          0.6 * seed, 1.5 * seed)
    return round(inductance / COIL_STEP) * COIL_STEP


def core_design(params, finger_w, idrain, mc_fingers, ro_network, rf_network, fingers=FINGERS):
    """A core with its parts at tt, before its switches and match are chosen."""
    tt = params["corners"]["tt"]
    width = fingers * finger_w
    gm = idrain * lookup(tt["m1"], "gm_id", idrain / width, "finger_w", finger_w)
    rf = network_resistance(tt, rf_network)
    return {
        "id": idrain, "gm": gm, "w": width, "l": tt["m1"]["l"], "nf": fingers, "finger_w": finger_w,
        "mc_fingers": mc_fingers, "w_mc": mc_fingers * MC_FINGER, "ic": idrain * tt["m1"]["l"] / (width * tt["i_sq"]),
        "gm_rf_tt": gm * rf, "ro_network": ro_network, "ro": network_resistance(tt, ro_network),
        "rf_network": rf_network, "rf": rf, "rf_2g4_units": RF_2G4_UNITS[0], "feedback_switch_w": FEEDBACK_SWITCH_W,
        "c_fb": C_FEEDBACK, "switch_w": SWITCH_WIDTHS[0], "c_gs_added": 0.0, "c_rfin": C_RFIN,
        "c_gate_wiring": C_GATE_WIRING, "c_rfout_wiring": C_RFOUT_WIRING, "supply": supply_current(idrain),
    }


def evaluate(design, points, bands):
    """Gain, S11, NF and Rp of every band at every corner, each on its own coil."""
    results = {}
    for band in bands:
        band = band._replace(coil=Coil(design["coils"][band.name], band.coil.q))
        results[band.name] = {}
        for name, point in points.items():
            circuit = band_circuit(design, point, band)
            results[band.name][name] = {**solve(circuit, band.frequency, band.coil),
                                        "rp": 1 / gate_admittance(circuit, band.frequency).real,
                                        **{key: point[key] for key in ("gm_rf", "ic", "id", "d")}}
    return results


def core_checks(design, points):
    """The targets a core meets or misses before its match: gm*Rf, supply, drop and saturation."""
    gm_rf = [point["gm_rf"] for point in points.values()]
    drops = [point["d"] for point in points.values()]
    m1 = min(point["m1_margin"] for point in points.values())
    mc = min(point["mc_margin"] for point in points.values())
    return [Check("gm*Rf", f"{min(gm_rf):.1f} to {max(gm_rf):.1f}", f"within {GM_RF_LOW:.0f} to {GM_RF_HIGH:.0f}",
                  gm_rf_holds(gm_rf)),
            Check("supply", f"{design['supply'] * 1e3:.2f} mA", f"at most {SUPPLY_TARGET * 1e3:.2f}",
                  design["supply"] <= SUPPLY_TARGET),
            Check("drop", f"{min(drops):.3f} to {max(drops):.3f} V", "within {:.2f} to {:.2f}".format(*DROP_RANGE),
                  DROP_RANGE[0] <= min(drops) and max(drops) <= DROP_RANGE[1]),
            *(Check(f"{device} Vds - Vdsat", f"{margin * 1e3:.0f} mV", f"at least {SATURATION_MARGIN * 1e3:.0f}",
                    margin >= SATURATION_MARGIN) for device, margin in (("M1", m1), ("MC", mc)))]


def nf_excess(band, corners):
    """Worst-corner NF with the extraction margin, less the band's target."""
    return max(c["nf_db"] for c in corners.values()) + NF_EXTRACTION_DB - NF_TARGETS_DB[band.name]


def band_checks(band, corners):
    """The targets of one band, each at its worst corner."""
    s11 = max(c["s11_db"] for c in corners.values())
    nf = max(c["nf_db"] for c in corners.values())
    rows = [Check(f"{band.name} S11", f"{s11:.1f} dB", f"at most {S11_TARGET_DB:.1f}", s11 <= S11_TARGET_DB),
            Check(f"{band.name} NF", f"{nf:.2f} + {NF_EXTRACTION_DB:.2f} dB", f"at most {NF_TARGETS_DB[band.name]:.2f}",
                  nf_excess(band, corners) <= 0)]
    if band.high:
        gain = min(c["gain_db"] for c in corners.values())
        rp = [c["rp"] for c in corners.values()]
        rows += [Check(f"{band.name} gain", f"{gain:.2f} - {GAIN_GAP_2G4_DB:.2f} dB",
                       f"at least {GAIN_2G4_TARGET_DB:.2f}", gain - GAIN_GAP_2G4_DB >= GAIN_2G4_TARGET_DB),
                 Check(f"{band.name} Rp spread", f"{max(rp) / min(rp):.2f}", f"at most {RP_SPREAD_2G4:.2f}",
                       max(rp) / min(rp) <= RP_SPREAD_2G4)]
    return rows


def checks(design, points, results, bands=BANDS):
    return core_checks(design, points) + [row for band in bands for row in band_checks(band, results[band.name])]


def shortfalls(rows):
    return [check.name for check in rows if not check.holds]


def cores(params, mirror_fingers):
    """Cores of whole units and fingers at this MI that meet the targets before their match.

    Each as (design, points).
    """
    tt = params["corners"]["tt"]
    idrain = finger_current(params, mirror_fingers)
    found = []
    for finger_w in FINGER_GRID:
        feedback = [network for network in feedback_options(tt)
                    if gm_rf_holds(gm_rf_over_corners(params, finger_w, idrain, network).values())]
        for mc_fingers in MC_FINGER_COUNTS:
            for rf_network in feedback:
                for count in range(1, RO_PARALLEL_MAX + 1):
                    design = core_design(params, finger_w, idrain, mc_fingers, (UNIT_LENGTH, 1, count), rf_network)
                    points = operating_points(params, design)
                    if not shortfalls(core_checks(design, points)):
                        found.append((dict(design, mi=mirror_fingers), points))
    return found


def matched(design, points, bands):
    """Each switch and second string with both matches centred, but those that miss at 1 GHz on more than NF."""
    low, high = bands
    found = []
    for switch_w in SWITCH_WIDTHS:
        trial = dict(design, switch_w=switch_w)
        trial["c_gs_added"] = round(centre_shunt(trial, points, low), 15)
        trial["coils"] = {low.name: low.coil.inductance}
        if set(shortfalls(band_checks(low, evaluate(trial, points, [low])[low.name]))) - {f"{low.name} NF"}:
            continue
        for units in RF_2G4_UNITS:
            trial = dict(trial, rf_2g4_units=units)
            trial["coils"] = {low.name: low.coil.inductance, high.name: centre_coil(trial, points, high)}
            results = evaluate(trial, points, bands)
            found.append((trial, points, results, shortfalls(checks(trial, points, results, bands))))
    return found


def survey(params, bands=BANDS):
    """Every core of the search at every MI within the supply target, matched."""
    return [found for mirror_fingers in mirror_counts(params) for design, points in cores(params, mirror_fingers)
            for found in matched(design, points, bands)]


def choose(surveyed, bands=BANDS):
    """The least current that meets every target, then the lowest worst 1 GHz NF, then the best worst 2.4 GHz gain."""
    passed = [found[:3] for found in surveyed if not found[3]]
    if not passed:
        return None
    least = min(design["id"] for design, _, _ in passed)
    return min((found for found in passed if found[0]["id"] == least), key=lambda found: pick_order(found[2], bands))


def closest(surveyed, bands=BANDS):
    """Of the cores that miss no target but NF, the least NF over target in the worse band, then the 2.4 GHz gain."""
    noise = {f"{band.name} NF" for band in bands}
    near = [found[:3] for found in surveyed if set(found[3]) <= noise]
    return min(near, key=lambda found: (max(nf_excess(band, found[2][band.name]) for band in bands),
                                        pick_order(found[2], bands)[1])) if near else None


def pick_order(results, bands=BANDS):
    low, high = (results[band.name].values() for band in bands)
    return max(c["nf_db"] for c in low), -min(c["gain_db"] for c in high)


# BUILT CORE
# The netlists are read for sizes only: instances and their w, l and nf.

def read_netlist(path):
    """Instances of a netlist as name, nodes, model and parameters, continuation lines joined."""
    text = read_text(path)
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    instances = {}
    for line in lines:
        tokens = line.replace(" = ", "=").split()
        if not tokens[0].lower().startswith("x"):
            continue
        fields = [token for token in tokens[1:] if "=" not in token]
        if len(fields) < 3:
            raise SizingError(f"{path}: instance '{tokens[0]}' lacks its nodes or model")
        values = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise SizingError(f"{path}: instance '{tokens[0]}': '{token}' is not a number") from None
        instances[tokens[0].lower()] = {"nodes": [node.upper() for node in fields[:-1]],
                                        "model": fields[-1].lower(), "values": values}
    return instances


def sizes(path, name, instance, keys):
    for key in keys:
        if key not in instance["values"]:
            raise SizingError(f"{path}: {name} lacks '{key}'")
        if not 0 < instance["values"][key] < math.inf:
            raise SizingError(f"{path}: {name}: '{key}' must be positive")
    return [instance["values"][key] for key in keys]


def of_model(instances, model):
    return {name: instance for name, instance in instances.items() if instance["model"] == f"sky130_fd_pr__{model}"}


def unit_network(path, name, resistors, end, far):
    """A network of resistor units from end to far, as (length, series, parallel).

    The units are those reached from far without passing end, and must form s equal strings of p.
    """
    reached, nodes, queue = {}, {far}, [far]
    while queue:
        node = queue.pop()
        for key, resistor in resistors.items():
            ends = resistor["nodes"][:2]
            if node in ends and key not in reached:
                reached[key] = resistor
                other = ends[1] if ends[0] == node else ends[0]
                if other != end and other not in nodes:
                    nodes.add(other)
                    queue.append(other)
    if not reached or end not in {node for resistor in reached.values() for node in resistor["nodes"][:2]}:
        raise SizingError(f"{path}: no {name} units between {end} and {far}")
    geometry = {tuple(sizes(path, f"{name} unit '{key}'", resistor, ("w", "l"))) for key, resistor in reached.items()}
    if len(geometry) != 1 or abs(next(iter(geometry))[0] * 1e-6 - UNIT_WIDTH) > 1e-9:
        raise SizingError(f"{path}: {name} is not made of equal units {UNIT_WIDTH * 1e6:.2f} um wide")
    length = next(iter(geometry))[1] * 1e-6

    # resistance in units, by nodal analysis with far grounded
    order = sorted(nodes | {end})
    index = {node: k for k, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for resistor in reached.values():
        a, b = (index[node] for node in resistor["nodes"][:2])
        matrix[a, a] += 1
        matrix[b, b] += 1
        matrix[a, b] -= 1
        matrix[b, a] -= 1
    keep = [k for node, k in index.items() if node != far]
    drive = np.zeros(len(keep))
    drive[keep.index(index[end])] = 1.0
    try:
        voltages = np.linalg.solve(matrix[np.ix_(keep, keep)], drive)
    except np.linalg.LinAlgError:
        raise SizingError(f"{path}: {name} has a floating unit") from None
    units = voltages[keep.index(index[end])]
    count = len(reached)
    series, parallel_count = math.sqrt(count * units), math.sqrt(count / units)
    if abs(series - round(series)) > 1e-6 or abs(parallel_count - round(parallel_count)) > 1e-6:
        raise SizingError(f"{path}: {name} is not equal strings of units "
                          f"({count} units, {units:.3f} units of resistance)")
    return (length, round(series), round(parallel_count))


def single(path, found, what):
    if len(found) != 1:
        raise SizingError(f"{path}: no single {what}")
    return found[0]


def read_core(path):
    """M1, MC, Ro, Rf, the second string, Cfb, Cgs' and both switches of the built core."""
    instances = read_netlist(path)
    nfets = of_model(instances, "nfet_01v8")
    pfets = of_model(instances, "pfet_01v8")
    mims = of_model(instances, "cap_mim_m3_1")
    resistors = of_model(instances, "res_high_po")

    m1 = single(path, [i for i in nfets.values() if i["nodes"][1:3] == ["GATE", "VSS"]],
                "M1 (an nfet with its gate on GATE)")
    mc = single(path, [i for i in nfets.values() if i["nodes"][:3] == ["RFOUT", "VCAS", m1["nodes"][0]]],
                "MC (an nfet from RFOUT to M1's drain with its gate on VCAS)")
    width, length, fingers = sizes(path, "M1", m1, ("w", "l", "nf"))
    mc_width, mc_length, mc_fingers = sizes(path, "MC", mc, ("w", "l", "nf"))

    ro_network = unit_network(path, "Ro", resistors, "RFOUT", "VDD")
    gate_mims = {name: mim for name, mim in mims.items() if "GATE" in mim["nodes"][:2]}
    far = {name: next((node for node in mim["nodes"][:2] if node != "GATE"), "GATE") for name, mim in gate_mims.items()}
    feedback = single(path, [name for name, node in far.items()
                             if any(node in resistor["nodes"][:2] for resistor in resistors.values())],
                      "Cfb (a MIM from GATE to the feedback units)")
    shunt = single(path, [name for name, node in far.items() if any(n["nodes"][0] == node for n in nfets.values())],
                   "Cgs' (a MIM from GATE to the band switch)")
    floating = {key: resistor for key, resistor in resistors.items() if "VDD" not in resistor["nodes"][:2]}
    rf_network = unit_network(path, "Rf", floating, "RFOUT", far[feedback])
    switch = single(path, [nfet for nfet in nfets.values() if nfet["nodes"][0] == far[shunt]], "band switch")
    feedback_switch = single(path, [p for p in pfets.values() if far[feedback] in (p["nodes"][0], p["nodes"][2])],
                             "second feedback string's pfet (to Cfb's far plate)")
    string_end = next(node for node in feedback_switch["nodes"][:3:2] if node != far[feedback])
    rf_2g4 = unit_network(path, "Rf 2.4 GHz", floating, "RFOUT", string_end)
    if rf_2g4[2] != 1:
        raise SizingError(f"{path}: the 2.4 GHz feedback is not a single string of units")
    switch_w, switch_l = sizes(path, "the band switch", switch, ("w", "l"))
    cfb = sizes(path, "Cfb", gate_mims[feedback], ("w", "l"))
    cgs = sizes(path, "Cgs'", gate_mims[shunt], ("w", "l"))
    return {
        "finger_w": width / fingers * 1e-6, "nf": round(fingers), "l": length * 1e-6,
        "mc_finger_w": mc_width / mc_fingers * 1e-6, "mc_fingers": round(mc_fingers), "mc_l": mc_length * 1e-6,
        "ro_network": ro_network, "rf_network": rf_network, "rf_2g4_units": rf_2g4[1],
        "feedback_switch_w": sizes(path, "the feedback pfet", feedback_switch, ("w",))[0] * 1e-6,
        "cfb_area": cfb[0] * cfb[1] * 1e-12, "cgs_side": (cgs[0] * 1e-6, cgs[1] * 1e-6),
        "cgs_area": cgs[0] * cgs[1] * 1e-12, "switch_w": switch_w * 1e-6, "switch_l": switch_l * 1e-6,
    }


def read_bias(path):
    """MI in MB1's fingers, after checking that the beta multiplier and VCAS branch are those nfet_sweep.sp solves."""
    instances = read_netlist(path)
    for name, expected in SWEPT_BIAS.items():
        if name not in instances:
            raise SizingError(f"{path}: no '{name}'")
        found = sizes(path, name, instances[name], ("w", "l", "nf")[:len(expected)])
        if any(abs(a - b) > 1e-9 for a, b in zip(found, expected)):
            raise SizingError(f"{path}: '{name}' is not the {' / '.join(f'{v:g}' for v in expected)} that "
                              f"sizing/nfet_sweep.sp solves; update the sweep and rerun make sizing-fit")
    if "xmi" not in instances:
        raise SizingError(f"{path}: no 'xmi'")
    width, length = sizes(path, "xmi", instances["xmi"], ("w", "l"))
    fingers = width / (MB1[0] / MB1[2])
    if abs(length - MB1[1]) > 1e-9 or abs(fingers - round(fingers)) > 1e-9:
        raise SizingError(f"{path}: 'xmi' is not whole fingers of MB1's")
    return round(fingers)


def read_coil(path):
    """The 2.4 GHz coil of the ac_2g4 bench."""
    text = read_text(path, "not readable")
    match = re.search(r"^lcoil\s+\S+\s+\S+\s+([0-9.]+(?:e-?[0-9]+)?)(n?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SizingError(f"{path}: no 'lcoil NODE NODE VALUE' line")
    return float(match.group(1)) * (1e-9 if match.group(2) else 1.0)


def built_design(params, core, mirror_fingers, coil_2g4):
    """The built core at the current the bias and replica give it, its parts as drawn."""
    tt = params["corners"]["tt"]
    swept = {"M1's L": (core["l"], tt["m1"]["l"]), "MC's L": (core["mc_l"], tt["mc"]["l"]),
             "Ro's unit": (core["ro_network"][0], UNIT_LENGTH), "Rf's unit": (core["rf_network"][0], UNIT_LENGTH),
             "MC's finger": (core["mc_finger_w"], tt["mc"]["finger_w"]),
             "the band switch's L": (core["switch_l"], params["l"])}
    for what, (built, swept_value) in swept.items():
        if abs(built / swept_value - 1) > 1e-3:
            raise SizingError(f"{what} is {built * 1e6:.2f} um as built, {swept_value * 1e6:.2f} um in the sweep")
    design = core_design(params, core["finger_w"], finger_current(params, mirror_fingers), core["mc_fingers"],
                         core["ro_network"], core["rf_network"], core["nf"])
    design.update(c_fb=core["cfb_area"] * tt["mim_per_m2"], c_gs_added=core["cgs_area"] * tt["mim_per_m2"],
                  switch_w=core["switch_w"], rf_2g4_units=core["rf_2g4_units"],
                  feedback_switch_w=core["feedback_switch_w"], mi=mirror_fingers,
                  coils={BANDS[0].name: BANDS[0].coil.inductance, BANDS[1].name: coil_2g4})
    return design


if __name__ == "__main__":
    import report
    sys.exit(report.main())
