import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "sizing" / "nfet_params.json"
CORE = ROOT / "spice" / "lna_core.spice"
BIAS = ROOT / "spice" / "lna_bias.spice"

sys.path.insert(0, str(ROOT / "sizing"))
import fit  # noqa: E402
import report  # noqa: E402
import size  # noqa: E402


def run_size(tmp_path, *args):
    command = [sys.executable, str(ROOT / "sizing" / "size.py"), *args, "--out", str(tmp_path / "sizes.json")]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def stops_with_one_line(result, message):
    assert result.returncode != 0, message
    assert "Traceback" not in result.stderr, message
    assert result.stderr.strip().count("\n") == 0, result.stderr
    assert result.stderr.startswith("size.py: error:") and message in result.stderr, result.stderr


def raises(error, message, function, *args):
    try:
        function(*args)
    except error as caught:
        assert message in str(caught) and "\n" not in str(caught), str(caught)
    else:
        raise AssertionError(f"no error for {message}")


@pytest.fixture(scope="module")
def params():
    return size.load_params(PARAMS)


@pytest.fixture(scope="module")
def built(params):
    design = size.built_design(params, size.read_core(CORE), size.read_bias(BIAS), size.read_coil(size.BENCH_2G4))
    points = size.operating_points(params, design)
    return size.trial(design, points, size.evaluate(design, points, size.BANDS))


@pytest.fixture(scope="module")
def surveyed(params):
    return size.survey(params)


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


