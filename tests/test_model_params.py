import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import params  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = CASES / "model_cells.spice"
RUN = CASES / "model_run"
AC_DECK = CASES / "model_ac.sp"
AC_DECK_2G4 = CASES / "model_ac_2g4.sp"
# the fixture's second string: two units from RFOUT through FBG1 to the switch at FBG2
STRING = {"xcore_FBG1": 0.5, "xcore_FBG2": 1.0}


@pytest.fixture
def run_dir(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def edit_run(run_dir, name, old, new):
    """One block run's log with one figure's line changed."""
    log = run_dir / f"{name}.log"
    text = log.read_text()
    assert old in text, old
    log.write_text(text.replace(old, new))


def edited_lna(tmp_path, old, new):
    """The lna subcircuit of the cells fixture with one line changed."""
    text = CELLS.read_text()
    assert old in text, old
    (tmp_path / "cells.spice").write_text(text.replace(old, new))
    return params.subckt_lines(tmp_path / "cells.spice", "lna")


def test_spice_numbers_keep_their_suffixes():
    assert params.spice_number("14n") == pytest.approx(14e-9)
    assert params.spice_number("1.17968k") == pytest.approx(1179.68)
    assert params.spice_number("3meg") == pytest.approx(3e6)
    assert params.spice_number("2M") == pytest.approx(2e-3)
    assert params.spice_number("1.3792e-13") == pytest.approx(1.3792e-13)
    assert params.spice_number("38.7") == pytest.approx(38.7)
    with pytest.raises(params.ParameterError):
        params.spice_number("fast")


def test_capacitors_are_read_pair_by_pair():
    wiring, mims = params.extracted_capacitance(params.subckt_lines(CELLS, "lna"), STRING)
    # gate to drain bridges the feedback branch, written in either order
    assert wiring["C_GATE_DRAIN"] == pytest.approx(9e-15)
    assert wiring["C_IN_GATE"] == pytest.approx(500e-15)
    assert wiring["C_FB_GATE"] == pytest.approx(100e-15)
    assert wiring["C_FB_DRAIN"] == pytest.approx(3e-15)
    # to VSS, VDD, VBIAS or an inner net of Rf: a node shunt; half of FBG1's 4 fF is RFOUT's
    assert wiring["C_GATE"] == pytest.approx(60e-15)
    assert wiring["C_DRAIN"] == pytest.approx(104e-15)
    assert wiring["C_IN"] == pytest.approx(100e-15)
    assert wiring["C_FB"] == pytest.approx(25e-15)
    assert sorted(mims) == [("CBLOCK", 90, 90), ("CFB", 30, 30), ("CGS_ADDED", 10, 10)]


def test_node_x_and_the_second_string_are_read_pair_by_pair():
    wiring, mims = params.extracted_capacitance(params.subckt_lines(CELLS, "lna"), STRING)
    # X: 8 fF to VSS and 7 fF to VCAS, which is an AC ground
    assert wiring["C_X"] == pytest.approx(15e-15)
    assert wiring["C_GATE_X"] == pytest.approx(5e-15)
    assert wiring["C_X_DRAIN"] == pytest.approx(2e-15)
    # FBG1, halfway along, splits its 4 fF to VSS and its 6 fF to RFOUT between RFOUT and FBG2
    assert wiring["C_STRING"] == pytest.approx(2e-15 + 3e-15)
    assert wiring["C_STRING_DRAIN"] == pytest.approx(3e-15)
    assert wiring["C_STRING_FB"] == pytest.approx(1e-15)


def test_string_nets_read_without_their_places_land_elsewhere():
    # the same netlist with the string unknown: its nets are AC grounds, so the figures move
    wiring, mims = params.extracted_capacitance(params.subckt_lines(CELLS, "lna"))
    assert wiring["C_STRING"] == 0.0 and wiring["C_STRING_DRAIN"] == 0.0
    assert wiring["C_DRAIN"] == pytest.approx(108e-15)
    assert wiring["C_FB"] == pytest.approx(26e-15)


def test_x_coupled_to_a_node_without_a_branch_is_refused(tmp_path):
    with pytest.raises(params.ParameterError, match="no branch"):
        params.extracted_capacitance(edited_lna(tmp_path, "C19 xcore_x RFOUT 2f", "C19 xcore_x RFIN 2f"), STRING)


def test_second_string_is_found_with_its_places():
    lines = params.subckt_lines(CELLS, "lna_core")
    units = params.resistor_network(lines, params.UNIT)
    switch, string, places = params.second_string(lines, units)
    assert switch == "FBG2"
    assert sorted(string) == [("FBG1", "FBG2"), ("RFOUT", "FBG1")]
    assert places == pytest.approx({"FBG1": 0.5, "FBG2": 1.0})
    assert params.units_between(string, "RFOUT", switch) == pytest.approx(2.0)


@pytest.mark.parametrize("old, new, message", [
    ("xswf FBG2 BANDB FB VDD sky130_fd_pr__pfet_01v8", "xswf FBG2 BANDB FBX VDD sky130_fd_pr__pfet_01v8", "0 pfets"),
    ("xrg2 FBG1 FBG2 VSS", "xrg2 FBA1 FBG2 VSS", "joined to Rf"),
    ("xrg1 RFOUT FBG1 VSS", "xrg1 FBG3 FBG1 VSS", "no resistor reaches RFOUT"),
])
def test_broken_second_string_is_refused(tmp_path, old, new, message):
    text = CELLS.read_text()
    assert old in text, old
    (tmp_path / "cells.spice").write_text(text.replace(old, new))
    lines = params.subckt_lines(tmp_path / "cells.spice", "lna_core")
    with pytest.raises(params.ParameterError, match=message):
        params.second_string(lines, params.resistor_network(lines, params.UNIT))


def test_cgs_added_is_read_as_a_series_branch_through_the_switch_node():
    # Cgs' sits between GATE and the switch's drain, with the node's own wiring beside it; the
    # switch's gate net BANDB is driven by the inverter, so it is an AC ground like VSS.
    wiring, mims = params.extracted_capacitance(params.subckt_lines(CELLS, "lna"), STRING)
    assert ("CGS_ADDED", 10, 10) in mims
    assert wiring["C_GATE_SW"] == pytest.approx(12e-15)
    assert wiring["C_SW"] == pytest.approx(11e-15)
    assert wiring["C_GATE"] == pytest.approx(60e-15)


def test_cgs_added_to_ground_is_refused_once_the_switch_exists(tmp_path):
    with pytest.raises(params.ParameterError, match="no branch for a MIM"):
        params.extracted_capacitance(edited_lna(tmp_path, "X2 gate xcore_csw sky130", "X2 gate VSS sky130"))


def test_switch_node_coupled_to_the_drain_is_refused(tmp_path):
    with pytest.raises(params.ParameterError, match="no branch"):
        params.extracted_capacitance(edited_lna(tmp_path, "C16 xcore_bandb xcore_csw 4f", "C16 RFOUT xcore_csw 4f"))


def test_capacitor_the_model_has_no_branch_for_is_refused(tmp_path):
    with pytest.raises(params.ParameterError, match="no branch"):
        params.extracted_capacitance(edited_lna(tmp_path, "C13 EN VSS 20f", "C13 RFIN RFOUT 20f"))


def test_missing_feedback_mim_is_refused(tmp_path):
    with pytest.raises(params.ParameterError, match="CFB"):
        params.extracted_capacitance(edited_lna(tmp_path, "X1 gate xcore_fb sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", ""))


def test_resistance_between_nets_counts_series_and_parallel_units():
    units = params.resistor_network(params.subckt_lines(CELLS, "lna_core"), params.UNIT)
    assert params.units_between(units, "VDD", "RFOUT") == pytest.approx(0.5)
    assert params.units_between(units, "RFOUT", "FB") == pytest.approx(2 * 3 / 5)
    assert params.units_between(units, "FB", "RFOUT") == pytest.approx(2 * 3 / 5)
    assert params.unit_ends(units, "RFOUT") == 5


def test_nets_not_joined_by_resistors_are_refused():
    units = [("A", "B"), ("C", "D")]
    with pytest.raises(params.ParameterError, match="not joined"):
        params.units_between(units, "A", "D")
    with pytest.raises(params.ParameterError, match="no resistor"):
        params.units_between(units, "A", "E")


def test_a_resistor_that_is_not_the_unit_is_refused(tmp_path):
    text = CELLS.read_text().replace("xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8",
                                     "xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=4")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(params.ParameterError, match="unit"):
        params.resistor_network(params.subckt_lines(tmp_path / "cells.spice", "lna_core"), params.UNIT)


def test_mim_from_two_fixtures():
    # 2 fF/um2 and an edge offset of 0.5 um
    small, large = 2e-15 * 10.5**2, 2e-15 * 20.5**2
    assert params.mim_capacitance(38.7, 38.7, small, large) == pytest.approx(2e-15 * 39.2**2)


def test_parameters_from_block_runs(run_dir):
    found = params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)
    expected = {
        "GM": 0.04, "GDS": 1e-3, "CGD": 149e-15, "CGS": 551.002e-15, "CDB": 160e-15,
        "GM_C": 0.03, "GMB_C": 4e-3, "GDS_C": 2e-3, "CGS_C": 70e-15, "CSB_C": 30e-15, "CGD_C": 20e-15,
        "CDB_C": 25e-15,
        "RO": 500.0, "RF": 1200.0, "RBIG": 20e3, "R_SWITCH": 8.0, "R_STRING": 2000.0, "R_SWITCH_FB": 100.0,
        "C_STRING_SWITCH_ON": 30e-15, "C_STRING_SWITCH_OFF": 12e-15,
        "C_FB_SWITCH_ON": 35e-15, "C_FB_SWITCH_OFF": 14e-15,
        "CFB": 1.8e-12, "CGS_ADDED": 200e-15, "CBLOCK": 16.2e-12, "CLOAD": 144.5e-15,
        "C_GATE_DRAIN": 9e-15, "C_IN_GATE": 500e-15, "C_FB_GATE": 100e-15, "C_FB_DRAIN": 3e-15,
        "C_GATE_X": 5e-15, "C_X_DRAIN": 2e-15, "C_STRING_DRAIN": 3e-15, "C_STRING_FB": 1e-15,
        # unit ends of 1.5 fF: five on RFOUT, three on FB, FBG1's two split halfway, one on FBG2
        "C_IN": 100e-15, "C_GATE": 61.4e-15, "C_DRAIN": 113e-15, "C_FB": 28e-15, "C_X": 15e-15,
        "C_STRING": 8e-15, "C_GATE_SW": 12e-15, "C_SW": 11e-15,
        "RS": 50.0, "L_COIL": 14e-9, "R_COIL": 11.0, "L_COIL_2G4": 4.7e-9, "R_COIL_2G4": 8.86,
        "C_SWITCH_OFF": 90e-15,
        "NF_DB": 2.5, "NF_DB_2G4": 3.1, "IIP3_DBM": -5.0, "IIP3_DBM_2G4": -7.0,
        "TAU": 1.8e-6, "TAU_BAND": 1.75e-9,
    }
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


