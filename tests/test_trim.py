import re
import json
from pathlib import Path

import pytest

from goplas import cli, ota_sizing, sizing, switches
from goplas.benches import ota_loads, settling
from goplas.charge_equations import Analysis, loss_frequency
from goplas.extracted_network import ExtractedError, array_descriptions, node_map
from goplas.netlist_reader import GROUND
from goplas.provisional_arrays import kit_model, quantised_integrators, write_arrays
from goplas.record_network import TrimError, capacitor_values, network_at_code, trimmed_network

LPF5 = Path(__file__).resolve().parents[1] / "designs" / "lpf5.toml"
PERIOD = 1e-5

# Kit model, written out again from the kit's files so that the tests do not lean on goplas.sizing
CJ = 1.5e-15
CJSW = 40e-18


def kit_capacitance(w_um, l_um):
    return CJ * w_um * l_um + CJSW * 2 * (w_um + l_um)


def bank(record, k):
    return next(item for item in record["sizing"]["trim"]["banks"] if item["integrator"] == k)


def sized_integrator(record, k):
    return record["sizing"]["integrators"][k - 1]


def loss_of(record):
    return record["zdomain"]["target"]["loss_db"]


# Ranking
@pytest.mark.parametrize("sensitivities, ranking", [
    ([0.06, -0.30, -0.52, -0.31, 0.06], [3, 4, 2, 1, 5]),
    ([0.06, -0.31, -0.52, -0.30, 0.06], [3, 2, 4, 1, 5]),
    ([0.06, -0.52, -0.30, -0.31, 0.06], [2, 4, 3, 1, 5]),
    ([0.06, -0.30, -0.52, -0.30, 0.06], [3, 2, 4, 1, 5]),
    # the tie of a symmetric ladder, off by rounding either way
    ([0.06, -0.30, -0.52, -0.30 * (1 + 1e-11), 0.06], [3, 2, 4, 1, 5]),
    ([0.06, -0.30 * (1 + 1e-11), -0.52, -0.30, 0.06], [3, 2, 4, 1, 5]),
    # just past the tie, the larger magnitude wins
    ([0.06, -0.30, -0.52, -0.30 * (1 + 2e-6), 0.06], [3, 4, 2, 1, 5]),
    # a positive sensitivity counts by its magnitude
    ([0.60, -0.30, -0.52, -0.30, 0.06], [1, 3, 2, 4, 5]),
])
def test_ranking_by_magnitude_and_the_tie(sensitivities, ranking):
    assert sizing.rank_integrators(sensitivities, 5) == ranking


@pytest.mark.parametrize("sensitivities", [None, [0.1, -0.3], [0.06, -0.30, "x", -0.30, 0.06],
                                           [0.06, -0.30, float("nan"), -0.30, 0.06]])
def test_missing_or_garbled_sensitivities_fail(sensitivities):
    with pytest.raises(sizing.SizingError, match="zdomain.sensitivities"):
        sizing.rank_integrators(sensitivities, 5)


def test_lpf5_trims_integrators_3_and_2(record):
    trim = record["sizing"]["trim"]
    assert trim["integrators"] == [3, 2]
    assert trim["ranking"][:3] == [3, 2, 4]
    assert [trim["sensitivities"][str(k)] for k in range(1, 6)] == record["zdomain"]["sensitivities"]
    assert (trim["bits"], trim["codes"], trim["nominal_code"]) == (4, 16, 8)


# LSB and range
def uniform_edges(step, codes=16, nominal=8):
    return [1000 * (1 + step) ** (nominal - code) for code in range(codes)]


@pytest.mark.parametrize("step, least, greatest", [
    (0.00429, False, True), (0.00431, True, True), (0.00499, True, True), (0.00501, True, False)])
def test_lsb_just_past_each_end(step, least, greatest):
    rows = {row["figure"]: row["pass"] for row in sizing.trim_checks(sizing.trim_figures(uniform_edges(step)))}
    assert rows["trim.least_step"] == least
    assert rows["trim.greatest_step"] == greatest


def test_lsb_is_judged_at_its_worst_step_in_either_place():
    edges = uniform_edges(0.0046)
    for code in (0, 14):
        changed = list(edges)
        changed[code] = changed[code + 1] * 1.00501
        figures = sizing.trim_figures(changed)
        assert figures["greatest_step"] == pytest.approx(0.00501)
        rows = {row["figure"]: row["pass"] for row in sizing.trim_checks(figures)}
        assert not rows["trim.greatest_step"]


