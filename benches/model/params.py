"""Parameters of model/lna.sv from the block runs of the model bench and the extracted lna."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)

# Nets of the extracted lna that carry the signal, by model node. Every other net is an AC ground,
# VCAS among them. The band switch's drain carries the bottom plate of Cgs', so it is a node of its
# own. The second Rf string's nets are found in the core's schematic (second_string).
CORE = "xcore_"                       # prefix of the core's inner nets in the lna
SIGNAL_NETS = {"rfin": "in", "gate": "gate", CORE + "x": "x", "rfout": "drain", CORE + "fb": "fb",
               CORE + "csw": "switch"}

# Where a capacitance between two signal nodes goes in the model
BRIDGES = {
    ("drain", "gate"): "C_GATE_DRAIN",
    ("gate", "x"): "C_GATE_X",
    ("drain", "x"): "C_X_DRAIN",
    ("gate", "in"): "C_IN_GATE",
    ("fb", "gate"): "C_FB_GATE",
    ("drain", "fb"): "C_FB_DRAIN",
    ("gate", "switch"): "C_GATE_SW",
    ("drain", "string"): "C_STRING_DRAIN",
    ("fb", "string"): "C_STRING_FB",
}
SHUNTS = {"in": "C_IN", "gate": "C_GATE", "x": "C_X", "drain": "C_DRAIN", "fb": "C_FB", "switch": "C_SW",
          "string": "C_STRING"}
MIMS = {("fb", "gate"): "CFB", ("gate", "switch"): "CGS_ADDED", ("gate", "in"): "CBLOCK"}

# Figures that each block run must print
RUNS = {
    "blocks": ["gm", "gds", "cgg", "cgd", "cgdo", "cgso", "cgbo", "cdb", "id", "unit_ohm", "unit_end_f",
               "big_ohm", "big_end_f", "mim_small_f", "mim_large_f", "switch_gds", "switch_off_f",
               "gm_c", "gmb_c", "gds_c", "cgs_c", "csb_c", "cgd_c", "cdb_c", "string_switch_gds",
               "string_switch_on_f", "fb_switch_on_f", "string_switch_off_f", "fb_switch_off_f"],
    "noise": ["nf_db"],
    "noise_2g4": ["nf_db"],
    "iip3": ["iip3_dbm"],
    "iip3_2g4": ["iip3_dbm"],
    "enable": ["tau_us"],
    "band": ["tau_band_ns"],
}
MIM_SMALL, MIM_LARGE = 10.0, 20.0     # sides of the two MIM fixtures in blocks.sp, um
UNIT = (2.85, 8.0)                    # res_high_po unit of blocks.sp, w and l in um
BIG = (0.69, 40.0)                    # Rbig of blocks.sp


class ParameterError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ParameterError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def subcircuits(path):
    """Every subcircuit of a netlist as name: (ports, logical lines), with continuations joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"can't read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    found, name, ports, body = {}, None, [], []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            name, ports, body = words[1], [word for word in words[2:] if "=" not in word], []
        elif name is not None and words[0].lower() == ".ends":
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return found


def subckt_lines(path, name):
    """The logical lines of one subcircuit."""
    found = subcircuits(path)
    if name not in found:
        raise ParameterError(f"{path} holds no complete subcircuit {name}")
    return found[name][1]


def flat_lines(path, name):
    """One subcircuit with the instances of the file's own subcircuits expanded. Inner nets take the
    names that extraction gives them (xcore/fb becomes xcore_fb), so a schematic lna reads as the
    flat extracted one does, only without wiring."""
    found = subcircuits(path)
    if name not in found:
        raise ParameterError(f"{path} holds no complete subcircuit {name}")

    def expand(cell, nets, prefix, depth):
        if depth > 20:
            raise ParameterError(f"{path}: subcircuit {cell} instantiates itself")
        ports, body = found[cell]
        def rename(net):
            return nets.get(net, f"{prefix}{net}" if prefix else net)
        lines = []
        for line in body:
            words = line.split()
            positional = [word for word in words if "=" not in word]
            if words[0][0] in "xX" and positional[-1] in found:
                child = positional[-1]
                child_nets = positional[1:-1]
                if len(child_nets) != len(found[child][0]):
                    raise ParameterError(f"{line}: {child} has {len(found[child][0])} ports")
                mapping = dict(zip(found[child][0], (rename(net) for net in child_nets)))
                lines += expand(child, mapping, f"{prefix}{words[0]}_", depth + 1)
            else:
                terminals = {"x": len(positional) - 2, "c": 2, "r": 2}.get(words[0][0].lower(), 0)
                renamed = [rename(net) for net in words[1:1 + terminals]]
                lines.append(" ".join([prefix + words[0]] + renamed + words[1 + terminals:]))
        return lines

    return expand(name, {}, "", 0)