@pytest.mark.parametrize("old, new, message", [
    ("switch_gds = 1.250000e-01", "switch_gds = 0.000000e+00", "band switch reads gds"),
    ("string_switch_gds = 1.000000e-02", "string_switch_gds = -1.000000e-09", "string switch reads gds"),
])
def test_switch_that_is_off_is_refused(run_dir, old, new, message):
    edit_run(run_dir, "blocks", old, new)
    with pytest.raises(params.ParameterError, match=message):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


@pytest.mark.parametrize("name", ["string_switch_on_f", "fb_switch_off_f"])
@pytest.mark.parametrize("reading", ["0.000000e+00", "2.000000e-12"])
def test_string_switch_that_reads_no_junction_is_refused(run_dir, name, reading):
    text = (run_dir / "blocks.log").read_text()
    old = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
    edit_run(run_dir, "blocks", old, f"{name} = {reading}")
    with pytest.raises(params.ParameterError, match=name):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


@pytest.mark.parametrize("reading", ["0.000000e+00", "3.000000e-03"])
def test_cascode_without_its_gm_is_refused(run_dir, reading):
    # 3 mS is under a tenth of M1's 40 mS
    edit_run(run_dir, "blocks", "gm_c = 3.000000e-02", f"gm_c = {reading}")
    with pytest.raises(params.ParameterError, match="cascode"):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


