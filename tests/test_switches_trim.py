import copy
import re

import pytest

from goplas import switches
from goplas.switches import SwitchError

from conftest import before_switches, check_status, drop, put, row


def trim_switch(result, name):
    return next(switch for switch in switches.trim_switches(result) if switch["name"] == name)


def worst(record):
    return max(switches.trim_switches(record["switches"]), key=lambda switch: switch["rc_s"])


# The group in the record
def test_one_cell_for_each_trimmed_integrator_with_every_bit(record):
    trim = record["switches"]["trim"]
    assert [bank["integrator"] for bank in trim["banks"]] == record["sizing"]["trim"]["integrators"] == [3, 2]
    for bank, sized in zip(trim["banks"], record["sizing"]["trim"]["banks"]):
        k = bank["integrator"]
        assert bank["cell"] == "lpf5_trim"
        assert [switch["name"] for switch in bank["switches"]] == [
            f"i{k}.t{n}.{end}" for n in range(4) for end in ("out", "vcm")]
        for switch in bank["switches"]:
            bit = sized["bits"][switch["bit"]]
            assert switch["capacitance_f"] == bit["value_f"]["wcs"]
            assert switch["count"] == 2
            assert switch["type"] == ("tg" if switch["name"].endswith(".out") else "nmos")
            assert switch["injection"] is None
    assert len(trim["inverters"]) == 4
    # a bit: a transmission gate and an NMOS a half, and one inverter
    assert trim["cell_mos_count"] == 4 * (2 * 3 + 2) == 32
    assert trim["mos_count"] == 64


def test_drawn_width_is_at_least_one_contacted_finger(record):
    trim = record["switches"]["trim"]
    devices = [device for switch in switches.trim_switches(record["switches"]) for device in switch["devices"]]
    devices += [device for inverter in trim["inverters"] for device in inverter["devices"]]
    for device in devices:
        assert device["w_nm"] >= 150 and device["w_nm"] % 5 == 0
        assert device["drawn_w_nm"] == max(device["w_nm"], 300)
    for inverter in trim["inverters"]:
        assert [(device["device"], device["w_nm"], device["l_nm"]) for device in inverter["devices"]] == [
            ("sg13_hv_nmos", 150, 450), ("sg13_hv_pmos", 150, 400)]


def test_sweeps_hold_the_drawn_widths(record):
    swept = {(sweep["type"], sweep["w_nm"]) for sweep in record["switches"]["sweeps"]}
    for switch in switches.trim_switches(record["switches"]):
        assert (switch["type"], switch["devices"][0]["drawn_w_nm"]) in swept
        assert switch["drawn_r_on_ohm"] <= switch["r_on_ohm"]


def test_trim_rows_pass_on_the_clean_record(record):
    names = {switch["name"] for switch in switches.trim_switches(record["switches"])}
    rows = [item for item in record["switches"]["checks"] if item["figure"].removesuffix(".rc_s") in names]
    assert len(rows) == 16 and all(item["pass"] for item in rows)


# R_on * C of the trim switches
@pytest.mark.parametrize("offset, passes", [(-1e-6, True), (1e-6, False)])
def test_stage_just_inside_and_past_the_limit(record, monkeypatch, offset, passes):
    # the window set so that the worst trim switch sits just inside or just past 1/20 of it
    largest = worst(record)
    monkeypatch.setattr(switches, "WINDOW_S", largest["rc_s"] / switches.RC_FRACTION / (1 + offset))
    result = switches.stage(before_switches(record), None)
    sized = trim_switch(result, largest["name"])
    assert sized["devices"][0]["w_nm"] == (150 if passes else 155)
    assert sized["rc_s"] <= sized["rc_limit_s"]
    assert row(result, f"{largest['name']}.rc_s")["pass"]


def test_stage_misses_where_no_width_meets_the_limit(record, monkeypatch):
    largest = worst(record)
    monkeypatch.setattr(switches, "WINDOW_S", largest["rc_s"] / switches.RC_FRACTION / (1 + 1e-6))
    monkeypatch.setattr(switches, "LARGEST_WIDTH_NM", 150)
    result = switches.stage(before_switches(record), None)
    sized = trim_switch(result, largest["name"])
    assert not sized["sized"]
    assert not row(result, f"{largest['name']}.rc_s")["pass"]


