import importlib.util
import json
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
    for message, text in cases.items():
        path = tmp_path / "params.json"
        path.write_text(text)
        result = run_size(path, tmp_path)
        assert result.returncode != 0, message
        assert "Traceback" not in result.stderr, message
        assert result.stderr.strip().count("\n") == 0, result.stderr
        assert result.stderr.startswith("size.py: error:") and message in result.stderr, result.stderr


# FEEDBACK RESISTOR

def test_rf_for_rp_follows_eq_2_both_ways():
    gm, rl = 20e-3, 400.0
    rf = size.rf_for_rp(200.0, gm, rl)
    assert abs(rf - 1400.0) < 1e-9
    assert abs(size.rp_of(gm, rl, rf) - 200.0) < 1e-9
    assert abs(size.rp_of(35e-3, 230.0, 1390.0) - 179.006) < 1e-3


def test_committed_sizes_meet_targets(tmp_path):
    result = run_size(PARAMS, tmp_path)
    assert result.returncode == 0, result.stderr
    sizes = json.loads((tmp_path / "sizes.json").read_text())
    tt = sizes["corners"]["tt"]
    assert abs(tt["rp"] - 200) < 20
    assert tt["s11_db"] < -10
    assert all(corner["nf_db"] < 5 for corner in sizes["corners"].values())
    assert all(corner["gain_db"] > 15 for corner in sizes["corners"].values())
