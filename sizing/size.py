#!/usr/bin/env python3
import argparse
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
Band = namedtuple("Band", "name frequency switch_on coil")
KnownCore = namedtuple("KnownCore", "name finger_w length id rf_series rf_parallel gm_rf")
Check = namedtuple("Check", "name worst bound holds")
SchematicRun = namedtuple("SchematicRun", "name finger_w length id ro_network rf_network cgs_side switch_w coil "
                                          "gate_wiring rfout_wiring gain gain_heavy nf")

# TARGETS
SOURCE = 50.0
GAMMA = 0.8
GAIN_LIMIT_DB = 15.0
GAIN_TARGET_TT_DB = {"1 GHz": 17.5, "2.4 GHz": 16.0}
NF_LIMIT_DB = 5.0            # the 1 GHz limit, held in both bands
S11_TARGET_DB = -14.0        # both bands, against a limit of -10 dB, for the coil's spread
SUPPLY_TARGET = 3.2e-3       # at tt, against a limit of 4 mA, for mismatch and the layout
GM_RF_LOW, GM_RF_HIGH = 47.0, 53.0    # on the bias model, for the input match and the gain spread
GM_RF_MIDDLE = (GM_RF_LOW + GM_RF_HIGH) / 2
DROP_27C = (0.55, 0.60)      # ID * Ro at tt; the top is held for the replica OTA's tail at slow_hot

# CORE LENGTH
# Only L = 0.2 um is searched. At 0.15 and 0.18 um gm/ID at the core's density rises with Vds, and
# gm*Rf moved over 5 % across supply at fast_cold in transistor runs; the nodal solution cannot see it.
CORE_LENGTH = 0.2e-6

# SELECTION MARGIN
# Schematic runs of the whole lna read the first pick's 2.4 GHz gain 0.6 dB under the nodal solution
# at slow_hot, with the bias modelled as gm/ID ratios. The worst corner must clear the limit by that
# gap plus MISMATCH_DB with RFOUT at its wiring, and by the gap alone with RFOUT at C_RFOUT_HEAVY.
# The nodal solution reads NF low: it leaves out M1's flicker noise, large in this kit even at 1 GHz,
# and the channel noise above GAMMA. Its gap at L = 0.2 um is the worst of the built core's runs, at
# slow_hot at 1 GHz: 1.22 dB with MI of 7 fingers, where the runs read 4.52 dB, and 1.20 dB with MI of
# 8, where they read 4.38 dB. The report's NODAL lines give both gaps of the present model, which the
# tests hold under these values.
NODAL_GAP_DB = 0.6
MISMATCH_DB = 0.4            # mismatch and the switch's residual
GAIN_MARGIN_DB = NODAL_GAP_DB + MISMATCH_DB
GAIN_MARGIN_HEAVY_DB = NODAL_GAP_DB
NF_GAP_DB = 1.22             # nodal NF under the runs at L = 0.2 um
NF_MARGIN_DB = 0.5           # mismatch and the extracted layout
NF_CEILING_DB = NF_LIMIT_DB - NF_MARGIN_DB - NF_GAP_DB    # for the nodal NF, both bands, every corner

# BANDS
# BAND low puts Cgs' in through the switch and keeps the 14 nH coil. BAND high leaves Cgs' in
# series with the switch's off capacitance, and its coil is chosen by the sizing. The benches' 2.4 GHz
# coil is centred on the extracted lna instead, whose gate needs a smaller coil than the nodal solution
# finds for the same core; the report gives both.
COIL_Q = 8.0
BANDS = (Band("1 GHz", 1e9, True, Coil(14e-9, COIL_Q)),
         Band("2.4 GHz", 2.4e9, False, Coil(None, COIL_Q)))
COIL_STEP = 0.1e-9

# FIXED PARTS
C_BLOCK = 18.9e-12
C_FEEDBACK = 3e-12
R_BIG = 20e3
C_LOAD = 150e-15             # mixer input
FINGERS = 100
FINGER_GRID = tuple(round(2.0 + 0.1 * k, 1) * 1e-6 for k in range(21))    # the sweep's 2 to 4 um
REPLICA_RATIO = 20           # N: MR is five of M1's fingers
OTHER_CURRENT = 0.27e-3      # beta multiplier, OTA, pfet stage and start-up
SWITCH_RON = (15.0, 10.0, 7.5)    # at the worst corner (slow_hot), narrowest switch first
SWITCH_STEP = 1e-6

# RESISTORS
# Ro and Rf are whole units of RB's geometry, so that gm*Rf and D hold their ratios over the resistor corners.
UNIT_WIDTH = 2.85e-6
UNIT_LENGTH = 8e-6
RO_PARALLEL_MAX = 6
RF_UNITS_MAX = 24
RF_RANGE = (600.0, 2500.0)

# EXTRACTED WIRING
# GATE and RFOUT to VSS as extracted from the redrawn lna, flat
C_GATE_WIRING = 60e-15
C_RFIN = 138e-15             # Cblock's bottom plate and the pad wiring
C_RFOUT_WIRING = 57e-15
C_RFOUT_HEAVY = 137e-15      # RFOUT of the earlier drawing, held as a check

# BIAS
# The beta multiplier of spice/lna_bias.spice, which sizing/nfet_sweep.sp solves from the kit's devices
# (width and length in um, fingers). IREF is MI/MB1 times MB1's current, and the replica loop sets M1
# at N times IREF, so the core current follows MB1's current over the corners. MI is whole fingers of
# MB1's, so the core current comes in steps of N * IB / 5.
MB1 = (60.0, 1.0, 5)
MB2 = (480.0, 1.0, 40)
RB = (2.85, 8.0)
MATCHING_AREA = 25e-12       # least W * L of MB1, MB2 and the mirror references
K = MB2[0] / MB1[0]
BIAS_OPTIONS = {
    "a": "MB1 and MB2 at L = 1 um, as built",
    "b": f"MB1 and MB2 on the core's {CORE_LENGTH * 1e6:g} um finger at the core's density",
}

