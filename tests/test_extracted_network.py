import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from goplas.charge_equations import Analysis, dc_gain, loss_db, loss_frequency, scale_integrating
from goplas.cli import STAGES
from goplas.cmim_model import kit_model
from goplas.extracted_network import (CORNERS, NGSPICE_TOLERANCE_DB, NGSPICE_TOLERANCE_DEG, ExtractedError,
                                      array_descriptions, array_elements, butterworth_comparison, drawn_ratio_misses,
                                      drawn_ratio_rows, drop_unit, dropped_unit_figure, extracted_network, figures,
                                      load_netlists, ngspice_comparison, outside_window, read_array_netlist,
                                      share_branch_plates)
from goplas.extracted_network import main as extracted_main
from goplas.netlist_reader import read_netlist
from goplas.provisional_arrays import decompose, quantised_integrators, write_arrays
from goplas.record import new_record, run_stages
from goplas.record_network import network_from_integrators
from goplas.spec import load_spec

CASES = Path(__file__).parent / "cases"
LPF5 = Path(__file__).parents[1] / "designs" / "lpf5.toml"
DAMPED = CASES / "extracted_damped_caps1.spice"
T = 1e-5
A_3DB = 10 * math.log10(2)
FREQUENCIES = [0.0, 100.0, 700.0, 1000.0, 2000.0, 12500.0, 40000.0]


@pytest.fixture(scope="module")
def typ():
    return kit_model("typ")


@pytest.fixture(scope="module")
def models():
    return {corner: kit_model(corner) for corner in CORNERS}


# Netlist reader
def damped_record():
    return json.loads((CASES / "extracted_damped.json").read_text())


def test_reads_the_damped_array():
    netlist = read_array_netlist(DAMPED, "damped_caps1")
    assert netlist.ports[:2] == ("vgp", "vgn") and netlist.ports[-1] == "vss"
    assert len(netlist.units) == 30 and len(netlist.wiring) == 9
    assert netlist.units[21].l_nm == 7955 and netlist.units[21].w_nm == 15000
    elements = array_elements(netlist, array_descriptions(damped_record())[0], kit_model("typ"))
    assert elements.dummies == 4
    assert elements.values[("c1", "p")] == pytest.approx(520.7239e-15, rel=1e-12)
    # the wiring from untied_substrate to vss is ground on both ends and drops out
    assert len(elements.wiring) == 8


def signoff_form_text():
    # a 4:32 array written the way signoff extract writes the demonstrator
    lines = [".subckt cap_array ca_top ca_bot cb_top cb_bot vss"]
    lines += [f"X{k} ca_top ca_bot cap_cmim l=15u w=15u" for k in range(4)]
    lines += [f"X{k} cb_top cb_bot cap_cmim l=15u w=15u" for k in range(4, 36)]
    lines += ["Cw0 ca_bot ca_top 8.12613e-15", "Cw14 untied_substrate vss 1.5693e-13",
              "Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m", ".ends cap_array"]
    return "* cap_array, extracted by Magic\n" + "\n".join(lines) + "\n"


def test_signoff_form_reads(tmp_path):
    path = tmp_path / "cap_array.spice"
    path.write_text(signoff_form_text())
    netlist = read_array_netlist(path, "cap_array")
    assert len(netlist.units) == 36 and len(netlist.wiring) == 2


