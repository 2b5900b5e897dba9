#!/usr/bin/env python3
import functools
import itertools
import json
import math
import re
import sys
from collections import Counter, namedtuple
from fractions import Fraction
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
Check = namedtuple("Check", "name worst bound excess")    # met while excess <= 0
Trial = namedtuple("Trial", "design points results rows targets")

# ROWS
# A pick holds every row at its worst corner, with the margins below.
SOURCE = 50.0
ROW_GAIN_DB = 15.0
ROW_S11_DB = -10.0
ROW_NF_DB = 5.0
ROW_GM_RF = (45.0, 55.0)

# MARGINS
# Mismatch at tt moves the gain by a sigma of 0.12 dB and S11 by a sigma of up to 0.3 dB in either
# band (doc/mismatch.md, 300 samples), and three sigma are held. The bias model's gm*Rf reads within
# 0.4 of the leaf schematics' for the built core and within 0.7 of transistor cores before, and 1.0
# is held.
GAIN_MISMATCH_DB = 0.4
S11_MISMATCH_DB = 1.0
GM_RF_MARGIN = 1.0

# The nodal solution carries the extracted wiring. The earlier core read 0.23 dB more NF on its
# extraction than on its leaf schematics at slow_hot, and this is held whole against what the wiring
# figures leave out, M1's gate resistance (about 0.2 dB by estimate) among it.
NF_EXTRACTION_DB = 0.25

# The nodal solution reads the 2.4 GHz gain up to 0.30 dB over the leaf schematics for the built
# core and up to 0.43 dB for the earlier one. VCAS, which the solution holds at AC ground, moves by
# a tenth of the gate's swing there. Every 2.4 GHz gain, row and target, is held with this gap.
GAIN_GAP_2G4_DB = 0.45

# TARGETS
# Held in this order. A target that no core meets together with the rows and the targets before it
# is set aside, and the search's best figure for it is printed.
S11_TARGET_DB = -14.0        # both bands
GAIN_2G4_TARGET_DB = 15.8
GM_RF_TARGET = (47.0, 53.0)
NF_1G_TARGET_DB = 4.1
SUPPLY_TARGET = 2.6e-3       # at tt

# DESIGN LIMITS
# D = ID * Ro at every corner. The floor is the D near 0.34 V at the cold corners for which the
# replica OTA is sized. The ceiling is 0.6 V at 27 C, proportional to absolute temperature, which
# holds the OTA's tail at slow_hot.
SATURATION_MARGIN = 0.1      # Vds - Vdsat of M1 and MC, every corner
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
FINGER_GRID = tuple(round(3.0 + 0.25 * k, 2) * 1e-6 for k in range(9))    # the sweep's 3 to 5 um
MC_FINGER = 3.5e-6
MC_FINGER_COUNTS = (20, 40, 60)     # MRC is two, four or six of them at N = 10
MIRROR_FINGERS = range(6, 10)       # MI in MB1's fingers
REPLICA_RATIO = 10           # N: MR is ten of M1's fingers
REPLICA_SHARE = 2            # MR carries twice IREF
OTHER_CURRENT = 0.27e-3      # bias, OTA and VBIAS diode, 0.27 to 0.29 mA on the leaf schematics
SWITCH_WIDTHS = (80e-6, 100e-6, 120e-6, 140e-6)
FEEDBACK_SWITCH_W = 40e-6    # pfet of the second string, 8 fingers of 5 um
RF_2G4_UNITS = range(1, 5)   # the second string, units in series

# RESISTORS
# Ro and Rf are parallel strings of RB's unit, so that gm*Rf and D hold their ratios over the
# resistor corners. Rf's strings stay within RF_SPAN units of each other, which gives steps near
# 2 % about 1.2 units and keeps the search short.
UNIT_WIDTH = 2.85e-6
UNIT_LENGTH = 8e-6
RO_PARALLEL_MAX = 8
RF_UNITS_MAX = 24
RF_STRINGS_MAX = 6
RF_SPAN = 2
RF_RANGE = (600.0, 2500.0)

# EXTRACTED WIRING
# From the drawn lna of the earlier core, flat. RFOUT has 47 fF in all: 10 fF to VSS, 28 fF to X and
# 9 fF to nets that are AC grounds here, so 19 fF goes to VSS.
WIRING = {"c_rfin": 138e-15, "c_gate_wiring": 64e-15, "c_x_wiring": 100e-15, "c_x_rfout": 28e-15,
          "c_x_gate": 14e-15, "c_rfout_wiring": 19e-15}