def instance_parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = spice_number(value)
    return values


def node(net):
    return SIGNAL_NETS.get(net.lower(), "ground")


def node_shares(net, string):
    """Model nodes that a net stands for, with their shares. A net inside the second string is split
    between RFOUT and the string's switch node by its place along the string."""
    place = string.get(net.lower())
    if place is None:
        return [(node(net), 1.0)]
    return [("drain", 1.0 - place), ("string", place)]


# EXTRACTED CAPACITANCE
def extracted_capacitance(lines, string=None):
    """Wiring capacitance read pair by pair, and the MIMs with their sizes. string maps the second
    string's nets, as they are named in the lna, to their places from RFOUT (0) to the switch (1)."""
    string = {net.lower(): place for net, place in (string or {}).items()}
    wiring = {name: 0.0 for name in list(BRIDGES.values()) + list(SHUNTS.values())}
    mims = []
    for line in lines:
        words = line.split()
        if words[0][0] in "cC":
            if len(words) < 4:
                raise ParameterError(f"capacitor line without a value: {line}")
            value = spice_number(words[3])
            for first, first_share in node_shares(words[1], string):
                for second, second_share in node_shares(words[2], string):
                    pair = tuple(sorted((first, second)))
                    if pair[0] == pair[1] or first_share * second_share == 0:
                        continue
                    if pair in BRIDGES:
                        wiring[BRIDGES[pair]] += value * first_share * second_share
                    elif "ground" in pair:
                        signal = pair[0] if pair[1] == "ground" else pair[1]
                        wiring[SHUNTS[signal]] += value * first_share * second_share
                    else:
                        raise ParameterError(
                            f"the model has no branch for a capacitor between {words[1]} and {words[2]}")
        elif words[0][0] in "xX" and any(word.startswith("sky130_fd_pr__cap_mim") for word in words):
            sizes = instance_parameters(words)
            if "w" not in sizes or "l" not in sizes:
                raise ParameterError(f"MIM without w and l: {line}")
            pair = tuple(sorted((node(words[1]), node(words[2]))))
            if "ground" in pair and pair[0] == pair[1]:
                continue
            if pair not in MIMS:
                raise ParameterError(f"the model has no branch for a MIM between {words[1]} and {words[2]}")
            mims.append((MIMS[pair], sizes["w"], sizes["l"]))
    for name in MIMS.values():
        if name not in [mim[0] for mim in mims]:
            raise ParameterError(f"the extracted lna has no MIM for {name}")
    return wiring, mims


def mim_capacitance(width, length, small_f, large_f):
    """The kit's MIM is ca*(w + dw)*(l + dw); two square fixtures give ca and dw."""
    if not 0 < small_f < large_f:
        raise ParameterError(f"MIM fixtures read {small_f:g} and {large_f:g} F")
    ratio = math.sqrt(large_f / small_f)
    dw = (MIM_LARGE - ratio * MIM_SMALL) / (ratio - 1)
    area = small_f / (MIM_SMALL + dw) ** 2
    return area * (width + dw) * (length + dw)


# RESISTOR UNITS
def resistor_network(lines, unit):
    """Unit resistors of a schematic subcircuit as (net, net) pairs; any other resistor is refused."""
    pairs = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and any(word.startswith("sky130_fd_pr__res") for word in words):
            sizes = instance_parameters(words)
            if (round(sizes.get("w", 0), 3), round(sizes.get("l", 0), 3)) != unit:
                raise ParameterError(f"not the {unit[0]} x {unit[1]} um unit: {line}")
            pairs.append((words[1], words[2]))
    return pairs


def units_between(pairs, start, end):
    """Resistance between two nets of a network of equal units, in units."""
    return potentials(pairs, start, end)[0]


def potentials(pairs, start, end):
    """Resistance between two nets in units, and every net's potential with one unit of current from
    start to end, taking end as zero."""
    nets = sorted({net for pair in pairs for net in pair})
    if start not in nets or end not in nets:
        raise ParameterError(f"no resistor reaches {start if start not in nets else end}")
    index = {net: number for number, net in enumerate(nets)}
    laplacian = np.zeros((len(nets), len(nets)))
    for a, b in pairs:
        i, j = index[a], index[b]
        laplacian[i, i] += 1
        laplacian[j, j] += 1
        laplacian[i, j] -= 1
        laplacian[j, i] -= 1
    drive = np.zeros(len(nets))
    drive[index[start]], drive[index[end]] = 1.0, -1.0
    potential = np.linalg.lstsq(laplacian, drive, rcond=None)[0]
    units = potential[index[start]] - potential[index[end]]
    if not np.isfinite(units) or units > 1e6 or not np.allclose(laplacian @ potential, drive, atol=1e-9):
        raise ParameterError(f"{start} and {end} are not joined by the resistors")
    return float(units), {net: float(potential[index[net]] - potential[index[end]]) for net in nets}


