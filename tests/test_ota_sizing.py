import copy
import json
import math
import re
from pathlib import Path

import pytest

from goplas import cli, gmid, ota_sizing, switches
from goplas.ota_sizing import OtaSizingError
from goplas.spec import load_spec

from conftest import cell_writer, drop, put

ROOT = Path(__file__).resolve().parents[1]
LPF5 = ROOT / "designs" / "lpf5.toml"


write_ota = cell_writer("write_ota")


@pytest.fixture(scope="module")
def spec():
    return load_spec(LPF5)[0]


def generated(record, folder):
    source = folder / "design.json"
    source.write_text(json.dumps(record))
    write_ota.main([str(source), str(folder)])
    return (folder / "ota.sch").read_text()


def instance(text, name):
    found = re.search(r"\{name=" + name + r"\nl=(\S+)u\nw=(\S+)u\nng=(\d+)\n", text)
    assert found, name
    return float(found.group(1)), float(found.group(2)), int(found.group(3))


def tail_current(text):
    """Tail current that the schematic sets: fingers of MPT against MPB's, times the 1 uA reference."""
    _, _, tail = instance(text, "MPT")
    _, _, reference = instance(text, "MPB")
    return tail / reference * 1e-6


# Settling target
def test_shorter_clock_period_raises_the_tail_current_in_the_netlist(tmp_path, built):
    faster = tmp_path / "faster"
    faster.mkdir()
    text = LPF5.read_text()
    assert "period = 1e-5" in text
    (faster / "lpf5.toml").write_text(text.replace("period = 1e-5", "period = 4e-6"))
    assert cli.main(["design", str(faster / "lpf5.toml"), "--build", str(faster)]) == 0
    record = json.loads((faster / "lpf5" / "design.json").read_text())
    assert record["ota"]["targets"]["settling_window_s"] == pytest.approx(1.4e-6)

    before = tail_current(generated(built, tmp_path))
    after = tail_current(generated(record, faster))
    assert before == pytest.approx(built["ota"]["devices"]["MPT"]["current_a"])
    assert after > before
    assert record["ota"]["worst"]["settling_s"] <= 1.4e-6


def test_tighter_settling_window_needs_more_tail_current(record, spec):
    del record["ota"]
    tight = ota_sizing.ota_stage(copy.deepcopy(record), spec, window=1.2e-6)
    normal = ota_sizing.ota_stage(record, spec)
    assert tight["devices"]["MPT"]["current_a"] > normal["devices"]["MPT"]["current_a"]
    assert tight["worst"]["settling_s"] <= 1.2e-6


@pytest.mark.parametrize("period, window", [(1e-5, 3.5e-6), (2e-5, 7e-6), (5e-6, 1.75e-6), (4e-6, 1.4e-6),
                                            (3.9e-6, 1.36e-6)])
def test_window_is_the_short_phase_less_the_gap_and_at_most_35_percent_of_the_period(period, window):
    assert ota_sizing.settling_window({"clock_period": period}) == pytest.approx(window)


def test_clock_that_leaves_no_settling_time_is_a_settling_miss(record, spec):
    record["specification"]["values"]["clock_period"] = 4.9e-7
    del record["ota"]
    result = ota_sizing.ota_stage(record, spec, window=ota_sizing.settling_window({"clock_period": 4.9e-7}))
    assert result["targets"]["settling_window_s"] < 0
    assert [row["figure"] for row in ota_sizing.misses(result)] == ["settling_s"]


@pytest.mark.parametrize("period", ["fast", 0, -1e-5, None])
def test_garbled_clock_gives_no_window(period):
    with pytest.raises(OtaSizingError, match="clock"):
        ota_sizing.settling_window({"clock_period": period})


# The lpf5 sizing
def test_lpf5_meets_every_target(built):
    ota = built["ota"]
    assert ota_sizing.misses(ota) == []
    assert ota["worst"]["settling_s"] <= 3.5e-6
    assert ota["worst"]["noise_v"] <= 7.5e-6
    assert ota["worst"]["swing_low_v"] <= 0.6 and ota["worst"]["swing_high_v"] >= 2.7
    assert ota["options"]["shared"]["supply_a"] > 0 and len(ota["options"]["per_integrator"]["supply_a_each"]) == 5