# BIAS
# The beta multiplier and the VCAS branch of spice/lna_bias.spice, which sizing/nfet_sweep.sp solves
# from the kit's devices (width and length in um, fingers). IREF is MI/MB1 times MB1's current, and
# the replica loop sets M1 at N times twice IREF, so the core current follows MB1's over the corners.
MB1 = (60.0, 1.0, 5)
SWEPT_BIAS = {"xmb1": MB1, "xmb2": (480.0, 1.0, 40), "xrb": (2.85, 8.0),
              "xpcas": (200.0, 2.0, 20), "xmcb": (1.05, 0.15, 1), "xrcas": (0.69, 30.0)}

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


@functools.lru_cache(maxsize=4096)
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
    branch(passive, GATE, X, 1j * omega * (circuit["c_gd"] + circuit["c_x_gate"]))
    branch(passive, GATE, FB, 1j * omega * circuit["c_fb"])
    branch(passive, X, None, 1j * omega * circuit["c_x"])
    branch(passive, X, RFOUT, 1j * omega * circuit["c_x_rfout"])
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


def pad_from_gate(circuit, omega, y_gate):
    """Impedance into RFIN through Cblock, from the admittance into GATE."""
    return 1 / (1j * omega * circuit["c_rfin"] + 1 / (1 / (1j * omega * circuit["c_block"]) + 1 / y_gate))


def reflection_db(z_pad, frequency, coil, source=SOURCE):
    z_in = z_pad + coil_loss(coil, frequency) + 2j * math.pi * frequency * coil.inductance
    return 20 * math.log10(max(abs((z_in - source) / (z_in + source)), 1e-12)), z_in