def test_early_voltage_matches_ngspice_gds(tmp_path, params):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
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
    result = subprocess.run(["ngspice", "-b", "gds.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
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
    for message, text in cases.items():
        path = tmp_path / "params.json"
        path.write_text(text)
        stops_with_one_line(run_size(tmp_path, "--params", str(path)), message)


def edited(change):
    document = json.loads(PARAMS.read_text())
    change(document["corners"])
    return json.dumps(document)


def test_missing_parameter_file_stops_with_one_line(tmp_path):
    stops_with_one_line(run_size(tmp_path, "--params", str(tmp_path / "absent.json")), "not found")


def test_garbled_parameter_files_stop_with_one_line(tmp_path):
    cases = {
        "not valid JSON": PARAMS.read_text()[:-40],
        "lacks 'va'": edited(lambda corners: corners["tt"].pop("va")),
        "'i_sq' is not a number": edited(lambda corners: corners["slow_hot"].__setitem__("i_sq", "fast")),
        "'n' must be positive": edited(lambda corners: corners["tt"].__setitem__("n", -1.3)),
        "lacks 'c_unit_l8'": edited(lambda corners: corners["fast_cold"].pop("c_unit_l8")),
    }
    each_stops_with_one_line(cases, tmp_path)


def test_garbled_sweep_tables_stop_with_one_line(tmp_path):
    cases = {
        "sweep table 'm1' missing": edited(lambda corners: corners["fast_cold"].pop("m1")),
        "sweep table 'm1' lacks 'finger_w'": edited(lambda corners: corners["tt"]["m1"].pop("finger_w")),
        "'gm_id' holds a value that is not a positive number":
            edited(lambda corners: corners["slow_hot"]["m1"]["gm_id"][1].__setitem__(3, "high")),
        "'density' does not rise": edited(lambda corners: corners["tt"]["m1"]["density"].reverse()),
        "'cdb_per_m' has a row of 24 entries": edited(lambda corners: corners["slow_cold"]["m1"]["cdb_per_m"][2].pop()),
        "'gds_id' has 4 rows, 'finger_w' has 5": edited(lambda corners: corners["tt"]["m1"]["gds_id"].pop()),
        "sweep table 'mc' lacks 'gmb_id'": edited(lambda corners: corners["tt"]["mc"].pop("gmb_id")),
        "sweep table 'bias': 'vcas' missing": edited(lambda corners: corners["slow_hot"]["bias"].pop("vcas")),
        "sweep table 'switch': 'p_ron_w' missing": edited(lambda corners: corners["tt"]["switch"].pop("p_ron_w")),
    }
    each_stops_with_one_line(cases, tmp_path)


def test_garbled_noise_tables_stop_with_one_line(tmp_path):
    cases = {
        "sweep table 'noise' missing": edited(lambda corners: corners["slow_hot"].pop("noise")),
        "sweep table 'noise' lacks 'mc'": edited(lambda corners: corners["tt"]["noise"].pop("mc")),
        "sweep table 'noise': 'm1' holds a value that is not a positive number":
            edited(lambda corners: corners["fast_cold"]["noise"]["m1"][0].__setitem__(2, None)),
        "sweep table 'noise': 'm1' has 1 rows, 'frequency' has 2":
            edited(lambda corners: corners["tt"]["noise"]["m1"].pop()),
        "sweep table 'noise': 'frequency' lacks a band":
            edited(lambda corners: corners["slow_cold"]["noise"].__setitem__("frequency", [1e9, 2.5e9])),
    }
    each_stops_with_one_line(cases, tmp_path)


# SWEEP FILES

def known_gm_id(density):
    return 25.0 / (1.0 + np.sqrt(density))


KNOWN_NOISE = {"m1": (2.0, 1.5), "mc": (1.2, 1.1)}    # drain noise over 4kT*gm at 1 and 2.4 GHz


def write_sweeps(folder, crossing=0.7023, temp=27.0):
    """Sweep files of fit.py's layout: a known gm/ID over density, known noise factors, a 25 ohm switch
    and a beta multiplier whose torn loop balances at VP = crossing with 80 uA in MB1."""
    vg = np.linspace(0.0, 1.8, 400)
    idrain = 1e-9 * np.exp(vg / 0.06)
    caps = np.full_like(vg, 1e-15)
    folder.mkdir(parents=True, exist_ok=True)
    for name, width in [(f"m1w{tag}", fit.CORE_FINGERS * w) for tag, w in zip(fit.FINGER_TAGS, fit.FINGER_WIDTHS)] + [
            ("mc", fit.MC_WIDTH)]:
        gm = idrain * known_gm_id(idrain / width)
        np.savetxt(folder / f"{name}.txt", np.column_stack([vg, idrain, gm, 0.2 * gm, 0.5 * idrain, caps, 0 * vg, caps,
                                                            caps, caps, caps, -caps, 0.1 + 0 * vg]))
    vp = np.linspace(1.8, 0.3, 301)
    current = 80e-6 * np.exp((crossing - vp) / 0.1)
    np.savetxt(folder / "bias.txt", np.column_stack([vp, (vp - crossing) * 1e-3, current, 15.0 * current,
                                                     0.9 - vp / 2, 0.25 + 0 * vp, current * 1000.0, 1.1 + 0 * vp]))
    (folder / "switch.txt").write_text("gds = 4.0e-02\npgds = 2.0e-03\npgds_off = 1.0e-12\ncdb = 5.0e-15\n"
                                       "cgdo = 3.0e-15\n")
    (folder / "pswitch.txt").write_text("cp_on = 12e-15\ncp_off = 5e-15\n")
    four_kt = 4 * fit.BOLTZMANN * (temp + 273.15)
    lines = []
    for density in fit.NOISE_DENSITIES:
        values = {"density": density}
        for device, finger in fit.NOISE_FINGERS.items():
            gm = 20 * density * finger
            values.update({f"{device}_id": density * finger, f"{device}_gm": gm,
                           f"{device}_1g": math.sqrt(KNOWN_NOISE[device][0] * four_kt * gm),
                           f"{device}_2g4": math.sqrt(KNOWN_NOISE[device][1] * four_kt * gm)})
        lines += [f"{key} = {value:.6e}" for key, value in values.items()]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_tables_read_known_sweeps(tmp_path):
    m1, mc, bias, switch = fit.gm_id_tables(write_sweeps(tmp_path))
    assert len(m1["finger_w"]) == len(fit.FINGER_TAGS) and len(m1["gm_id"]) == len(fit.FINGER_TAGS)
    expected = known_gm_id(np.array(m1["density"]))
    for row in m1["gm_id"] + [mc["gm_id"]]:
        assert np.all(np.abs(np.array(row) / expected - 1) < 0.005)
    assert np.all(np.abs(np.array(mc["gmb_id"]) / expected - 0.2) < 0.001)
    for k, finger_w in enumerate(fit.FINGER_WIDTHS):
        width = fit.CORE_FINGERS * finger_w
        assert all(abs(value - 0.5) < 1e-9 for value in m1["gds_id"][k])
        # the tables keep four digits; Cdg takes the drain's own probe, which here is twice Cgd
        assert all(abs(value * width / 2e-15 - 1) < 1e-3 for value in m1["cgs_per_m"][k])
        assert all(abs(value * width / 1e-15 - 1) < 1e-3 for value in m1["cgd_per_m"][k])
        assert all(abs(value * width / 2e-15 - 1) < 1e-3 for value in m1["cdg_per_m"][k])
    assert all(abs(value * fit.MC_WIDTH / 1e-15 - 1) < 1e-3 for value in mc["csb_per_m"])
    assert abs(switch["ron_w"] - 25.0 * fit.WIDTH) < 1e-12
    assert abs(switch["coff_per_m"] - 8e-15 / fit.WIDTH) < 1e-12
    assert abs(switch["p_ron_w"] - 500.0 * fit.SWITCH_FINGER_P) < 1e-12
    assert abs(switch["p_con_per_m"] - 12e-15 / fit.SWITCH_FINGER_P) < 1e-12

    # the balance point, by interpolation between sweep points
    assert abs(bias["ib"] / 80e-6 - 1) < 1e-3
    assert abs(bias["gm_id"] - 15.0) < 1e-3
    assert abs(bias["vgs"] - (0.9 - 0.7023 / 2)) < 1e-4 and abs(bias["vrb"] - 0.08) < 1e-4
    assert abs(bias["vcas"] - 1.1) < 1e-9

    # a sweep point right on the balance counts once
    on_point = fit.bias_point(write_sweeps(tmp_path / "on_point", crossing=0.7) / "bias.txt")
    assert abs(on_point["ib"] / 80e-6 - 1) < 1e-9


def test_noise_table_reads_known_factors(tmp_path):
    hot = fit.noise_table(write_sweeps(tmp_path, temp=105.0) / "noise.txt", 105.0)
    assert hot["density"] == list(fit.NOISE_DENSITIES) and hot["frequency"] == [1e9, 2.4e9]
    for device, factors in KNOWN_NOISE.items():
        for row, factor in zip(hot[device], factors):
            assert all(abs(value / factor - 1) < 1e-4 for value in row), (device, row)

    # read at the wrong temperature the factors are off by the ratio of the absolute temperatures
    cold = fit.noise_table(tmp_path / "noise.txt", -40.0)
    assert abs(cold["m1"][0][0] / hot["m1"][0][0] - 378.15 / 233.15) < 1e-3


def test_garbled_noise_file_stops_with_one_line(tmp_path):
    text = (write_sweeps(tmp_path) / "noise.txt").read_text()
    lines = text.splitlines()
    cases = {
        "expected 9 densities": "\n".join(line for line in lines if not line.startswith("mc_2g4")),
        "'m1_1g' is not a number": text.replace("m1_1g = ", "m1_1g = nan? ", 1),
        "holds a value that is not a positive number": text.replace("mc_gm = ", "mc_gm = -", 1),
        "densities are not those of NOISE_DENSITIES": text.replace("density = 6.000000e+00", "density = 6.5"),
        "m1 missed its densities": text.replace(f"m1_id = {6.0 * 3.5e-6:.6e}", f"m1_id = {6.6 * 3.5e-6:.6e}"),
    }
    for message, garbled in cases.items():
        (tmp_path / "noise.txt").write_text(garbled)
        raises(fit.SizingError, message, fit.noise_table, tmp_path / "noise.txt", 27.0)


def test_garbled_sweep_files_stop_with_one_line(tmp_path):
    def garble(name, text):
        folder = tmp_path / f"case{len(list(tmp_path.iterdir()))}"
        write_sweeps(folder)
        (folder / name).write_text(text)
        return folder

    rows = (write_sweeps(tmp_path / "good") / "m1w35.txt").read_text().splitlines()
    bias_rows = (tmp_path / "good" / "bias.txt").read_text().splitlines()
    off = "\n".join(" ".join(r.split()[:2] + ["1e-9"] + r.split()[3:]) for r in bias_rows)
    cases = {
        "m1w35.txt: not a numeric table":
            garble("m1w35.txt", "\n".join(rows[:50] + ["0.2 nan? 1 2 3 4 5 6 7 8 9 10 11"])),
        "mc.txt: expected 13 columns": garble("mc.txt", "\n".join(" ".join(r.split()[:9]) for r in rows)),
        "m1w30.txt: sweep covers":
            garble("m1w30.txt", "\n".join(f"{v} {(v + 1) * 1e-12}" + " 1" * 11 for v in range(20))),
        "bias.txt: the beta multiplier has 0 operating points": garble("bias.txt", off),
        "switch.txt: 'gds' is not a number": garble("switch.txt", "gds = open\npgds = 1e-3\ncdb = 1e-15\n"),
        "'pgds_off' missing or not positive":
            garble("switch.txt", "gds = 1e-2\npgds = 1e-3\ncdb = 1e-15\ncgdo = 1e-15\n"),
        "'cp_on' missing or not positive": garble("pswitch.txt", "cp_off = 1e-15\n"),
    }
    for message, folder in cases.items():
        raises(fit.SizingError, message, fit.gm_id_tables, folder)


def test_missing_sweep_file_stops_fit_with_one_line(tmp_path, monkeypatch, capsys):
    for corner in fit.load_corners():
        write_sweeps(tmp_path / corner)
        for name in ("idvg.txt", "idvd.txt", "op.txt"):
            (tmp_path / corner / name).write_text("0 0\n")
    (tmp_path / "tt" / "noise.txt").unlink()
    monkeypatch.setattr(fit, "BUILD", tmp_path)
    assert fit.main(["fit.py", "fit", str(tmp_path / "out.json")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("fit.py: error: tt/noise.txt missing"), error


# MATCH AND NODE SOLUTION

LOSSLESS = math.inf


def circuit(**changes):
    """A bare core: 20 mS into X, MC far stronger, 400 ohm on RFOUT, no feedback and no capacitance."""
    base = {"source": 50.0, "c_rfin": 0.0, "c_block": 1e-6, "c_gate": 0.0, "r_gate": 1e12, "c_added": 0.0,
            "r_switch": 0.0, "c_switch": math.inf, "feedback": [], "c_fb": 3e-12, "c_gd": 0.0, "c_dg": 0.0,
            "c_x_gate": 0.0, "c_x_rfout": 0.0,
            "gm": 20e-3, "gds": 0.0, "c_x": 0.0, "gm_c": 1e3, "gds_c": 0.0, "ro": 400.0, "c_out": 0.0,
            "noise_m1": 0.0, "noise_mc": 0.0, "temp": 290.0}
    return dict(base, **changes)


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
    return circuit(c_block=c_block, c_gate=c_gate, r_gate=rp, gm=10e-3, ro=300.0, c_out=0.1e-12, temp=300.0), coil


def s11(network, frequency):
    return size.solve(network[0], frequency, network[1])["s11_db"]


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
    network, _ = lossless_match(frequency)
    assert size.solve(dict(network, c_gate=c_gate), frequency, coil)["s11_db"] < -30
    assert abs(q - math.sqrt(200.0 / (50.0 - size.coil_loss(coil, frequency)) - 1)) < 1e-12


def test_single_rc_drain_is_3_db_down_at_its_pole():
    resistance, capacitance = 400.0, 0.5e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    core = circuit(r_gate=50.0, ro=resistance, c_out=capacitance)
    no_coil = size.Coil(0.0, 8.0)
    flat = size.solve(core, pole / 1000, no_coil)["gain_db"]

    # half the EMF reaches the gate, so the gain is gm * R
    assert abs(flat - 20 * math.log10(20e-3 * resistance)) < 0.01
    assert abs(size.solve(core, pole, no_coil)["gain_db"] - flat + 3.0103) < 0.05
    assert abs(size.solve(core, 2 * pole, no_coil)["gain_db"] - flat + 6.9897) < 0.05


def test_wiring_across_the_cascode_is_carried_back_by_it():
    """Current that X's wiring to RFOUT takes into X leaves through MC again when X has no other path, for any
    MC; with 0.5 pF more on X and MC at 20 mS part of it stays, and the drain pole moves."""
    resistance, capacitance = 400.0, 0.5e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    no_coil = size.Coil(0.0, 8.0)
    core = circuit(r_gate=50.0, ro=resistance, c_out=capacitance)
    for gm_c in (1e3, 20e-3):
        base = size.solve(dict(core, gm_c=gm_c), pole, no_coil)["gain_db"]
        assert abs(size.solve(dict(core, gm_c=gm_c, c_x_rfout=capacitance), pole, no_coil)["gain_db"] - base) < 1e-9
    weak = dict(core, gm_c=20e-3, c_x=0.5e-12)
    shift = size.solve(dict(weak, c_x_rfout=capacitance), pole, no_coil)["gain_db"] - size.solve(
        weak, pole, no_coil)["gain_db"]
    assert abs(shift) > 0.1, shift


def test_sizing_functions_take_their_frequency():
    assert not hasattr(size, "FREQUENCY")
    network, _ = lossless_match(2.4e9)
    lossless = size.Coil(0.0, LOSSLESS)
    y_gate = size.gate_admittance(network, 2.4e9)
    assert abs(y_gate.real - 1 / 200.0) < 1e-9
    assert abs(size.match_capacitance(y_gate, 2.4e9, lossless)) < 1e-18

    # the same gate at 1 GHz needs 2.4 times its capacitance, 1.4 times of it added
    added = size.match_capacitance(size.gate_admittance(network, 1e9), 1e9, lossless)
    assert abs(added / network["c_gate"] - 1.4) < 1e-6


# NODE X

def single_device(core, frequency, coil, rf):
    """Gain, S11 and NF of the single-device core of the earlier sizing: nodes RFIN, GATE and the drain,
    gm and Ro at the drain, Rf behind Cfb from drain to gate, and no node X; gm may be complex."""
    omega = 2 * math.pi * frequency
    y_block = 1j * omega * core["c_block"]
    y_rf = 1 / (rf + 1 / (1j * omega * core["c_fb"]))
    y_shunt = 1 / (core["r_switch"] + 1 / (1j * omega * core["c_added"]))
    gate = y_block + 1j * omega * core["c_gate"] + 1 / core["r_gate"] + y_shunt + y_rf
    drain = 1 / core["ro"] + 1j * omega * core["c_out"] + y_rf
    matrix = np.array([[1j * omega * core["c_rfin"] + y_block, -y_block, 0], [-y_block, gate, -y_rf],
                       [0, core["gm"] - y_rf, drain]])
    r_coil = size.coil_loss(coil, frequency)
    y_source = 1 / (core["source"] + r_coil + 1j * omega * coil.inductance)
    z_in = r_coil + 1j * omega * coil.inductance + np.linalg.inv(matrix)[0, 0]
    matrix[0, 0] += y_source
    z = np.linalg.inv(matrix)[2]
    to_out = abs(z) ** 2
    source = 4 * size.BOLTZMANN * size.T0 * core["source"] * abs(y_source) ** 2 * to_out[0]
    others = 4 * size.BOLTZMANN * core["temp"] * (r_coil * abs(y_source) ** 2 * to_out[0]
                                                  + (1 / core["r_gate"] + y_shunt.real) * to_out[1]
                                                  + y_rf.real * abs(z[1] - z[2]) ** 2 + to_out[2] / core["ro"]
                                                  + core["noise_m1"] * to_out[2])
    return {"gain_db": 20 * math.log10(2 * abs(z[0] * y_source)),
            "s11_db": 20 * math.log10(abs((z_in - 50) / (z_in + 50))), "nf_db": 10 * math.log10(1 + others / source)}


def test_strong_cascode_reduces_to_the_single_device_core():
    """With MC's gm very large, X is held at ground: M1's gds and node X drop out, MC's own noise vanishes,
    and Cgd loads the gate to ground while its current goes on to RFOUT with M1's."""
    rf = 1400.0
    cascode = circuit(c_rfin=138e-15, c_block=18.9e-12, c_gate=0.6e-12, r_gate=20e3, c_added=0.9e-12, r_switch=8.0,
                      feedback=[(rf / 4 * 3, 0.0, 4, 3)], c_gd=60e-15, c_dg=60e-15, gm=33e-3, gds=1.5e-3, c_x=0.4e-12,
                      gm_c=1e7, gds_c=1e-3, ro=211.0, c_out=0.35e-12, noise_m1=2.0 * 33e-3, noise_mc=1.5e7,
                      temp=378.15)
    for frequency, coil in ((1e9, size.Coil(14e-9, 8.0)), (2.4e9, size.Coil(5e-9, 8.0))):
        single = dict(cascode, c_gate=0.66e-12, gm=33e-3 - 2j * math.pi * frequency * 60e-15)
        ours, theirs = size.solve(cascode, frequency, coil), single_device(single, frequency, coil, rf)
        for key in ("gain_db", "s11_db", "nf_db"):
            assert abs(ours[key] - theirs[key]) < 2e-3, (frequency, key, ours[key], theirs[key])

    # a cascode of finite gm does not reduce
    weak = size.solve(dict(cascode, gm_c=30e-3), 2.4e9, size.Coil(5e-9, 8.0))
    assert abs(weak["gain_db"] - single_device(single, 2.4e9, size.Coil(5e-9, 8.0), rf)["gain_db"]) > 0.1


def test_cgd_sees_a_miller_factor_of_one_plus_gm_over_gm_c():
    """So does the wiring from X to GATE."""
    for gm_c in (15e-3, 60e-3):
        for changes in ({"c_gd": 50e-15, "c_dg": 50e-15}, {"c_x_gate": 50e-15}):
            y_gate = size.gate_admittance(circuit(gm=30e-3, gm_c=gm_c, **changes), 1e6)
            assert abs(y_gate.imag / (2 * math.pi * 1e6) / (50e-15 * (1 + 30e-3 / gm_c)) - 1) < 1e-3, (gm_c, changes)


def test_pad_impedance_through_cblock_is_that_of_the_whole_matrix():
    core = circuit(c_rfin=138e-15, c_block=18.9e-12, c_gate=0.6e-12, r_gate=20e3, c_added=0.9e-12, r_switch=8.0,
                   feedback=[(1000.0, 3e-15, 4, 1), (1000.0, 3e-15, 5, 2)], c_gd=60e-15, c_dg=110e-15, gm=33e-3,
                   gds=1.5e-3, c_x=0.4e-12, c_x_gate=14e-15, c_x_rfout=28e-15, gm_c=30e-3, ro=211.0, c_out=0.3e-12)
    for frequency in (1e9, 2.4e9):
        omega = 2 * math.pi * frequency
        whole = np.linalg.inv(sum(size.admittance_matrices(core, omega)))[size.RFIN, size.RFIN]
        through = size.pad_from_gate(core, omega, size.gate_admittance(core, frequency))
        assert abs(through / whole - 1) < 1e-9, frequency


def test_ladder_of_units_is_its_resistance_without_capacitance():
    y = size.ladder(2 * math.pi * 2.4e9, 1000.0, 0.0, 4, 3)
    assert np.allclose(y, 3 / 4000.0 * np.array([[1, -1], [-1, 1]]))

    # one unit: half its capacitance at each end
    omega = 2 * math.pi * 2.4e9
    y = size.ladder(omega, 1000.0, 3e-15, 1)
    assert abs(y[0, 0] - (1e-3 + 1j * omega * 1.5e-15)) < 1e-12 and abs(y[0, 1] + 1e-3) < 1e-12

    # two units against the nodal solution of their middle node, and a switch at the far end
    half = 1j * omega * 1.5e-15
    middle = 2e-3 + 2 * half
    y11 = 1e-3 + half - 1e-6 / middle
    assert abs(size.ladder(omega, 1000.0, 3e-15, 2)[0, 0] - y11) < 1e-12
    assert abs(1 / size.ladder(omega, 1000.0, 0.0, 1, 1, 500.0)[0, 0] - 1500.0) < 1e-9


# CONSTANT-GM BIAS

def bias_params(m1_rise, ib_rise, res):
    """Two corners whose M1 gm/ID is flat, 'hot' with M1's gm/ID, MB1's current and the resistors scaled."""
    def table(value):
        return {"finger_w": [2e-6, 4e-6], "density": [0.01, 1.0, 100.0], "gm_id": [[value] * 3, [value] * 3]}

    corners = {}
    for name, m1, ib, r in (("tt", 10.0, 80e-6, 1000.0), ("hot", 10.0 * m1_rise, 80e-6 * ib_rise, 1000.0 * res)):
        corners[name] = {"r_unit_l8": r, "r_unit_l16": 2 * r, "m1": table(m1), "bias": {"ib": ib}}
    return {"corners": corners}


def test_core_current_follows_mb1_current():
    values = size.gm_rf_over_corners(bias_params(1.0, 1.25, 1.0), 3e-6, 2e-3, (size.UNIT_LENGTH, (2,)))
    assert abs(values["tt"] - 2e-3 * 10.0 * 2000.0) < 1e-9
    assert abs(values["hot"] / values["tt"] - 1.25) < 1e-12


def test_gm_rf_follows_m1_gm_id_and_rf_units():
    values = size.gm_rf_over_corners(bias_params(1.1, 1.0, 0.9), 2.5e-6, 2e-3, (size.UNIT_LENGTH, (5, 5, 5, 5)))
    assert abs(values["hot"] / values["tt"] - 1.1 * 0.9) < 1e-12


def test_finger_outside_the_sweep_is_refused():
    raises(size.SizingError, "finger_w 5e-06 is outside the sweep's 2e-06 to 4e-06", size.gm_rf_over_corners,
           bias_params(1.0, 1.0, 1.0), 5e-6, 2e-3, (size.UNIT_LENGTH, (1,)))


# RESISTOR NETWORKS

def units(name, strings, first="RFOUT", last="FB"):
    """Netlist lines of parallel strings of units from first to last."""
    lines = []
    for k, series in enumerate(strings):
        nodes = [first] + [f"N{k}_{j}" for j in range(1, series)] + [last]
        lines += [f"x{name}{k}_{j} {a} {b} VSS sky130_fd_pr__res_high_po w=2.85 l=8"
                  for j, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    return lines


def test_unequal_strings_are_read_and_solved(tmp_path):
    for strings in ((4, 5, 5, 6), (6, 5, 5, 4), (2, 3)):
        path = tmp_path / "strings.spice"
        path.write_text("\n".join(units("r", strings)) + "\n")
        resistors = size.of_model(size.read_netlist(path), "res_high_po")
        network = size.unit_network(path, "Rf", resistors, "RFOUT", "FB")
        assert network == (8e-6, tuple(sorted(strings))), network

    # 1 / (1/4 + 2/5 + 1/6) of a 1000 ohm unit; equal strings of 5 would read 1250 ohm
    corner = {"r_unit_l8": 1000.0, "r_unit_l16": 2000.0}
    assert abs(size.network_resistance(corner, (8e-6, (4, 5, 5, 6))) - 1000.0 * 60 / 49) < 1e-9
    assert abs(size.network_resistance(corner, (8e-6, (5, 5, 5, 5))) - 1250.0) < 1e-9

    # a unit that bridges two strings, or one that hangs from a string, is no string of units
    path = tmp_path / "bridged.spice"
    for extra in ("xbridge N0_2 N1_2 VSS sky130_fd_pr__res_high_po w=2.85 l=8",
                  "xspur N0_2 SPUR VSS sky130_fd_pr__res_high_po w=2.85 l=8"):
        path.write_text("\n".join(units("r", (4, 5)) + [extra]) + "\n")
        resistors = size.of_model(size.read_netlist(path), "res_high_po")
        raises(size.SizingError, "Rf is not parallel strings of units", size.unit_network, path, "Rf", resistors,
               "RFOUT", "FB")


def test_unequal_strings_load_the_nodes_as_their_ladders():
    """Without capacitance the strings of band_circuit add up to the network's conductance, the second
    string's pfet in series with its own units."""
    point = {"switch": {"p_ron_w": 500.0 * 40e-6, "p_con_per_m": 0.0, "p_roff_w": 1e9, "p_coff_per_m": 0.0,
                        "ron_w": 1e-3, "coff_per_m": 1e-9},
             "unit": 1000.0, "c_unit": 0.0, "noise": {1e9: (0.0, 0.0)}, "cap": 1.0, "res": 1.0, "c_gs": 0.0,
             "c_gd": 0.0, "c_dg": 0.0, "gm": 0.0, "gds": 0.0, "c_x": 0.0, "gm_c": 1.0, "gds_c": 0.0, "ro": 1e3,
             "c_out": 0.0, "temp": 300.0}
    design = {"feedback_switch_w": 40e-6, "rf_network": (8e-6, (4, 5, 5, 6)), "rf_2g4_units": 3, "c_gs_added": 0.0,
              "switch_w": 100e-6, "c_fb": 3e-12, "ro_network": (8e-6, (1,)), **size.WIRING}
    omega = 2 * math.pi * 1e9
    for high, expected in ((False, 49 / 60e3), (True, 49 / 60e3 + 1 / 3500.0)):
        band = size.Band("test", 1e9, high, size.Coil(1e-9, 8.0))
        strings = size.band_circuit(design, point, band)["feedback"]
        total = sum(size.ladder(omega, *string)[0, 0] for string in strings)
        assert abs(total.real / expected - 1) < 1e-6, (high, total)
    assert [string[2:4] for string in strings[:3]] == [(4, 1), (5, 2), (6, 1)]


def test_feedback_options_keep_the_fewest_units_for_each_value(params):
    options = size.feedback_options(params["corners"]["tt"])
    values = [size.network_resistance(params["corners"]["tt"], network) for network in options]
    assert all(b > a for a, b in zip(values, values[1:]))
    assert all(size.RF_RANGE[0] <= value <= size.RF_RANGE[1] for value in values)
    assert (8e-6, (4, 5, 5, 6)) in options and (8e-6, (2,)) in options and (8e-6, (4, 4)) not in options
    for _, strings in options:
        assert sum(strings) <= size.RF_UNITS_MAX and strings[-1] - strings[0] <= size.RF_SPAN


# BUILT CORE

def test_core_netlist_is_read():
    core = size.read_core(CORE)
    assert abs(core["finger_w"] - 3.75e-6) < 1e-12 and core["nf"] == 100 and abs(core["l"] - 0.15e-6) < 1e-12
    assert core["mc_fingers"] == 20 and abs(core["mc_finger_w"] - 3.5e-6) < 1e-12
    assert abs(core["mc_l"] - 0.15e-6) < 1e-12
    assert core["ro_network"] == (8e-6, (1, 1, 1, 1, 1, 1)) and core["rf_network"] == (8e-6, (2, 3))
    assert core["rf_2g4_units"] == 4
    assert abs(core["feedback_switch_w"] - 40e-6) < 1e-12 and abs(core["switch_w"] - 140e-6) < 1e-12
    assert abs(core["cgs_area"] - 21.4e-6 ** 2) < 1e-15 and abs(core["cfb_area"] - 38.7e-6 ** 2) < 1e-15


def test_garbled_core_netlist_stops_with_one_line(tmp_path):
    text = CORE.read_text()
    cases = {
        "not found": None,
        "no single M1": text.replace("xm1 X GATE VSS", "xm1 X GATEX VSS"),
        "no single MC": text.replace("xmc RFOUT VCAS X", "xmc RFOUT VDD X"),
        "'w=2.x5' is not a number": text.replace("xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85",
                                                 "xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.x5"),
        "Rf is not made of equal units": text.replace("xrfb3 FBB2 FB VSS sky130_fd_pr__res_high_po w=2.85",
                                                      "xrfb3 FBB2 FB VSS sky130_fd_pr__res_high_po w=1.41"),
        "Rf is not parallel strings of units": text.replace("xrfb2 FBB1 FBB2", "xrfb2 FBA1 FBB2"),
        "no Ro units between RFOUT and VDD": "".join(line + "\n" for line in text.splitlines()
                                                     if not line.startswith("xro")),
        "no single Cgs'": text.replace("xcgs GATE CSW", "xcgs GATE VSS"),
        "no single second feedback string's pfet": text.replace("xswf FBG4 BANDB FB", "xswf FBG4 BANDB FBX"),
        "M1 lacks 'nf'": text.replace("w=375 l=0.15 nf=100", "w=375 l=0.15"),
    }
    for message, garbled in cases.items():
        path = tmp_path / "lna_core.spice"
        path.unlink(missing_ok=True)
        if garbled is not None:
            assert garbled != text, message
            path.write_text(garbled)
        result = run_size(tmp_path, "--core", str(path))
        stops_with_one_line(result, message)
        assert result.stdout == "", message


def test_bias_of_another_size_stops_the_sizing(tmp_path):
    assert size.read_bias(BIAS) == 8
    text = BIAS.read_text()
    cases = {"'xmb1' is not the 60 / 1 / 5 that sizing/nfet_sweep.sp solves":
             text.replace("xmb1 D1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=5",
                          "xmb1 D1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4"),
             "'xmcb' is not the 1.05 / 0.15 / 1": text.replace("xmcb VCAS VCAS SCAS VSS sky130_fd_pr__nfet_01v8 w=1.05",
                                                              "xmcb VCAS VCAS SCAS VSS sky130_fd_pr__nfet_01v8 w=2.1"),
             "'xmi' is not whole fingers of MB1's": text.replace("xmi DI VN VSS VSS sky130_fd_pr__nfet_01v8 w=96",
                                                                 "xmi DI VN VSS VSS sky130_fd_pr__nfet_01v8 w=94")}
    for message, garbled in cases.items():
        assert garbled != text, message
        path = tmp_path / "lna_bias.spice"
        path.write_text(garbled)
        raises(size.SizingError, message, size.read_bias, path)


def test_bench_coil_is_read_from_its_inductor_line(tmp_path):
    assert math.isclose(size.read_coil(size.BENCH_2G4), 5.4e-9)
    deck = tmp_path / "ac_2g4.sp"
    deck.write_text("lcoil coil_in coil_mid 5.2n\nrcoil coil_mid rfin 9.8\n")
    assert math.isclose(size.read_coil(deck), 5.2e-9)
    for text in ("lcoil coil_in coil_mid {coil}\n", "rcoil coil_mid rfin 9.8\n", "lcoil coil_in coil_mid 5.x2n\n",
                 None):
        deck.unlink(missing_ok=True)
        if text is not None:
            deck.write_text(text)
        raises(size.SizingError, "lcoil" if text is not None else "not readable", size.read_coil, deck)


def test_built_core_lies_in_the_search(params):
    core = size.read_core(CORE)
    assert any(abs(core["finger_w"] - finger_w) < 1e-12 for finger_w in size.FINGER_GRID)
    assert core["mc_fingers"] in size.MC_FINGER_COUNTS and core["rf_2g4_units"] in size.RF_2G4_UNITS
    assert set(core["ro_network"][1]) == {1} and len(core["ro_network"][1]) <= size.RO_PARALLEL_MAX
    assert core["rf_network"] in size.feedback_options(params["corners"]["tt"])
    assert any(abs(core["switch_w"] - width) < 1e-12 for width in size.SWITCH_WIDTHS)
    assert abs(core["feedback_switch_w"] - size.FEEDBACK_SWITCH_W) < 1e-12
    assert size.read_bias(BIAS) in size.MIRROR_FINGERS
    steps = size.read_coil(size.BENCH_2G4) / size.COIL_STEP
    assert abs(steps - round(steps)) < 1e-6


# LEAF SCHEMATICS

@pytest.fixture(scope="module")
def leaf(params):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return report.start_leaf_runs(params, size.read_coil(size.BENCH_2G4))()


def test_nodal_solution_agrees_with_the_leaf_schematics(params, built, leaf):
    """NF within 0.3 dB in both bands at every corner, the 2.4 GHz gain within its gap, gm*Rf within its
    margin and the bias model's core and supply currents within 2 %."""
    for band, corners in report.differences(built.results, leaf, "nf_db").items():
        assert max(abs(value) for value in corners.values()) <= report.NF_AGREEMENT_DB, (band, corners)
    gain = report.differences(built.results, leaf, "gain_db")
    assert max(gain["2.4 GHz"].values()) <= size.GAIN_GAP_2G4_DB, gain
    assert max(abs(value) for value in gain["1 GHz"].values()) <= 0.3, gain
    for name, run in leaf.items():
        assert abs(built.points[name]["gm_rf"] - run["gm_1g"] * built.points[name]["rf"]) <= size.GM_RF_MARGIN, name
        assert abs(built.results["1 GHz"][name]["id"] / run["id_1g"] - 1) < 0.02, name
    assert abs(built.design["supply"] / leaf["tt"]["supply_1g"] - 1) < 0.02


def test_leaf_deck_carries_the_extracted_wiring(tmp_path):
    deck = report.LEAF_DECK.read_text()
    for key in size.WIRING:
        assert deck.count("{" + key + "}") == 2, key
    for node in ("xdut1.xcore.x", "xdut2.xcore.x", "xdut1.gate", "xdut2.gate"):
        assert node in deck, node


def test_garbled_leaf_run_stops_with_one_line(tmp_path, params, monkeypatch):
    path = tmp_path / "leaf.txt"
    path.write_text("gain_1g = 19.9\nnf_1g = 3.5\n")
    raises(size.SizingError, "lacks id_1g, id_2g4", report.read_leaf, path)
    path.write_text("".join(f"{key} = 1.0\n" for key in report.LEAF_KEYS).replace("nf_2g4 = 1.0", "nf_2g4 = nan"))
    raises(size.SizingError, "lacks nf_2g4", report.read_leaf, path)
    raises(size.SizingError, "not written", report.read_leaf, tmp_path / "absent.txt")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    raises(size.SizingError, "PDK_ROOT is not set", report.start_leaf_runs, params, 6.0e-9)


# CHOICE

def test_currents_come_in_whole_mi_fingers(params):
    ib = params["corners"]["tt"]["bias"]["ib"]
    assert abs(size.finger_current(params, 8) - 8 * 20 * ib / 5) < 1e-15

    # the core, MR at a tenth of it and the reference at a twentieth
    assert abs(size.supply_current(2e-3) - (2.3e-3 + size.OTHER_CURRENT)) < 1e-12
    assert list(size.MIRROR_FINGERS) == [6, 7, 8, 9]


def corners_with(key, values, **others):
    return {name: {key: value, **others} for name, value in zip(("tt", "slow_hot"), values)}


def test_band_rows_take_the_worst_corner_with_their_margins():
    low, high = size.BANDS
    good = {"gain_db": 20.0, "s11_db": -20.0, "nf_db": 3.0}
    ceiling = size.ROW_NF_DB - size.NF_EXTRACTION_DB
    floor = size.ROW_GAIN_DB + size.GAIN_MISMATCH_DB + size.GAIN_GAP_2G4_DB
    s11 = size.ROW_S11_DB - size.S11_MISMATCH_DB
    for key, band, name, bad, fine in (("nf_db", low, "1 GHz NF", ceiling + 0.01, ceiling - 0.01),
                                       ("gain_db", high, "2.4 GHz gain", floor - 0.01, floor + 0.01),
                                       ("s11_db", high, "2.4 GHz S11", s11 + 0.01, s11 - 0.01)):
        others = {k: v for k, v in good.items() if k != key}
        for values in ((good[key], bad), (bad, good[key])):
            assert size.missed(size.band_rows(band, corners_with(key, values, **others))) == [name], (key, values)
        assert size.missed(size.band_rows(band, corners_with(key, (good[key], fine), **others))) == [], key

    # the 1 GHz gain has no nodal gap
    assert size.missed(size.band_rows(low, corners_with("gain_db", (20.0, floor - 0.1), s11_db=-20.0, nf_db=3.0))) == []


def test_targets_take_the_worst_corner_in_their_order():
    points = corners_with("gm_rf", (50.0, 52.0))
    results = {"1 GHz": corners_with("nf_db", (3.0, 3.8), s11_db=-20.0),
               "2.4 GHz": corners_with("gain_db", (18.0, 17.0), s11_db=-20.0)}
    checks = size.targets({"supply": 2.5e-3}, points, results)
    assert [check.name for check in checks] == ["S11", "2.4 GHz gain", "gm*Rf", "1 GHz NF", "supply"]
    assert size.missed(checks) == []
    for band, name, key, values, expected in (("2.4 GHz", "S11", "s11_db", (-20.0, -13.9), "S11"),
                                              ("1 GHz", "S11", "s11_db", (-13.9, -20.0), "S11"),
                                              ("2.4 GHz", "gain", "gain_db", (17.0, 16.2), "2.4 GHz gain"),
                                              ("1 GHz", "NF", "nf_db", (3.9, 3.0), "1 GHz NF")):
        changed = {**results, band: {corner: dict(results[band][corner], **{key: value})
                                     for corner, value in zip(("tt", "slow_hot"), values)}}
        assert size.missed(size.targets({"supply": 2.5e-3}, points, changed)) == [expected], (band, key)
    for values in ((46.9, 50.0), (50.0, 53.1)):
        assert size.missed(size.targets({"supply": 2.5e-3}, corners_with("gm_rf", values), results)) == ["gm*Rf"]
    assert size.missed(size.targets({"supply": 2.7e-3}, points, results)) == ["supply"]


def candidate(idrain, excesses, nf_1g=3.5, gain_2g4=17.0, rows_missed=False):
    """A trial with the given target excesses in order, and figures for the tie-breaks."""
    results = {"1 GHz": corners_with("nf_db", (nf_1g - 0.5, nf_1g)),
               "2.4 GHz": corners_with("gain_db", (gain_2g4 + 1, gain_2g4))}
    rows = [size.Check("row", "", "", 0.5 if rows_missed else -0.5)]
    targets = [size.Check(f"target {k}", f"{excess:+.2f}", "", excess) for k, excess in enumerate(excesses)]
    return size.Trial({"id": idrain}, None, results, rows, targets)


def test_pick_is_the_least_current_then_lowest_nf_then_largest_gain():
    cheap = candidate(1.6e-3, (-1, -1), nf_1g=3.8)
    quiet = candidate(2.0e-3, (-1, -1), nf_1g=3.5)
    strong = candidate(2.0e-3, (-1, -1), nf_1g=3.5, gain_2g4=17.5)
    broken = candidate(1.3e-3, (-1, -1), rows_missed=True)
    for order in ([cheap, quiet, strong, broken], [broken, strong, quiet, cheap]):
        assert size.choose(order) == (cheap, [])
    for order in ([quiet, candidate(2.0e-3, (-1, -1), nf_1g=3.6, gain_2g4=18.0)],
                  [candidate(2.0e-3, (-1, -1), nf_1g=3.6, gain_2g4=18.0), quiet]):
        assert size.choose(order)[0] is quiet
    for order in ([quiet, strong], [strong, quiet]):
        assert size.choose(order)[0] is strong
    assert size.choose([broken]) == (None, [])


def test_a_target_that_no_core_meets_is_set_aside_with_its_best_figure():
    """The first target is met by two, the second by none of them, so it is set aside with the least excess
    of those two, and the third then decides; held in both orders."""
    near = candidate(2.0e-3, (-1, 0.3, -1))
    far = candidate(1.6e-3, (-1, 0.6, -1))
    loud = candidate(1.3e-3, (-1, 0.1, 0.2))
    mismatched = candidate(1.0e-3, (0.5, -1, -1))
    for order in ([near, far, loud, mismatched], [mismatched, loud, far, near]):
        pick, aside = size.choose(order)
        assert pick is far
        assert [(check.name, check.excess) for check in aside] == [("target 1", 0.1)]

    # a target met by one core is kept, however much current that core takes
    costly = candidate(3.0e-3, (-1, -1, -1))
    for order in ([near, far, costly], [costly, far, near]):
        assert size.choose(order) == (costly, [])

    # the best figure of a later target is taken among the cores that the earlier targets kept
    kept = candidate(2.0e-3, (-1, 0.5))
    dropped = candidate(1.6e-3, (0.2, 0.1))
    for order in ([kept, dropped], [dropped, kept]):
        assert size.choose(order) == (kept, [kept.targets[1]])

    # one set aside after another, each with the least excess
    first, second = candidate(2.0e-3, (0.4, 0.3)), candidate(1.6e-3, (0.2, 0.6))
    for order in ([first, second], [second, first]):
        assert size.choose(order) == (second, [second.targets[0], first.targets[1]])


def test_coil_lands_on_its_step_at_the_better_neighbour(params, built):
    high = size.BANDS[1]._replace(coil=size.Coil(None, size.COIL_Q))
    coil = size.centre_coil(built.design, built.points, high)
    assert abs(coil / size.COIL_STEP - round(coil / size.COIL_STEP)) < 1e-9

    def worst(inductance):
        design = dict(built.design, coils={**built.design["coils"], high.name: inductance})
        return max(c["s11_db"] for c in size.evaluate(design, built.points, [high])[high.name].values())
    assert worst(coil) <= min(worst(coil - size.COIL_STEP), worst(coil + size.COIL_STEP))


def test_search_stays_in_the_tables(params):
    """Every core of the search at every MI reads its devices inside the kit's tables."""
    assert sum(len(size.cores(params, mirror_fingers)) for mirror_fingers in size.MIRROR_FINGERS) > 0


def test_built_core_is_the_pick(params, built, surveyed):
    pick, _ = size.choose(surveyed)
    assert pick is not None, "no core of the search meets every row, so spice/lna_core.spice has no pick to follow"
    differ = [row[0] for row in report.agreement(params, pick.design, built.design) if not row[3]]
    assert differ == [], differ


def test_committed_run_writes_its_record(tmp_path):
    result = run_size(tmp_path)
    sizes = json.loads((tmp_path / "sizes.json").read_text())
    assert set(sizes["built"]["bands"]) == {"1 GHz", "2.4 GHz"}
    assert "NODAL AGAINST THE LEAF SCHEMATICS" in result.stdout and "BUILT" in result.stdout
    assert "pick and built" in result.stdout
    assert f"{size.read_coil(size.BENCH_2G4) * 1e9:.1f}" in result.stdout
    assert result.returncode == (0 if "pick" in sizes else 1), result.stderr