def test_range_just_short_of_3_percent_fails():
    # 0.43% a code passes the LSB rows, and seven codes up reach only -2.96%
    figures = sizing.trim_figures(uniform_edges(0.00431))
    rows = {row["figure"]: row for row in sizing.trim_checks(figures)}
    assert rows["trim.least_step"]["pass"] and rows["trim.greatest_step"]["pass"]
    assert rows["trim.range_low"]["pass"]
    assert rows["trim.range_high"]["value"] == pytest.approx(1.00431 ** -7 - 1)
    assert not rows["trim.range_high"]["pass"]


@pytest.mark.parametrize("low, high, passes", [
    (0.0301, -0.0301, (True, True)), (0.0299, -0.0301, (False, True)), (0.0301, -0.0299, (True, False))])
def test_range_rows_either_side_of_3_percent(low, high, passes):
    figures = dict(sizing.trim_figures(uniform_edges(0.0046)), range_low=low, range_high=high)
    rows = {row["figure"]: row["pass"] for row in sizing.trim_checks(figures)}
    assert (rows["trim.range_low"], rows["trim.range_high"]) == passes


@pytest.mark.parametrize("code", [0, 7, 14])
def test_a_step_that_raises_the_edge_fails(code):
    edges = uniform_edges(0.0046)
    edges[code + 1] = edges[code] * 1.0001
    rows = {row["figure"]: row for row in sizing.trim_checks(sizing.trim_figures(edges))}
    assert rows["trim.rising_steps"]["value"] == 1 and not rows["trim.rising_steps"]["pass"]


def test_lpf5_lsb_and_range(record):
    trim = record["sizing"]["trim"]
    assert all(row["pass"] for row in trim["checks"])
    assert 0.43 <= trim["least_step_pct"] <= trim["lsb_edge_pct"] <= trim["greatest_step_pct"] <= 0.5
    assert trim["range_pct"][0] >= 3 and trim["range_pct"][1] <= -3


# Banks
def test_bits_are_binary_within_the_fractional_cells_step(record):
    side = record["sizing"]["unit"]["side_um"]
    unit = kit_capacitance(side, side)
    step = (CJ * side + 2 * CJSW) * 5e-3
    for k in (3, 2):
        found = bank(record, k)
        lsb = found["lsb_units"] * unit
        for bit in found["bits"]:
            drawn = bit["units"] * unit + (kit_capacitance(side, bit["fraction_l_nm"] / 1000)
                                           if bit["fraction_l_nm"] else 0.0)
            assert drawn == pytest.approx(bit["value_f"]["typ"], rel=1e-12)
            assert abs(drawn - 2 ** bit["bit"] * lsb) <= 0.5 * step * (1 + 1e-9), (k, bit["bit"])
        values = [bit["value_f"]["typ"] for bit in found["bits"]]
        for number, value in enumerate(values):
            assert abs(value / values[0] - 2 ** number) <= (2 ** number + 1) * 0.5 * step / values[0]


def test_bits_below_a_unit_are_one_cell_and_larger_ones_whole_units_and_a_cell(record):
    side_nm = record["sizing"]["unit"]["w_nm"]
    for k in (3, 2):
        for bit in bank(record, k)["bits"]:
            assert bit["name"] == f"ct{bit['bit']}"
            assert bit["fraction_l_nm"] % 5 == 0 and bit["fraction_l_nm"] < side_nm
            if 2 ** bit["bit"] * bank(record, k)["lsb_units"] < 1:
                assert bit["units"] == 0 and bit["fraction_l_nm"] > 0
            else:
                assert bit["units"] >= 1


def test_lsb_is_the_same_share_of_both_integrating_capacitors(record):
    for k in (3, 2):
        integrator = sized_integrator(record, k)
        assert bank(record, k)["lsb_units"] == pytest.approx(
            record["sizing"]["trim"]["lsb_fraction"] * integrator["integrating_units"], rel=1e-12)


def test_arrays_hold_the_banks_in_the_agreed_format(record):
    for array in record["sizing"]["arrays"]:
        trims = [item for item in array["capacitors"] if item["role"] == "trim"]
        if array["integrator"] not in (3, 2):
            assert trims == []
            continue
        assert array["capacitors"][-4:] == trims
        for bit, (item, entry) in enumerate(zip(trims, bank(record, array["integrator"])["bits"])):
            assert item == {"name": f"ct{bit}", "role": "trim", "top": "vg", "bottom": f"t{bit}", "bit": bit,
                            "units": entry["units"], "fraction_l_nm": entry["fraction_l_nm"]}