def solve(circuit, frequency, coil):
    """Gain (Vout over half the EMF), S11 and NF of the amplifier with its match.

    The source joins the inverse as a rank-one update at RFIN. The passive parts' noise currents have
    the correlation 4kT Re(Y) of their own nodal matrix, and M1 and MC each add a drain noise current
    of 4kT times its noise conductance.
    """
    omega = 2 * math.pi * frequency
    r_coil = coil_loss(coil, frequency)
    y_source = 1 / (circuit["source"] + r_coil + 1j * omega * coil.inductance)
    passive, active = admittance_matrices(circuit, omega)
    impedance = np.linalg.inv(passive + active)
    z_pad = impedance[RFIN, RFIN]
    z = impedance[RFOUT] - impedance[RFOUT, RFIN] * y_source * impedance[RFIN] / (1 + y_source * z_pad)

    # output noise; the source at T0, everything else at the circuit's temperature
    source = 4 * BOLTZMANN * T0 * circuit["source"] * abs(y_source * z[RFIN]) ** 2
    others = 4 * BOLTZMANN * circuit["temp"] * (r_coil * abs(y_source * z[RFIN]) ** 2
                                                + (z @ (passive + passive.conj().T) / 2 @ z.conj()).real
                                                + circuit["noise_m1"] * abs(z[X]) ** 2
                                                + circuit["noise_mc"] * abs(z[X] - z[RFOUT]) ** 2)
    return {
        "gain_db": 20 * math.log10(max(2 * abs(z[RFIN] * y_source), 1e-12)),
        "s11_db": reflection_db(z_pad, frequency, coil, circuit["source"])[0],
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
# A network is (unit length, string lengths), the strings in parallel and in rising order.

def unit_resistance(corner, length):
    slope = (corner["r_unit_l16"] - corner["r_unit_l8"]) / 8e-6
    return corner["r_unit_l8"] + slope * (length - 8e-6)


def network_resistance(corner, network):
    length, strings = network
    return unit_resistance(corner, length) / sum(1 / series for series in strings)


def feedback_options(corner):
    """Every Rf of the search, the fewest units for each value, in rising order."""
    unit = unit_resistance(corner, UNIT_LENGTH)
    found = {}
    for count in range(1, RF_STRINGS_MAX + 1):
        for strings in itertools.combinations_with_replacement(range(1, RF_UNITS_MAX + 1), count):
            if sum(strings) > RF_UNITS_MAX or strings[-1] - strings[0] > RF_SPAN:
                continue
            units = 1 / sum(Fraction(1, series) for series in strings)
            if RF_RANGE[0] <= unit * units <= RF_RANGE[1] and sum(strings) < sum(found.get(units, (math.inf,))):
                found[units] = strings
    return [(UNIT_LENGTH, found[units]) for units in sorted(found)]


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


def outside(values, low, high):
    """How far the values reach past a window, negative while inside it."""
    return max(low - min(values), max(values) - high)


def supply_current(idrain):
    return idrain * (1 + 1 / REPLICA_RATIO + 1 / (REPLICA_RATIO * REPLICA_SHARE)) + OTHER_CURRENT


def finger_current(params, mirror_fingers):
    """Core current at tt with MI of this many of MB1's fingers."""
    return REPLICA_RATIO * REPLICA_SHARE * params["corners"]["tt"]["bias"]["ib"] * mirror_fingers / MB1[2]


# CORNERS

def device_point(design, corner, tt):
    """M1, MC and the switches at one corner, from the sweep tables."""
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
    v_x = corner["bias"]["vcas"] - mc("vgs")

    # MC's gate is at AC ground, so its Cgs loads X and its Cgd loads RFOUT
    return {
        "id": idrain, "gm": gm, "gds": idrain * m1("gds_id"), "c_gs": m1("cgs_per_m") * w,
        "c_gd": m1("cgd_per_m") * w, "c_dg": m1("cdg_per_m") * w,
        "c_x": m1("cdb_per_m") * w + (mc("csb_per_m") + mc("cgs_per_m")) * w_mc,
        "gm_c": gm_mc + idrain * mc("gmb_id"), "gds_c": idrain * mc("gds_id"),
        "c_out": (mc("cdb_per_m") + mc("cgd_per_m")) * w_mc,
        "noise": {f: (gamma["m1"][k] * gm, gamma["mc"][k] * gm_mc) for k, f in enumerate(noise["frequency"])},
        "unit": unit_resistance(corner, UNIT_LENGTH), "c_unit": corner["c_unit_l8"],
        "res": corner["r_unit_l8"] / tt["r_unit_l8"],
        "cap": corner["mim_per_m2"] / tt["mim_per_m2"], "ic": idrain * design["l"] / (w * corner["i_sq"]),
        "v_x": v_x, "m1_margin": v_x - m1("vdsat"), "mc_headroom": corner["vdd"] - v_x - mc("vdsat"),
        "switch": corner["switch"], "temp": corner["temp"] + 273.15,
    }


def with_networks(design, point, corner):
    """A corner's device point with Ro and Rf, and what follows from them."""
    ro = network_resistance(corner, design["ro_network"])
    rf = network_resistance(corner, design["rf_network"])
    d = point["id"] * ro
    return dict(point, ro=ro, rf=rf, d=d, gm_rf=point["gm"] * rf, mc_margin=point["mc_headroom"] - d)


def operating_points(params, design):
    corners = params["corners"]
    return {name: with_networks(design, device_point(design, corner, corners["tt"]), corner)
            for name, corner in corners.items()}


def band_circuit(design, point, band):
    """The amplifier at one corner in one band, Cgs' and the second string each behind its switch."""
    switch = point["switch"]
    unit = point["unit"], point["c_unit"]
    pfet_w = design["feedback_switch_w"]
    pfet = ((switch["p_ron_w"] / pfet_w, switch["p_con_per_m"] * pfet_w) if band.high
            else (switch["p_roff_w"] / pfet_w, switch["p_coff_per_m"] * pfet_w))
    feedback = [(*unit, series, count) for series, count in sorted(Counter(design["rf_network"][1]).items())]
    noise_m1, noise_mc = point["noise"][band.frequency]
    return {
        "source": SOURCE, "c_rfin": design["c_rfin"], "c_block": C_BLOCK * point["cap"],
        "c_gate": point["c_gs"] + design["c_gate_wiring"], "r_gate": R_BIG * point["res"],
        "c_added": design["c_gs_added"] * point["cap"],
        "r_switch": 0.0 if band.high else switch["ron_w"] / design["switch_w"],
        "c_switch": switch["coff_per_m"] * design["switch_w"] if band.high else math.inf,
        "feedback": feedback + [(*unit, design["rf_2g4_units"], 1, *pfet)], "c_fb": design["c_fb"] * point["cap"],
        "c_gd": point["c_gd"], "c_dg": point["c_dg"], "c_x_gate": design["c_x_gate"],
        "c_x_rfout": design["c_x_rfout"], "gm": point["gm"], "gds": point["gds"],
        "c_x": point["c_x"] + design["c_x_wiring"], "gm_c": point["gm_c"], "gds_c": point["gds_c"],
        "ro": point["ro"], "c_out": point["c_out"] + C_LOAD + design["c_rfout_wiring"]
        + len(design["ro_network"][1]) * point["c_unit"] / 2,
        "noise_m1": noise_m1, "noise_mc": noise_mc, "temp": point["temp"],
    }


# MATCH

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
    """Cgs' for the best worst-corner S11 on the band's coil, searched around eq. 5 at tt.

    The gate is solved once per corner without Cgs', which then joins it as a shunt.
    """
    omega = 2 * math.pi * band.frequency
    bare = {}
    for name, point in points.items():
        circuit = band_circuit(dict(design, c_gs_added=0.0), point, band)
        bare[name] = circuit, gate_admittance(circuit, band.frequency), point["cap"]
    seed = match_capacitance(bare["tt"][1], band.frequency, band.coil)
    if seed <= 0:
        raise SizingError(f"the gate already holds more than the {band.name} match needs")

    def worst(added):
        return max(reflection_db(pad_from_gate(circuit, omega, y_gate + series_admittance(
            omega, circuit["r_switch"], added * cap, circuit["c_switch"])), band.frequency, band.coil)[0]
                   for circuit, y_gate, cap in bare.values())

    return minimise(worst, 0.5 * seed, 1.5 * seed)


def centre_coil(design, points, band):
    """The band's coil on a 0.1 nH step for the best worst-corner S11, searched around eq. 4 at tt."""
    circuits = {name: band_circuit(design, point, band) for name, point in points.items()}
    gates = {name: gate_admittance(circuit, band.frequency) for name, circuit in circuits.items()}
    seed = coil_for_match(gates["tt"], band.frequency, C_BLOCK)
    if seed <= 0:
        raise SizingError(f"the {band.name} gate is inductive")
    pads = [pad_from_gate(circuits[name], 2 * math.pi * band.frequency, gates[name]) for name in circuits]

    def worst(steps):
        return max(reflection_db(z, band.frequency, Coil(steps * COIL_STEP, band.coil.q))[0] for z in pads)

    steps = minimise(worst, 0.6 * seed / COIL_STEP, 1.5 * seed / COIL_STEP, steps=12)
    return min((math.floor(steps), math.ceil(steps)), key=worst) * COIL_STEP


# CHOICE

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
        "c_fb": C_FEEDBACK, "switch_w": SWITCH_WIDTHS[0], "c_gs_added": 0.0, "supply": supply_current(idrain),
        **WIRING,
    }


