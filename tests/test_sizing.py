import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "sizing" / "nfet_params.json"


def load(name):
    spec = importlib.util.spec_from_file_location(f"sizing_{name}", ROOT / "sizing" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
size = load("size")


def run_size(params, tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "sizing" / "size.py"), "--params", str(params),
                           "--out", str(tmp_path / "sizes.json")],
                          capture_output=True, text=True, timeout=60)


# INVERSION COEFFICIENT

def test_gm_over_id_uses_ekv_inversion_coefficient():
    ut = size.thermal_voltage(27.0)
    assert abs(size.gm_over_id(1.0, 1.239, ut) - 19.3) < 0.1
    assert abs(size.gm_over_id(0.1, 1.239, ut) - 28.6) < 0.1


# FIT

def test_fit_recovers_synthetic_ekv_parameters():
    n, i_sq, vt = 1.35, 480e-9, 0.55
    ut = fit.thermal_voltage(27.0)
    aspect = fit.WIDTH / fit.LENGTH
    vg = np.arange(0.0, 1.2, 0.002)
    idrain = fit.ekv_current(vg, n, i_sq * aspect, vt, ut)

    # bend the strong-inversion end as velocity saturation would, outside the fit window
    idrain = idrain / (1 + 0.5 * np.clip(vg - vt - 0.2, 0, None))

    n_fit, i_sq_fit, vt_fit = fit.fit_ekv(vg, idrain, ut, aspect)
    assert abs(n_fit / n - 1) < 0.01
    assert abs(i_sq_fit / i_sq - 1) < 0.01
    assert abs(vt_fit / vt - 1) < 0.01