def test_output_branch_sources_and_sinks_the_slew_current(built):
    devices = built["ota"]["devices"]
    tail, branch, sink = (devices[name]["current_a"] for name in ("MPT", "MPL1", "MNS1"))
    assert sink == pytest.approx(tail / 2 + branch)
    assert sink - tail >= 0.25 * tail / 2 * (1 - 1e-9)


def test_every_device_has_its_sizes_and_operating_point(built):
    for name, item in built["ota"]["devices"].items():
        assert item["w_um"] > 0 and item["l_um"] > 0 and item["ng"] >= 1, name
        assert 0.3 <= item["w_um"] / item["ng"] <= 10, name
        if item["current_a"]:
            assert set(item["gm_id_per_v"]) == {"tt", "slow_hot", "fast_cold"}, name


def test_input_pair_splits_in_two_for_its_common_centroid(built):
    assert built["ota"]["devices"]["MP1"]["ng"] % 2 == 0


def test_largest_gm_over_id_at_slow_hot_is_inside_the_tables(built):
    for name, item in built["ota"]["devices"].items():
        if item["current_a"]:
            assert item["gm_id_per_v"]["slow_hot"] < 21, name


# Loads
def test_loads_of_integrator_one_on_its_transfer_phase(record):
    loads = ota_sizing.integrator_loads(record)
    load = next(item for item in loads if item["integrator"] == 1 and item["phase"] == "phi2")
    assert load["transfer"]
    assert load["samplers"] == ["integrator 1 branch 2", "integrator 2 branch 1"]
    capacitors = {item["name"]: item["value_f"]["wcs"] for item in record["sizing"]["integrators"][0]["capacitors"]}
    branch_2_1 = record["sizing"]["integrators"][1]["capacitors"][1]["value_f"]["wcs"]
    part = load["corners"]["wcs"]
    assert part["sampling_f"] == pytest.approx(capacitors["c2"] + branch_2_1 + 2 * ota_sizing.PLATE_WIRING_F)
    own = sum(value for name, value in capacitors.items() if name != "ci")
    assert part["virtual_ground_f"] == pytest.approx(own + ota_sizing.VG_WIRING_F + ota_sizing.PLATE_WIRING_F)
    assert part["output_f"] == 0


def test_last_integrator_carries_the_output_load(record):
    loads = ota_sizing.integrator_loads(record)
    assert all(item["corners"]["typ"]["output_f"] == (2e-12 if item["integrator"] == 5 else 0) for item in loads)


def test_output_capacitance_hand_value():
    part = {"integrating_f": 20e-12, "virtual_ground_f": 4e-12, "sampling_f": 1e-12, "wiring_f": 0.3e-12,
            "output_f": 2e-12}
    load, beta = ota_sizing.output_capacitance(part, 1e-12, 0.5e-12)
    assert beta == pytest.approx(0.8)
    assert load == pytest.approx(1e-12 + 0.3e-12 + 2e-12 + 0.5e-12 + 4e-12)


# Hand calculations against the recorded figures
def test_settling_of_the_worst_integrator_from_its_parts(built):
    ota = built["ota"]
    corner = max(ota["predicted"], key=lambda name: ota["predicted"][name]["settling_s"])
    worst = max(ota["predicted"][corner]["settling"], key=lambda item: item["total_s"])
    load = next(item for item in ota["loads"] if item["integrator"] == worst["integrator"] and item["transfer"])
    part = load["corners"][ota_sizing.CAP_CORNER[corner]]
    # the corner's tail follows the bias generator's current there
    tail = ota["devices"]["MPT"]["current_a"] * ota["bias_ratio"][corner]
    gm = ota["predicted"][corner]["gm_in_s"]
    ground = part["virtual_ground_f"] + ota["predicted"][corner]["input_capacitance_f"]
    output = part["sampling_f"] + part["wiring_f"] + part["output_f"] + 2 * ota_sizing.LOOP_CAP_F
    ci = part["integrating_f"]
    kick = ci ** 2 / ((ci + output) * ground + ci * output)
    travel = part["step_v"] * (1 + kick)
    rate = tail / 2 / worst["c_out_f"]
    tau = worst["c_out_f"] / (worst["beta"] * gm)
    assert travel > rate * tau
    total = (travel - rate * tau) / rate + tau * math.log(rate * tau / (5e-4 * part["step_v"]))
    assert worst["kick"] == pytest.approx(kick, rel=1e-12)
    assert worst["total_s"] == pytest.approx(total, rel=1e-9)
    assert ota["worst"]["settling_s"] == pytest.approx(total, rel=1e-9)