def garbled(tmp_path, old, new, name="damped_caps1.spice"):
    text = DAMPED.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".subckt damped_caps1", ".subckt other_cell", "subcircuit other_cell, expected damped_caps1"),
    (".subckt damped_caps1 vgp", "Xa vgp", "outside the subcircuit"),
    (".ends damped_caps1", "", "has no .ends"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp outp cap_cmim l=15u", "cap_cmim X3 has no w"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp outp cap_cmim w=15u", "cap_cmim X3 has no l"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp outp nokit_cmim l=15u w=15u", "X3 is a nokit_cmim"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp outp cap_cmim l=15u w=abc", "w=abc is no number"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp outp cap_cmim l=15u w=15u m=1.5", "m=1.5"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp outp cap_cmim l=15u w=15u nf=2", "parameter 'nf=2'"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X3 vgp cap_cmim l=15u w=15u", "expected 'X3 top bottom"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "X2 vgp outp cap_cmim l=15u w=15u", "X2 given twice"),
    ("X3 vgp outp cap_cmim l=15u w=15u", "M3 vgp outp vss vss sg13_hv_nmos", "element M3"),
    ("Cw1 vgp outp 4e-15", "Cw1 vgp outp -4e-15", "negative value"),
    ("Cw1 vgp outp 4e-15", "Cw1 vgp outp 4x", "is no number"),
    ("Cw1 vgp outp 4e-15", "Rw1 vgp outp 1k", "resistor Rw1"),
    ("Cw1 vgp outp 4e-15", ".include other.spice", "control line .include"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ExtractedError, match=message) as caught:
        read_array_netlist(garbled(tmp_path, old, new), "damped_caps1")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 vgp outp 4e-15", "Cw1 vgp trim0 4e-15", "net trim0 is not a net of integrator 1"),
    ("X3 vgp outp cap_cmim", "X3 vgp vss cap_cmim", "X3 joins vgp and vss"),
    ("X3 vgp outp cap_cmim", "X3 outp vgp cap_cmim", "top plate on outp"),
    ("X24 shp a2p cap_cmim", "X24 shp a1p cap_cmim", "c2 of integrator 1 has no unit in half p"),
])
def test_netlist_against_record_fails(tmp_path, old, new, message, typ):
    netlist = read_array_netlist(garbled(tmp_path, old, new), "damped_caps1")
    with pytest.raises(ExtractedError, match=message) as caught:
        array_elements(netlist, array_descriptions(damped_record())[0], typ)
    assert "\n" not in str(caught.value)


def test_missing_and_empty_netlists_fail(tmp_path):
    descriptions = array_descriptions(damped_record())
    with pytest.raises(ExtractedError, match="no such netlist; run make, then signoff extract "
                                             "signoff/lpf5.toml damped_caps1"):
        load_netlists(tmp_path, descriptions)
    (tmp_path / "damped_caps1.spice").write_text("")
    with pytest.raises(ExtractedError, match="empty netlist"):
        load_netlists(tmp_path, descriptions)
    (tmp_path / "damped_caps1.spice").write_bytes(b"* \xff\n")
    with pytest.raises(ExtractedError, match="not UTF-8"):
        load_netlists(tmp_path, descriptions)
    (tmp_path / "damped_caps1.spice").write_text("* nothing here\nCw0 a b 1f\n")
    with pytest.raises(ExtractedError, match="outside the subcircuit"):
        load_netlists(tmp_path, descriptions)


def description_changed(change):
    record = damped_record()
    change(record)
    return record


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("sizing"), "no sizing.arrays"),
    (lambda r: r["integrators"].update(integrators=[]), "expected a list of integrators"),
    (lambda r: r.pop("integrators"), "no integrators object"),
    (lambda r: r["sizing"].update(arrays=[]), "0 arrays for 1 integrators"),
    (lambda r: r["sizing"]["arrays"][0].update(integrator=2), "integrator 2, expected 1"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][1].update(source="int1"), "source 'int1'"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][1].update(top="a1", bottom="sh"), "expected sh and a1"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][0].update(top="out", bottom="vg"), "expected vg and out"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][2].update(units=-1), "units -1"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][2].update(units=True), "units True"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][2].update(units=0), "no unit and no fractional cell"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][1].update(fraction_l_nm=15000), "not below"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"][2].update(role="integrating"), "one integrating"),
    (lambda r: r["sizing"]["arrays"][0]["capacitors"].pop(), "2 branches"),
    (lambda r: r["sizing"]["arrays"][0]["unit"].update(w_nm=0), "unit w_nm"),
    (lambda r: r["sizing"]["arrays"][0].update(cell="damped caps"), "cell 'damped caps'"),
])
def test_garbled_description_fails(change, message):
    with pytest.raises(ExtractedError, match=message) as caught:
        array_descriptions(description_changed(change))
    assert "\n" not in str(caught.value)


