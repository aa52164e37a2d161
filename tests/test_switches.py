import copy
import math

import pytest

from goplas import switches
from goplas.switches import SwitchError

from conftest import before_switches, check_status, row


def every_switch(record):
    return list(switches.all_switches(record["switches"]))


# Switch kind from the node the plate is tied to
@pytest.mark.parametrize("plate, node, kind", [
    ("a1", "int2", "tg"), ("a3", "vin", "tg"), ("cr_tp", "outp", "tg"),
    ("a1", "vcm", "nmos"), ("sh", "vg", "nmos"), ("sh", "vcm", "nmos"), ("cr_bp", "vbn", "nmos"),
    ("cr_bp", "cmfb", "nmos"),
])
def test_kind_follows_the_node_in_both_orders(plate, node, kind):
    assert switches.switch_kind(plate, node)[0] == kind
    assert switches.switch_kind(node, plate)[0] == kind
    assert switches.switch_kind(node, plate)[1] == node


@pytest.mark.parametrize("first, second", [("a1", "sh"), ("vcm", "int1"), ("a1", "vdd"), ("a1", "")])
def test_switch_without_one_plate_and_one_known_node_fails(first, second):
    with pytest.raises(SwitchError):
        switches.switch_kind(first, second)


def test_record_uses_transmission_gates_exactly_on_signal_nodes(record):
    for switch in every_switch(record):
        assert (switch["type"] == "tg") == (switch["node_class"] == "signal"), switch["name"]
        devices = [device["device"] for device in switch["devices"]]
        assert devices == (["sg13_hv_nmos", "sg13_hv_pmos"] if switch["type"] == "tg" else ["sg13_hv_nmos"])
    names = {switch["name"] for switch in every_switch(record)}
    assert {"i3.a1.source", "i3.a1.vcm", "i3.sh.vg", "i3.sh.vcm", "cm.cr_tp.outp", "cm.cr_bp.cmfb"} <= names
    # ten a half in integrator 1 (four branches), six in 2 to 4, eight in 5, four in each common-mode loop
    assert [len(item["switches"]) for item in record["switches"]["integrators"]] == [10, 6, 6, 6, 8]


def test_every_width_is_on_the_grid_and_at_least_the_kit_minimum(record):
    for switch in every_switch(record):
        for device in switch["devices"]:
            assert device["w_nm"] % 5 == 0 and device["w_nm"] >= 150
            assert device["l_nm"] == {"sg13_hv_nmos": 450, "sg13_hv_pmos": 400}[device["device"]]


# R_on * C rule
def test_phase_time_and_limit():
    limit = switches.rc_limit(1e-5)
    assert limit["phase_s"] == pytest.approx(3.8e-6)
    assert limit["used_s"] == pytest.approx(3.5e-6)
    assert limit["limit_s"] == pytest.approx(175e-9)
    # a slower clock still settles against the 3.5 us window, a faster one against its own phase
    assert switches.rc_limit(1e-4)["used_s"] == pytest.approx(3.5e-6)
    assert switches.rc_limit(2e-6)["used_s"] == pytest.approx(0.6e-6)


def resistance_of(r_least):
    """Stub R_on of a width: r_least at the least width, inversely with width."""
    return lambda kind, width: (r_least * switches.LEAST_WIDTH_NM / width, 1.65)


@pytest.mark.parametrize("factor, width", [(1 - 1e-9, 150), (1 + 1e-9, 155), (2.0, 300), (2.0 + 1e-9, 305)])
def test_least_width_just_inside_and_just_past_the_limit(factor, width):
    capacitance = 1e-12
    limit = 30e3 * capacitance / factor
    chosen = switches.least_width("nmos", capacitance, limit, resistance_of(30e3))
    assert chosen == width
    resistance = resistance_of(30e3)
    assert resistance("nmos", chosen)[0] * capacitance <= limit
    if chosen > switches.LEAST_WIDTH_NM:
        assert resistance("nmos", chosen - 5)[0] * capacitance > limit


def test_least_width_gives_none_past_the_largest_width():
    assert switches.least_width("tg", 1e-9, 1e-12, resistance_of(30e3)) is None