# Full-scale transfer
def test_lpf5_full_scale_step_of_every_integrator(record):
    # every branch at its source's peak (0.5 V from vin, 0.25 V from an integrator output), signs aligned
    steps = ota_sizing.full_scale_steps(record)
    for corner in ("typ", "wcs", "bcs"):
        assert [steps[k][corner] * 1e3 for k in range(1, 6)] == pytest.approx([73.15, 19.02, 16.64, 20.61, 52.71],
                                                                             abs=0.02), corner
    sized = record["sizing"]["integrators"][4]["capacitors"]
    values = {item["name"]: item["value_f"]["typ"] for item in sized}
    peak = 0.5 * record["integrators"]["response"]["peak_gains_scaled"][3]
    assert steps[5]["typ"] == pytest.approx((values["c1"] + values["c2"] + values["c3"]) * peak / values["ci"],
                                            rel=1e-6)
    # the loads are at code 0, where a trimmed integrator holds only its main integrating capacitor
    loads = ota_sizing.integrator_loads(record)
    plates = {item["integrator"]: item for item in switches.integrator_plates(record)}
    for item in loads:
        k = item["integrator"]
        main = record["sizing"]["integrators"][k - 1]["capacitors"][0]["value_f"]["wcs"]
        assert item["corners"]["wcs"]["step_v"] == pytest.approx(
            steps[k]["wcs"] * plates[k]["integrating_f"]["wcs"] / main, rel=1e-12)
        assert (item["corners"]["wcs"]["step_v"] > steps[k]["wcs"]) == (k in (2, 3))


def test_full_scale_step_sums_the_branches(record):
    before = ota_sizing.full_scale_steps(record)[1]["typ"]
    capacitors = record["sizing"]["integrators"][0]["capacitors"]
    added = 0.1e-12
    capacitors[4]["value_f"]["typ"] += added
    after = ota_sizing.full_scale_steps(record)[1]["typ"]
    # c4 samples integrator 2's output, 0.25 V peak
    assert after - before == pytest.approx(added * 0.25 / capacitors[0]["value_f"]["typ"], rel=1e-4)


@pytest.mark.parametrize("change, match", [
    (drop("integrators", "response", "peak_gains_scaled"), "peak_gains_scaled"),
    (put("x", "integrators", "response", "peak_gains_scaled", 3), "peak_gains_scaled"),
    (put("int9", "integrators", "integrators", 4, "branches", 0, "source"), "source"),
    (drop("sizing", "arrays"), "sizing.arrays"),
])
def test_garbled_record_gives_no_full_scale_step(record, change, match):
    change(record)
    with pytest.raises(OtaSizingError, match=match):
        ota_sizing.full_scale_steps(record)


def test_kick_hand_values():
    # no load: the output follows the virtual ground through ci alone
    assert ota_sizing.kick(10e-12, 2e-12, 0.0) == pytest.approx(10 / 2)
    # ci 16 pF, 4 pF on the virtual ground, 6 pF on the output
    assert ota_sizing.kick(16e-12, 4e-12, 6e-12) == pytest.approx(256 / (22 * 4 + 96))