@pytest.mark.parametrize("reading", ["0.000000e+00", "-1.000000e-14", "2.000000e-12"])
def test_open_switch_that_reads_no_junction_is_refused(run_dir, reading):
    edit_run(run_dir, "blocks", "switch_off_f = 9.000000e-14", f"switch_off_f = {reading}")
    with pytest.raises(params.ParameterError, match="when off"):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


def test_bands_are_read_from_their_own_runs_and_decks(run_dir):
    # each band's figure differs from the other's, so a swapped file or deck shows
    found = params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)
    assert (found["NF_DB"], found["NF_DB_2G4"]) == pytest.approx((2.5, 3.1))
    assert (found["IIP3_DBM"], found["IIP3_DBM_2G4"]) == pytest.approx((-5.0, -7.0))
    assert (found["L_COIL"], found["L_COIL_2G4"]) == pytest.approx((14e-9, 4.7e-9))
    swapped = params.parameters(run_dir, CELLS, AC_DECK_2G4, AC_DECK)
    assert (swapped["L_COIL"], swapped["L_COIL_2G4"]) == pytest.approx((4.7e-9, 14e-9))


def test_decks_with_different_sources_are_refused(run_dir, tmp_path):
    deck = tmp_path / "ac_2g4.sp"
    deck.write_text(AC_DECK_2G4.read_text().replace("rsrc emf coil_in 50", "rsrc emf coil_in 75"))
    with pytest.raises(params.ParameterError, match="rsrc"):
        params.parameters(run_dir, CELLS, AC_DECK, deck)