# Shared virtual-ground-side plates
@pytest.fixture(scope="module")
def lpf5():
    spec, sha256 = load_spec(LPF5)
    record = run_stages(new_record(spec, "designs/lpf5.toml", sha256), spec, STAGES)
    return spec, record


@pytest.mark.parametrize("parasitics", [None, {"plate": 0.05, "ota_input": 0.2e-12}])
def test_shared_plates_change_no_charge_equation(lpf5, parasitics):
    _, record = lpf5
    integrators = record["integrators"]["integrators"]
    network = network_from_integrators(integrators, "ratio_corrected", parasitics=parasitics)
    shared = share_branch_plates(network)
    branches = sum(len(item["branches"]) for item in integrators)
    assert len(network.switches) == 8 * branches
    assert len(shared.switches) == 4 * branches + 4 * len(integrators)
    assert {"b3p", "b3n"} <= set(shared.nodes()) and "b3_1p" not in shared.nodes()
    grid = np.linspace(0, 50000, 101)
    assert Analysis(shared, T).response(grid) == pytest.approx(Analysis(network, T).response(grid), rel=1e-12)
    before, after = Analysis(network, T).noise_transfers(FREQUENCIES), Analysis(shared, T).noise_transfers(FREQUENCIES)
    for label, values in before.items():
        assert after[label] == pytest.approx(values, rel=1e-9, abs=1e-12)


# One damped integrator by both paths
def damped_network(model):
    record = damped_record()
    netlist = read_array_netlist(DAMPED, "damped_caps1")
    return extracted_network(record["integrators"]["integrators"], array_descriptions(record), [netlist], model)


def test_damped_array_matches_its_direct_network(typ):
    direct = Analysis(read_netlist(CASES / "extracted_damped_direct.sp"), T).response(FREQUENCIES)
    assert Analysis(damped_network(typ), T).response(FREQUENCIES) == pytest.approx(direct, rel=1e-10)


def test_damped_array_dc_gain_by_hand(typ):
    # Each half's virtual ground sits at the input common mode v, and the output is o and -o.
    # Charge into the p half's summing node in phi2: c1 (v + 0.5) + c2p (v - o) = 0, and into the
    # n half's: c1 (v - 0.5) + c2n (v + o) + cw5 v = 0, with c2p = 339.9 + 5 fF (Cw4 across it),
    # c2n = 339.9 fF and cw5 = 32 fF from the shared plate to ground.
    c1, c2p, c2n, cw5 = 520.7239, 344.9, 339.9, 32.0
    matrix = np.array([[c1 + c2p, -c2p], [c1 + c2n + cw5, c2n]])
    v, o = np.linalg.solve(matrix, [-0.5 * c1, 0.5 * c1])
    assert dc_gain(Analysis(damped_network(typ), T)) == pytest.approx(2 * o, rel=1e-12)
    # without the wiring the gain is c1/c2
    assert 2 * o == pytest.approx(c1 / 339.9, rel=0.02)


def test_damped_corners_move_the_gain_through_the_perimeter(models):
    # CJSW stays at every corner, so a one-unit branch against a 1.53-unit one moves a little
    gains = {corner: dc_gain(Analysis(damped_network(models[corner]), T)) for corner in CORNERS}
    assert gains["bcs"] != pytest.approx(gains["typ"], rel=1e-6)
    assert gains["bcs"] == pytest.approx(gains["typ"], rel=1e-3)


# ngspice tolerance on the damped array: a factor of 2 and a branch in the other phase
def swapped_phase(network, prefix):
    switches = tuple(dataclasses.replace(item, phase="phi1" if item.phase == "phi2" else "phi2")
                     if item.name.startswith(prefix) and item.name[-2:] in ("a1", "a0") else item
                     for item in network.switches)
    return dataclasses.replace(network, switches=switches)


def doubled(network, prefix):
    return network.with_capacitors(dataclasses.replace(item, value=2 * item.value)
                                   if item.name.startswith(prefix) else item for item in network.capacitors)