def test_transfer_settling_slews_over_the_kick_into_a_band_of_the_step():
    part = {"integrating_f": 16e-12, "virtual_ground_f": 3.5e-12, "sampling_f": 3e-12, "wiring_f": 0.35e-12,
            "output_f": 2e-12, "step_v": 0.05}
    found = ota_sizing.transfer_settling(part, 0.5e-12, 50e-6, 5e-6)
    kick = ota_sizing.kick(16e-12, 4e-12, 5.35e-12 + 2 * ota_sizing.LOOP_CAP_F)
    c_out, beta = ota_sizing.output_capacitance(part, 0.5e-12, 2 * ota_sizing.LOOP_CAP_F)
    assert found["kick"] == pytest.approx(kick)
    assert found == ota_sizing.settle(c_out, beta, 50e-6, 5e-6, 0.05 * (1 + kick), 2.5e-5) | {"step_v": 0.05,
                                                                                          "kick": kick}
    # twice the step slews twice as far and settles linearly into twice the band
    larger = ota_sizing.transfer_settling(dict(part, step_v=0.1), 0.5e-12, 50e-6, 5e-6)
    assert found["slewing_s"] > 0
    assert larger["slewing_s"] - found["slewing_s"] == pytest.approx(0.05 * (1 + kick) / found["slew_rate_v_per_s"])
    assert larger["linear_s"] == pytest.approx(found["linear_s"] - found["tau_s"] * math.log(2))


def test_input_pair_flicker_from_the_table(built):
    ota = built["ota"]
    device = ota["devices"]["MP1"]
    table = gmid.load_table("sg13_hv_pmos", "slow_hot")
    density = gmid.lookup(table, device["l_um"], device["gm_id_per_v"]["slow_hot"], "svg_flicker_1hz_v2_um2_per_hz")
    band = (10 ** -0.15 - 1000 ** -0.15) / 0.15
    expected = 2 * density / (device["w_um"] * device["l_um"]) * band
    assert ota["predicted"]["slow_hot"]["noise_parts"]["MP1"]["flicker_v2"] == pytest.approx(expected, rel=1e-3)


def test_density_lookup_round_trip():
    density = ota_sizing.look("sg13_hv_nmos", "tt", 4.0, 9.0, "id_per_w_a_per_um")
    assert ota_sizing.bias_at_density("sg13_hv_nmos", "tt", 4.0, density) == pytest.approx(9.0, rel=1e-6)


@pytest.mark.parametrize("density", [1e-3, 1e-15])
def test_density_outside_the_table_fails(density):
    with pytest.raises(OtaSizingError, match="outside"):
        ota_sizing.bias_at_density("sg13_hv_nmos", "tt", 4.0, density)


def test_missing_table_fails(record, spec, monkeypatch):
    def missing(device, corner):
        raise gmid.GmidError(f"{device}_{corner}.csv: no such table")
    monkeypatch.setattr(ota_sizing, "_TABLES", {})
    monkeypatch.setattr(ota_sizing.gmid, "load_table", missing)
    ota_sizing.look.cache_clear()
    ota_sizing.bias_at_density.cache_clear()
    ota_sizing.bias_at_vgs.cache_clear()
    del record["ota"]
    with pytest.raises(OtaSizingError, match="no such table"):
        ota_sizing.ota_stage(record, None, window=3.5e-6)
    monkeypatch.undo()
    ota_sizing.look.cache_clear()
    ota_sizing.bias_at_density.cache_clear()
    ota_sizing.bias_at_vgs.cache_clear()


# Worst corner and the limits
def predictions(first, second):
    keys = ("settling_s", "dc_gain_db", "phase_margin_deg", "swing_low_v", "swing_high_v")
    made = {corner: {key: value for key, value in zip(keys, values)} for corner, values in
            zip(("tt", "slow_hot", "fast_cold"), (first, second, first))}
    for item in made.values():
        item["noise_v"] = 5e-6
    return made


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_either_order(order):
    low, high = (2e-6, 80, 65, 0.4, 2.9), (3e-6, 75, 62, 0.5, 2.8)
    first, second = (low, high) if order == 0 else (high, low)
    worst = ota_sizing.judge(predictions(first, second))
    assert worst == {"settling_s": 3e-6, "noise_v": 5e-6, "dc_gain_db": 75, "phase_margin_deg": 62,
                     "swing_low_v": 0.5, "swing_high_v": 2.8}


CLEAN = {"settling_s": 3e-6, "noise_v": 7e-6, "dc_gain_db": 80, "phase_margin_deg": 70, "swing_low_v": 0.5,
         "swing_high_v": 2.8}