@pytest.mark.parametrize("run", ["noise_2g4", "iip3_2g4", "band"])
def test_missing_second_band_run_is_refused(run_dir, run):
    (run_dir / f"{run}.log").unlink()
    with pytest.raises(params.ParameterError, match=f"{run}.log"):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


def test_bias_that_never_started_is_refused(run_dir):
    edit_run(run_dir, "blocks", "id = 2.000000e-03", "id = 3.000000e-09")
    with pytest.raises(params.ParameterError, match="never started"):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


@pytest.mark.parametrize("change", [
    ("gm = 4.000000e-02\n", ""),                       # missing
    ("gm = 4.000000e-02", "gm = 4.0OOe-02"),           # garbled
    ("gm = 4.000000e-02", "gm = nan"),                 # not finite
    ("gds = 1.000000e-03", "gds = 1e-3\ngds = 2e-3"),  # printed twice
    ("gm_c = 3.000000e-02\n", ""),                     # cascode missing
    ("cgs_c = 7.000000e-14", "cgs_c = 7.0e-14fF"),     # cascode garbled
    ("string_switch_off_f = 1.200000e-14\n", ""),      # string switch missing
])
def test_missing_or_garbled_figure_fails(run_dir, change):
    edit_run(run_dir, "blocks", *change)
    with pytest.raises(params.ParameterError):
        params.parameters(run_dir, CELLS, AC_DECK, AC_DECK_2G4)


def test_missing_run_fails_the_script(run_dir):
    (run_dir / "enable.log").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches/model/params.py"), str(run_dir),
                           "--netlist", str(CELLS), "--ac-deck", str(AC_DECK), "--ac-deck-2g4", str(AC_DECK_2G4)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "enable.log" in done.stderr
    assert not (run_dir / "params.json").exists()


def test_script_prints_parameters_and_writes_the_model_overrides(run_dir):
    done = subprocess.run([sys.executable, str(ROOT / "benches/model/params.py"), str(run_dir),
                           "--netlist", str(CELLS), "--ac-deck", str(AC_DECK), "--ac-deck-2g4", str(AC_DECK_2G4)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gm_ms"]) == pytest.approx(40.0)
    assert float(figures["rf_ohm"]) == pytest.approx(1200.0)
    assert float(figures["r_switch_ohm"]) == pytest.approx(8.0)
    assert float(figures["c_gate_drain_ff"]) == pytest.approx(9.0)
    assert float(figures["tau_us"]) == pytest.approx(1.8)
    assert float(figures["tau_band_ns"]) == pytest.approx(1.75)
    assert float(figures["c_switch_off_ff"]) == pytest.approx(90.0)
    assert float(figures["nf_db_2g4"]) == pytest.approx(3.1)
    assert float(figures["l_coil_2g4_nh"]) == pytest.approx(4.7)
    assert float(figures["gm_rf"]) == pytest.approx(48.0)
    assert float(figures["gm_c_ms"]) == pytest.approx(30.0)
    assert float(figures["r_string_ohm"]) == pytest.approx(2000.0)
    assert float(figures["r_switch_fb_ohm"]) == pytest.approx(100.0)
    assert float(figures["c_x_ff"]) == pytest.approx(15.0)
    overrides = (run_dir / "lna_params.svh").read_text()
    assert "`define LNA_PARAMS" in overrides and ".RF(1.200000000e+03)" in overrides


def test_schematic_lna_is_flattened_with_extraction_net_names(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text(
        ".subckt inner A B\n"
        "xcap A MID sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
        "cpar MID B 2f\n"
        ".ends inner\n"
        ".subckt lna RFIN RFOUT\n"
        "xcore RFIN RFOUT inner\n"
        "cwire RFOUT VSS 1f\n"
        ".ends lna\n")
    lines = params.flat_lines(netlist, "lna")
    assert lines == ["xcore_xcap RFIN xcore_MID sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
                     "xcore_cpar xcore_MID RFOUT 2f", "cwire RFOUT VSS 1f"]


def test_instance_with_the_wrong_port_count_is_refused(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text(".subckt inner A B\ncpar A B 2f\n.ends inner\n.subckt lna RFIN\nxcore RFIN inner\n.ends lna\n")
    with pytest.raises(params.ParameterError, match="ports"):
        params.flat_lines(netlist, "lna")