def damped_comparison(network, simulated, folder):
    return ngspice_comparison(network, simulated, settle_periods=200, window_periods=200, folder=folder)


def test_ngspice_tolerance_holds_the_damped_array(typ, tmp_path):
    rows = damped_comparison(damped_network(typ), None, tmp_path)
    assert all(row["pass"] for row in rows), rows


@pytest.mark.parametrize("fault", ["swapped", "doubled"])
def test_ngspice_tolerance_catches_faults(typ, tmp_path, fault):
    network = damped_network(typ)
    # the input branch samples in phi2 (delay-free, so it inverts), or it is twice its size
    simulated = swapped_phase(network, "s1_1") if fault == "swapped" else doubled(network, "c1_1")
    rows = damped_comparison(network, simulated, tmp_path)
    assert not any(row["pass"] for row in rows), rows
    if fault == "doubled":
        assert all(abs(row["difference_db"]) > 100 * NGSPICE_TOLERANCE_DB for row in rows)
    else:
        assert all(abs(row["phase_difference_deg"]) > 2 * NGSPICE_TOLERANCE_DEG for row in rows)


# The record's five arrays in extracted form, every unit its own cap_cmim and no wiring capacitance
@pytest.fixture(scope="module")
def stand_in(lpf5, tmp_path_factory):
    spec, record = lpf5
    folder = tmp_path_factory.mktemp("stand_in")
    write_arrays(record, folder)
    copied = json.loads((folder / "design.json").read_text())
    descriptions = array_descriptions(copied)
    return spec, copied, folder, descriptions, load_netlists(folder, descriptions)


def test_decompose_rounds_to_the_grid(typ):
    unit = typ.value(15, 15)
    assert decompose(unit, 15000, typ) == (1, 0)
    assert decompose(2 * unit + typ.value(15, 7.955), 15000, typ) == (2, 7955)
    assert decompose(unit + typ.value(15, 7.9574), 15000, typ) == (1, 7955)
    assert decompose(unit + typ.value(15, 7.9576), 15000, typ) == (1, 7960)


def test_stand_in_arrays_match_the_quantised_record_network(stand_in, typ):
    _, record, _, descriptions, netlists = stand_in
    integrators = record["integrators"]["integrators"]
    extracted = extracted_network(integrators, descriptions, netlists, typ)
    quantised = network_from_integrators(quantised_integrators(integrators, descriptions, typ), "ratio_quantised")
    assert Analysis(extracted, T).response(FREQUENCIES) == pytest.approx(
        Analysis(quantised, T).response(FREQUENCIES), rel=1e-9)


def record_figures(network, target_hz=1000.0):
    analysis = Analysis(network, T)
    dc = dc_gain(analysis)
    return np.array([math.log(loss_frequency(analysis, A_3DB, target_hz)),
                     float(loss_db(analysis, [2000.0], dc)[0]), dc])


def test_stand_in_arrays_reproduce_the_record_figures(stand_in, typ):
    # the first-order bound of the quantisation: the change of each figure with each branch ratio
    # times the ratio's own rounding, summed in magnitude
    _, record, _, descriptions, netlists = stand_in
    integrators = record["integrators"]["integrators"]
    quantised = quantised_integrators(integrators, descriptions, typ)
    reference = record_figures(network_from_integrators(integrators, "ratio_corrected"))
    bound = np.zeros(3)
    for k, integrator in enumerate(integrators):
        for m, item in enumerate(integrator["branches"]):
            rounding = abs(math.log(quantised[k]["branches"][m]["ratio_quantised"] / item["ratio_corrected"]))
            slopes = []
            for sign in (1, -1):
                changed = copy.deepcopy(integrators)
                changed[k]["branches"][m]["ratio_corrected"] *= math.exp(sign * 1e-4)
                slopes.append(record_figures(network_from_integrators(changed, "ratio_corrected")))
            bound += np.abs((slopes[0] - slopes[1]) / 2e-4) * rounding
    shown = figures(extracted_network(integrators, descriptions, netlists, typ), T, A_3DB, 1000.0)
    got = np.array([math.log(shown["edge_hz"]), shown["atten_2k_db"], shown["dc_gain"]])
    assert np.all(np.abs(got - reference) <= 1.1 * bound + 1e-12), (got - reference, bound)
    assert record["zdomain"]["edge_hz"] == pytest.approx(math.exp(reference[0]), rel=1e-6)
    assert bound[0] < 5e-4 and bound[1] < 0.01 and bound[2] < 1e-3
    assert shown["dc_gain_sign"] == 1