@pytest.mark.parametrize("figure, past, inside", [
    ("settling_s", 3.5001e-6, 3.4999e-6),
    ("noise_v", 7.5001e-6, 7.4999e-6),
    ("dc_gain_db", 69.999, 70.001),
    ("phase_margin_deg", 59.999, 60.001),
    ("swing_low_v", 0.6001, 0.5999),
    ("swing_high_v", 2.6999, 2.7001),
])
def test_each_limit_just_past_and_just_inside(figure, past, inside):
    for value, passes in ((past, False), (inside, True)):
        rows = ota_sizing.stage_checks(dict(CLEAN, **{figure: value}), 3.5e-6, 4e-6, 6e-6, 1.0, 0.4)
        assert {row["figure"]: row["pass"] for row in rows}[figure] is passes


def test_output_branch_just_short_of_the_slew_current_misses():
    rows = ota_sizing.stage_checks(CLEAN, 3.5e-6, 3.74e-6, 6e-6, 1.0, 0.4)
    assert not {row["figure"]: row["pass"] for row in rows}["output_branch_a"]
    rows = ota_sizing.stage_checks(CLEAN, 3.5e-6, 3.75e-6, 6e-6, 1.0, 0.4)
    assert {row["figure"]: row["pass"] for row in rows}["output_branch_a"]


def test_gm_ratios_are_recorded_but_do_not_gate(built):
    rows = {row["figure"]: row for row in built["ota"]["checks"]}
    assert rows["sink_gm_ratio"]["informative"] and rows["sink_gm_ratio"]["max"] == 0.3
    assert "sink_gm_ratio" not in {row["figure"] for row in ota_sizing.judged(built["ota"])}


# goplas check
def test_record_checks_pass_on_the_clean_record(record):
    rows = ota_sizing.record_checks(record)
    assert rows and all(row["pass"] for row in rows)


def test_flag_that_disagrees_with_its_figure_fails(record):
    record["ota"]["worst"]["noise_v"] = 8e-6
    with pytest.raises(OtaSizingError, match="noise_v says pass"):
        ota_sizing.record_checks(record)


def test_missed_figure_fails_goplas_check(record, tmp_path, capsys):
    record["ota"]["worst"]["swing_low_v"] = 0.65
    next(row for row in record["ota"]["checks"] if row["figure"] == "swing_low_v")["pass"] = False
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    assert cli.main(["check", str(path)]) == 1
    assert "ota.swing_low_v = 0.65 V" in capsys.readouterr().err


@pytest.mark.parametrize("change, match", [
    (drop("ota"), "no ota"),
    (drop("ota", "worst", "settling_s"), "settling_s"),
    (put("2e-6", "ota", "worst", "settling_s"), "settling_s"),
    (put(float("nan"), "ota", "worst", "noise_v"), "noise_v"),
    (drop("ota", "checks"), "ota.checks"),
    (put([], "ota", "checks"), "sink_gm_ratio"),
    (drop("ota", "devices", "MPT"), "MPT"),
    (put(4e-6, "ota", "targets", "settling_window_s"), "longer than"),
])
def test_garbled_record_fails_the_check(record, change, match):
    change(record)
    with pytest.raises(OtaSizingError, match=match):
        ota_sizing.record_checks(record)


@pytest.mark.parametrize("change, match", [
    (drop("sizing"), "sizing"),
    (drop("integrators"), "integrators"),
    (put("phi3", "integrators", "integrators", 2, "transfer_phase"), "transfer.phase"),
    (put(-1.0, "sizing", "integrators", 0, "capacitors", 0, "value_f", "wcs"), "value_f.wcs"),
    (drop("specification", "values", "load_capacitance"), "load_capacitance"),
])
def test_garbled_record_gives_no_loads(record, change, match):
    change(record)
    with pytest.raises(OtaSizingError, match=match):
        ota_sizing.integrator_loads(record)