# SCHEMATIC FIGURES
# gm*Rf of known cores in schematic runs of the whole lna with the bias as built: M1's gm probe times Rf at
# the replica loop's operating point, at tt, slow_hot, slow_cold and fast_cold. Rf in l = 8 um units,
# series by parallel; the 3.2 um core's is 1.265 kohm. The built core ran with MI of 8 and 7 fingers.
SCHEMATIC_CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
KNOWN_CORES = (
    KnownCore("first pick", 2.6e-6, 0.15e-6, 1.44e-3, 2, 1, (49.5, 49.2, 47.4, 52.3)),
    KnownCore("2.5 um core", 2.5e-6, 0.15e-6, 2.63e-3, 5, 4, (48.5, 48.4, 47.1, 51.5)),
    KnownCore("3.2 um core", 3.2e-6, 0.15e-6, 2.63e-3, 6, 5, (50.1, 49.8, 48.7, 53.7)),
    KnownCore("previous core", 6.4e-6, 0.15e-6, 2.0e-3, 4, 3, (50.2, 50.6, 48.0, 51.2)),
    KnownCore("built core", 2.6e-6, 0.2e-6, 2.63e-3, 4, 3, (48.7, 50.9, 48.8, 47.3)),
    KnownCore("built, MI 7", 2.6e-6, 0.2e-6, 2.30e-3, 4, 3, (44.6, 46.6, 44.4, 43.1)),
)
GM_RF_TOLERANCE = 1.0        # bias model against these figures, at each corner

# Gain and NF in dB of some of them in the same runs, with their wiring on GATE and RFOUT, and for
# two the 2.4 GHz gain with RFOUT at C_RFOUT_HEAVY; Cfb 3 pF. The 2.5 um core was spice/lna_core.spice
# when it ran; the built core is spice/lna_core.spice now.
SCHEMATIC_RUNS = (
    SchematicRun("first pick", 2.6e-6, 0.15e-6, 1.44e-3, (16e-6, 1, 5), (8e-6, 2, 1), 21.4e-6, 132e-6, 5.9e-9,
                 60e-15, 90e-15,
                 {"1 GHz": (19.95, 19.35, 19.52, 20.48), "2.4 GHz": (16.12, 15.16, 15.36, 17.07)},
                 (15.68, 14.67, 14.87, 16.69),
                 {"1 GHz": (3.16, 4.33, 2.81, 2.27), "2.4 GHz": (2.93, 3.84, 2.49, 2.18)}),
    SchematicRun("2.5 um core", 2.5e-6, 0.15e-6, 2.63e-3, (8e-6, 1, 5), (8e-6, 5, 4), 21e-6, 120e-6, 5.7e-9,
                 60e-15, 90e-15,
                 {"1 GHz": (18.73, 18.76, 18.75, 18.73), "2.4 GHz": (16.80, 16.50, 16.56, 17.09)},
                 (16.54, 16.17, 16.26, 16.89),
                 {"1 GHz": (3.02, 3.99, 2.64, 2.28), "2.4 GHz": (2.80, 3.59, 2.36, 2.16)}),
    SchematicRun("built core", 2.6e-6, 0.2e-6, 2.63e-3, (8e-6, 1, 5), (8e-6, 4, 3), 21e-6, 120e-6, 5.5e-9,
                 60e-15, 90e-15,
                 {"1 GHz": (18.89, 19.24, 19.03, 18.32), "2.4 GHz": (16.65, 16.57, 16.51, 16.48)},
                 None,
                 {"1 GHz": (3.39, 4.38, 2.96, 2.56), "2.4 GHz": (3.23, 4.03, 2.74, 2.50)}),
    SchematicRun("built, MI 7", 2.6e-6, 0.2e-6, 2.30e-3, (8e-6, 1, 5), (8e-6, 4, 3), 21e-6, 120e-6, 5.5e-9,
                 62e-15, 137e-15,
                 {"2.4 GHz": (15.84, 15.67, 15.57, 15.74)},
                 None,
                 {"1 GHz": (3.49, 4.52, 3.07, 2.63)}),
)

CORNER_KEYS = ("process", "vdd", "temp", "n", "i_sq", "vt", "va", "vds", "cgs_per_m", "cgd_per_m",
               "cdb_per_m", "r_unit_l8", "r_unit_l16", "mim_per_m2")
POSITIVE_KEYS = ("vdd", "n", "i_sq", "vds", "cgs_per_m", "cgd_per_m", "cdb_per_m", "r_unit_l8",
                 "r_unit_l16", "mim_per_m2")
M1_KEYS = ("gm_id", "gds_id", "cgs_per_m", "cgd_per_m", "cdb_per_m")
BIAS_KEYS = ("ib", "gm_id", "vds", "vrb")
SWITCH_KEYS = ("ron_w", "coff_per_m")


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


def rp_of(gm, rl, rf):
    """Eq. 2."""
    return (rl + rf) / (1.0 + gm * rl)


def parallel(*resistors):
    return 1.0 / sum(1.0 / r for r in resistors)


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
# Nodes RFIN, GATE and RFOUT. A circuit is a dict of element values; math.inf
# stands for an open resistor or a shorted series capacitor.

def series_admittance(omega, resistance, *capacitances):
    if math.isinf(resistance) or any(c == 0 for c in capacitances):
        return 0j
    return 1 / (resistance + sum(1 / (1j * omega * c) for c in capacitances if math.isfinite(c)))


def admittance_matrix(circuit, omega):
    y_block = 1j * omega * circuit["c_block"]
    y_rf = series_admittance(omega, circuit["rf"], circuit["c_fb"])
    y_feedback = y_rf + 1j * omega * circuit["c_gd"]
    y_shunt = series_admittance(omega, circuit["r_switch"], circuit["c_added"], circuit["c_switch"])
    rfin = 1j * omega * circuit["c_rfin"] + y_block
    gate = y_block + 1j * omega * circuit["c_gate"] + 1 / circuit["r_gate"] + y_shunt + y_feedback
    drain = 1 / circuit["ro"] + circuit["gds"] + 1j * omega * circuit["c_drain"] + y_feedback
    matrix = np.array([[rfin, -y_block, 0],
                       [-y_block, gate, -y_feedback],
                       [0, circuit["gm"] - y_feedback, drain]], dtype=complex)
    return matrix, y_rf, y_shunt


def gate_admittance(circuit, frequency):
    """Admittance into GATE with RFIN and Cblock taken away."""
    omega = 2 * math.pi * frequency
    matrix = admittance_matrix(circuit, omega)[0]
    gate = matrix[1, 1] - 1j * omega * circuit["c_block"]
    return gate - matrix[1, 2] * matrix[2, 1] / matrix[2, 2]