def test_stand_in_arrays_against_butterworth(stand_in, typ):
    _, record, _, descriptions, netlists = stand_in
    network = extracted_network(record["integrators"]["integrators"], descriptions, netlists, typ)
    compared = butterworth_comparison(network, T, 5, 1000.0)
    assert abs(compared["largest_db"]) <= 0.05 and abs(compared["shape_db"]) <= 0.05
    # the shape is the sampled-data ladder's own, largest at 2 kHz
    assert compared["shape_at_hz"] == 2000.0 and compared["shape_db"] == pytest.approx(-0.028, abs=0.002)


def test_butterworth_comparison_explains_an_edge_offset(stand_in, typ):
    _, record, _, descriptions, netlists = stand_in
    network = extracted_network(record["integrators"]["integrators"], descriptions, netlists, typ)
    compared = butterworth_comparison(scale_integrating(network, 1.01), T, 5, 1000.0)
    assert abs(compared["largest_db"]) > 0.05
    assert compared["own_edge_3db_hz"] == pytest.approx(990, rel=2e-3)
    assert abs(compared["shape_db"]) <= 0.05
    assert abs(compared["largest_db"] - compared["edge_part_db"]) <= 0.05


def test_stand_in_arrays_against_ngspice(stand_in, typ, tmp_path):
    _, record, _, descriptions, netlists = stand_in
    network = extracted_network(record["integrators"]["integrators"], descriptions, netlists, typ)
    rows = ngspice_comparison(network, folder=tmp_path)
    assert [row["tone_hz"] for row in rows] == [500.0, 1000.0, 2000.0]
    assert all(row["pass"] for row in rows), rows


def test_dropped_unit_on_the_stand_in_arrays(stand_in, typ):
    _, record, _, descriptions, netlists = stand_in
    result = dropped_unit_figure(record["integrators"]["integrators"], descriptions, netlists, typ, T, A_3DB, 1000.0)
    assert result["cell"] == "lpf5_caps3" and result["source"] == "int2"
    assert result["edge_before_hz"] == pytest.approx(1000.0, rel=5e-4)
    assert result["outside_window"] and result["shift"] < -0.02
    changed, name = drop_unit(netlists, descriptions, 3, "int2", "p")
    assert name == result["unit"]
    with pytest.raises(ExtractedError, match="no whole unit in half p"):
        drop_unit(changed, descriptions, 3, "int2", "p")
    with pytest.raises(ExtractedError, match="2 branches from int1"):
        drop_unit(netlists, descriptions, 1, "int1", "p")


@pytest.mark.parametrize("edge, outside", [(979.9, True), (980.1, False), (1019.9, False), (1020.1, True)])
def test_untrimmed_window_just_past_each_limit(edge, outside):
    assert outside_window(edge, 1000.0) is outside


def test_drawn_ratios_of_the_stand_in_arrays(stand_in, models):
    _, _, _, descriptions, netlists = stand_in
    rows = drawn_ratio_rows(descriptions, netlists, models=models)
    assert len(rows) == 3 * 2 * sum(len(d["capacitors"]) for d in descriptions)
    assert not drawn_ratio_misses(rows)
    # CJSW is fixed while CJ moves, so a ratio of a fractional cell moves between corners
    ratios = {row["corner"]: row["drawn_ratio"] for row in rows
              if (row["integrator"], row["capacitor"], row["half"]) == (3, "c1", "p")}
    assert ratios["bcs"] > ratios["typ"] > ratios["wcs"]