def test_unit_count_holds_the_banks(record):
    count = record["sizing"]["unit_count"]
    arrays = record["sizing"]["arrays"]
    units = sum(2 * item["units"] for array in arrays for item in array["capacitors"])
    cells = sum(2 for array in arrays for item in array["capacitors"] if item["fraction_l_nm"])
    bank_cells = sum(2 for k in (3, 2) for bit in bank(record, k)["bits"] if bit["fraction_l_nm"])
    assert (count["units"], count["fractional_cells"]) == (units, cells)
    assert bank_cells == 16
    assert count["total"] <= 600


# Code 8 is the untrimmed design
def test_code_8_is_the_untrimmed_quantised_design(record):
    trim = record["sizing"]["trim"]
    side = record["sizing"]["unit"]["side_um"]
    step = (CJ * side + 2 * CJSW) * 5e-3
    unit = kit_capacitance(side, side)
    for k in (3, 2):
        integrator = sized_integrator(record, k)
        found = bank(record, k)
        nominal = found["main"]["value_f"]["typ"] + found["bits"][3]["value_f"]["typ"]
        assert abs(nominal - integrator["integrating_units"] * unit) <= step
    edge = trim["table"][8]["edge_hz"]
    assert edge == pytest.approx(record["sizing"]["quantised"]["edge_hz"], rel=1e-9)
    # within 5% of a code step of the design sized without banks
    assert abs(edge / trim["untrimmed_edge_hz"] - 1) < 0.05 * trim["lsb_edge_pct"] / 100
    assert abs(edge / record["zdomain"]["edge_hz"] - 1) < 0.05 * trim["lsb_edge_pct"] / 100


# Table
@pytest.mark.parametrize("code", [0, 8, 15])
def test_table_edge_from_the_network_at_the_code(record, code):
    row = record["sizing"]["trim"]["table"][code]
    analysis = Analysis(network_at_code(record, code), PERIOD)
    assert loss_frequency(analysis, loss_of(record), 1000.0) == pytest.approx(row["edge_hz"], rel=1e-9)


def test_table_at_the_end_codes(record):
    table = record["sizing"]["trim"]["table"]
    assert [row["code"] for row in table] == list(range(16))
    assert table[0]["edge_hz"] / table[8]["edge_hz"] - 1 >= 0.03
    assert table[15]["edge_hz"] / table[8]["edge_hz"] - 1 <= -0.03
    assert table[0]["edge_hz"] == pytest.approx(1038.1, abs=0.5)
    assert table[15]["edge_hz"] == pytest.approx(968.3, abs=0.5)
    # a lower edge brings more loss at 2 kHz, and the DC gain holds
    assert table[0]["atten_2k_db"] < table[8]["atten_2k_db"] < table[15]["atten_2k_db"]
    assert max(abs(row["dc_gain_db"] + 6.02) for row in table) < 0.01


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8", None])
def test_code_outside_0_to_15_is_refused(record, code):
    with pytest.raises(TrimError, match="trim code"):
        network_at_code(record, code)


def test_set_bits_join_the_integrating_capacitor_and_clear_ones_hang_from_vcm(record):
    network = network_at_code(record, 8)
    by_name = {item.name: item for item in network.capacitors}
    ci = by_name["ci3p"]
    assert (by_name["ct3_3p"].plus, by_name["ct3_3p"].minus) in ((ci.plus, ci.minus), (ci.minus, ci.plus))
    for bit in range(3):
        assert GROUND in (by_name[f"ct3_{bit}p"].plus, by_name[f"ct3_{bit}p"].minus)
    # clear bits load the virtual ground, which a finite OTA gain sees
    values = capacitor_values(record)
    finite = Analysis(trimmed_network(record["integrators"]["integrators"], values, 8, gain=100.0), PERIOD)
    ideal = Analysis(network_at_code(record, 8), PERIOD)
    assert finite.response([1000.0])[0] != pytest.approx(ideal.response([1000.0])[0], rel=1e-6)


def test_perturbed_values_move_the_edge(record):
    values = capacitor_values(record)
    values[2] = {name: value * 1.02 if name == "ci" else value for name, value in values[2].items()}
    clean = loss_frequency(Analysis(network_at_code(record, 8), PERIOD), loss_of(record), 1000.0)
    moved = loss_frequency(Analysis(network_at_code(record, 8, values=values), PERIOD), loss_of(record), 1000.0)
    assert moved < clean