def input_reflection(circuit, frequency, coil):
    """S11 in dB at the source, through the coil."""
    omega = 2 * math.pi * frequency
    z_series = coil_loss(coil, frequency) + 1j * omega * coil.inductance
    z_in = z_series + np.linalg.inv(admittance_matrix(circuit, omega)[0])[0, 0]
    reflection = abs((z_in - circuit["source"]) / (z_in + circuit["source"]))
    return 20 * math.log10(max(reflection, 1e-12)), z_in


def solve(circuit, frequency, coil):
    """Gain (Vout over half the EMF), S11 and NF of the amplifier with its match."""
    omega = 2 * math.pi * frequency
    r_coil = coil_loss(coil, frequency)
    y_source = 1 / (circuit["source"] + r_coil + 1j * omega * coil.inductance)
    matrix, y_rf, y_shunt = admittance_matrix(circuit, omega)
    matrix[0, 0] += y_source
    z = np.linalg.inv(matrix)
    s11_db, z_in = input_reflection(circuit, frequency, coil)

    # output noise; the source at T0, everything else at the circuit's temperature
    to_out = abs(z[2, :]) ** 2
    source = 4 * BOLTZMANN * T0 * circuit["source"] * abs(y_source) ** 2 * to_out[0]
    others = 4 * BOLTZMANN * circuit["temp"] * (r_coil * abs(y_source) ** 2 * to_out[0]
                                                + to_out[1] / circuit["r_gate"]
                                                + y_shunt.real * to_out[1]
                                                + y_rf.real * abs(z[2, 1] - z[2, 2]) ** 2
                                                + to_out[2] / circuit["ro"]
                                                + circuit["gamma"] * circuit["gm"] * to_out[2])
    gain = 2 * abs(z[2, 0] * y_source)
    return {
        "gain_db": 20 * math.log10(max(gain, 1e-12)),
        "s11_db": s11_db,
        "nf_db": 10 * math.log10(1 + others / source) if source > 0 else math.inf,
        "z_in": z_in,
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
        if values["va"] + values["vds"] <= 0:
            raise SizingError(f"{path}: corner '{name}': va + vds must be positive")
        check_m1(path, name, values.get("m1"))
        check_numbers(path, name, "bias", values.get("bias"), BIAS_KEYS)
        check_numbers(path, name, "switch", values.get("switch"), SWITCH_KEYS)
    return document


def check_m1(path, corner, values):
    """The core's table: for each length a row of each column per finger width, an entry per density."""
    where = f"{path}: corner '{corner}': sweep table 'm1'"
    if not isinstance(values, dict):
        raise SizingError(f"{where} missing (make sizing-fit writes it)")
    for key in ("length", "finger_w", "density"):
        column = values.get(key)
        if not isinstance(column, list) or not column:
            raise SizingError(f"{where} lacks '{key}'")
        if not all(is_number(value) and value > 0 for value in column):
            raise SizingError(f"{where}: '{key}' holds a value that is not a positive number")
        if not all(b > a for a, b in zip(column, column[1:])):
            raise SizingError(f"{where}: '{key}' does not rise")
    lengths, widths, density = values["length"], values["finger_w"], values["density"]
    if len(density) < 5:
        raise SizingError(f"{where}: fewer than 5 densities")
    for key in M1_KEYS:
        blocks = values.get(key)
        if not isinstance(blocks, list):
            raise SizingError(f"{where} lacks '{key}'")
        if len(blocks) != len(lengths) or not all(isinstance(rows, list) and len(rows) == len(widths)
                                                  for rows in blocks):
            raise SizingError(f"{where}: '{key}' is not {len(lengths)} lengths by {len(widths)} finger widths")
        for row in (row for rows in blocks for row in rows):
            if not isinstance(row, list) or not all(is_number(value) and value > 0 for value in row):
                raise SizingError(f"{where}: '{key}' holds a value that is not a positive number")
            if len(row) != len(density):
                raise SizingError(f"{where}: '{key}' has a row of {len(row)} entries, 'density' has {len(density)}")


def check_numbers(path, corner, table, values, keys):
    where = f"{path}: corner '{corner}': sweep table '{table}'"
    if not isinstance(values, dict):
        raise SizingError(f"{where} missing (make sizing-fit writes it)")
    for key in keys:
        if not is_number(values.get(key)) or values[key] <= 0:
            raise SizingError(f"{where}: '{key}' missing or not a positive number")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def lookup(corner, key, finger_w, density, length):
    """A column of the core's sweep at a drain current per width, over log density, then finger width.

    The length must be one the sweep has. Between tabulated finger widths it interpolates linearly,
    which within one bin of the kit's model follows the sweep closely.
    """
    table = corner["m1"]
    lengths, widths, grid = table["length"], table["finger_w"], table["density"]
    matches = [k for k, swept in enumerate(lengths) if abs(swept - length) < 1e-3 * length]
    if not matches:
        raise SizingError(f"M1 at L = {length * 1e6:.2f} um is not in the sweep ("
                          + ", ".join(f"{swept * 1e6:.2f}" for swept in lengths) + " um)")
    if not widths[0] * (1 - 1e-9) <= finger_w <= widths[-1] * (1 + 1e-9):
        raise SizingError(f"a finger of {finger_w * 1e6:.2f} um is outside the sweep's "
                          f"{widths[0] * 1e6:.1f} to {widths[-1] * 1e6:.1f} um")
    if not grid[0] <= density <= grid[-1]:
        raise SizingError(f"m1 at {density:.3g} A/m is outside the sweep's {grid[0]:.3g} to {grid[-1]:.3g} A/m")
    at_density = [float(np.interp(math.log(density), np.log(grid), row)) for row in table[key][matches[0]]]
    return float(np.interp(finger_w, widths, at_density))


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
    options = []
    for s, p in sorted(arrangements, key=lambda arrangement: arrangement[0] * arrangement[1]):
        if RF_RANGE[0] <= unit * s / p <= RF_RANGE[1]:
            options.append((UNIT_LENGTH, s, p))
    return options


# BIAS MODEL

def bias_scale(corner, tt):
    """Core current at a corner over its tt value: MB1's current in the solved beta multiplier."""
    return corner["bias"]["ib"] / tt["bias"]["ib"]


def gm_rf_over_corners(params, finger_w, idrain, rf_network, length=CORE_LENGTH):
    """gm * Rf at every corner of a core of FINGERS fingers with this current at tt."""
    corners = params["corners"]
    tt = corners["tt"]
    width = FINGERS * finger_w
    values = {}
    for name, corner in corners.items():
        current = idrain * bias_scale(corner, tt)
        gm = current * lookup(corner, "gm_id", finger_w, current / width, length)
        values[name] = gm * network_resistance(corner, rf_network)
    return values


def gm_rf_holds(values):
    return GM_RF_LOW <= min(values) and max(values) <= GM_RF_HIGH


def gm_rf_offset(values):
    """Largest distance of gm*Rf from the middle of its window."""
    return max(abs(value - GM_RF_MIDDLE) for value in values)


def bias_options(params, density):
    """MB1 under each bias for a core at this density, and whether its W * L meets the matching rule.

    current_for_rule is what MB1 would carry at its own density with the least W * L the rule allows.
    """
    ib = params["corners"]["tt"]["bias"]["ib"]
    sizes = {"a": (MB1[0] * 1e-6, MB1[1] * 1e-6), "b": (ib / density, CORE_LENGTH)}
    return {option: {"width": width, "length": length, "area": width * length,
                     "holds": width * length >= MATCHING_AREA,
                     "current_for_rule": MATCHING_AREA / length * ib / width}
            for option, (width, length) in sizes.items()}


def supply_current(idrain):
    return idrain * (1 + 2 / REPLICA_RATIO) + OTHER_CURRENT


def finger_current(params, mirror_fingers):
    """Core current at tt with MI of this many of MB1's fingers."""
    return REPLICA_RATIO * params["corners"]["tt"]["bias"]["ib"] * mirror_fingers / MB1[2]


def mirror_counts(params):
    """Whole MI fingers whose core keeps the supply target, fewest first."""
    count = 1
    while supply_current(finger_current(params, count)) <= SUPPLY_TARGET:
        yield count
        count += 1


# CORNERS

def operating_point(design, corner, tt):
    width, length, finger_w = design["w"], design["l"], design["finger_w"]
    res = corner["r_unit_l8"] / tt["r_unit_l8"]
    cap = corner["mim_per_m2"] / tt["mim_per_m2"]
    idrain = design["id"] * bias_scale(corner, tt)
    density = idrain / width
    gm = idrain * lookup(corner, "gm_id", finger_w, density, length)
    gds = idrain * lookup(corner, "gds_id", finger_w, density, length)
    ro = network_resistance(corner, design["ro_network"])
    rf = network_resistance(corner, design["rf_network"])
    c_gd = lookup(corner, "cgd_per_m", finger_w, density, length) * width
    c_drain = C_LOAD + design["c_rfout_wiring"] + lookup(corner, "cdb_per_m", finger_w, density, length) * width
    rl = parallel(ro, 1 / gds)
    return {
        "id": idrain, "gm": gm, "gds": gds, "ro": ro, "rf": rf, "res": res, "cap": cap,
        "ic": idrain * length / (width * corner["i_sq"]), "d": idrain * ro, "gm_rf": gm * rf,
        "rp": rp_of(gm, rl, rf), "c_gs": lookup(corner, "cgs_per_m", finger_w, density, length) * width,
        "c_gd": c_gd, "c_drain": c_drain, "pole": 1 / (2 * math.pi * rl * (c_drain + c_gd)),
        "ron": corner["switch"]["ron_w"] / design["switch_w"],
        "coff": corner["switch"]["coff_per_m"] * design["switch_w"],
        "temp": corner["temp"] + 273.15,
    }


def band_circuit(design, point, band):
    """The amplifier at one corner, with Cgs' behind the switch on (BAND low) or off (BAND high)."""
    return {
        "source": SOURCE, "c_rfin": C_RFIN, "c_block": C_BLOCK * point["cap"],
        "c_gate": point["c_gs"] + design["c_gate_wiring"], "r_gate": R_BIG * point["res"],
        "c_added": design["c_gs_added"] * point["cap"],
        "r_switch": point["ron"] if band.switch_on else 0.0,
        "c_switch": math.inf if band.switch_on else point["coff"],
        "rf": point["rf"], "c_fb": design["c_fb"] * point["cap"], "c_gd": point["c_gd"],
        "gm": point["gm"], "ro": point["ro"], "gds": point["gds"], "c_drain": point["c_drain"],
        "temp": point["temp"], "gamma": GAMMA,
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


def worst_s11(design, points, band):
    return max(input_reflection(band_circuit(design, point, band), band.frequency, band.coil)[0]
               for point in points.values())


def centre_shunt(design, points, band):
    """Cgs' for the best worst-corner S11 on the band's coil, searched around eq. 5 at tt."""
    trial = dict(design, c_gs_added=0.0)
    y_gate = gate_admittance(band_circuit(trial, points["tt"], band), band.frequency)
    seed = match_capacitance(y_gate, band.frequency, band.coil)
    if seed <= 0:
        raise SizingError(f"the gate already holds more than the {band.name} match needs")
    return minimise(lambda c: worst_s11(dict(design, c_gs_added=c), points, band), 0.5 * seed, 1.5 * seed)


def centre_coil(design, points, band):
    """The band's coil for the best worst-corner S11, searched around eq. 4 at tt, on a 0.1 nH step."""
    y_gate = gate_admittance(band_circuit(design, points["tt"], band), band.frequency)
    seed = coil_for_match(y_gate, band.frequency, C_BLOCK)
    if seed <= 0:
        raise SizingError(f"the {band.name} gate is inductive")
    inductance = minimise(lambda l: worst_s11(design, points, band._replace(coil=Coil(l, band.coil.q))),
                          0.6 * seed, 1.5 * seed)
    return round(inductance / COIL_STEP) * COIL_STEP


def switch_widths(params):
    worst_ron_w = max(corner["switch"]["ron_w"] for corner in params["corners"].values())
    return [math.ceil(worst_ron_w / ron / SWITCH_STEP) * SWITCH_STEP for ron in SWITCH_RON]


def core_design(params, finger_w, idrain, ro_network, rf_network, switch_w, length=CORE_LENGTH, fingers=FINGERS):
    """A core with its parts at tt, before its match is centred."""
    tt = params["corners"]["tt"]
    width = fingers * finger_w
    gm = idrain * lookup(tt, "gm_id", finger_w, idrain / width, length)
    rf = network_resistance(tt, rf_network)
    return {
        "id": idrain, "gm": gm, "w": width, "l": length, "nf": fingers, "finger_w": finger_w,
        "ic": idrain * length / (width * tt["i_sq"]), "gm_rf_tt": gm * rf,
        "ro_network": ro_network, "ro": network_resistance(tt, ro_network),
        "rf_network": rf_network, "rf": rf, "c_fb": C_FEEDBACK, "switch_w": switch_w,
        "c_gs_added": 0.0, "c_gate_wiring": C_GATE_WIRING, "c_rfout_wiring": C_RFOUT_WIRING,
        "supply": supply_current(idrain),
    }


def build(params, finger_w, idrain, ro_network, rf_network, switch_w, bands):
    """A core with the match of both bands centred over the corners.

    The band with a coil gets Cgs' for it; the band without one then gets its coil.
    """
    design = core_design(params, finger_w, idrain, ro_network, rf_network, switch_w)
    points = operating_points(params, design)
    fixed = [band for band in bands if band.coil.inductance is not None]
    design["c_gs_added"] = round(centre_shunt(design, points, fixed[0]), 14)
    design["coils"] = {band.name: band.coil.inductance if band in fixed else centre_coil(design, points, band)
                       for band in bands}
    return design, points


def with_coils(design, bands):
    return [band._replace(coil=Coil(design["coils"][band.name], band.coil.q)) for band in bands]


def evaluate(design, points, bands):
    """Gain, S11 and NF of every band at every corner, each on its own coil."""
    results = {}
    for band in with_coils(design, bands):
        results[band.name] = {name: {**solve(band_circuit(design, point, band), band.frequency, band.coil),
                                     **{key: point[key] for key in ("gm_rf", "ic", "id", "d", "pole", "rp")}}
                              for name, point in points.items()}
    return results


def worst_heavy(params, design, bands):
    """Worst gain of each band with RFOUT at C_RFOUT_HEAVY."""
    heavier = dict(design, c_rfout_wiring=C_RFOUT_HEAVY)
    return {band: min(c["gain_db"] for c in corners.values())
            for band, corners in evaluate(heavier, operating_points(params, heavier), bands).items()}


def drop_holds(drop):
    return DROP_27C[0] - 1e-9 <= drop <= DROP_27C[1] + 1e-9


def checks(design, results, heavy=None):
    """Every target with the design's worst figure against it.

    Without the worst gains at C_RFOUT_HEAVY, that check is left out. NF is the nodal figure plus
    NF_GAP_DB, against the limit less NF_MARGIN_DB.
    """
    rows = []
    for band, corners in results.items():
        worst = min(c["gain_db"] for c in corners.values())
        rows.append(Check(f"{band} gain", f"{worst:.2f} dB", f"at least {GAIN_LIMIT_DB + GAIN_MARGIN_DB:.2f}",
                          worst >= GAIN_LIMIT_DB + GAIN_MARGIN_DB))
    if heavy is not None:
        for band, worst in heavy.items():
            rows.append(Check(f"{band} gain, RFOUT {C_RFOUT_HEAVY * 1e15:.0f} fF", f"{worst:.2f} dB",
                              f"at least {GAIN_LIMIT_DB + GAIN_MARGIN_HEAVY_DB:.2f}",
                              worst >= GAIN_LIMIT_DB + GAIN_MARGIN_HEAVY_DB))
    for band, corners in results.items():
        tt = corners["tt"]["gain_db"]
        rows.append(Check(f"{band} gain at tt", f"{tt:.2f} dB", f"at least {GAIN_TARGET_TT_DB[band]:.2f}",
                          tt >= GAIN_TARGET_TT_DB[band]))
    for band, corners in results.items():
        worst = max(c["nf_db"] for c in corners.values())
        rows.append(Check(f"{band} NF", f"{worst:.2f} + {NF_GAP_DB:.2f} dB",
                          f"at most {NF_LIMIT_DB - NF_MARGIN_DB:.2f}", worst <= NF_CEILING_DB))
    for band, corners in results.items():
        worst = max(c["s11_db"] for c in corners.values())
        rows.append(Check(f"{band} S11", f"{worst:.1f} dB", f"at most {S11_TARGET_DB:.1f}", worst <= S11_TARGET_DB))
    values = [c["gm_rf"] for corners in results.values() for c in corners.values()]
    rows.append(Check("gm*Rf", f"{min(values):.1f} to {max(values):.1f}",
                      f"within {GM_RF_LOW:.0f} to {GM_RF_HIGH:.0f}", gm_rf_holds(values)))
    rows.append(Check("supply", f"{design['supply'] * 1e3:.2f} mA", f"at most {SUPPLY_TARGET * 1e3:.2f}",
                      design["supply"] <= SUPPLY_TARGET))
    drop = design["id"] * design["ro"]
    rows.append(Check("drop", f"{drop:.3f} V", f"within {DROP_27C[0]:.2f} to {DROP_27C[1]:.2f}", drop_holds(drop)))
    return rows


def shortfalls(design, results, heavy=None):
    """Names of the targets a design misses, empty when it meets every one."""
    return [check.name for check in checks(design, results, heavy) if not check.holds]


def candidates(params):
    """Cores of whole units and whole MI fingers whose gm*Rf holds over the corners within the drop target.

    Each as (MI fingers, current, finger width, Ro, Rf), for every MI within the supply target.
    """
    tt = params["corners"]["tt"]
    unit = unit_resistance(tt, UNIT_LENGTH)
    found = []
    for mirror_fingers in mirror_counts(params):
        idrain = finger_current(params, mirror_fingers)
        ro_networks = [(UNIT_LENGTH, 1, count) for count in range(1, RO_PARALLEL_MAX + 1)
                       if drop_holds(idrain * unit / count)]
        for finger_w in FINGER_GRID:
            for rf_network in feedback_options(tt):
                try:
                    values = gm_rf_over_corners(params, finger_w, idrain, rf_network).values()
                except SizingError:
                    continue
                if gm_rf_holds(values):
                    found += [(mirror_fingers, idrain, finger_w, ro_network, rf_network) for ro_network in ro_networks]
    return found


def choose(params, bands):
    """The least core current that meets every target, or None.

    Of the cores at that current the largest worst-corner 2.4 GHz gain wins, then the Rf that puts
    gm*Rf nearest the middle of its window over the corners, then the narrowest switch.
    """
    trials = sorted((mirror_fingers, switch_w, finger_w, idrain, ro_network, rf_network)
                    for mirror_fingers, idrain, finger_w, ro_network, rf_network in candidates(params)
                    for switch_w in switch_widths(params))
    for mirror_fingers in sorted({trial[0] for trial in trials}):
        passed = []
        for _, switch_w, finger_w, idrain, ro_network, rf_network in (t for t in trials if t[0] == mirror_fingers):
            try:
                design, points = build(params, finger_w, idrain, ro_network, rf_network, switch_w, bands)
            except SizingError:
                continue
            results = evaluate(design, points, bands)
            if shortfalls(design, results):
                continue
            heavy = worst_heavy(params, design, bands)
            if not shortfalls(design, results, heavy):
                design["mi"] = mirror_fingers
                passed.append((design, points, results, heavy))
        if passed:
            return min(passed, key=lambda chosen: pick_order(params, chosen[0], chosen[2]))
    return None


def pick_order(params, design, results):
    """Sort key among cores of equal current that meet every target.

    The 2.4 GHz gain is the figure that the second band is short of, so its worst corner comes first.
    """
    values = gm_rf_over_corners(params, design["finger_w"], design["id"], design["rf_network"]).values()
    worst = min(corner["gain_db"] for corner in results[BANDS[-1].name].values())
    # worst 2.4 GHz gain, gm*Rf nearest 50 over the corners, narrowest switch
    return -worst, gm_rf_offset(values), design["switch_w"]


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


def read_core(path):
    """M1, Ro, Rf, Cfb, Cgs' and the band switch of the built core."""
    instances = read_netlist(path)
    nfets = of_model(instances, "nfet_01v8")
    mims = of_model(instances, "cap_mim_m3_1")
    resistors = of_model(instances, "res_high_po")

    m1 = [instance for instance in nfets.values() if instance["nodes"][:2] == ["RFOUT", "GATE"]]
    if len(m1) != 1:
        raise SizingError(f"{path}: no single M1 (an nfet_01v8 from RFOUT to GATE)")
    width, length, fingers = sizes(path, "M1", m1[0], ("w", "l", "nf"))

    ro_network = unit_network(path, "Ro", resistors, "RFOUT", "VDD")
    gate_mims = {name: mim for name, mim in mims.items() if "GATE" in mim["nodes"][:2]}
    far = {name: next((node for node in mim["nodes"][:2] if node != "GATE"), "GATE")
           for name, mim in gate_mims.items()}
    feedback = [name for name, node in far.items()
                if any(node in resistor["nodes"][:2] for resistor in resistors.values())]
    shunt = [name for name, node in far.items()
             if any(nfet["nodes"][0] == node for nfet in nfets.values())]
    if len(feedback) != 1:
        raise SizingError(f"{path}: no single Cfb (a MIM from GATE to the feedback units)")
    if len(shunt) != 1:
        raise SizingError(f"{path}: no single Cgs' (a MIM from GATE to the band switch)")
    rf_network = unit_network(path, "Rf", {key: resistor for key, resistor in resistors.items()
                                           if "VDD" not in resistor["nodes"][:2]}, "RFOUT", far[feedback[0]])
    switch = [nfet for nfet in nfets.values() if nfet["nodes"][0] == far[shunt[0]]]
    switch_w, switch_l = sizes(path, "the band switch", switch[0], ("w", "l"))
    cfb = sizes(path, "Cfb", gate_mims[feedback[0]], ("w", "l"))
    cgs = sizes(path, "Cgs'", gate_mims[shunt[0]], ("w", "l"))
    return {
        "finger_w": width / fingers * 1e-6, "nf": round(fingers), "l": length * 1e-6,
        "ro_network": ro_network, "rf_network": rf_network,
        "cfb_area": cfb[0] * cfb[1] * 1e-12, "cgs_side": (cgs[0] * 1e-6, cgs[1] * 1e-6),
        "cgs_area": cgs[0] * cgs[1] * 1e-12, "switch_w": switch_w * 1e-6, "switch_l": switch_l * 1e-6,
    }


def read_bias(path):
    """MI in MB1's fingers, after checking that the beta multiplier is the one nfet_sweep.sp solves."""
    instances = read_netlist(path)
    for name, expected in (("xmb1", MB1), ("xmb2", MB2), ("xrb", RB)):
        if name not in instances:
            raise SizingError(f"{path}: no '{name}'")
        found = sizes(path, name, instances[name], ("w", "l", "nf")[:len(expected)])
        if any(abs(a - b) > 1e-9 for a, b in zip(found, expected)):
            raise SizingError(f"{path}: '{name}' is not the {' / '.join(f'{v:g}' for v in expected)} that "
                              f"sizing/nfet_sweep.sp solves; update the sweep and rerun make sizing-fit")
    if "xmi" not in instances:
        raise SizingError(f"{path}: no 'xmi'")
    width, length = sizes(path, "xmi", instances["xmi"], ("w", "l"))
    if abs(length - MB1[1]) > 1e-9:
        raise SizingError(f"{path}: 'xmi' is not at MB1's length")
    return width / (MB1[0] / MB1[2])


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
    if abs(core["switch_l"] - params["l"]) > 1e-3 * params["l"]:
        raise SizingError(f"the built band switch is at L = {core['switch_l'] * 1e6:.2f} um, "
                          f"the sweep's at {params['l'] * 1e6:.2f} um")
    design = core_design(params, core["finger_w"], finger_current(params, mirror_fingers), core["ro_network"],
                         core["rf_network"], core["switch_w"], core["l"], core["nf"])
    design.update(c_fb=core["cfb_area"] * tt["mim_per_m2"], c_gs_added=core["cgs_area"] * tt["mim_per_m2"],
                  coils={"1 GHz": BANDS[0].coil.inductance, "2.4 GHz": coil_2g4}, mi=mirror_fingers)
    return design


# REPORT

def describe(network):
    length, series, parallel_count = network
    if series == 1:
        return f"{parallel_count} in parallel of l = {length * 1e6:.0f} um units"
    if parallel_count == 1:
        return f"{series} in series of l = {length * 1e6:.0f} um units"
    return f"{parallel_count} strings of {series} l = {length * 1e6:.0f} um units"


def report_core(params, design, points, results, heavy, bands, coil_note):
    names = list(points)
    offset = gm_rf_offset([c["gm_rf"] for c in results[bands[0].name].values()])
    mim = params["corners"]["tt"]["mim_per_m2"]
    print(f"M1      {design['nf']} fingers of {design['finger_w'] * 1e6:.2f} um ({design['w'] * 1e6:.0f} um), "
          f"L {design['l'] * 1e6:.2f} um, {design['id'] * 1e3:.2f} mA, IC {design['ic']:.2f}, "
          f"gm {design['gm'] * 1e3:.1f} mS at tt")
    print(f"MI      {design['mi']:g} of MB1's {MB1[0] / MB1[2]:.0f} um fingers against its {MB1[2]}, IREF "
          f"{design['id'] / REPLICA_RATIO * 1e6:.1f} uA at tt")
    print(f"Ro      {design['ro']:.0f} ohm, {describe(design['ro_network'])}, "
          f"D {design['id'] * design['ro']:.3f} V at tt")
    print(f"Rf      {design['rf']:.0f} ohm, {describe(design['rf_network'])}, "
          f"gm*Rf {design['gm_rf_tt']:.1f} at tt, at most {offset:.1f} from {GM_RF_MIDDLE:.0f} over the corners")
    print(f"Cgs'    {design['c_gs_added'] * 1e12:.3f} pF (MIM {math.sqrt(design['c_gs_added'] / mim) * 1e6:.1f} um "
          f"square), Cfb {design['c_fb'] * 1e12:.2f} pF, Cblock {C_BLOCK * 1e12:.1f} pF")
    print(f"switch  {design['switch_w'] * 1e6:.0f} um at L {params['l'] * 1e6:.2f} um; Ron "
          + " ".join(f"{points[n]['ron']:.1f}" for n in names) + " ohm; Coff "
          + " ".join(f"{points[n]['coff'] * 1e15:.0f}" for n in names) + " fF (" + ", ".join(names) + ")")
    print("coils   " + ", ".join(f"{design['coils'][band.name] * 1e9:.1f} nH at {band.name}" for band in bands)
          + f", Q {COIL_Q:.0f}; {coil_note}")
    print(f"supply  {design['supply'] * 1e3:.2f} mA at tt with the replica, reference and bias")
    print(f"wiring  GATE {design['c_gate_wiring'] * 1e15:.0f} fF, RFIN {C_RFIN * 1e15:.0f} fF, "
          f"RFOUT {design['c_rfout_wiring'] * 1e15:.0f} fF; with {C_RFOUT_HEAVY * 1e15:.0f} fF on RFOUT "
          f"the worst gain is " + ", ".join(f"{gain:.2f} dB at {band}" for band, gain in heavy.items()))
    print()
    print(f"{'band':8s} {'corner':10s} {'gain dB':>8s} {'S11 dB':>7s} {'NF dB':>6s} {'gm*Rf':>6s} {'IC':>5s} "
          f"{'ID mA':>6s} {'D V':>6s} {'pole GHz':>9s} {'Rp ohm':>7s}")
    for band, corners in results.items():
        for name, c in corners.items():
            print(f"{band:8s} {name:10s} {c['gain_db']:8.2f} {c['s11_db']:7.1f} {c['nf_db']:6.2f} {c['gm_rf']:6.1f} "
                  f"{c['ic']:5.2f} {c['id'] * 1e3:6.3f} {c['d']:6.3f} {c['pole'] / 1e9:9.2f} {c['rp']:7.0f}")
    print()


def report_checks(design, results, heavy):
    rows = checks(design, results, heavy)
    print(f"targets worst over corners; NF is nodal plus its gap at L = {CORE_LENGTH * 1e6:.1f} um")
    for check in rows:
        print(f"  {check.name:26s} {check.worst:>16s}  {check.bound:20s} {'met' if check.holds else 'MISSED'}")
    missed = [check.name for check in rows if not check.holds]
    print("  all met" if not missed else f"  {len(missed)} missed: " + ", ".join(missed))
    print()


def report_bias(params, design):
    corners = params["corners"]
    names = list(corners)
    print(f"bias    beta multiplier of spice/lna_bias.spice, K = {K:.0f}, as the sweep solves it ("
          + ", ".join(names) + "):")
    print("  MB1 current  " + " ".join(f"{corners[n]['bias']['ib'] * 1e6:6.1f}" for n in names) + " uA")
    print("  MB1 gm/ID    " + " ".join(f"{corners[n]['bias']['gm_id']:6.2f}" for n in names) + " 1/V")
    print("  MB1 Vds      " + " ".join(f"{corners[n]['bias']['vds']:6.3f}" for n in names) + " V")
    print("  gm(MB1)*RB   " + " ".join(f"{corners[n]['bias']['gm_id'] * corners[n]['bias']['vrb']:6.3f}" for n in names)
          + f", between {2 * (1 - 1 / math.sqrt(K)):.2f} in strong and {math.log(K):.2f} in weak inversion")
    print(f"  each MI finger is {finger_current(params, 1) * 1e3:.3f} mA of core current at tt; MI "
          + ", ".join(f"{count}" for count in mirror_counts(params)) + " keep the supply target")

    density = design["id"] / design["w"]
    for option, verdict in bias_options(params, density).items():
        verdict_text = (("meets" if verdict["holds"] else "under")
                        + f" the {MATCHING_AREA * 1e12:.0f} um2 of the bias's matching")
        if not verdict["holds"]:
            verdict_text += (f", which at {density:.1f} uA/um takes {verdict['current_for_rule'] * 1e3:.2f} mA "
                             "in MB1 alone: rejected")
        print(f"  ({option}) {BIAS_OPTIONS[option]}: MB1 {verdict['width'] * 1e6:.1f} x "
              f"{verdict['length'] * 1e6:.2f} um, W*L {verdict['area'] * 1e12:.1f} um2, {verdict_text}")

    print("  model gm*Rf against the schematic runs, " + ", ".join(SCHEMATIC_CORNERS) + ":")
    for core in KNOWN_CORES:
        model = gm_rf_over_corners(params, core.finger_w, core.id, (UNIT_LENGTH, core.rf_series, core.rf_parallel),
                                   core.length)
        values = [model[n] for n in SCHEMATIC_CORNERS]
        error = max(abs(a - b) for a, b in zip(values, core.gm_rf))
        print(f"    {core.name:14s} L {core.length * 1e6:.2f} um  model " + " ".join(f"{v:5.1f}" for v in values)
              + "  schematic " + " ".join(f"{v:5.1f}" for v in core.gm_rf) + f"  worst {error:.1f}")


def switch_trade(params, design, bands):
    """Worst gain and NF of each band for each switch width, the core held."""
    trade = {}
    for switch_w in switch_widths(params):
        trial, points = build(params, design["finger_w"], design["id"], design["ro_network"],
                              design["rf_network"], switch_w, bands)
        results = evaluate(trial, points, bands)
        trade[switch_w] = {band: (min(c["gain_db"] for c in corners.values()), max(c["nf_db"] for c in corners.values()))
                           for band, corners in results.items()}
    return trade


def report(params, bands, chosen, trade, built):
    design, points, results, heavy = chosen
    names = list(points)
    high = bands[-1]
    print(f"PICK    bias (a), M1 at L = {CORE_LENGTH * 1e6:.1f} um; the least current of whole MI fingers that "
          f"meets every target, and of those the largest worst 2.4 GHz gain, then gm*Rf nearest {GM_RF_MIDDLE:.0f}")
    bench_coil = built[0]["coils"][high.name]
    report_core(params, design, points, results, heavy, bands,
                f"the benches' {high.name} coil is {bench_coil * 1e9:.1f} nH")
    report_checks(design, results, heavy)
    print("switch  worst gain and nodal NF over corners against width, this core, matches re-centred:")
    for switch_w, worst in trade.items():
        print(f"  {switch_w * 1e6:4.0f} um  " + "  ".join(
            f"{band} {gain:.2f} dB NF {nf:.2f} dB" for band, (gain, nf) in worst.items()))
    corners = params["corners"]
    swept = {n: lookup(corners[n], "gm_id", design["finger_w"], points[n]["id"] / design["w"], design["l"])
             for n in names}
    fitted = {n: float(gm_over_id(points[n]["ic"], corners[n]["n"], thermal_voltage(corners[n]["temp"])))
              for n in names}
    print(f"gm/ID   of M1 at its density, kit sweep / EKV fit of the {params['l'] * 1e6:.2f} um device: "
          + ", ".join(f"{n} {swept[n]:.1f}/{fitted[n]:.1f}" for n in names))
    report_bias(params, design)
    print()

    design, points, results, heavy = built
    print("BUILT   spice/lna_core.spice at the current of the bias and replica as built")
    nodal_coil = centre_coil(design, points, high)
    report_core(params, design, points, results, heavy, bands,
                f"the {high.name} coil is the benches', the nodal solution's {nodal_coil * 1e9:.1f} nH")
    report_checks(design, results, heavy)
    report_runs(params, bands)


def run_results(params, run, bands):
    """Nodal gain and NF of a core of the schematic runs with its wiring.

    The 2.4 GHz results come also with RFOUT at C_RFOUT_HEAVY where the run has that figure.
    """
    tt = params["corners"]["tt"]
    design = core_design(params, run.finger_w, run.id, run.ro_network, run.rf_network, run.switch_w, run.length)
    design.update(c_gs_added=run.cgs_side ** 2 * tt["mim_per_m2"], c_gate_wiring=run.gate_wiring,
                  c_rfout_wiring=run.rfout_wiring, coils={"1 GHz": BANDS[0].coil.inductance, "2.4 GHz": run.coil})
    results = evaluate(design, operating_points(params, design), bands)
    if run.gain_heavy is None:
        return results, None
    heavier = dict(design, c_rfout_wiring=C_RFOUT_HEAVY)
    return results, evaluate(heavier, operating_points(params, heavier), bands)["2.4 GHz"]


def report_runs(params, bands):
    print("NODAL   against the schematic runs, nodal / schematic at " + ", ".join(SCHEMATIC_CORNERS) + ":")
    for run in SCHEMATIC_RUNS:
        results, heavy = run_results(params, run, bands)
        print(f"  {run.name}, {run.finger_w * 1e6:.2f} um fingers at L {run.length * 1e6:.2f} um and "
              f"{run.id * 1e3:.2f} mA, GATE {run.gate_wiring * 1e15:.0f} fF, RFOUT {run.rfout_wiring * 1e15:.0f} fF")
        rows = [(f"{band} gain", [results[band][n]["gain_db"] for n in SCHEMATIC_CORNERS], run.gain[band], 1)
                for band in run.gain]
        if heavy is not None:
            rows.append((f"2.4 GHz gain, RFOUT {C_RFOUT_HEAVY * 1e15:.0f} fF",
                         [heavy[n]["gain_db"] for n in SCHEMATIC_CORNERS], run.gain_heavy, 1))
        rows += [(f"{band} NF", [results[band][n]["nf_db"] for n in SCHEMATIC_CORNERS], run.nf[band], -1)
                 for band in run.nf]
        for label, nodal, schematic, sign in rows:
            print(f"    {label:28s} " + "  ".join(f"{a:5.2f}/{b:5.2f}" for a, b in zip(nodal, schematic))
                  + f"  nodal {'high' if sign > 0 else 'low'} by up to "
                  + f"{max(sign * (a - b) for a, b in zip(nodal, schematic)):.2f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="size.py")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--core", default=str(CORE_NETLIST))
    parser.add_argument("--bias", default=str(BIAS_NETLIST))
    parser.add_argument("--out", default=str(SIZES))
    args = parser.parse_args(argv)
    try:
        params = load_params(args.params)
        core = read_core(args.core)
        mirror_fingers = read_bias(args.bias)
        coil_2g4 = read_coil(BENCH_2G4)
        verdicts = bias_options(params, params["corners"]["tt"]["m1"]["density"][0])
        if not verdicts["a"]["holds"]:
            raise SizingError("MB1 of the bias as built is under the matching rule")

        chosen = choose(params, BANDS)
        if chosen is None:
            raise SizingError("no core meets the targets with gm*Rf held")
        design = chosen[0]

        built = built_design(params, core, mirror_fingers, coil_2g4)
        points = operating_points(params, built)
        built_results = evaluate(built, points, BANDS)
        built_heavy = worst_heavy(params, built, BANDS)
        report(params, BANDS, chosen, switch_trade(params, design, BANDS),
               (built, points, built_results, built_heavy))
    except SizingError as error:
        print(f"size.py: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)

    def plain(results):
        return {band: {name: {key: value for key, value in corner.items() if key != "z_in"}
                       for name, corner in corners.items()} for band, corners in results.items()}

    out.write_text(json.dumps({"design": design, "bands": plain(chosen[2]), "heavy": chosen[3],
                               "built": {"design": built, "bands": plain(built_results), "heavy": built_heavy,
                                         "missed": shortfalls(built, built_results, built_heavy)}},
                              indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
