import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "antenna"
RECORD = ROOT / "doc" / "antenna.md"
RCFILE = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
CELL = "lna"

# Magic's planes below met5, each judged on the copy that ends at its upper via (layout/antenna_cells.py).
# The whole cell is judged for met5 and every plane above it.
LEVELS = ["locali", "metal1", "metal2", "metal3", "metal4"]

# PROBE
# layout/antenna_cells.py: 208.04 um of met4 edge, 0.845 um thick in sky130A.tech, on one 0.15 um2
# gate, which Magic's sidewall model must report near 1172 against 400.
PROBE = "antenna_probe"
PROBE_NET = "PROBE"
PROBE_LAYER = "metal4"
PROBE_RATIO = 1172.0

# MAGIC'S REPORT
# antennacheck prints each violation (with its debug option) as five lines on stderr.
BLOCK = [
    re.compile(r"Cell: (?P<device>\S+)$"),
    re.compile(r"Antenna violation detected at plane (?P<layer>\w+(?: contact)?)$"),
    re.compile(r"Effective antenna ratio (?P<ratio>\S+) > limit (?P<limit>\S+)$"),
    re.compile(r"Gate rect \((?P<x1>-?\d+) (?P<y1>-?\d+)\) to \((?P<x2>-?\d+) (?P<y2>-?\d+)\)$"),
    re.compile(r"Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
]
FINISHED = "antennacheck finished."
UNIT = re.compile(r"antenna-unit (\S+)$")
NET = re.compile(r"antenna-net (\d+)(?: (\S+))?$")
VERSION = re.compile(r"(Magic \d+\.\d+ revision \d+)")


class AntennaError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise AntennaError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise AntennaError(f"{what} is not finite: {text!r}")
    return value


def parse_check(stdout, stderr, cell):
    """Violations from one antenna.tcl run, each with its device, layer, ratio, limit and gate."""
    lines = stdout.splitlines()
    if f"Extracting {cell} into {cell}.ext:" not in lines:
        raise AntennaError(f"Magic did not extract {cell}")
    if FINISHED not in lines:
        raise AntennaError(f"Magic's output for {cell} has no line '{FINISHED}'")
    units = [UNIT.match(line) for line in lines]
    units = [match for match in units if match]
    if len(units) != 1:
        raise AntennaError(f"Magic's output for {cell} gives no single internal unit")
    unit = number(units[0].group(1), "internal unit")

    violations = []
    report = [line for line in stderr.splitlines() if line.strip()]
    for start in range(0, len(report), len(BLOCK)):
        chunk = report[start:start + len(BLOCK)]
        fields = {}
        for position, pattern in enumerate(BLOCK):
            if position >= len(chunk):
                raise AntennaError(f"violation report for {cell} ends early after {chunk[-1]!r}")
            match = pattern.match(chunk[position].strip())
            if not match:
                raise AntennaError(f"unparsed line from Magic for {cell}: {chunk[position]!r}")
            fields.update(match.groupdict())
        ratio = number(fields["ratio"], "antenna ratio")
        limit = number(fields["limit"], "antenna limit")
        if not ratio > limit > 0:
            raise AntennaError(f"violation on {cell} with ratio {ratio} not above limit {limit}")
        gate = tuple(int(fields[key]) for key in ("x1", "y1", "x2", "y2"))
        violations.append({
            "device": fields["device"], "layer": fields["layer"], "ratio": ratio, "limit": limit,
            "gate": gate, "at": ((gate[0] + gate[2]) / 2 * unit, (gate[1] + gate[3]) / 2 * unit),
        })
    return violations


def parse_nets(stdout, stderr, count):
    """Net names from one antenna_nets.tcl run, in the order of the gates given to it."""
    if stderr.strip():
        raise AntennaError(f"Magic could not name every gate: {stderr.strip().splitlines()[0]!r}")
    names = {}
    for line in stdout.splitlines():
        match = NET.match(line.strip())
        if match:
            if not match.group(2):
                raise AntennaError(f"Magic found no net on gate {match.group(1)}")
            names[int(match.group(1))] = match.group(2)
    if sorted(names) != list(range(count)):
        raise AntennaError(f"Magic named {len(names)} of {count} gates")
    return [names[index] for index in range(count)]


# RUNS
def magic(script, gds, cell, folder, gates=None):
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, ANTENNA_GDS=str(gds), ANTENNA_CELL=cell)
    if gates is not None:
        env["ANTENNA_GATES"] = " ".join(str(value) for gate in gates for value in gate)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(RCFILE), str(ROOT / "layout" / script)]
    try:
        result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AntennaError(f"Magic did not run {script} on {cell}: {error}") from None
    (folder / f"{Path(script).stem}.out").write_text(result.stdout)
    (folder / f"{Path(script).stem}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise AntennaError(f"Magic ended {script} on {cell} with status {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout, result.stderr


def judged(violation, level):
    plane = violation["layer"].split()[0]
    return plane == level if level else plane not in LEVELS


def check(cell):
    """Violations of one cell over its copies for each level and its whole GDS, with their nets."""
    violations = []
    version = None
    for level in LEVELS + [None]:
        gds = WORK / (f"{cell}.{level}.gds" if level else f"{cell}.gds")
        if not gds.exists():
            raise AntennaError(f"{gds.relative_to(ROOT)} is missing; run make antenna")
        stdout, stderr = magic("antenna.tcl", gds, cell, WORK / cell / (level or "whole"))
        violations += [found for found in parse_check(stdout, stderr, cell) if judged(found, level)]
        version = VERSION.search(stdout)
    if violations:
        gates = [violation["gate"] for violation in violations]
        names = parse_nets(*magic("antenna_nets.tcl", WORK / f"{cell}.gds", cell, WORK / cell / "nets", gates), len(gates))
        for violation, name in zip(violations, names):
            violation["net"] = name
    return violations, version.group(1) if version else "Magic"


def check_probe(violations):
    if len(violations) != 1:
        raise AntennaError(f"the probe gave {len(violations)} violations where it must give one")
    found = violations[0]
    if (found["net"], found["layer"]) != (PROBE_NET, PROBE_LAYER) or abs(found["ratio"] / PROBE_RATIO - 1) > 0.05:
        raise AntennaError(f"the probe gave {found['net']} on {found['layer']} at {found['ratio']:g}, "
                           f"where {PROBE_NET} on {PROBE_LAYER} near {PROBE_RATIO:g} is expected")
    return found


# RECORD
def render(violations, probe, version):
    lines = [
        "# Antenna check of the drawn lna",
        "",
        "This record is generated by `make antenna`, which runs layout/antenna_cells.py and then "
        "layout/antenna.py with layout/antenna.tcl and layout/antenna_nets.tcl in Magic. Do not edit it by hand.",
        "",
        f"{version} extracts lna from its GDS and runs `antennacheck` with the antenna rules of the kit's "
        "sky130A.tech. Under their partial model each metal, and the via above it, is judged on its own "
        "against the gate area that it reaches through that layer and the layers below, with a higher limit "
        "where the net also reaches diffusion.",
        "",
        "Magic judges each net once, from the first gate it meets, so gates that a jumper joins only on a "
        "higher metal would be judged at the lower metals from one side alone. lna is therefore checked once "
        "for each of li, met1, met2, met3 and met4, on a copy without the layers above that metal's upper via "
        "(layout/antenna_cells.py), and only that layer's results are kept from each copy. A last run on the "
        "whole lna judges met5 and the layers above it. Nets are named on the whole lna.",
        "",
        "## Result",
        "",
    ]
    if not violations:
        lines.append("There are no antenna violations in lna.")
    else:
        count = len(violations)
        lines += [
            f"There {'is one antenna violation' if count == 1 else f'are {count} antenna violations'} in lna.",
            "",
            "| Net | Layer | Ratio | Limit | Magic's cell | Gate at (um) |",
            "|---|---|---|---|---|---|",
        ]
        for violation in violations:
            x, y = violation["at"]
            lines.append(f"| {violation['net']} | {violation['layer']} | {violation['ratio']:.1f} | "
                         f"{violation['limit']:g} | {violation['device']} | {x:.2f}, {y:.2f} |")
    if violations:
        lines += [
            "",
            "Magic's cell is the device instance from which it judged the net, and the position is that of "
            "one gate of the group, in lna's frame.",
        ]
    lines += [
        "",
        "## Probe",
        "",
        "The same runs are first made on a probe cell: two lone nfets of 1 x 0.15 um joined on met5, one "
        "of which also carries 100 um of met4 below the jumper. The check must report that gate's met4, and "
        f"it gives {probe['net']} on {probe['layer']} at {probe['ratio']:.1f} against {probe['limit']:g} "
        f"(hand figure {PROBE_RATIO:g}).",
        "",
        "## Command",
        "",
        "```",
        "make antenna",
        "# the probe, then lna, each in build/antenna/CELL/LEVEL",
        "# for LEVEL in locali, metal1, metal2, metal3 and metal4",
        f"ANTENNA_GDS=build/antenna/CELL.LEVEL.gds ANTENNA_CELL=CELL magic -dnull -noconsole -rcfile {RCFILE} "
        "layout/antenna.tcl",
        "# and on the whole cell",
        f"ANTENNA_GDS=build/antenna/CELL.gds ANTENNA_CELL=CELL magic -dnull -noconsole -rcfile {RCFILE} "
        "layout/antenna.tcl",
        "# with the corners of each reported gate, in Magic's internal units, to name the nets",
        f"ANTENNA_GDS=build/antenna/CELL.gds ANTENNA_CELL=CELL ANTENNA_GATES='X1 Y1 X2 Y2 ...' magic -dnull "
        f"-noconsole -rcfile {RCFILE} layout/antenna_nets.tcl",
        "```",
        "",
    ]
    return "\n".join(lines)


def main():
    probe_violations, _ = check(PROBE)
    probe = check_probe(probe_violations)
    violations, version = check(CELL)
    partial = RECORD.with_suffix(".md.new")
    partial.write_text(render(violations, probe, version))
    partial.replace(RECORD)
    print(f"antenna: {len(violations)} violations in {CELL}, record in {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        sys.exit(1)