def unit_ends(pairs, net):
    return sum((a == net) + (b == net) for a, b in pairs)


def second_string(lines, pairs):
    """The 2.4 GHz string of the core's schematic: the pfet that joins it to FB, its units, and the
    place of each of its nets from RFOUT (0) to that switch (1)."""
    switches = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and any(word.startswith("sky130_fd_pr__pfet") for word in words):
            if "FB" in (words[1], words[3]):
                switches.append(words[3] if words[1] == "FB" else words[1])
    if len(switches) != 1:
        raise ParameterError(f"lna_core holds {len(switches)} pfets on FB, not the one string switch")
    switch = switches[0]

    # the units that reach the switch without passing RFOUT
    reached, grown = {switch}, True
    while grown:
        grown = False
        for a, b in pairs:
            for near, far in ((a, b), (b, a)):
                if near in reached and far not in reached and far != "RFOUT":
                    reached.add(far)
                    grown = True
    if "FB" in reached or "VDD" in reached:
        raise ParameterError(f"the string at {switch} is joined to Rf or Ro by resistors")
    units = [pair for pair in pairs if pair[0] in reached or pair[1] in reached]
    length, potential = potentials(units, "RFOUT", switch)
    places = {net: 1.0 - potential[net] / length for net in reached}
    return switch, units, places


# BLOCK RUN FIGURES
def printed_figures(path, names):
    """Figures printed by ngspice or a script as 'name = number'; each name must appear once and be finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"can't read {path}: {error}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ParameterError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise ParameterError(f"{path}: {match.group(1)} is {value}")
            if match.group(1) in found:
                raise ParameterError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    return found


def bench_source(path):
    """Source, coil and load of the ac deck, so that the model sees the circuit that the deck drives."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        if name in ("rsrc", "lcoil", "rcoil"):
            values[name] = spice_number(words[3])
        elif name == "xload":
            sizes = instance_parameters(words)
            values["load"] = (sizes["w"], sizes["l"])
    missing = [name for name in ("rsrc", "lcoil", "rcoil", "load") if name not in values]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    return values


