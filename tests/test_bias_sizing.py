import itertools
import json
import re
import tomllib
from pathlib import Path

import pytest

from goplas import bias_sizing, cli, ota_sizing
from goplas.bias_sizing import CORNERS, BiasSizingError

from conftest import cell_writer, drop, put

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "lpf5_bias.spice"


write_bias = cell_writer("write_bias")


@pytest.fixture(scope="module")
def simulated(built, tmp_path_factory):
    """Operating point of the schematic netlist at every locked corner, each output into an OTA diode."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make writes it")
    folder = tmp_path_factory.mktemp("bias_op")
    return {corner: bias_sizing.compare(built, folder / corner, corner, NETLIST) for corner in CORNERS}


# Record
def test_record_holds_the_keys_that_the_benches_read(built):
    bias = built["bias"]
    assert bias["output_a"] == ota_sizing.REFERENCE_A
    assert bias["outputs"] == ["ib1", "ib2", "ib3", "ib4", "ib5"]
    assert set(bias["band"]) == {"low_pct", "high_pct"}
    assert set(bias["predicted"]) == set(CORNERS)
    for item in bias["predicted"].values():
        assert {"output_a", "resistor_ohm", "reference_gm_id_per_v"} <= set(item)
    assert bias["startup_limit_s"] == 100e-6
    assert {"w_um", "l_um", "segments", "value_ohm"} <= set(bias["resistor"])
    assert {"release_loop_a", "sense_current_a", "release_point"} <= set(bias["startup"])
    for item in bias["devices"].values():
        assert {"model", "w_um", "l_um", "ng", "role"} <= set(item)
    assert all(row["pass"] for row in bias["checks"])


def test_corners_are_the_locked_ones():
    limits = tomllib.loads((ROOT / "signoff" / "lpf5.limits.toml").read_text())
    for corner in limits["corner"]:
        assert bias_sizing.TEMPERATURE_C[corner["name"]] == corner["temp"]
        assert bias_sizing.RES_CORNER[corner["name"]] == corner.get("res", "typ")


def test_bias_stage_runs_before_the_ota():
    names = [name for name, _ in cli.STAGES]
    assert names.index("bias") < names.index("ota")


# Resistor
def test_rppd_length_from_its_sheet_resistance(built):
    resistor = built["bias"]["resistor"]
    w, segments = resistor["w_um"], resistor["segments"]
    # 260 ohm/sq over a width the model widens by 12 nm, and 35 ohm um of head at each end of a segment
    length = (resistor["target_ohm"] / segments - 2 * 35 / w) * (w + 0.012) / 260
    assert resistor["l_um"] == pytest.approx(length, abs=0.006)
    assert resistor["l_um"] <= bias_sizing.SEGMENT_MAX_UM
    assert resistor["value_ohm"]["tt"] == pytest.approx(segments * (260 * resistor["l_um"] / (w + 0.012) + 70 / w))


def test_rppd_at_the_corners_by_hand():
    hot = 286 * 10 / 0.512 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2) + 70 / 0.5 * (1 - 950e-6 * 98)
    cold = 286 * 10 / 0.512 * (1 - 170e-6 * 67 + 0.4e-6 * 67 ** 2) + 70 / 0.5 * (1 + 950e-6 * 67)
    assert bias_sizing.segment_ohm(10, 0.5, "wcs", 125) == pytest.approx(hot)
    assert bias_sizing.segment_ohm(10, 0.5, "wcs", -40) == pytest.approx(cold)


def test_resistor_too_short_for_its_heads_fails():
    with pytest.raises(BiasSizingError, match="shorter than its heads"):
        bias_sizing.resistor_for(100.0)


# Band and checks
def startup_figures(sense=20e-9, release=80e-9):
    return {corner: {"sense_a": sense, "release_loop_a": release} for corner in CORNERS}


def rows(currents, band, **figures):
    checks = bias_sizing.stage_checks(1e-6, band, dict(zip(CORNERS, currents)), startup_figures(**figures))
    return {row["figure"]: row for row in checks}


def test_band_covers_every_predicted_corner_with_its_margin(built):
    bias = built["bias"]
    for item in bias["predicted"].values():
        percent = (item["output_a"] / bias["output_a"] - 1) * 100
        assert bias["band"]["low_pct"] + 5 <= percent <= bias["band"]["high_pct"] - 5


@pytest.mark.parametrize("order", list(itertools.permutations([1.0e-6, 0.7e-6, 1.2e-6])))
def test_least_and_largest_corner_in_every_order(order):
    found = rows(order, {"low_pct": -36.0, "high_pct": 26.0})
    assert found["lowest_corner_pct"]["value"] == pytest.approx(-30)
    assert found["highest_corner_pct"]["value"] == pytest.approx(20)
    assert found["lowest_corner_pct"]["pass"] and found["highest_corner_pct"]["pass"]


def test_band_computed_from_the_corners_holds_them():
    band = bias_sizing.band([1.0, 0.675, 1.208])
    assert band == {"low_pct": -40.0, "high_pct": 30.0}
    assert bias_sizing.band([1.0, 1.208, 0.675]) == band


@pytest.mark.parametrize("low, passes", [(0.6499e-6, False), (0.6501e-6, True)])
def test_corner_just_past_the_low_end_misses(low, passes):
    assert rows([1e-6, 1.1e-6, low], {"low_pct": -40.0, "high_pct": 30.0})["lowest_corner_pct"]["pass"] is passes


@pytest.mark.parametrize("high, passes", [(1.2501e-6, False), (1.2499e-6, True)])
def test_corner_just_past_the_high_end_misses(high, passes):
    assert rows([1e-6, high, 0.8e-6], {"low_pct": -40.0, "high_pct": 30.0})["highest_corner_pct"]["pass"] is passes


@pytest.mark.parametrize("tt, passes", [(1.0051e-6, False), (1.0049e-6, True), (0.9949e-6, False)])
def test_design_current_just_past_its_tolerance_misses(tt, passes):
    assert rows([tt, 1.1e-6, 0.8e-6], {"low_pct": -40.0, "high_pct": 30.0})["design_error_pct"]["pass"] is passes


@pytest.mark.parametrize("sense, passes", [(100.1e-9, False), (99.9e-9, True)])
def test_sense_current_just_past_a_tenth_misses(sense, passes):
    found = rows([1e-6, 1.1e-6, 0.8e-6], {"low_pct": -40.0, "high_pct": 30.0}, sense=sense)
    assert found["sense_fraction"]["pass"] is passes


@pytest.mark.parametrize("release, passes", [(250.1e-9, False), (249.9e-9, True)])
def test_release_just_past_a_quarter_misses(release, passes):
    found = rows([1e-6, 1.1e-6, 0.8e-6], {"low_pct": -40.0, "high_pct": 30.0}, release=release)
    assert found["release_fraction"]["pass"] is passes


def test_sense_and_release_take_the_largest_corner_in_either_order():
    for values in ([10e-9, 50e-9, 20e-9], [50e-9, 10e-9, 20e-9]):
        figures = {corner: {"sense_a": value, "release_loop_a": 4 * value} for corner, value in zip(CORNERS, values)}
        checks = bias_sizing.stage_checks(1e-6, {"low_pct": -40, "high_pct": 30}, dict.fromkeys(CORNERS, 1e-6),
                                          figures)
        found = {row["figure"]: row["value"] for row in checks}
        assert found["sense_fraction"] == pytest.approx(0.05)
        assert found["release_fraction"] == pytest.approx(0.2)


# The record's checks through goplas check
def test_record_checks_pass_on_the_clean_record(record):
    assert all(row["pass"] for row in bias_sizing.record_checks(record))


@pytest.mark.parametrize("change, match", [
    (drop("bias"), "no bias"),
    (drop("bias", "band"), "bias.band"),
    (put("x", "bias", "band", "low_pct"), "low_pct"),
    (put(5.0, "bias", "band", "low_pct"), "does not hold the design current"),
    (drop("bias", "predicted", "fast_cold"), "predicted.fast_cold"),
    (put("1e-6", "bias", "predicted", "slow_hot", "output_a"), "slow_hot.output_a"),
    (put(float("nan"), "bias", "predicted", "tt", "output_a"), "tt.output_a"),
    (put(-1e-9, "bias", "startup", "sense_current_a", "tt"), "sense_current_a.tt"),
    (drop("bias", "startup", "release_loop_a"), "release_loop_a"),
    (put(["ib1", "ib2"], "bias", "outputs"), "bias.outputs"),
    (drop("bias", "checks"), "bias.checks"),
    (put(0, "bias", "output_a"), "bias.output_a"),
])
def test_garbled_record_fails_the_check(record, change, match):
    change(record)
    with pytest.raises(BiasSizingError, match=match):
        bias_sizing.record_checks(record)


def test_flag_that_disagrees_with_its_figure_fails(record):
    record["bias"]["checks"][1]["pass"] = False
    with pytest.raises(BiasSizingError, match="says miss"):
        bias_sizing.record_checks(record)


def judged_again(record):
    """The record with its bias flags set as its figures now judge them."""
    bias = record["bias"]
    figures = {corner: {"sense_a": bias["startup"]["sense_current_a"][corner],
                        "release_loop_a": bias["startup"]["release_loop_a"][corner]} for corner in CORNERS}
    bias["checks"] = bias_sizing.stage_checks(bias["output_a"], bias["band"],
                                              {c: bias["predicted"][c]["output_a"] for c in CORNERS}, figures)
    return record


@pytest.mark.parametrize("past, figure", [(-0.01, "lowest_corner_pct"), (0.01, None)])
def test_corner_just_past_the_band_fails_goplas_check(record, tmp_path, capsys, past, figure):
    bias = record["bias"]
    edge = (1 + (bias["band"]["low_pct"] + bias["prediction_margin_pct"] + past) / 100) * bias["output_a"]
    bias["predicted"]["fast_cold"]["output_a"] = edge
    path = tmp_path / "design.json"
    path.write_text(json.dumps(judged_again(record)))
    status = cli.main(["check", str(path)])
    err = capsys.readouterr().err
    if figure:
        assert status == 1 and f"miss: bias.{figure} = " in err
    else:
        assert status == 0 and "bias." not in err


def test_sense_current_just_past_its_limit_fails_goplas_check(record, tmp_path, capsys):
    record["bias"]["startup"]["sense_current_a"]["slow_hot"] = 0.1001 * record["bias"]["output_a"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(judged_again(record)))
    assert cli.main(["check", str(path)]) == 1
    assert "miss: bias.sense_fraction = 0.1001" in capsys.readouterr().err


# OTA fed by the bias
def test_ota_tail_at_each_corner_is_the_sized_tail_times_the_bias_ratio(built):
    bias, ota = built["bias"], built["ota"]
    tail = ota["devices"]["MPT"]["current_a"]
    for corner in CORNERS:
        ratio = bias["predicted"][corner]["output_a"] / bias["output_a"]
        assert ota["bias_ratio"][corner] == pytest.approx(ratio)
        assert ota["predicted"][corner]["tail_a"] == pytest.approx(tail * ratio)
    assert ota["bias_ratio"]["fast_cold"] < 0.9 < 1.1 < ota["bias_ratio"]["slow_hot"]


def test_ota_without_a_bias_object_fails(record):
    del record["bias"]
    with pytest.raises(ota_sizing.OtaSizingError, match="no bias"):
        ota_sizing.bias_ratios(record)


# Schematic writer
def test_committed_schematic_is_what_the_script_writes(tmp_path, lpf5_record, monkeypatch):
    source = tmp_path / "build" / "lpf5" / "design.json"
    source.parent.mkdir(parents=True)
    source.write_text(lpf5_record.read_text())
    monkeypatch.chdir(tmp_path)
    write_bias.main(["build/lpf5/design.json", str(tmp_path / "cells")])
    for name in ("lpf5_bias.sch", "lpf5_bias.sym"):
        assert (tmp_path / "cells" / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_netlist_ports_and_devices(built):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make writes it")
    text = NETLIST.read_text()
    assert re.search(r"^\.subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4 ib5$", text, re.M)
    models = re.findall(r"^M\S+ \S+ \S+ \S+ \S+ (\S+) ", text, re.M)
    assert set(models) == {"sg13_hv_nmos", "sg13_hv_pmos"}
    assert len(models) == len(built["bias"]["devices"])
    assert len(re.findall(r"^R\S+ .*\$\[rppd\]", text, re.M)) == built["bias"]["resistor"]["segments"]
    assert not re.search(r"\bm=[2-9]", text)
    assert re.search(r"^MMPR vbn vbp vr vr ", text, re.M)


@pytest.mark.parametrize("change, match", [
    (drop("bias"), "no bias object"),
    (drop("bias", "devices", "MNK"), "no size for MNK"),
    (put(1.5, "bias", "devices", "MPR", "ng"), "whole number"),
    (put("sg13_hv_pmos", "bias", "devices", "MNI", "model"), "the cell draws sg13_hv_nmos"),
    (put(-0.5, "bias", "resistor", "w_um"), "resistor.w_um"),
    (put("poly", "bias", "resistor", "model"), "the cell draws rppd"),
    (put({"model": "sg13_hv_nmos", "w_um": 1, "l_um": 1, "ng": 1}, "bias", "devices", "MX9"), "MX9"),
])
def test_writer_refuses_a_bad_record(tmp_path, record, change, match):
    change(record)
    source = tmp_path / "design.json"
    source.write_text(json.dumps(record))
    with pytest.raises(SystemExit) as stop:
        write_bias.main([str(source), str(tmp_path / "out")])
    assert re.search(match, str(stop.value.code)) and "\n" not in str(stop.value.code)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("line", ["RR1 a b 100", "RR1 a b 9681.8 $SUB=vss $[rppd] w=0.5e-6 l=18.79e-6 b=0 m=1 x=2"])
def test_simulation_netlist_refuses_a_resistor_it_cannot_read(line):
    with pytest.raises(BiasSizingError, match="not an rppd"):
        bias_sizing.simulation_netlist(line + "\n")


def test_simulation_netlist_keeps_the_multiplier():
    text = bias_sizing.simulation_netlist("RR1 a b 9681.8 $SUB=vss $[rppd] w=0.5e-6 l=18.79e-6 b=0 m=2\n"
                                          "CC1 a b cap_cmim w=5e-6 l=5e-6 m=1\n")
    assert text == "XRR1 a b vss rppd w=0.5e-6 l=18.79e-6 b=0 m=2\nXCC1 a b cap_cmim w=5e-6 l=5e-6 m=1\n"


# ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_in_ngspice_against_the_predicted_current(simulated, built, corner):
    result = simulated[corner]
    predicted = built["bias"]["predicted"][corner]["output_a"]
    # 2% catches a factor of 2 in the mirror or the resistor and a K on the wrong device
    for net, current in result["outputs"].items():
        assert current == pytest.approx(predicted, rel=0.02), net
    assert result["nodes"]["vbn"] == pytest.approx(built["bias"]["predicted"][corner]["vbn_v"], abs=0.05)


def test_design_current_at_tt_in_ngspice(simulated, built):
    for current in simulated["tt"]["outputs"].values():
        assert current == pytest.approx(built["bias"]["output_a"], rel=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_startup_is_released_at_the_operating_point(simulated, built, corner):
    devices = simulated[corner]["devices"]
    assert devices["MNI"] < 1e-10
    assert devices["MNK"] <= bias_sizing.SENSE_LIMIT * built["bias"]["output_a"]
    # the tables are drawn at W = 10 um, and the 0.3 um diodes of the stack carry more than they give
    assert devices["MNK"] == pytest.approx(built["bias"]["startup"]["sense_current_a"][corner], rel=1.0)