def test_early_voltage_matches_ngspice_gds(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    params = size.load_params(PARAMS)
    tt = params["corners"]["tt"]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "gds.sp").write_text(f"""gds point
.lib {library} tt
.temp {tt['temp']}
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=2 ad=1.856 as=3.712 pd=14.18 ps=28.36
vd d 0 {tt['vds']}
vg g 0 {tt['vgs']}
.control
op
let id = -i(vd)
let gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
print id gds
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "gds.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in ("id", "gds") and value:
            values[key.strip()] = float(value)
    assert set(values) == {"id", "gds"}, result.stdout

    # the fit keeps the paper's form rds = (VA + VDS) / ID
    assert abs((tt["va"] + tt["vds"]) / (values["id"] / values["gds"]) - 1) < 0.15


# PARAMETER FILE ERRORS

def each_stops_with_one_line(cases, tmp_path):
    """Each parameter file text must stop size.py with one error line that holds its message."""
    for message, text in cases.items():
        path = tmp_path / "params.json"
        path.write_text(text)
        result = run_size(path, tmp_path)
        assert result.returncode != 0, message
        assert "Traceback" not in result.stderr, message
        assert result.stderr.strip().count("\n") == 0, result.stderr
        assert result.stderr.startswith("size.py: error:") and message in result.stderr, result.stderr


def test_missing_parameter_file_stops_with_one_line(tmp_path):
    result = run_size(tmp_path / "absent.json", tmp_path)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().count("\n") == 0
    assert result.stderr.startswith("size.py: error:") and "not found" in result.stderr


def test_garbled_parameter_files_stop_with_one_line(tmp_path):
    good = json.loads(PARAMS.read_text())
    missing_key = json.loads(PARAMS.read_text())
    del missing_key["corners"]["tt"]["va"]
    not_number = json.loads(PARAMS.read_text())
    not_number["corners"]["slow_hot"]["i_sq"] = "fast"
    negative_n = json.loads(PARAMS.read_text())
    negative_n["corners"]["tt"]["n"] = -1.3
    cases = {
        "not valid JSON": PARAMS.read_text()[:-40],
        "lacks 'va'": json.dumps(missing_key),
        "'i_sq' is not a number": json.dumps(not_number),
        "'n' must be positive": json.dumps(negative_n),
    }
    assert good["corners"]["tt"]["n"] > 0
    each_stops_with_one_line(cases, tmp_path)


def test_garbled_sweep_tables_stop_with_one_line(tmp_path):
    def edited(change):
        document = json.loads(PARAMS.read_text())
        change(document["corners"])
        return json.dumps(document)

    cases = {
        "sweep table 'm1' missing": edited(lambda corners: corners["fast_cold"].pop("m1")),
        "sweep table 'm1' lacks 'length'": edited(lambda corners: corners["tt"]["m1"].pop("length")),
        "'gm_id' holds a value that is not a positive number":
            edited(lambda corners: corners["slow_hot"]["m1"]["gm_id"][0][1].__setitem__(3, "high")),
        "'density' does not rise": edited(lambda corners: corners["tt"]["m1"]["density"].reverse()),
        "'cdb_per_m' has a row of 24 entries":
            edited(lambda corners: corners["slow_cold"]["m1"]["cdb_per_m"][1][2].pop()),
        "'gds_id' is not 2 lengths by 6 finger widths": edited(lambda corners: corners["tt"]["m1"]["gds_id"][0].pop()),
        "sweep table 'bias': 'ib' missing": edited(lambda corners: corners["slow_hot"]["bias"].pop("ib")),
        "sweep table 'switch': 'ron_w' missing": edited(lambda corners: corners["tt"]["switch"].pop("ron_w")),
    }
    each_stops_with_one_line(cases, tmp_path)


# SWEEP FILES

def known_gm_id(density):
    return 25.0 / (1.0 + np.sqrt(density))


def write_sweeps(folder, crossing=0.7023):
    """Sweep files of fit.py's layout: a known gm/ID over density, a 25 ohm switch and a beta multiplier
    whose torn loop balances at VP = crossing with 80 uA in MB1."""
    vg = np.linspace(0.0, 1.8, 400)
    idrain = 1e-9 * np.exp(vg / 0.06)
    zeros = np.zeros_like(vg)
    caps = np.full_like(vg, 1e-15)
    folder.mkdir(parents=True, exist_ok=True)
    for length in fit.LENGTH_TAGS:
        for tag, finger_w in zip(fit.FINGER_TAGS, fit.FINGER_WIDTHS):
            width = fit.CORE_FINGERS * finger_w
            gm = idrain * known_gm_id(idrain / width)
            np.savetxt(folder / f"m1_l{length}w{tag}.txt",
                       np.column_stack([vg, idrain, gm, 0.5 * idrain, caps, zeros, caps, caps, caps]))
    vp = np.linspace(1.8, 0.3, 301)
    current = 80e-6 * np.exp((crossing - vp) / 0.1)
    np.savetxt(folder / "bias.txt", np.column_stack([vp, (vp - crossing) * 1e-3, current, 15.0 * current,
                                                     0.9 - vp / 2, 0.25 + 0 * vp, current * 1000.0]))
    (folder / "switch.txt").write_text("gds = 4.0e-02\ncdb = 5.0e-15\ncgdo = 3.0e-15\n")
    return folder


def test_gm_id_tables_read_known_sweeps(tmp_path):
    core, bias, switch = fit.gm_id_tables(write_sweeps(tmp_path))
    assert len(core["length"]) == len(fit.LENGTH_TAGS) and len(core["finger_w"]) == len(fit.FINGER_TAGS)
    expected = known_gm_id(np.array(core["density"]))
    for rows in core["gm_id"]:
        for row in rows:
            assert np.all(np.abs(np.array(row) / expected - 1) < 0.005)
    for k, finger_w in enumerate(fit.FINGER_WIDTHS):
        width = fit.CORE_FINGERS * finger_w
        assert all(abs(value - 0.5) < 1e-9 for value in core["gds_id"][0][k])
        # the tables keep four digits
        assert all(abs(value * width / 2e-15 - 1) < 1e-3 for value in core["cgs_per_m"][1][k])
        assert all(abs(value * width / 1e-15 - 1) < 1e-3 for value in core["cgd_per_m"][0][k])
    assert abs(switch["ron_w"] - 25.0 * fit.WIDTH) < 1e-12
    assert abs(switch["coff_per_m"] - 8e-15 / fit.WIDTH) < 1e-12

    # the balance point, by interpolation between sweep points
    assert abs(bias["ib"] / 80e-6 - 1) < 1e-3
    assert abs(bias["gm_id"] - 15.0) < 1e-3
    assert abs(bias["vgs"] - (0.9 - 0.7023 / 2)) < 1e-4 and abs(bias["vrb"] - 0.08) < 1e-4

    # a sweep point right on the balance counts once
    on_point = fit.bias_point(write_sweeps(tmp_path / "on_point", crossing=0.7) / "bias.txt")
    assert abs(on_point["ib"] / 80e-6 - 1) < 1e-9


def test_garbled_sweep_files_stop_with_one_line(tmp_path):
    def garble(name, text):
        folder = tmp_path / f"case{len(list(tmp_path.iterdir()))}"
        write_sweeps(folder)
        (folder / name).write_text(text)
        return folder

    rows = (write_sweeps(tmp_path / "good") / "m1_l15w25.txt").read_text().splitlines()
    bias_rows = (tmp_path / "good" / "bias.txt").read_text().splitlines()
    off = "\n".join(" ".join(r.split()[:2] + ["1e-9"] + r.split()[3:]) for r in bias_rows)
    cases = {
        "m1_l15w25.txt: not a numeric table":
            garble("m1_l15w25.txt", "\n".join(rows[:50] + ["0.2 nan? 1 2 3 4 5 6 7"])),
        "m1_l20w40.txt: expected 9 columns": garble("m1_l20w40.txt", "\n".join(" ".join(r.split()[:5]) for r in rows)),
        "m1_l15w20.txt: sweep covers": garble("m1_l15w20.txt", "\n".join(f"{v} {(v + 1) * 1e-12} 1 1 1 1 1 1 1"
                                                                          for v in range(20))),
        "bias.txt: the beta multiplier has 0 operating points": garble("bias.txt", off),
        "switch.txt: 'gds' is not a number": garble("switch.txt", "gds = open\ncdb = 1e-15\ncgdo = 1e-15\n"),
        "switch.txt: 'cdb' missing": garble("switch.txt", "gds = 1e-2\ncgdo = 1e-15\n"),
    }
    for message, folder in cases.items():
        try:
            fit.gm_id_tables(folder)
        except fit.SizingError as error:
            assert message in str(error) and "\n" not in str(error), str(error)
        else:
            raise AssertionError(f"no error for {message}")


def test_missing_sweep_file_stops_fit_with_one_line(tmp_path, monkeypatch, capsys):
    for corner in fit.load_corners():
        write_sweeps(tmp_path / corner)
        for name in ("idvg.txt", "idvd.txt", "op.txt"):
            (tmp_path / corner / name).write_text("0 0\n")
    (tmp_path / "tt" / "bias.txt").unlink()
    monkeypatch.setattr(fit, "BUILD", tmp_path)
    assert fit.main(["fit.py", "fit", str(tmp_path / "out.json")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("fit.py: error: tt/bias.txt missing"), error


# FEEDBACK RESISTOR

def test_rp_of_follows_eq_2():
    assert abs(size.rp_of(20e-3, 400.0, 1400.0) - 200.0) < 1e-9
    assert abs(size.rp_of(35e-3, 230.0, 1390.0) - 179.006) < 1e-3


# MATCH AND NODE SOLUTION

LOSSLESS = math.inf


def lossless_match(frequency, rp=200.0, inductance=None):
    """A gate of rp ohm behind an L-match to 50 ohm built by the sizing's own equations.

    With inductance given, the series capacitor is sized so that the coil has that value.
    """
    q, c_gate = size.match_terms(frequency, size.Coil(0.0, LOSSLESS), rp)
    y_gate = 1 / rp + 2j * math.pi * frequency * c_gate
    c_block = size.C_BLOCK
    if inductance is not None:
        bare = size.coil_for_match(y_gate, frequency, math.inf)
        c_block = 1 / ((2 * math.pi * frequency) ** 2 * (inductance - bare))
    coil = size.Coil(size.coil_for_match(y_gate, frequency, c_block), LOSSLESS)
    circuit = {"source": 50.0, "c_rfin": 0.0, "c_block": c_block, "c_gate": c_gate, "r_gate": rp,
               "c_added": 0.0, "r_switch": 0.0, "c_switch": math.inf, "rf": math.inf, "c_fb": 3e-12,
               "c_gd": 0.0, "gm": 10e-3, "ro": 300.0, "gds": 0.0, "c_drain": 0.1e-12,
               "temp": 300.0, "gamma": 0.8}
    return circuit, coil


def s11(network, frequency):
    circuit, coil = network
    return size.solve(circuit, frequency, coil)["s11_db"]


def s11_minimum(network):
    frequencies = np.geomspace(0.5e9, 5e9, 4001)
    values = [s11(network, f) for f in frequencies]
    k = int(np.argmin(values))
    return frequencies[k], values[k]


def assert_centred(network, centre, other):
    """S11 is deep at centre, its minimum lies within 2 % of centre, and it is shallow at the other band."""
    assert s11(network, centre) < -30
    frequency, value = s11_minimum(network)
    assert abs(frequency / centre - 1) < 0.02 and value < -30
    assert s11(network, other) > -10


def test_l_match_at_2p4_ghz_is_centred_there():
    network = lossless_match(2.4e9)
    assert 5e-9 < network[1].inductance < 7e-9
    assert_centred(network, 2.4e9, 1e9)


def test_l_match_at_1_ghz_on_14_nh_is_centred_there():
    network = lossless_match(1e9, inductance=14e-9)
    assert abs(network[1].inductance - 14e-9) < 1e-15
    assert_centred(network, 1e9, 2.4e9)


def test_swapped_matches_fail_both_bands():
    low = lossless_match(1e9, inductance=14e-9)
    high = lossless_match(2.4e9)
    for network, other in ((low, 2.4e9), (high, 1e9)):
        assert s11(network, other) > -10
        frequency, _ = s11_minimum(network)
        assert abs(frequency / other - 1) > 0.02
    assert not (s11(low, 2.4e9) < -30 or s11(high, 1e9) < -30)


def test_lossy_coil_takes_its_share_of_the_source():
    frequency = 2.4e9
    coil = size.Coil(6e-9, 8.0)
    for _ in range(20):
        q, c_gate = size.match_terms(frequency, coil, 200.0)
        y_gate = 1 / 200.0 + 2j * math.pi * frequency * c_gate
        coil = size.Coil(size.coil_for_match(y_gate, frequency, size.C_BLOCK), 8.0)
    circuit, _ = lossless_match(frequency)
    circuit["c_gate"] = c_gate
    assert size.solve(circuit, frequency, coil)["s11_db"] < -30
    assert abs(q - math.sqrt(200.0 / (50.0 - size.coil_loss(coil, frequency)) - 1)) < 1e-12


def rc_core(resistance, capacitance):
    return {"source": 50.0, "c_rfin": 0.0, "c_block": 1e-6, "c_gate": 0.0, "r_gate": 50.0,
            "c_added": 0.0, "r_switch": 0.0, "c_switch": math.inf, "rf": math.inf, "c_fb": 3e-12,
            "c_gd": 0.0, "gm": 20e-3, "ro": resistance, "gds": 0.0, "c_drain": capacitance,
            "temp": 290.0, "gamma": 0.8}


def test_single_rc_drain_is_3_db_down_at_its_pole():
    resistance, capacitance = 400.0, 0.5e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    circuit = rc_core(resistance, capacitance)
    no_coil = size.Coil(0.0, 8.0)
    flat = size.solve(circuit, pole / 1000, no_coil)["gain_db"]

    # half the EMF reaches the gate, so the gain is gm * R
    assert abs(flat - 20 * math.log10(20e-3 * resistance)) < 0.01
    assert abs(size.solve(circuit, pole, no_coil)["gain_db"] - flat + 3.0103) < 0.05
    assert abs(size.solve(circuit, 2 * pole, no_coil)["gain_db"] - flat + 6.9897) < 0.05


def test_noise_figure_of_a_matched_resistor_is_3_db():
    circuit = rc_core(1e6, 0.0)
    circuit.update(gamma=0.0, gm=0.1)
    no_coil = size.Coil(0.0, 8.0)
    assert abs(size.solve(circuit, 1e8, no_coil)["nf_db"] - 10 * math.log10(2)) < 0.01
    circuit["temp"] = 2 * size.T0
    assert abs(size.solve(circuit, 1e8, no_coil)["nf_db"] - 10 * math.log10(3)) < 0.01


def test_sizing_functions_take_their_frequency():
    assert not hasattr(size, "FREQUENCY")
    circuit, _ = lossless_match(2.4e9)
    lossless = size.Coil(0.0, LOSSLESS)
    y_gate = size.gate_admittance(circuit, 2.4e9)
    assert abs(y_gate.real - 1 / 200.0) < 1e-9
    assert abs(size.match_capacitance(y_gate, 2.4e9, lossless)) < 1e-18

    # the same gate at 1 GHz needs 2.4 times its capacitance, 1.4 times of it added
    added = size.match_capacitance(size.gate_admittance(circuit, 1e9), 1e9, lossless)
    assert abs(added / circuit["c_gate"] - 1.4) < 1e-6


# CONSTANT-GM BIAS

def bias_params(m1_rise, ib_rise, res):
    """Two corners whose M1 gm/ID is flat, 'hot' with M1's gm/ID, MB1's current and the resistors scaled."""
    def table(value):
        return {"length": [size.CORE_LENGTH], "finger_w": [2e-6, 4e-6], "density": [0.01, 1.0, 100.0],
                "gm_id": [[[value] * 3, [value] * 3]]}

    corners = {}
    for name, m1, ib, r in (("tt", 10.0, 80e-6, 1000.0), ("hot", 10.0 * m1_rise, 80e-6 * ib_rise, 1000.0 * res)):
        corners[name] = {"r_unit_l8": r, "r_unit_l16": 2 * r, "m1": table(m1), "bias": {"ib": ib}}
    return {"corners": corners, "l": 0.15e-6}


def test_core_current_follows_mb1_current():
    params = bias_params(1.0, 1.25, 1.0)
    values = size.gm_rf_over_corners(params, 3e-6, 2e-3, (size.UNIT_LENGTH, 2, 1))
    assert abs(values["tt"] - 2e-3 * 10.0 * 2000.0) < 1e-9
    assert abs(values["hot"] / values["tt"] - 1.25) < 1e-12


def test_gm_rf_follows_m1_gm_id_and_rf_units():
    params = bias_params(1.1, 1.0, 0.9)
    values = size.gm_rf_over_corners(params, 2.5e-6, 2e-3, (size.UNIT_LENGTH, 5, 4))
    assert abs(values["hot"] / values["tt"] - 1.1 * 0.9) < 1e-12


def test_length_outside_the_sweep_is_refused():
    params = bias_params(1.0, 1.0, 1.0)
    try:
        size.gm_rf_over_corners(params, 2.5e-6, 2e-3, (size.UNIT_LENGTH, 1, 1), 0.15e-6)
    except size.SizingError as error:
        assert "L = 0.15 um is not in the sweep" in str(error)
    else:
        raise AssertionError("no error for a length the sweep lacks")


def test_short_mb1_fails_the_matching_rule():
    """At every density the search can reach."""
    params = size.load_params(PARAMS)
    for _, idrain, finger_w, *_ in size.candidates(params):
        density = idrain / (size.FINGERS * finger_w)
        verdicts = size.bias_options(params, density)
        assert verdicts["a"]["holds"] and verdicts["a"]["area"] >= size.MATCHING_AREA
        assert not verdicts["b"]["holds"]
        assert verdicts["b"]["current_for_rule"] > params["corners"]["tt"]["bias"]["ib"]


# SCHEMATIC REFERENCE POINTS

def test_bias_model_reproduces_schematic_gm_rf():
    """Each corner of the known cores within GM_RF_TOLERANCE of M1's gm probe times Rf in schematic runs."""
    params = size.load_params(PARAMS)
    assert size.GM_RF_TOLERANCE <= 1.0
    for core in size.KNOWN_CORES:
        model = size.gm_rf_over_corners(params, core.finger_w, core.id,
                                        (size.UNIT_LENGTH, core.rf_series, core.rf_parallel), core.length)
        for name, figure in zip(size.SCHEMATIC_CORNERS, core.gm_rf):
            assert abs(model[name] - figure) <= size.GM_RF_TOLERANCE, (core.name, name, model[name], figure)


def test_selection_margin_covers_the_nodal_gap():
    """Nodal gain over the schematic runs' gain stays within NODAL_GAP_DB at every corner."""
    params = size.load_params(PARAMS)
    for run in size.SCHEMATIC_RUNS:
        results, heavy = size.run_results(params, run, size.BANDS)
        pairs = [(results[band][name]["gain_db"], figure) for band in run.gain
                 for name, figure in zip(size.SCHEMATIC_CORNERS, run.gain[band])]
        if run.gain_heavy is not None:
            pairs += [(heavy[name]["gain_db"], figure)
                      for name, figure in zip(size.SCHEMATIC_CORNERS, run.gain_heavy)]
        assert max(nodal - figure for nodal, figure in pairs) <= size.NODAL_GAP_DB, run.name


def test_nf_gap_covers_the_runs_at_the_core_length():
    """The schematic runs' NF over the nodal NF stays within NF_GAP_DB at every corner, at L = 0.2 um."""
    params = size.load_params(PARAMS)
    runs = [run for run in size.SCHEMATIC_RUNS if abs(run.length - size.CORE_LENGTH) < 1e-12]
    assert runs
    for run in runs:
        results, _ = size.run_results(params, run, size.BANDS)
        gaps = [figure - results[band][name]["nf_db"] for band in run.nf
                for name, figure in zip(size.SCHEMATIC_CORNERS, run.nf[band])]
        # the runs' figures are rounded to 0.01 dB
        assert max(gaps) <= size.NF_GAP_DB + 0.005, (run.name, round(max(gaps), 3))


# BUILT CORE

CORE_TEXT = """.subckt lna_core GATE RFOUT BAND VDD VSS
xm1 RFOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=100
+ ad=36.25 as=36.975 pd=279 ps=284.58
""" + "".join(f"xro{k} VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8\n" for k in range(1, 6)) + "".join(
    f"xrf{string}{k} {'RFOUT' if k == 1 else f'FB{string}{k - 1}'} {'FB' if k == 5 else f'FB{string}{k}'} VSS "
    "sky130_fd_pr__res_high_po w=2.85 l=8\n" for string in "abcd" for k in range(1, 6)) + """\
xcfb GATE FB sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
* BAND SWITCH
xcgs GATE CSW sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xsw CSW BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=16
+ ad=17.4 as=19.575 pd=124.64 ps=140.22
xbandn BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
.ends lna_core
"""


def test_core_netlist_is_read(tmp_path):
    path = tmp_path / "lna_core.spice"
    path.write_text(CORE_TEXT)
    core = size.read_core(path)
    assert abs(core["finger_w"] - 2.5e-6) < 1e-12 and core["nf"] == 100 and abs(core["l"] - 0.15e-6) < 1e-12
    assert core["ro_network"] == (8e-6, 1, 5)
    assert core["rf_network"] == (8e-6, 5, 4)
    assert abs(core["cgs_side"][0] - 21e-6) < 1e-12 and abs(core["switch_w"] - 120e-6) < 1e-12
    assert abs(core["cfb_area"] - 38.7e-6 ** 2) < 1e-15


def test_garbled_core_netlist_stops_with_one_line(tmp_path):
    cases = {
        "not found": None,
        "no single M1": CORE_TEXT.replace("xm1 RFOUT GATE", "xm1 RFOUT GATEX"),
        "'w=2.x5' is not a number": CORE_TEXT.replace("xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85",
                                                      "xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.x5"),
        "Rf is not made of equal units": CORE_TEXT.replace("xrfb3 FBb2 FBb3 VSS sky130_fd_pr__res_high_po w=2.85",
                                                            "xrfb3 FBb2 FBb3 VSS sky130_fd_pr__res_high_po w=1.41"),
        "Rf is not equal strings of units": CORE_TEXT.replace("xrfc4 FBc3 FBc4", "xrfc4 FBc3 FB"),
        "no Ro units between RFOUT and VDD": "".join(line + "\n" for line in CORE_TEXT.splitlines()
                                                     if not line.startswith("xro")),
        "no single Cgs'": CORE_TEXT.replace("xcgs GATE CSW", "xcgs GATE VSS"),
        "M1 lacks 'nf'": CORE_TEXT.replace(" nf=100", ""),
    }
    for message, text in cases.items():
        path = tmp_path / "lna_core.spice"
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
        result = subprocess.run([sys.executable, str(ROOT / "sizing" / "size.py"), "--core", str(path),
                                 "--out", str(tmp_path / "sizes.json")], capture_output=True, text=True, timeout=60)
        assert result.returncode != 0, message
        assert "Traceback" not in result.stderr, message
        assert result.stderr.strip().count("\n") == 0, result.stderr
        assert result.stderr.startswith("size.py: error:") and message in result.stderr, result.stderr
        assert result.stdout == "", message


def test_bias_of_another_size_stops_the_sizing(tmp_path):
    text = (ROOT / "spice" / "lna_bias.spice").read_text()
    path = tmp_path / "lna_bias.spice"
    path.write_text(text.replace("xmb1 D1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=5",
                                 "xmb1 D1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4"))
    assert size.read_bias(ROOT / "spice" / "lna_bias.spice") == 8
    try:
        size.read_bias(path)
    except size.SizingError as error:
        assert "'xmb1' is not the 60 / 1 / 5 that sizing/nfet_sweep.sp solves" in str(error), str(error)
    else:
        raise AssertionError("no error for a changed MB1")


# CHOICE

def test_currents_come_in_whole_mi_fingers():
    params = size.load_params(PARAMS)
    step = size.REPLICA_RATIO * params["corners"]["tt"]["bias"]["ib"] / size.MB1[2]
    assert abs(size.finger_current(params, 8) - 8 * step) < 1e-15

    # every MI up to the supply target, and no further
    counts = list(size.mirror_counts(params))
    assert counts == list(range(1, len(counts) + 1))
    assert size.supply_current(size.finger_current(params, counts[-1])) <= size.SUPPLY_TARGET
    assert size.supply_current(size.finger_current(params, counts[-1] + 1)) > size.SUPPLY_TARGET

    found = size.candidates(params)
    assert found
    for mirror_fingers, idrain, *_ in found:
        assert isinstance(mirror_fingers, int) and abs(idrain - mirror_fingers * step) < 1e-12
    design = size.choose(params, size.BANDS)[0]
    assert isinstance(design["mi"], int) and design["id"] == size.finger_current(params, design["mi"])


def test_nf_ceiling_is_the_limit_less_margin_and_gap():
    assert abs(size.NF_CEILING_DB - (size.NF_LIMIT_DB - size.NF_MARGIN_DB - size.NF_GAP_DB)) < 1e-12
    assert size.NF_LIMIT_DB == 5.0 and size.NF_MARGIN_DB == 0.5 and size.NF_GAP_DB == 1.22


def test_candidate_over_the_nf_ceiling_is_refused():
    """Cores under the pick's current that miss only on NF, refused for it and for nothing else."""
    params = size.load_params(PARAMS)
    pick = size.choose(params, size.BANDS)[0]
    refused = []
    for mirror_fingers, idrain, finger_w, ro_network, rf_network in size.candidates(params):
        if mirror_fingers >= pick["mi"]:
            continue
        for switch_w in size.switch_widths(params):
            design, points = size.build(params, finger_w, idrain, ro_network, rf_network, switch_w, size.BANDS)
            results = size.evaluate(design, points, size.BANDS)
            heavy = size.worst_heavy(params, design, size.BANDS)
            missed = size.shortfalls(design, results, heavy)
            if missed and all(name.endswith(" NF") for name in missed):
                refused.append((design, results, heavy))
    assert refused
    for design, results, heavy in refused:
        assert max(c["nf_db"] for corners in results.values() for c in corners.values()) > size.NF_CEILING_DB
        held = {band: {name: dict(c, nf_db=min(c["nf_db"], size.NF_CEILING_DB)) for name, c in corners.items()}
                for band, corners in results.items()}
        assert size.shortfalls(design, held, heavy) == []
        over = {band: {name: dict(c, nf_db=size.NF_CEILING_DB + 0.01) if name == "slow_hot" else c
                       for name, c in corners.items()} for band, corners in held.items()}
        assert size.shortfalls(design, over, heavy) == ["1 GHz NF", "2.4 GHz NF"]


def test_equal_currents_go_to_the_larger_2p4_ghz_gain(monkeypatch):
    """Of two cores at one current that meet every target, the one with the larger worst 2.4 GHz gain."""
    params = size.load_params(PARAMS)
    idrain = size.finger_current(params, 8)
    switch_w = max(size.switch_widths(params))
    ro_network = (size.UNIT_LENGTH, 1, 5)
    narrow = (8, idrain, 2.0e-6, ro_network, (size.UNIT_LENGTH, 3, 2))
    wide = (8, idrain, 2.6e-6, ro_network, (size.UNIT_LENGTH, 4, 3))
    worst = {}
    for _, _, finger_w, ro, rf in (narrow, wide):
        design, points = size.build(params, finger_w, idrain, ro, rf, switch_w, size.BANDS)
        results = size.evaluate(design, points, size.BANDS)
        assert size.shortfalls(design, results, size.worst_heavy(params, design, size.BANDS)) == [], finger_w
        worst[finger_w] = min(c["gain_db"] for c in results["2.4 GHz"].values())
    assert worst[2.0e-6] > worst[2.6e-6]

    monkeypatch.setattr(size, "switch_widths", lambda params: [switch_w])
    monkeypatch.setattr(size, "candidates", lambda params: [narrow, wide])
    design = size.choose(params, size.BANDS)[0]
    assert design["finger_w"] == 2.0e-6 and design["rf_network"] == narrow[4]

    # the same pair in the other order
    monkeypatch.setattr(size, "candidates", lambda params: [wide, narrow])
    design = size.choose(params, size.BANDS)[0]
    assert design["finger_w"] == 2.0e-6 and design["rf_network"] == narrow[4]


def test_pick_puts_gm_rf_nearest_the_middle():
    """No Rf of whole units that meets every target with the pick puts gm*Rf nearer 50 over the corners."""
    params = size.load_params(PARAMS)
    pick = size.choose(params, size.BANDS)[0]

    def offset(rf_network):
        values = size.gm_rf_over_corners(params, pick["finger_w"], pick["id"], rf_network)
        return max(abs(value - 50.0) for value in values.values())

    for series in range(1, size.RF_UNITS_MAX + 1):
        for parallel_count in range(1, size.RF_UNITS_MAX // series + 1):
            rf_network = (size.UNIT_LENGTH, series, parallel_count)
            if offset(rf_network) >= offset(pick["rf_network"]) - 1e-9:
                continue
            design, points = size.build(params, pick["finger_w"], pick["id"], pick["ro_network"], rf_network,
                                        pick["switch_w"], size.BANDS)
            results = size.evaluate(design, points, size.BANDS)
            assert size.shortfalls(design, results, size.worst_heavy(params, design, size.BANDS)), rf_network


# COMMITTED SIZES

def test_committed_sizes_meet_targets(tmp_path):
    result = run_size(PARAMS, tmp_path)
    assert result.returncode == 0, result.stderr
    sizes = json.loads((tmp_path / "sizes.json").read_text())
    design = sizes["design"]
    assert set(sizes["bands"]) == {"1 GHz", "2.4 GHz"}
    assert design["nf"] == 100 and design["supply"] <= size.SUPPLY_TARGET
    assert design["l"] == size.CORE_LENGTH == 0.2e-6
    assert isinstance(design["mi"], int) and abs(design["id"] / size.finger_current(size.load_params(PARAMS), 1)
                                                 - design["mi"]) < 1e-9
    assert 2.0e-6 - 1e-12 <= design["finger_w"] <= 4.0e-6 + 1e-12
    assert abs(design["finger_w"] * 1e7 - round(design["finger_w"] * 1e7)) < 1e-6
    assert size.DROP_27C[0] - 1e-9 <= design["id"] * design["ro"] <= size.DROP_27C[1] + 1e-9
    length, series, parallel_count = design["ro_network"]
    assert length == size.UNIT_LENGTH and series == 1 and parallel_count <= size.RO_PARALLEL_MAX
    length, series, parallel_count = design["rf_network"]
    assert length == size.UNIT_LENGTH and series * parallel_count <= size.RF_UNITS_MAX
    assert 5e-9 <= design["coils"]["2.4 GHz"] <= 7e-9 and design["coils"]["1 GHz"] == 14e-9
    for band, corners in sizes["bands"].items():
        assert set(corners) == {"tt", "slow_hot", "slow_cold", "fast_cold"}, band
        for name, corner in corners.items():
            assert corner["gain_db"] >= 15 + size.GAIN_MARGIN_DB, (band, name)
            assert corner["nf_db"] + size.NF_GAP_DB <= 5.0 - size.NF_MARGIN_DB, (band, name)
            assert corner["s11_db"] < size.S11_TARGET_DB, (band, name)
            assert 47 <= corner["gm_rf"] <= 53, (band, name)
    assert sizes["bands"]["1 GHz"]["tt"]["gain_db"] > sizes["bands"]["2.4 GHz"]["tt"]["gain_db"]
    assert min(sizes["heavy"].values()) >= 15 + size.GAIN_MARGIN_HEAVY_DB
    assert "bias (a)" in result.stdout and "(b)" in result.stdout and "rejected" in result.stdout
    assert "IREF" in result.stdout and f"MI      {design['mi']} of MB1's" in result.stdout
    bench_coil = size.read_coil(size.BENCH_2G4)
    assert f"{design['coils']['2.4 GHz'] * 1e9:.1f} nH at 2.4 GHz" in result.stdout
    assert f"the benches' 2.4 GHz coil is {bench_coil * 1e9:.1f} nH" in result.stdout
    assert "BUILT" in result.stdout and sizes["built"]["bands"]["2.4 GHz"]["tt"]["gain_db"] > 0
    assert sizes["built"]["design"]["mi"] == 8 and "missed" in sizes["built"]
    assert result.stdout.count("targets worst over corners") == 2


def test_bench_coil_is_read_from_its_inductor_line(tmp_path):
    assert math.isclose(size.read_coil(size.BENCH_2G4), 4.7e-9)
    deck = tmp_path / "ac_2g4.sp"
    deck.write_text("lcoil coil_in coil_mid 5.2n\nrcoil coil_mid rfin 9.8\n")
    assert math.isclose(size.read_coil(deck), 5.2e-9)
    for text in ("lcoil coil_in coil_mid {coil}\n", "rcoil coil_mid rfin 9.8\n", "lcoil coil_in coil_mid 5.x2n\n", None):
        deck.unlink(missing_ok=True)
        if text is not None:
            deck.write_text(text)
        try:
            size.read_coil(deck)
        except size.SizingError as error:
            assert ("lcoil" if text is not None else "not readable") in str(error), error
        else:
            raise AssertionError(f"read_coil took {text!r}")