@pytest.mark.parametrize("factor, passes", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_check_judges_rc_just_inside_and_past(record, tmp_path, capsys, factor, passes):
    changed = copy.deepcopy(record)
    switch = trim_switch(changed["switches"], "i2.t3.vcm")
    switch["r_on_ohm"] = switch["rc_limit_s"] * factor / switch["capacitance_f"]
    switch["rc_s"] = switch["r_on_ohm"] * switch["capacitance_f"]
    row(changed["switches"], "i2.t3.vcm.rc_s")["pass"] = passes
    status, output = check_status(changed, tmp_path, capsys)
    assert (status == 0) == passes
    if not passes:
        assert "miss: switches.i2.t3.vcm.rc_s" in output and "key clock.period" in output


def test_check_refuses_a_trim_flag_that_disagrees(record, tmp_path, capsys):
    changed = copy.deepcopy(record)
    row(changed["switches"], "i3.t0.out.rc_s")["pass"] = False
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert "the flag of switches.i3.t0.out.rc_s says miss" in output


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_names_the_worst_trim_switch_in_both_orders(record, order):
    trim = copy.deepcopy(record["switches"]["trim"])
    first, second = (trim["banks"][0]["switches"][k] for k in (0, 1))
    first["rc_s"], second["rc_s"] = (170e-9, 171e-9) if order == (0, 1) else (171e-9, 170e-9)
    expected = second if order == (0, 1) else first
    assert switches.worst_trim_rc(trim).endswith(f"({expected['name']})")


# Record inputs that can't be used
BANK = ("sizing", "trim", "banks", 0)


@pytest.mark.parametrize("change, match", [
    (drop("sizing", "trim"), "no sizing.trim"),
    (put(5, "sizing", "trim", "bits"), "switches 4 bits"),
    (put("4", "sizing", "trim", "bits"), "expected a whole number"),
    (put([2, 3], "sizing", "trim", "integrators"), "sizing.trim.integrators names 2"),
    (put([3], "sizing", "trim", "integrators"), "2 banks for integrators"),
    (drop(*BANK, "bits", 3), "holds 3 bits"),
    (put("ct1", *BANK, "bits", 0, "name"), "expected bit 0 named ct0"),
    (put("0.2p", *BANK, "bits", 2, "value_f", "wcs"), r"banks\[0\].bits\[2\].value_f.wcs"),
    (put(float("nan"), *BANK, "bits", 2, "value_f", "typ"), r"banks\[0\].bits\[2\].value_f.typ"),
    (put(1e-12, *BANK, "bits", 1, "value_f", "wcs"), "its array|the record's own figures"),
])
def test_stage_refuses_a_missing_or_garbled_bank(record, change, match):
    changed = before_switches(record)
    change(changed)
    with pytest.raises(SwitchError, match=match):
        switches.stage(changed, None)


@pytest.mark.parametrize("change, match", [
    (drop("switches", "trim"), "no switches.trim"),
    (lambda record: record["switches"]["trim"]["banks"].reverse(), "switches.trim.banks are for integrators"),
    (put(150, "switches", "trim", "banks", 1, "switches", 0, "devices", 1, "drawn_w_nm"),
     "drawn at 150 nm, expected 300 nm"),
    (drop("switches", "trim", "inverters", 3), "holds 3 inverters"),
    (drop("switches", "trim", "banks", 0, "switches", 5), "has no i3.t2.vcm"),
    (put("nmos", "switches", "trim", "banks", 0, "switches", 2, "type"), "calls for a tg"),
    (put(1e-12, "sizing", "trim", "banks", 1, "bits", 0, "value_f", "wcs"), "its array|the record's own figures"),
])
def test_check_refuses_a_missing_or_garbled_trim_group(record, tmp_path, capsys, change, match):
    changed = copy.deepcopy(record)
    change(changed)
    status, output = check_status(changed, tmp_path, capsys)
    assert status != 0
    assert output.count("\n") == 1 and re.search(match, output), output