# Schematic writer
def test_committed_schematic_is_what_the_script_writes(tmp_path, lpf5_record, monkeypatch):
    source = tmp_path / "build" / "lpf5" / "design.json"
    source.parent.mkdir(parents=True)
    source.write_text(lpf5_record.read_text())
    monkeypatch.chdir(tmp_path)
    write_ota.main(["build/lpf5/design.json", str(tmp_path / "cells")])
    for name in ("ota.sch", "ota.sym"):
        assert (tmp_path / "cells" / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_schematic_says_it_is_generated_and_carries_the_record_sizes(built):
    text = (ROOT / "cells" / "ota.sch").read_text()
    assert next(line for line in text.splitlines() if line.startswith("T {")).startswith(
        "T {Generated by python cells/write_ota.py build/lpf5/design.json cells")
    for name, item in built["ota"]["devices"].items():
        assert instance(text, name) == (item["l_um"], item["w_um"], item["ng"])


@pytest.mark.parametrize("change, match", [
    (drop("ota"), "no ota object"),
    (drop("ota", "devices", "MNS1"), "no size for MNS1"),
    (put(2.5, "ota", "devices", "MP1", "ng"), "whole number"),
    (put(-1, "ota", "devices", "MPT", "w_um"), "MPT.w_um"),
    (put("8", "ota", "devices", "MPT", "l_um"), "MPT.l_um"),
    (put("sg13_hv_nmos", "ota", "devices", "MP2", "model"), "the cell draws sg13_hv_pmos"),
    (put({"model": "sg13_hv_nmos", "w_um": 1, "l_um": 1, "ng": 1}, "ota", "devices", "MX9"), "MX9"),
    (drop("ota", "capacitors", "CS1", "l_um"), "CS1.l_um"),
])
def test_writer_refuses_a_bad_record(tmp_path, record, change, match):
    change(record)
    source = tmp_path / "design.json"
    source.write_text(json.dumps(record))
    with pytest.raises(SystemExit) as stop:
        write_ota.main([str(source), str(tmp_path / "out")])
    assert re.search(match, str(stop.value.code)) and "\n" not in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_writer_refuses_text_that_is_not_json(tmp_path):
    source = tmp_path / "design.json"
    source.write_text("{ota")
    with pytest.raises(SystemExit):
        write_ota.main([str(source), str(tmp_path / "out")])


# Comparison with ngspice
def test_settling_time_is_the_last_exit_from_the_band():
    time = [0, 1, 2, 3, 4, 5]
    values = [0, 0.5, 0.9, 1.0006, 0.9999, 1.0]
    assert ota_sizing.settling_time(time, values, 1, 1.0, 5e-4) == 2
    assert ota_sizing.settling_time(time, values, 1, 1.0, 6.1e-4) == 1


def test_output_still_moving_at_the_end_fails():
    with pytest.raises(OtaSizingError, match="had not settled"):
        ota_sizing.settling_time([0, 1, 2], [0, 0.5, 0.9], 0, 1.0, 5e-4)
    with pytest.raises(OtaSizingError, match="no step"):
        ota_sizing.settling_time([0, 1, 2], [1.0, 1.0, 1.0], 0, 1.0, 5e-4)


@pytest.mark.parametrize("log, match", [("", "printed no noise2.inoise_total"),
                                         ("noise2.inoise_total = nan\n", "noise2.inoise_total"),
                                         ("noise2.inoise_total = x3\n", "noise2.inoise_total")])
def test_garbled_ngspice_print_fails(log, match):
    with pytest.raises(OtaSizingError, match=match):
        ota_sizing.printed(log, "noise2.inoise_total")


def test_schematic_in_ngspice_against_the_stage_at_tt(built, tmp_path):
    if not (ROOT / "build" / "spice" / "ota.spice").is_file():
        pytest.fail("build/spice/ota.spice is missing; make writes it")
    result = ota_sizing.compare(built, tmp_path, "tt")
    assert result["noise_v"]["simulated"] == pytest.approx(result["noise_v"]["predicted"], rel=0.1)
    step = result["full_scale_step"]
    assert step["simulated"] == pytest.approx(step["predicted"], rel=0.1)
    assert step["step_v"] == pytest.approx(2 * step["output_step_v"], rel=0.05)
    for name, item in result["devices"].items():
        assert item["current_a"]["simulated"] == pytest.approx(item["current_a"]["predicted"], rel=0.02), name
        assert item["gm_id_per_v"]["simulated"] == pytest.approx(item["gm_id_per_v"]["predicted"], rel=0.1), name