def lengthened(netlists, descriptions, integrator, capacitor, nm):
    """netlists with the fractional cell of capacitor in half p longer by nm."""
    description = descriptions[integrator - 1]
    chosen = next(c for c in description["capacitors"] if c["name"] == capacitor)
    assert chosen["fraction_l_nm"]
    netlist = netlists[integrator - 1]
    units = []
    for unit in netlist.units:
        if (unit.top, unit.bottom) == (chosen["top"] + "p", chosen["bottom"] + "p") and unit.l_nm == chosen["fraction_l_nm"]:
            unit = dataclasses.replace(unit, l_nm=unit.l_nm + nm)
        units.append(unit)
    changed = list(netlists)
    changed[integrator - 1] = dataclasses.replace(netlist, units=tuple(units))
    return changed


@pytest.mark.parametrize("nm, passes", [(4, True), (6, False), (-4, True), (-6, False)])
def test_drawn_ratio_just_past_one_step(stand_in, models, nm, passes):
    _, _, _, descriptions, netlists = stand_in
    rows = drawn_ratio_rows(descriptions, lengthened(netlists, descriptions, 3, "c1", nm), models=models)
    missed = drawn_ratio_misses(rows)
    if passes:
        assert not missed
    else:
        assert {(row["corner"], row["integrator"], row["capacitor"], row["half"]) for row in missed} == {
            (corner, 3, "c1", "p") for corner in CORNERS}
        assert not any(row["ratio_pass"] for row in missed)


def test_drawn_integrating_capacitor_off_by_more_than_a_step(stand_in, models):
    _, _, _, descriptions, netlists = stand_in
    rows = drawn_ratio_rows(descriptions, lengthened(netlists, descriptions, 3, "ci", 6), models=models)
    missed = drawn_ratio_misses(rows)
    assert {(row["integrator"], row["capacitor"], row["half"]) for row in missed} == {(3, "ci", "p")}
    assert len(missed) == 3 and not any(row["value_pass"] for row in missed)


def test_extracted_network_refuses_a_mismatch(stand_in, typ):
    _, record, _, descriptions, netlists = stand_in
    integrators = record["integrators"]["integrators"]
    with pytest.raises(ExtractedError, match="5 integrators, 5 array descriptions and 4 netlists"):
        extracted_network(integrators, descriptions, netlists[:4], typ)
    with pytest.raises(ExtractedError, match="net a3n is not a net of integrator 2"):
        extracted_network(integrators, descriptions, [netlists[0]] * 5, typ)


# Command
def test_command_on_the_stand_in_arrays(stand_in, capsys):
    _, _, folder, _, _ = stand_in
    assert extracted_main([str(LPF5), "--netlists", str(folder), "--record", str(folder / "design.json"),
                           "--no-ngspice"]) == 0
    out = capsys.readouterr().out
    assert "untrimmed edge 999.9" in out or "untrimmed edge 1000.0" in out
    assert "DC gain -6.01" in out or "DC gain -6.02" in out
    assert "against Butterworth" in out and "at bcs" in out and "at wcs" in out
    assert "dropped unit" in out and "of lpf5_caps3 (branch from int2, half p)" in out and "outside 980 to 1020" in out
    assert "0 misses" in out


def test_command_without_netlists_fails(stand_in, tmp_path, capsys):
    _, _, folder, _, _ = stand_in
    assert extracted_main([str(LPF5), "--netlists", str(tmp_path), "--record", str(folder / "design.json")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "lpf5_caps1.spice: no such netlist; run make, then signoff extract signoff/lpf5.toml lpf5_caps1" in error


def test_command_refuses_a_record_of_another_spec(stand_in, tmp_path, capsys):
    _, record, folder, _, _ = stand_in
    changed = copy.deepcopy(record)
    changed["specification"]["sha256"] = "0" * 64
    path = tmp_path / "design.json"
    path.write_text(json.dumps(changed))
    assert extracted_main([str(LPF5), "--netlists", str(folder), "--record", str(path)]) == 1
    assert "made from another specification" in capsys.readouterr().err
    assert extracted_main([str(LPF5), "--netlists", str(folder), "--record", str(tmp_path / "none.json")]) == 1
    assert "can't read the record" in capsys.readouterr().err