@pytest.mark.parametrize("offset, passes", [(-1e-6, True), (1e-6, False)])
def test_stage_just_inside_and_past_the_rc_limit(record, monkeypatch, offset, passes):
    # the window set so that the worst switch's R_on*C sits just inside or just past 1/20 of it
    worst = max(every_switch(record), key=lambda switch: switch["rc_s"])
    monkeypatch.setattr(switches, "WINDOW_S", worst["rc_s"] / switches.RC_FRACTION / (1 + offset))
    result = switches.stage(before_switches(record), None)
    sized = next(switch for switch in switches.all_switches(result) if switch["name"] == worst["name"])
    # past the limit the stage widens the switch to the next width that meets it
    assert (sized["devices"][0]["w_nm"] == 150) == passes
    assert sized["rc_s"] <= sized["rc_limit_s"]
    assert row(result, f"{worst['name']}.rc_s")["pass"]
    if not passes:
        assert sized["devices"][0]["w_nm"] == 155


@pytest.mark.parametrize("factor, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_check_judges_rc_just_inside_and_past(record, tmp_path, capsys, factor, passes):
    changed = copy.deepcopy(record)
    switch = changed["switches"]["integrators"][2]["switches"][0]
    switch["r_on_ohm"] = switch["rc_limit_s"] * factor / switch["capacitance_f"]
    switch["rc_s"] = switch["r_on_ohm"] * switch["capacitance_f"]
    row(changed["switches"], f"{switch['name']}.rc_s")["pass"] = passes
    status, output = check_status(changed, tmp_path, capsys)
    assert (status == 0) == passes
    if not passes:
        assert f"miss: switches.{switch['name']}.rc_s" in output and "key clock.period" in output


def test_check_refuses_a_flag_that_disagrees(record, tmp_path, capsys):
    changed = copy.deepcopy(record)
    row(changed["switches"], "i3.sh.vg.rc_s")["pass"] = False
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert "the flag of switches.i3.sh.vg.rc_s says miss" in output


def test_worst_resistance_picks_the_largest_in_both_orders(monkeypatch):
    voltages = tuple(0.6 + 0.01 * k for k in range(211))
    low = [30e3] * 211
    low[50], low[150] = 40e3, 45e3
    for values in (low, low[::-1]):
        monkeypatch.setattr(switches, "on_resistance", lambda kind, width, vdd, values=values: (voltages, tuple(values)))
        resistance, voltage = switches.worst_resistance("tg", 150, 3.3, 1.65)
        assert resistance == 45e3
        assert voltage == pytest.approx(voltages[150] if values is low else voltages[60])


def test_nmos_is_judged_up_to_vcm_and_a_gate_over_the_whole_range(record):
    voltages, resistances = switches.on_resistance("nmos", 150, 3.3)
    # the NMOS conducts worse as its channel rises, so over the signal range it would be far worse
    at_vcm = resistances[voltages.index(min(voltages, key=lambda v: abs(v - 1.65)))]
    assert max(resistances) > 3 * at_vcm
    nmos = next(switch for switch in every_switch(record) if switch["type"] == "nmos")
    gate = next(switch for switch in every_switch(record) if switch["type"] == "tg")
    assert nmos["voltage_range_v"] == [0.6, 1.65] and nmos["r_on_v"] == pytest.approx(1.65)
    assert gate["voltage_range_v"] == [0.6, 2.7]
    assert nmos["r_on_ohm"] == pytest.approx(at_vcm)


def test_sweep_resistance_agrees_with_the_operating_point():
    # second simulation: 1/gds of the NMOS at vcm with no drain-source voltage
    deck = "\n".join(["* NMOS at vcm", switches.header("slow_hot"), "Vg g 0 3.3", "Vn n 0 1.65",
                      switches.instance("m", "sg13_hv_nmos", "n", "g", "n", 150),
                      ".control", "op", "print @n.xm.nsg13_hv_nmos[gds]", ".endc", ".end", ""])
    log, _ = switches.run_deck(deck)
    gds = float(next(line.split("=")[1] for line in log.splitlines() if line.startswith("@n.xm")))
    voltages, resistances = switches.on_resistance("nmos", 150, 3.3)
    at_vcm = resistances[voltages.index(min(voltages, key=lambda v: abs(v - 1.65)))]
    assert at_vcm == pytest.approx(1 / gds, rel=0.01)


# Injection rule
def test_full_scale_reading(record):
    peaks = record["switches"]["source_peaks_v"]
    assert peaks["vin"] == pytest.approx(0.5)
    assert all(peaks[f"int{j}"] == pytest.approx(0.25, rel=1e-3) for j in range(1, 6))
    third = record["switches"]["integrators"][2]["full_scale"]["bcs"]
    capacitors = record["sizing"]["integrators"][2]["capacitors"]
    assert third["branch"] == "c1"
    assert third["charge_c"] == pytest.approx(capacitors[1]["value_f"]["bcs"] * 0.25, rel=1e-3)
    # integrator 3's integrating capacitor at code 8 is its main capacitor and trim bit 3
    ct3 = next(item for item in capacitors if item["name"] == "ct3")
    assert third["step_v"] == pytest.approx(third["charge_c"] / (capacitors[0]["value_f"]["bcs"] + ct3["value_f"]["bcs"]))


def test_full_scale_takes_the_largest_branch_in_both_orders():
    values = {"typ": 1e-12, "bcs": 0.9e-12, "wcs": 1.1e-12}
    small = {"name": "c1", "source": "int1", "value_f": values}
    large = {"name": "c2", "source": "vin", "value_f": {key: 0.8 * value for key, value in values.items()}}
    peaks = {"int1": 0.25, "vin": 0.5}
    for branches in ([small, large], [large, small]):
        integrator = {"integrator": 1, "branches": branches, "integrating_f": {key: 20 * v for key, v in values.items()}}
        result = switches.full_scale(integrator, peaks)
        assert result["typ"]["branch"] == "c2"
        assert result["typ"]["charge_c"] == pytest.approx(0.4e-12)


def test_injection_picks_the_worst_corner_in_both_orders():
    scales = {"tt": {"charge_c": 1e-13, "capacitor_corner": "typ"},
              "slow_hot": {"charge_c": 0.9e-13, "capacitor_corner": "bcs"}}
    for charges in ({"tt": 0.95e-16, "slow_hot": 0.8e-16}, {"tt": 0.8e-16, "slow_hot": 0.95e-16}):
        result = switches.judge_injection({corner: {"charge_c": value} for corner, value in charges.items()}, scales)
        expected = max(charges, key=lambda corner: charges[corner] / scales[corner]["charge_c"])
        assert result["corner"] == expected
        assert result["ratio"] == pytest.approx(charges[expected] / scales[expected]["charge_c"])


def test_injection_formula_from_the_operating_point():
    figures = {"cgg": 0.19e-15, "cgsol": 0.055e-15, "cgdol": 0.055e-15, "vth": 0.95}
    charge = switches.injection_charge(figures, 3.3, 1.65)
    assert charge["cox_wl_f"] == pytest.approx(0.08e-15)
    assert charge["charge_c"] == pytest.approx(0.08e-15 * 0.7 / 2 + 0.055e-15 * 3.3)
    with pytest.raises(SwitchError):
        switches.injection_charge(dict(figures, vth=1.7), 3.3, 1.65)


@pytest.mark.parametrize("offset, passes", [(-1e-6, True), (1e-6, False)])
def test_stage_just_inside_and_past_the_injection_limit(record, monkeypatch, offset, passes):
    worst = max((switch for switch in every_switch(record) if switch["injection"]),
                key=lambda switch: switch["injection"]["ratio"])
    monkeypatch.setattr(switches, "INJECTION_FRACTION", worst["injection"]["ratio"] * (1 - offset))
    result = switches.stage(before_switches(record), None)
    assert row(result, f"{worst['name']}.injection_c")["pass"] == passes
    # both switches of the sh node carry the same charge
    pair = worst["name"].rsplit(".", 1)[0]
    assert [item["figure"] for item in switches.misses(result)] == ([] if passes else
                                                                    [f"{pair}.vg.injection_c", f"{pair}.vcm.injection_c"])


@pytest.mark.parametrize("factor, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_check_judges_injection_just_inside_and_past(record, tmp_path, capsys, factor, passes):
    changed = copy.deepcopy(record)
    switch = changed["switches"]["integrators"][3]["switches"][-2]
    injection = switch["injection"]
    corner = injection["corner"]
    figures = injection["corners"][corner]
    figures["charge_c"] = injection["charge_c"] = figures["limit_c"] * factor
    row(changed["switches"], f"{switch['name']}.injection_c")["pass"] = passes
    status, output = check_status(changed, tmp_path, capsys)
    assert (status == 0) == passes
    if not passes:
        assert f"miss: switches.{switch['name']}.injection_c" in output


def test_injection_applies_to_the_virtual_ground_side_only(record):
    for switch in every_switch(record):
        assert (switch["injection"] is not None) == (switch["plate"] == "sh"), switch["name"]


# ngspice against the formula
def test_injection_run_agrees_with_the_formula(record):
    integrator = switches.integrator_plates(record)[2]
    result = switches.injection_comparison(integrator, 150, 3.3, 1.65)
    # electrons leave the opening NMOS, so the output of the inverting integrator rises
    assert result["simulated_step_v"] > 0
    assert result["ratio"] == pytest.approx(1, abs=switches.COMPARISON_TOLERANCE)
    capacitors = {item["name"]: item["value_f"]["bcs"] for item in record["sizing"]["integrators"][2]["capacitors"]}
    assert result["integrating_f"] == pytest.approx(capacitors["ci"] + capacitors["ct3"])
    assert record["switches"]["injection_comparison"]["ratio"] == pytest.approx(result["ratio"])


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_injection_run_catches_a_factor_of_two(record, monkeypatch, factor):
    formula = switches.injection_charge

    def scaled(*arguments):
        result = formula(*arguments)
        return dict(result, charge_c=result["charge_c"] * factor)

    monkeypatch.setattr(switches, "injection_charge", scaled)
    result = switches.stage(before_switches(record), None)
    assert not row(result, "injection_comparison.ratio")["pass"]


@pytest.mark.parametrize("offset, passes", [(1e-6, True), (-1e-6, False)])
def test_comparison_tolerance_just_inside_and_past(record, monkeypatch, offset, passes):
    ratio = record["switches"]["injection_comparison"]["ratio"]
    monkeypatch.setattr(switches, "COMPARISON_TOLERANCE", abs(ratio - 1) * (1 + offset))
    result = switches.stage(before_switches(record), None)
    assert row(result, "injection_comparison.ratio")["pass"] == passes


# Record inputs that can't be used
def test_record_without_arrays_fails(record):
    changed = before_switches(record)
    del changed["sizing"]["arrays"]
    with pytest.raises(SwitchError, match="no sizing.arrays"):
        switches.stage(changed, None)


@pytest.mark.parametrize("value", ["0.8p", None, -1e-12, float("nan"), True])
def test_garbled_capacitor_value_fails(record, value):
    changed = before_switches(record)
    changed["sizing"]["integrators"][2]["capacitors"][1]["value_f"]["wcs"] = value
    with pytest.raises(SwitchError, match=r"sizing.integrators\[2\].capacitors\[1\].value_f.wcs"):
        switches.stage(changed, None)


def test_branch_drawn_on_another_plate_fails(record):
    changed = before_switches(record)
    changed["sizing"]["arrays"][0]["capacitors"][2]["top"] = "vg"
    with pytest.raises(SwitchError, match="expected 'sh' and 'a2'"):
        switches.stage(changed, None)


def test_check_of_a_record_without_switches_fails(record, tmp_path, capsys):
    status, output = check_status(before_switches(record), tmp_path, capsys)
    assert status != 0
    assert "no switches" in output


def test_check_of_a_garbled_capacitor_fails(record, tmp_path, capsys):
    changed = copy.deepcopy(record)
    changed["sizing"]["integrators"][0]["capacitors"][4]["value_f"]["wcs"] = "1.6p"
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert "value_f.wcs" in output


def test_check_refuses_a_capacitance_that_is_not_the_records(record, tmp_path, capsys):
    changed = copy.deepcopy(record)
    switch = changed["switches"]["integrators"][0]["switches"][-1]
    switch["capacitance_f"] /= 2
    switch["rc_s"] /= 2
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert "capacitance_f" in output


def test_check_refuses_a_missing_switch(record, tmp_path, capsys):
    changed = copy.deepcopy(record)
    del changed["switches"]["integrators"][4]["switches"][0]
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert "has no i5.a1.source" in output


def test_check_refuses_an_nmos_on_a_signal(record, tmp_path, capsys):
    changed = copy.deepcopy(record)
    changed["switches"]["integrators"][1]["switches"][0]["type"] = "nmos"
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert "calls for a tg" in output


def test_missing_schematic_fails(record, monkeypatch, tmp_path):
    monkeypatch.setattr(switches, "OTA_SCHEMATIC", tmp_path / "ota.sch")
    with pytest.raises(SwitchError, match="can't read the OTA schematic"):
        switches.stage(before_switches(record), None)


def test_schematic_without_refresh_capacitors_fails(record, monkeypatch, tmp_path):
    schematic = tmp_path / "ota.sch"
    schematic.write_text(switches.OTA_SCHEMATIC.read_text().replace("name=CR", "name=CX"))
    monkeypatch.setattr(switches, "OTA_SCHEMATIC", schematic)
    with pytest.raises(SwitchError, match="no sense"):
        switches.stage(before_switches(record), None)


def test_missing_kit_fails(record, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SwitchError, match="nokit"):
        switches.stage(before_switches(record), None)


def test_missing_ngspice_fails(record, monkeypatch, tmp_path):
    switches.run_deck.cache_clear()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SwitchError, match="ngspice: not found"):
        switches.stage(before_switches(record), None)


def test_ngspice_error_fails(monkeypatch):
    with pytest.raises(SwitchError, match="ngspice"):
        switches.run_deck("* broken\nX1 a b c 0 nokit_device w=1u l=1u\n.control\nop\n.endc\n.end\n")


def test_record_fields_of_the_earlier_stages_stay(record, lpf5_record):
    # the switch, bias and OTA stages add their own objects only
    assert set(record) == {"approximation", "design", "integrators", "ladder", "sizing", "specification", "tool",
                           "zdomain", "switches", "bias", "ota"}
    assert all(math.isfinite(switch["r_on_ohm"]) for switch in every_switch(record))


def test_recorded_sweeps_hold_each_switch_worst_resistance(record):
    sweeps = {(sweep["type"], sweep["w_nm"]): sweep for sweep in record["switches"]["sweeps"]}
    for switch in every_switch(record):
        sweep = sweeps[switch["type"], switch["devices"][0]["w_nm"]]
        low, high = switch["voltage_range_v"]
        inside = [r for v, r in zip(sweep["input_v"], sweep["r_on_ohm"]) if low - 1e-9 <= v <= high + 1e-9]
        assert switch["r_on_ohm"] == max(inside)


@pytest.mark.parametrize("first, second", [("18u", "20u"), ("20u", "18u")])
def test_largest_refresh_capacitor_in_both_orders(tmp_path, first, second):
    text = switches.OTA_SCHEMATIC.read_text()
    blocks = text.split("{name=CR")
    assert len(blocks) == 3
    blocks[1] = blocks[1].replace("w=18u", f"w={first}", 1)
    blocks[2] = blocks[2].replace("w=18u", f"w={second}", 1)
    schematic = tmp_path / "ota.sch"
    schematic.write_text("{name=CR".join(blocks))
    refresh = switches.schematic_capacitors(schematic)["refresh_f"]
    assert refresh["typ"] == pytest.approx(1.5e-15 * 20 * 18 + 40e-18 * 2 * 38)


def test_summary_names_the_worst_switch_in_both_orders(record):
    result = copy.deepcopy(record["switches"])
    first, second = result["integrators"][0]["switches"][:2]
    for low, high in ((first, second), (second, first)):
        low["rc_s"], high["rc_s"] = 1e-9, 174e-9
        assert switches.worst_rc(result).endswith(f"({high['name']})")
    vg, vcm = result["integrators"][1]["switches"][-2:]
    for low, high in ((vg, vcm), (vcm, vg)):
        low["injection"] = dict(low["injection"], ratio=1e-4)
        high["injection"] = dict(high["injection"], ratio=9.99e-4)
        assert f"({high['name']} at" in switches.worst_injection(result)