@pytest.mark.parametrize("change, match", [
    (lambda values: values[2].pop("ct1"), "no gap"),
    (lambda values: values[1].pop("ct3"), "one width"),
    (lambda values: values[2].update(ct0=-1e-15), "ct0"),
    (lambda values: values.pop(), "one mapping"),
])
def test_garbled_banks_give_no_network(record, change, match):
    values = capacitor_values(record)
    change(values)
    with pytest.raises(TrimError, match=match):
        network_at_code(record, 8, values=values)


# goplas check
def checked(record, tmp_path, capsys):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    status = cli.main(["check", str(path)])
    output = capsys.readouterr()
    return status, output.out + output.err


def test_clean_record_passes_check(lpf5_record, capsys):
    assert cli.main(["check", str(lpf5_record)]) == 0
    assert "checks passed" in capsys.readouterr().out


def drop(key):
    return lambda trim: trim.pop(key)


@pytest.mark.parametrize("change, match", [
    (lambda trim: trim.clear(), "sizing.trim"),
    (drop("table"), "sizing.trim.table"),
    (lambda trim: trim["table"].pop(), "16 rows"),
    (lambda trim: trim["table"][4].update(edge_hz="x"), r"table\[4\]\.edge_hz"),
    (lambda trim: trim["table"][4].update(edge_hz=float("nan")), r"table\[4\]\.edge_hz"),
    (lambda trim: trim["table"][4].pop("atten_2k_db"), r"table\[4\]\.atten_2k_db"),
    (lambda trim: trim["table"][4].update(code=5), r"table\[4\]"),
    (lambda trim: trim.update(nominal_code=7), "nominal_code"),
    (lambda trim: trim.update(integrators=[3, 4]), "sizing.trim.integrators"),
    (lambda trim: trim["banks"].reverse(), "sizing.trim.banks"),
    (lambda trim: trim["banks"][0]["bits"][2].update(units=1), r"bits\[2\]"),
    (lambda trim: trim["banks"][0]["bits"].pop(), "trim bits"),
    (lambda trim: trim["sensitivities"].update({"2": -0.4}), "sensitivities"),
    (lambda trim: trim.update(lsb_edge_pct=0.47), "lsb_edge_pct"),
    (lambda trim: trim["checks"].pop(), "no flag for trim"),
    (lambda trim: trim["checks"][0].update({"pass": False}), "opposite"),
])
def test_missing_or_garbled_trim_fails_check(record, tmp_path, capsys, change, match):
    change(record["sizing"]["trim"])
    status, output = checked(record, tmp_path, capsys)
    assert status == 1
    assert "error" in output
    assert re.search(match, output), output


def test_missing_trim_object_fails_check(record, tmp_path, capsys):
    del record["sizing"]["trim"]
    status, output = checked(record, tmp_path, capsys)
    assert status == 1 and "no sizing.trim" in output


def test_trim_entry_missing_from_the_arrays_fails_check(record, tmp_path, capsys):
    record["sizing"]["arrays"][2]["capacitors"].pop()
    status, output = checked(record, tmp_path, capsys)
    assert status == 1 and "error" in output


def test_table_just_past_the_lsb_misses_in_check(record, tmp_path, capsys):
    trim = record["sizing"]["trim"]
    edges = uniform_edges(0.00429)
    for row, edge in zip(trim["table"], edges):
        row["edge_hz"] = edge
    figures = sizing.trim_figures(edges)
    trim["lsb_edge_pct"] = 100 * figures["mean_step"]
    trim["checks"] = sizing.trim_checks(figures)
    status, output = checked(record, tmp_path, capsys)
    assert status == 1
    assert "miss: sizing.trim.least_step = 0.4290%" in output and "at least 0.4300%" in output


# Readers of the arrays
def test_switch_plates_list_the_bits_apart(record):
    plates = switches.integrator_plates(record)
    for k in (3, 2):
        found = bank(record, k)
        assert [item["bit"] for item in plates[k - 1]["trim_bits"]] == [0, 1, 2, 3]
        assert [item["plate"] for item in plates[k - 1]["trim_bits"]] == ["t0", "t1", "t2", "t3"]
        nominal = found["main"]["value_f"]["wcs"] + found["bits"][3]["value_f"]["wcs"]
        assert plates[k - 1]["integrating_f"]["wcs"] == pytest.approx(nominal, rel=1e-12)
        assert len(plates[k - 1]["branches"]) == len(record["integrators"]["integrators"][k - 1]["branches"])
    assert plates[0]["trim_bits"] == []