# PARAMETERS
def parameters(run_dir, netlist, ac_deck, ac_deck_2g4):
    run_dir = Path(run_dir)
    runs = {name: printed_figures(run_dir / f"{name}.log", figures) for name, figures in RUNS.items()}
    device, noise = runs["blocks"], runs["noise"]
    if device["id"] < 1e-3:
        raise ParameterError(f"the core carries {device['id'] * 1e3:.3g} mA, so the bias never started")
    if device["switch_gds"] <= 0:
        raise ParameterError(f"the band switch reads gds = {device['switch_gds']:g} S, so it is not on")
    if not 0 < device["switch_off_f"] < 1e-12:
        raise ParameterError(f"the band switch reads {device['switch_off_f']:g} F when off, not a junction's")

    if device["gm_c"] < 0.1 * device["gm"]:
        raise ParameterError(f"the cascode reads gm = {device['gm_c']:g} S against M1's {device['gm']:g} S")
    if device["string_switch_gds"] <= 0:
        raise ParameterError(f"the string switch reads gds = {device['string_switch_gds']:g} S, so it is not on")
    for name in ("string_switch_on_f", "fb_switch_on_f", "string_switch_off_f", "fb_switch_off_f"):
        if not 0 < device[name] < 1e-12:
            raise ParameterError(f"the string switch reads {name} = {device[name]:g} F, not a junction's")

    core_lines = subckt_lines(netlist, "lna_core")
    core = resistor_network(core_lines, UNIT)
    switch, string, places = second_string(core_lines, core)
    gate_bias = resistor_network(subckt_lines(netlist, "lna_gate_bias"), BIG)
    if len(gate_bias) != 1:
        raise ParameterError(f"lna_gate_bias holds {len(gate_bias)} resistors, not the one Rbig")
    wiring, mims = extracted_capacitance(flat_lines(netlist, "lna"),
                                         {CORE + net: place for net, place in places.items()})
    source, source_2g4 = bench_source(ac_deck), bench_source(ac_deck_2g4)
    for name in ("rsrc", "load"):
        if source[name] != source_2g4[name]:
            raise ParameterError(f"{ac_deck} and {ac_deck_2g4} differ in {name}, which the model holds common")

    unit, unit_end, big_end = device["unit_ohm"], device["unit_end_f"], device["big_end_f"]
    cgd = device["cgdo"] - device["cgd"]   # BSIM4's cgd is dQg/dVd, the negative of a capacitance
    params = {
        # core device and cascode
        "GM": device["gm"],
        "GDS": device["gds"],
        "CGS": device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"] - cgd,
        "CGD": cgd,
        "CDB": device["cdb"],
        "GM_C": device["gm_c"],
        "GMB_C": device["gmb_c"],
        "GDS_C": device["gds_c"],
        "CGS_C": device["cgs_c"],
        "CSB_C": device["csb_c"],
        "CGD_C": device["cgd_c"],
        "CDB_C": device["cdb_c"],
        # resistor units and switches
        "RO": unit * units_between(core, "VDD", "RFOUT"),
        "RF": unit * units_between(core, "RFOUT", "FB"),
        "R_STRING": unit * units_between(string, "RFOUT", switch),
        "RBIG": device["big_ohm"],
        "R_SWITCH": 1.0 / device["switch_gds"],
        "C_SWITCH_OFF": device["switch_off_f"],
        "R_SWITCH_FB": 1.0 / device["string_switch_gds"],
        "C_STRING_SWITCH_ON": device["string_switch_on_f"],
        "C_STRING_SWITCH_OFF": device["string_switch_off_f"],
        "C_FB_SWITCH_ON": device["fb_switch_on_f"],
        "C_FB_SWITCH_OFF": device["fb_switch_off_f"],
        # source, coil and load of the ac deck
        "RS": source["rsrc"],
        "L_COIL": source["lcoil"],
        "R_COIL": source["rcoil"],
        "L_COIL_2G4": source_2g4["lcoil"],
        "R_COIL_2G4": source_2g4["rcoil"],
        "CLOAD": mim_capacitance(*source["load"], device["mim_small_f"], device["mim_large_f"]),
        # added noise, compression and settling
        "NF_DB": noise["nf_db"],
        "NF_DB_2G4": runs["noise_2g4"]["nf_db"],
        "IIP3_DBM": runs["iip3"]["iip3_dbm"],
        "IIP3_DBM_2G4": runs["iip3_2g4"]["iip3_dbm"],
        "TAU": runs["enable"]["tau_us"] * 1e-6,
        "TAU_BAND": runs["band"]["tau_band_ns"] * 1e-9,
    }
    for name, width, length in mims:
        params[name] = params.get(name, 0.0) + mim_capacitance(width, length, device["mim_small_f"],
                                                                device["mim_large_f"])
    params.update(wiring)

    # resistor ends, each unit carrying half its poly-to-substrate capacitance at either end; the
    # second string's inner ends are split by place as its wiring is
    params["C_DRAIN"] += unit_end * unit_ends(core, "RFOUT")
    params["C_FB"] += unit_end * unit_ends(core, "FB")
    for net, place in places.items():
        params["C_DRAIN"] += unit_end * unit_ends(string, net) * (1.0 - place)
        params["C_STRING"] += unit_end * unit_ends(string, net) * place
    params["C_GATE"] += big_end
    return params


def write_outputs(params, run_dir):
    run_dir = Path(run_dir)
    (run_dir / "params.json").write_text(json.dumps(params, indent=2, sort_keys=True) + "\n")
    overrides = ", ".join(f".{name}({value:.9e})" for name, value in sorted(params.items()))
    (run_dir / "lna_params.svh").write_text(
        "// Written by benches/model/params.py for one corner of the model bench.\n"
        f"`define LNA_PARAMS {overrides}\n")


def printed_unit(name):
    """Scale and unit of a parameter as the bench prints it."""
    if name.startswith(("NF_DB", "IIP3_DBM")):
        return 1.0, ""
    if name == "TAU_BAND":
        return 1e9, "ns"
    return {"G": (1e3, "ms"), "C": (1e15, "ff"), "R": (1.0, "ohm"), "L": (1e9, "nh"), "T": (1e6, "us")}[name[0]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder holding the block runs' logs, where the parameters are written")
    parser.add_argument("--netlist", required=True, help="the cells of the bench: extracted lna and leaf schematics")
    parser.add_argument("--ac-deck", required=True, help="the ac deck, for its source, coil and load")
    parser.add_argument("--ac-deck-2g4", required=True, help="the 2.4 GHz ac deck, for its coil")
    arguments = parser.parse_args(argv)
    try:
        params = parameters(arguments.run_dir, arguments.netlist, arguments.ac_deck, arguments.ac_deck_2g4)
    except (ParameterError, OSError, KeyError, ValueError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    write_outputs(params, arguments.run_dir)
    for name, value in sorted(params.items()):
        scale, unit = printed_unit(name)
        label = name.lower() + (f"_{unit}" if unit else "")
        print(f"{label} = {value * scale:.6g}")
    print(f"gm_rf = {params['GM'] * params['RF']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