def evaluate(design, points, bands):
    """Gain, S11 and NF of every band at every corner, each on its own coil."""
    results = {}
    for band in bands:
        band = band._replace(coil=Coil(design["coils"][band.name], band.coil.q))
        results[band.name] = {name: {**solve(band_circuit(design, point, band), band.frequency, band.coil),
                                     **{key: point[key] for key in ("gm_rf", "ic", "id", "d")}}
                              for name, point in points.items()}
    return results


def core_rows(points):
    """The rows a core meets or misses before its match: gm*Rf with its margin, drop and saturation."""
    gm_rf = [point["gm_rf"] for point in points.values()]
    drops = [point["d"] for point in points.values()]
    margins = {device: min(point[key] for point in points.values())
               for device, key in (("M1", "m1_margin"), ("MC", "mc_margin"))}
    return [Check("gm*Rf", f"{min(gm_rf):.1f} to {max(gm_rf):.1f} +- {GM_RF_MARGIN:.1f}",
                  "within {:.0f} to {:.0f}".format(*ROW_GM_RF), outside(gm_rf, *ROW_GM_RF) + GM_RF_MARGIN),
            Check("drop", f"{min(drops):.3f} to {max(drops):.3f} V", "within {:.2f} to {:.2f}".format(*DROP_RANGE),
                  outside(drops, *DROP_RANGE)),
            *(Check(f"{device} Vds - Vdsat", f"{margin * 1e3:.0f} mV", f"at least {SATURATION_MARGIN * 1e3:.0f}",
                    SATURATION_MARGIN - margin) for device, margin in margins.items())]