@pytest.mark.parametrize("change", [
    lambda item: item.update(bit=2),
    lambda item: item.update(bottom="t2"),
    lambda item: item.update(top="sh"),
])
def test_garbled_trim_entry_fails_the_switch_stage(record, change):
    change(record["sizing"]["arrays"][2]["capacitors"][-1])
    with pytest.raises(switches.SwitchError, match=r"sizing.arrays\[2\]"):
        switches.integrator_plates(record)


@pytest.mark.parametrize("code", [0, 15])
def test_ota_loads_set_bits_integrate_and_clear_bits_load_the_virtual_ground(record, monkeypatch, code):
    monkeypatch.setattr(ota_sizing, "LOAD_CODE", code)
    found = bank(record, 3)
    loads = {(item["integrator"], item["phase"]): item for item in ota_sizing.integrator_loads(record)}
    bits = [bit["value_f"]["typ"] for bit in found["bits"]]
    integrating = found["main"]["value_f"]["typ"] + (sum(bits) if code == 15 else 0.0)
    clear = 0.0 if code == 15 else sum(bits)
    transfer = record["integrators"]["integrators"][2]["transfer_phase"]
    other = "phi1" if transfer == "phi2" else "phi2"
    part = loads[3, other]["corners"]["typ"]
    assert part["integrating_f"] == pytest.approx(integrating, rel=1e-12)
    assert part["virtual_ground_f"] == pytest.approx(ota_sizing.VG_WIRING_F + clear, rel=1e-12)


def test_ota_loads_at_code_0_have_the_larger_step(record):
    steps = {item["integrator"]: item["corners"]["typ"]["step_v"] for item in ota_sizing.integrator_loads(record)}
    nominal = ota_sizing.full_scale_steps(record)
    assert steps[3] > nominal[3]["typ"] and steps[1] == pytest.approx(nominal[1]["typ"], rel=1e-12)


def test_extracted_loads_take_the_banks_at_code_8(record):
    values = ota_loads.sized_values(record, "typ")
    found = bank(record, 3)
    bits = [bit["value_f"]["typ"] for bit in found["bits"]]
    integrating, branches, clear, set_bits = values[2]
    assert integrating == pytest.approx(found["main"]["value_f"]["typ"] + bits[3], rel=1e-12)
    assert clear == pytest.approx(sum(bits[:3]), rel=1e-12)
    assert set_bits == [3] and len(branches) == 2
    assert values[0][2:] == (0.0, [])


def test_extracted_network_nodes_of_the_trim_plates(record):
    descriptions = array_descriptions(record)
    nodes = node_map(descriptions[2])
    assert nodes["t3p"] == "o3p" and nodes["t3n"] == "o3n"
    assert all(nodes[f"t{bit}{half}"] == GROUND for bit in range(3) for half in "pn")
    assert node_map(descriptions[2], 15)["t0p"] == "o3p"


@pytest.mark.parametrize("change, match", [
    (lambda items: items[-1].update(bit=2), "expected 3"),
    (lambda items: items[-1].update(bottom="out"), "expected vg and t3"),
    (lambda items: items.insert(1, items.pop()), "then the trim bits"),
])
def test_garbled_trim_entry_fails_the_extracted_network(record, change, match):
    change(record["sizing"]["arrays"][2]["capacitors"])
    with pytest.raises(ExtractedError, match=match):
        array_descriptions(record)


def test_settling_plan_refuses_a_trimmed_integrator(record, monkeypatch):
    monkeypatch.setattr(settling, "worst_integrator", lambda record, corner: (3, "phi2"))
    with pytest.raises(settling.BenchError, match="trim bank"):
        settling.plan(record, "tt")


def test_provisional_arrays_carry_the_trim_plates_and_code_8(record, tmp_path):
    descriptions = write_arrays(record, tmp_path)
    header = (tmp_path / "lpf5_caps3.spice").read_text().splitlines()[1].split()
    assert header[-9:] == ["t0p", "t0n", "t1p", "t1n", "t2p", "t2n", "t3p", "t3n", "vss"]
    quantised = quantised_integrators(record["integrators"]["integrators"], descriptions, kit_model("typ"))
    for k in (3, 2, 1):
        for branch, entry in zip(quantised[k - 1]["branches"], sized_integrator(record, k)["capacitors"][1:]):
            assert branch["ratio_quantised"] == pytest.approx(entry["ratio_quantised"]["typ"], rel=1e-9)