def band_rows(band, corners):
    """The rows of one band at its worst corner, each with its margin."""
    gain = min(c["gain_db"] for c in corners.values())
    s11 = max(c["s11_db"] for c in corners.values())
    nf = max(c["nf_db"] for c in corners.values())
    gap = GAIN_MISMATCH_DB + (GAIN_GAP_2G4_DB if band.high else 0.0)
    return [Check(f"{band.name} gain", f"{gain:.2f} - {gap:.2f} dB", f"at least {ROW_GAIN_DB:.1f}",
                  ROW_GAIN_DB - gain + gap),
            Check(f"{band.name} S11", f"{s11:.1f} + {S11_MISMATCH_DB:.1f} dB", f"at most {ROW_S11_DB:.1f}",
                  s11 + S11_MISMATCH_DB - ROW_S11_DB),
            Check(f"{band.name} NF", f"{nf:.2f} + {NF_EXTRACTION_DB:.2f} dB", f"at most {ROW_NF_DB:.1f}",
                  nf + NF_EXTRACTION_DB - ROW_NF_DB)]


def rows(points, results, bands=BANDS):
    return core_rows(points) + [check for band in bands for check in band_rows(band, results[band.name])]


def targets(design, points, results, bands=BANDS):
    """The targets in the order in which they are held."""
    low, high = (results[band.name].values() for band in bands)
    s11 = max(c["s11_db"] for band in bands for c in results[band.name].values())
    gain = min(c["gain_db"] for c in high)
    gm_rf = [point["gm_rf"] for point in points.values()]
    nf = max(c["nf_db"] for c in low)
    return [Check("S11", f"{s11:.1f} dB", f"at most {S11_TARGET_DB:.1f}", s11 - S11_TARGET_DB),
            Check(f"{bands[1].name} gain", f"{gain:.2f} - {GAIN_GAP_2G4_DB:.2f} dB",
                  f"at least {GAIN_2G4_TARGET_DB:.2f}", GAIN_2G4_TARGET_DB - gain + GAIN_GAP_2G4_DB),
            Check("gm*Rf", f"{min(gm_rf):.1f} to {max(gm_rf):.1f}", "within {:.0f} to {:.0f}".format(*GM_RF_TARGET),
                  outside(gm_rf, *GM_RF_TARGET)),
            Check(f"{bands[0].name} NF", f"{nf:.2f} + {NF_EXTRACTION_DB:.2f} dB", f"at most {NF_1G_TARGET_DB:.2f}",
                  nf + NF_EXTRACTION_DB - NF_1G_TARGET_DB),
            Check("supply", f"{design['supply'] * 1e3:.2f} mA", f"at most {SUPPLY_TARGET * 1e3:.2f}",
                  design["supply"] - SUPPLY_TARGET)]


def trial(design, points, results, bands=BANDS):
    return Trial(design, points, results, rows(points, results, bands), targets(design, points, results, bands))


def missed(checks):
    return [check.name for check in checks if check.excess > 0]


def cores(params, mirror_fingers):
    """Cores of whole units and fingers at this MI that meet the rows before their match, each as (design, points)."""
    corners = params["corners"]
    idrain = finger_current(params, mirror_fingers)
    ro_options = [(UNIT_LENGTH, (1,) * count) for count in range(1, RO_PARALLEL_MAX + 1)]
    found = []
    for finger_w in FINGER_GRID:
        feedback = [network for network in feedback_options(corners["tt"]) if outside(
            gm_rf_over_corners(params, finger_w, idrain, network).values(), *ROW_GM_RF) + GM_RF_MARGIN <= 0]
        for mc_fingers in MC_FINGER_COUNTS if feedback else ():
            base = core_design(params, finger_w, idrain, mc_fingers, ro_options[0], feedback[0])
            devices = {name: device_point(base, corner, corners["tt"]) for name, corner in corners.items()}
            for rf_network, ro_network in itertools.product(feedback, ro_options):
                design = core_design(params, finger_w, idrain, mc_fingers, ro_network, rf_network)
                points = {name: with_networks(design, devices[name], corners[name]) for name in corners}
                if not missed(core_rows(points)):
                    found.append((dict(design, mi=mirror_fingers), points))
    return found


def matched(design, points, bands=BANDS):
    """Each band switch and second string with both matches centred, but those that miss a 1 GHz row."""
    low, high = bands
    found = []
    for switch_w in SWITCH_WIDTHS:
        trial_design = dict(design, switch_w=switch_w)
        trial_design["c_gs_added"] = round(centre_shunt(trial_design, points, low), 15)
        trial_design["coils"] = {low.name: low.coil.inductance}
        low_results = evaluate(trial_design, points, [low])
        if missed(band_rows(low, low_results[low.name])):
            continue
        for units in RF_2G4_UNITS:
            trial_design = dict(trial_design, rf_2g4_units=units)
            trial_design["coils"] = {low.name: low.coil.inductance, high.name: centre_coil(trial_design, points, high)}
            results = dict(low_results, **evaluate(trial_design, points, [high]))
            found.append(trial(trial_design, points, results, bands))
    return found


def survey(params, bands=BANDS):
    """Every core of the search, matched."""
    return [found for mirror_fingers in MIRROR_FINGERS for design, points in cores(params, mirror_fingers)
            for found in matched(design, points, bands)]


def choose(surveyed):
    """The pick and the targets set aside, each of these as the check with the least excess left to choose from.

    Of the trials that meet every row, each target in turn keeps those that meet it, unless none
    does. The pick is then the least current, the lowest worst 1 GHz NF and the largest worst
    2.4 GHz gain.
    """
    kept = [found for found in surveyed if not missed(found.rows)]
    if not kept:
        return None, []
    aside = []
    for k in range(len(kept[0].targets)):
        meeting = [found for found in kept if found.targets[k].excess <= 0]
        if meeting:
            kept = meeting
        else:
            aside.append(min((found.targets[k] for found in kept), key=lambda check: check.excess))
    return min(kept, key=pick_order), aside


def pick_order(found, bands=BANDS):
    low, high = (found.results[band.name].values() for band in bands)
    return found.design["id"], max(c["nf_db"] for c in low), -min(c["gain_db"] for c in high)


# BUILT CORE
# The netlists are read for sizes only: instances and their w, l and nf.

def read_netlist(path):
    """Instances of a netlist as name, nodes, model and parameters, continuation lines joined."""
    lines = []
    for line in read_text(path).splitlines():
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
    """The units reached from far without passing end, as (length, string lengths).

    Each string must run from end to far through nodes that join exactly two of the units.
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

    # walk each string from end
    at = {}
    for key, resistor in reached.items():
        for node in resistor["nodes"][:2]:
            at.setdefault(node, []).append(key)
    strings, used = [], set()
    for key in at[end]:
        node, series = end, 0
        while key is not None:
            used.add(key)
            series += 1
            ends = reached[key]["nodes"][:2]
            node = ends[1] if ends[0] == node else ends[0]
            onward = [other for other in at[node] if other != key]
            key = onward[0] if node not in (end, far) and len(onward) == 1 and onward[0] not in used else None
        if node != far:
            raise SizingError(f"{path}: {name} is not parallel strings of units")
        strings.append(series)
    if len(used) != len(reached):
        raise SizingError(f"{path}: {name} is not parallel strings of units")
    return (next(iter(geometry))[1] * 1e-6, tuple(sorted(strings)))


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
    if len(rf_2g4[1]) != 1:
        raise SizingError(f"{path}: the 2.4 GHz feedback is not a single string of units")
    switch_w, switch_l = sizes(path, "the band switch", switch, ("w", "l"))
    cfb = sizes(path, "Cfb", gate_mims[feedback], ("w", "l"))
    cgs = sizes(path, "Cgs'", gate_mims[shunt], ("w", "l"))
    return {
        "finger_w": width / fingers * 1e-6, "nf": round(fingers), "l": length * 1e-6,
        "mc_finger_w": mc_width / mc_fingers * 1e-6, "mc_fingers": round(mc_fingers), "mc_l": mc_length * 1e-6,
        "ro_network": ro_network, "rf_network": rf_network, "rf_2g4_units": rf_2g4[1][0],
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
