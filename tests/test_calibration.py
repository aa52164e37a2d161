import math
from pathlib import Path

import numpy as np
import pytest

from goplas import calibration_comparison
from goplas.calibration import (HALF_POWER_DB, LSB_RANGE, NOMINAL_CODE, CalibrationError, butterworth_loss_db,
                                calibrate, check_lsb, check_reach, check_table, estimate_edge, pick_code,
                                sensitivity_table, table_lsb, trim_setting, uniform_table)
from goplas.calibration_comparison import (ngspice_row, perturbed_network, reference_gain, true_edge, z_domain_row,
                                          z_domain_tones)
from goplas.charge_equations import Analysis, loss_frequency, scale_integrating
from goplas.netlist_reader import read_netlist, write_netlist
from goplas.record import read_record
from goplas.record_network import network_at_code, network_from_integrators

from test_tool_faults import apply_patch, copy_project, goplas

GRID = [500.0, 1000.0, 1500.0, 2000.0]
DC = 0.5
LSB = 0.0045
ORDER = 5


def butterworth_tones(edge_hz, grid=GRID, order=ORDER, edge_loss_db=HALF_POWER_DB):
    return [(frequency, DC * 10 ** (-butterworth_loss_db(frequency, edge_hz, order, edge_loss_db) / 20))
            for frequency in grid]


# Edge estimate
def test_butterworth_loss_at_the_edge_and_an_octave_up():
    # 10 log10(1 + 2^10) = 10 log10(1025) = 30.107 dB
    assert butterworth_loss_db(1000.0, 1000.0, 5, HALF_POWER_DB) == pytest.approx(HALF_POWER_DB, abs=1e-12)
    assert butterworth_loss_db(2000.0, 1000.0, 5, HALF_POWER_DB) == pytest.approx(30.107, abs=1e-3)


@pytest.mark.parametrize("edge_hz, bracketed", [(159.0, False), (1000.0, True), (1600.0, True),
                                                (3000.0, False)])
def test_estimate_on_the_butterworth_shape(edge_hz, bracketed):
    estimate = estimate_edge(butterworth_tones(edge_hz), DC, ORDER, HALF_POWER_DB)
    assert estimate.edge_hz == pytest.approx(edge_hz, rel=1e-9)
    assert estimate.bracketed is bracketed
    assert sum(estimate.weights) == pytest.approx(1.0)


@pytest.mark.parametrize("order, edge_loss_db", [(3, 3.0), (4, HALF_POWER_DB), (7, 1.0)])
def test_estimate_on_other_orders_and_edge_losses(order, edge_loss_db):
    tones = butterworth_tones(1500.0, order=order, edge_loss_db=edge_loss_db)
    assert estimate_edge(tones, DC, order, edge_loss_db).edge_hz == pytest.approx(1500.0, rel=1e-9)


def test_third_order_read_as_fifth_order_misses_the_edge():
    # the same tones under the fifth-order shape read 1616 Hz, so the order must be given
    tones = butterworth_tones(1500.0, order=3, edge_loss_db=3.0)
    assert estimate_edge(tones, DC, 5, 3.0).edge_hz == pytest.approx(1616.4, abs=0.1)


@pytest.mark.parametrize("arguments", [(), (5,)])
def test_order_and_edge_loss_are_required(arguments):
    with pytest.raises(TypeError):
        estimate_edge(butterworth_tones(1000.0), DC, *arguments)


def test_edge_far_above_the_tones_gives_a_finite_lower_bound():
    estimate = estimate_edge(butterworth_tones(20000.0), DC, ORDER, HALF_POWER_DB)
    assert math.isfinite(estimate.edge_hz)
    assert 1000.0 < estimate.edge_hz < 20000.0
    assert not estimate.bracketed


def test_tone_above_the_reference_is_a_bound():
    tones = [(500.0, 0.51), (1000.0, 0.52)]
    estimate = estimate_edge(tones, DC, ORDER, HALF_POWER_DB)
    assert math.isfinite(estimate.edge_hz) and estimate.edge_hz > 1000.0


@pytest.fixture(scope="module")
def lpf5_network():
    from goplas import approximation
    from goplas.integrators import integrators_stage
    from goplas.ladder import ladder_stage
    from goplas.spec import load_spec
    from goplas.zdomain import zdomain_stage

    spec, _ = load_spec(Path(__file__).parents[1] / "designs" / "lpf5.toml")
    record = {"approximation": approximation.stage({}, spec)}
    record["ladder"] = ladder_stage(record, spec)
    record["integrators"] = integrators_stage(record, spec)
    corrected, _ = zdomain_stage(record, spec)
    return network_from_integrators(corrected["integrators"], "ratio_corrected")


@pytest.mark.parametrize("edge_hz", [159.0, 1000.0, 1600.0])
def test_estimate_on_the_z_domain_network(lpf5_network, edge_hz):
    # review case R5: the hz_for_rad edge at 159 Hz, and one well above the trim range
    network = scale_integrating(lpf5_network, 1000.0 / edge_hz)
    analysis = Analysis(network, 1e-5)
    true_edge = loss_frequency(analysis, HALF_POWER_DB)
    tones = list(zip(GRID, np.abs(analysis.response(GRID))))
    estimate = estimate_edge(tones, DC, ORDER, HALF_POWER_DB)
    # a tenth of an LSB
    assert estimate.edge_hz == pytest.approx(true_edge, rel=LSB / 10)


def test_tone_order_does_not_matter():
    tones = butterworth_tones(1040.0)
    forward = estimate_edge(tones, DC, ORDER, HALF_POWER_DB)
    backward = estimate_edge(tones[::-1], DC, ORDER, HALF_POWER_DB)
    assert forward == backward


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_gains_in_both_orders(swap):
    # 1 kHz reads 4 dB down (an edge of 959.5 Hz alone) and 1.5 kHz 12 dB down (1145.3 Hz alone);
    # the tone nearer 3 dB weighs more, so the estimate sits below their geometric mean, 1048.3 Hz
    tones = [(1000.0, DC * 10 ** (-4 / 20)), (1500.0, DC * 10 ** (-12 / 20))]
    if swap:
        tones = tones[::-1]
    estimate = estimate_edge(tones, DC, ORDER, HALF_POWER_DB)
    assert estimate.tone_edges_hz == pytest.approx((959.5, 1145.3), abs=0.1)
    assert estimate.weights[0] > estimate.weights[1]
    assert 959.5 < estimate.edge_hz < math.sqrt(959.5 * 1145.3)
    assert not estimate.bracketed


@pytest.mark.parametrize("gain", [0.0, -0.1, float("nan"), float("inf"), None, "0.5"])
def test_bad_gain_fails(gain):
    tones = [(500.0, 0.5), (1000.0, gain)]
    with pytest.raises(CalibrationError):
        estimate_edge(tones, DC, ORDER, HALF_POWER_DB)


@pytest.mark.parametrize("tones", [[], [(1000.0, 0.3), (1000.0, 0.2)], [(-500.0, 0.3)], [(math.nan, 0.3)],
                                   [(1000.0,)], None])
def test_bad_tones_fail(tones):
    with pytest.raises(CalibrationError):
        estimate_edge(tones, DC, ORDER, HALF_POWER_DB)


@pytest.mark.parametrize("reference, order", [(0.0, 5), (math.nan, 5), (0.5, 0), (0.5, 2.5)])
def test_bad_reference_or_order_fails(reference, order):
    with pytest.raises(CalibrationError):
        estimate_edge(butterworth_tones(1000.0), reference, order, HALF_POWER_DB)


# Codes
def test_nominal_edge_keeps_code_8():
    choice = pick_code(1000.0, 1000.0, uniform_table(LSB))
    assert (choice.code, choice.clamped) == (8, False)


def test_one_lsb_high_moves_one_code_down():
    choice = pick_code(1000.0 * (1 + LSB), 1000.0, uniform_table(LSB))
    assert choice.code == 7


@pytest.mark.parametrize("edge_hz, code", [(159.0, 15), (1600.0, 0)])
def test_far_edges_clamp(edge_hz, code):
    choice = pick_code(edge_hz, 1000.0, uniform_table(LSB))
    assert (choice.code, choice.clamped) == (code, True)
    assert math.isfinite(choice.error)


def test_top_code_limit():
    # code 15 raises the edge by 7 LSB: 1 + 7 * 0.0045 = 1.0315
    reach = 1 + 7 * LSB
    inside = pick_code(1000.0 / reach * (1 + 1e-9), 1000.0, uniform_table(LSB))
    outside = pick_code(1000.0 / reach * (1 - 1e-6), 1000.0, uniform_table(LSB))
    assert (inside.code, inside.clamped) == (15, False)
    assert (outside.code, outside.clamped) == (15, True)


def test_bottom_code_limit():
    # code 0 lowers the edge by 8 LSB: 1 - 8 * 0.0045 = 0.964
    reach = 1 - 8 * LSB
    inside = pick_code(1000.0 / reach * (1 - 1e-9), 1000.0, uniform_table(LSB))
    outside = pick_code(1000.0 / reach * (1 + 1e-6), 1000.0, uniform_table(LSB))
    assert (inside.code, inside.clamped) == (0, False)
    assert (outside.code, outside.clamped) == (0, True)


def test_measured_at_another_code():
    # measured at code 10, two LSB up; the same chip at nominal would be on target
    table = uniform_table(LSB)
    choice = pick_code(1000.0 * table[10], 1000.0, table, current_code=10)
    assert choice.code == 8


def test_prediction_measured_at_another_code():
    # measured 1020 Hz at code 12 (edge ratio 1.018): the chip gives 1020 / 1.018 = 1001.96 Hz at
    # code 8 (ratio 1), which is the nearest to 1000 Hz, and 0.196 % high
    choice = pick_code(1020.0, 1000.0, uniform_table(LSB), current_code=12)
    assert choice.code == 8
    assert choice.predicted_hz == pytest.approx(1020.0 / 1.018, rel=1e-12)
    assert choice.error == pytest.approx(1.02 / 1.018 - 1, rel=1e-9)


@pytest.mark.parametrize("edge_hz", [0.0, -1000.0, math.nan, math.inf])
def test_bad_measured_edge_fails(edge_hz):
    with pytest.raises(CalibrationError):
        pick_code(edge_hz, 1000.0, uniform_table(LSB))


@pytest.mark.parametrize("code", [-1, 16, 8.0, True])
def test_bad_current_code_fails(code):
    with pytest.raises(CalibrationError):
        pick_code(1000.0, 1000.0, uniform_table(LSB), current_code=code)


def test_bad_tables_fail():
    table = uniform_table(LSB)
    with pytest.raises(CalibrationError, match="16"):
        check_table(table[:-1])
    with pytest.raises(CalibrationError, match="same way"):
        check_table(table[:3] + [table[2] * 0.999] + table[4:])
    with pytest.raises(CalibrationError, match="same way"):
        check_table(table[:2] + [table[1]] + table[3:])
    with pytest.raises(CalibrationError, match="expected 1"):
        check_table([value * 1.01 for value in table])
    with pytest.raises(CalibrationError):
        check_table(table[:15] + [math.nan])


def test_sensitivity_table():
    # sensitivity -1 and a 0.45% step of C_int: code 9 gives 1/(1 - 0.0045) = 1.00452
    table = sensitivity_table(-1.0, LSB)
    assert table[8] == 1.0
    assert table[9] == pytest.approx(1 / (1 - LSB), rel=1e-12)
    least, greatest = check_lsb(table)
    assert LSB_RANGE[0] <= least <= greatest <= LSB_RANGE[1]


@pytest.mark.parametrize("lsb", [0.0042, 0.0051])
def test_lsb_outside_the_range_fails(lsb):
    with pytest.raises(CalibrationError, match="outside"):
        check_lsb(uniform_table(lsb))


@pytest.mark.parametrize("first_big", [True, False])
def test_lsb_reports_least_and_greatest_step(first_big):
    steps = [0.006] + [0.0045] * 14 if first_big else [0.0045] * 14 + [0.006]
    values = [1.0]
    for step in steps:
        values.append(values[-1] * (1 + step))
    values = [value / values[8] for value in values]
    least, greatest = table_lsb(values)
    assert least == pytest.approx(0.0045)
    assert greatest == pytest.approx(0.006)
    with pytest.raises(CalibrationError, match="outside"):
        check_lsb(values)


def test_calibration_of_the_hz_for_rad_edge(lpf5_network, tmp_path):
    # the edge estimate of a 159 Hz filter, read back from a netlist, sends the trim to its end
    path = tmp_path / "slow.sp"
    path.write_text(write_netlist(scale_integrating(lpf5_network, 2 * math.pi)))
    analysis = Analysis(read_netlist(path), 1e-5)
    tones = list(zip(GRID, np.abs(analysis.response(GRID))))
    estimate = estimate_edge(tones, DC, ORDER, HALF_POWER_DB)
    assert estimate.edge_hz == pytest.approx(159.15, rel=0.001)
    choice = pick_code(estimate.edge_hz, 1000.0, sensitivity_table(-1.0, LSB))
    assert (choice.code, choice.clamped) == (15, True)


@pytest.mark.parametrize("share, code", [(0.4, 5), (0.6, 6)])
@pytest.mark.parametrize("falling", [False, True])
def test_unequal_distances_to_the_codes_on_both_sides(share, code, falling):
    # the wanted edge lies between codes 5 and 6, share of the way from 5 in logarithms
    table = uniform_table(LSB)
    if falling:
        table = [2 - value for value in table]
    wanted = table[5] ** (1 - share) * table[6] ** share
    choice = pick_code(1000.0, 1000.0 * wanted, table)
    assert (choice.code, choice.clamped) == (code, False)
    assert abs(choice.error) < LSB / 2


# Reach of the code table
@pytest.mark.parametrize("falling", [False, True])
def test_reach_of_a_uniform_table(falling):
    # 8 steps of 0.43% one way and 7 the other: 3.44% and 3.01%
    table = uniform_table(0.0043)
    if falling:
        table = [2 - value for value in table]
    down, up = check_reach(table)
    assert (up, down) == pytest.approx((0.0301, 0.0344) if not falling else (0.0344, 0.0301), abs=1e-9)


@pytest.mark.parametrize("short_end", ["down", "up"])
def test_reach_just_short_at_either_end_fails(short_end):
    # 2.99% at one end and 3.5% at the other, in both orders
    reaches = {"down": 0.0299, "up": 0.035} if short_end == "down" else {"down": 0.035, "up": 0.0299}
    table = [1 - reaches["down"] * (8 - code) / 8 for code in range(9)]
    table += [1 + reaches["up"] * (code - 8) / 7 for code in range(9, 16)]
    with pytest.raises(CalibrationError, match=f"{short_end} by 2.990%"):
        check_reach(table)


# Calibration from the record
TARGET = 1000.0


def bank_edges(lsb_of_capacitor=0.0055, summed_sensitivity=-0.824):
    """Edges of a filter whose trimmed integrating capacitors grow by lsb_of_capacitor with each code."""
    return [TARGET * (1 + lsb_of_capacitor * (code - 8)) ** summed_sensitivity for code in range(16)]


def synthetic_record(edges=None):
    edges = bank_edges() if edges is None else edges
    steps = [first / second - 1 for first, second in zip(edges, edges[1:])]
    return {"approximation": {"response": "butterworth", "order": ORDER, "a_pb_db": HALF_POWER_DB,
                              "omega_pb": 2 * math.pi * TARGET},
            "sizing": {"trim": {"integrators": [3, 2], "bits": 4, "codes": 16, "nominal_code": 8,
                                "lsb_edge_pct": 100 * sum(steps) / len(steps),
                                "table": [{"code": code, "edge_hz": edge, "atten_2k_db": 30.0, "dc_gain_db": -6.02}
                                          for code, edge in enumerate(edges)]}}}


def test_synthetic_table_is_within_the_lsb_range():
    setting = trim_setting(synthetic_record())
    least, greatest = check_lsb(setting.table)
    assert 0.0043 < least < greatest < 0.0048
    assert setting.lsb == pytest.approx(0.00456, abs=1e-5)


@pytest.mark.parametrize("steps, code", [(0, 8), (2.3, 10), (-3.7, 4), (6.4, 15), (-7.6, 1)])
def test_calibration_of_butterworth_tones(steps, code):
    # the table falls with the code, so an edge 2.3 LSB high takes two codes more
    record = synthetic_record()
    edge = TARGET * (1 + 0.00456) ** steps
    result = calibrate(record, butterworth_tones(edge), DC)
    assert (result.code, result.choice.clamped) == (code, False)
    assert abs(result.choice.error) < table_lsb(trim_setting(record).table)[1] / 2


@pytest.mark.parametrize("edge_hz, code", [(159.15, 0), (1600.0, 15)])
def test_r5_edges_give_a_finite_estimate_and_an_end_code(edge_hz, code):
    result = calibrate(synthetic_record(), butterworth_tones(edge_hz), DC)
    assert math.isfinite(result.estimate.edge_hz)
    assert not 980.0 <= result.estimate.edge_hz <= 1020.0
    assert result.estimate.edge_hz == pytest.approx(edge_hz, rel=1e-6)
    assert (result.code, result.choice.clamped) == (code, True)


@pytest.mark.parametrize("edge_hz, code", [(159.15, 0), (1600.0, 15)])
def test_r5_edges_on_the_z_domain_network(lpf5_network, edge_hz, code):
    analysis = Analysis(scale_integrating(lpf5_network, TARGET / edge_hz), 1e-5)
    tones = list(zip(GRID, np.abs(analysis.response(GRID))))
    result = calibrate(synthetic_record(), tones, DC)
    assert result.estimate.edge_hz == pytest.approx(edge_hz, rel=0.001)
    assert (result.code, result.choice.clamped) == (code, True)


@pytest.mark.parametrize("current_code", [-1, 16])
def test_a_current_code_just_past_either_end_is_refused(current_code):
    with pytest.raises(CalibrationError, match="current code"):
        calibrate(synthetic_record(), butterworth_tones(TARGET), DC, current_code=current_code)


@pytest.mark.parametrize("current_code", [0, 15])
def test_measured_at_the_end_codes(current_code):
    # the chip of bank_edges itself, measured at an end code, goes back to code 8
    record = synthetic_record()
    edge = bank_edges()[current_code]
    result = calibrate(record, butterworth_tones(edge), DC, current_code=current_code)
    assert result.code == 8


def test_a_table_row_just_past_either_end_is_refused():
    record = synthetic_record()
    rows = record["sizing"]["trim"]["table"]
    rows.append({"code": 16, "edge_hz": rows[-1]["edge_hz"] * 0.995})
    with pytest.raises(CalibrationError, match="17 rows"):
        trim_setting(record)
    rows[:] = [{"code": -1, "edge_hz": rows[0]["edge_hz"] * 1.005}] + rows[:-2]
    with pytest.raises(CalibrationError, match="expected code 0"):
        trim_setting(record)


@pytest.mark.parametrize("tones", [[], None, [(500.0, 0.5), (1000.0, None)], [(500.0, 0.5), (1000.0, "0.35")],
                                   [(500.0, 0.5), (1000.0, math.nan)], [(500.0, 0.5), (1000.0, 0.0)],
                                   [(500.0, 0.5), (1000.0, -0.35)], [(500.0, 0.5), (1000.0,)],
                                   [(500.0, 0.5), (1000.0, 0.35j)]])
def test_missing_or_garbled_tone_gains_fail(tones):
    with pytest.raises(CalibrationError):
        calibrate(synthetic_record(), tones, DC)


@pytest.mark.parametrize("reference", [None, 0.0, -0.5, math.inf, "0.5"])
def test_missing_or_garbled_reference_fails(reference):
    with pytest.raises(CalibrationError, match="reference gain"):
        calibrate(synthetic_record(), butterworth_tones(TARGET), reference)


def garble(record, path, value):
    *parents, key = path.split(".")
    holder = record
    for name in parents:
        holder = holder[int(name)] if name.isdigit() else holder[name]
    if key.isdigit():
        key = int(key)
    if value is KeyError:
        del holder[key]
    else:
        holder[key] = value


@pytest.mark.parametrize("path, value, message", [
    ("sizing.trim", KeyError, "sizing.trim"),
    ("sizing.trim.table", {}, "sizing.trim.table"),
    ("sizing.trim.table.5", KeyError, "15 rows"),
    ("sizing.trim.table.5.code", 6, "row 5"),
    ("sizing.trim.table.5.edge_hz", -1000.0, "code 5 edge_hz"),
    ("sizing.trim.table.5.edge_hz", 1.0e4, "same way"),
    ("sizing.trim.codes", 32, "codes"),
    ("sizing.trim.nominal_code", 7, "nominal_code"),
    ("sizing.trim.lsb_edge_pct", None, "lsb_edge_pct"),
    ("sizing.trim.table.3.dc_gain_db", "-6.02", "dc_gain_db"),
    ("approximation.response", "chebyshev", "Butterworth"),
    ("approximation.order", True, "order"),
    ("approximation.order", 0, "order"),
    ("approximation.a_pb_db", math.nan, "a_pb_db"),
    ("approximation.omega_pb", KeyError, "omega_pb"),
])
def test_garbled_record_fails(path, value, message):
    record = synthetic_record()
    garble(record, path, value)
    with pytest.raises(CalibrationError, match=message):
        calibrate(record, butterworth_tones(TARGET), DC)


# The record's trim table
@pytest.fixture(scope="module")
def lpf5_trim(lpf5_record):
    record = read_record(lpf5_record)
    return record, trim_setting(record)


def test_record_table_reaches_past_three_percent_at_codes_0_and_15(lpf5_trim):
    _, setting = lpf5_trim
    down, up = check_reach(setting.table)
    assert setting.table[0] == max(setting.table) and setting.table[15] == min(setting.table)
    assert up == pytest.approx(setting.table[0] - 1) and down == pytest.approx(1 - setting.table[15])
    assert LSB_RANGE[0] <= check_lsb(setting.table)[0]
    assert check_lsb(setting.table)[1] <= LSB_RANGE[1]


@pytest.mark.parametrize("edge_hz, code", [(159.15, 0), (1600.0, 15)])
def test_r5_edges_with_the_record_table(lpf5_trim, lpf5_network, edge_hz, code):
    record, setting = lpf5_trim
    analysis = Analysis(scale_integrating(lpf5_network, TARGET / edge_hz), 1e-5)
    result = calibrate(record, list(zip(GRID, np.abs(analysis.response(GRID)))), reference_gain(setting))
    assert math.isfinite(result.estimate.edge_hz) and not 980.0 <= result.estimate.edge_hz <= 1020.0
    assert (result.code, result.choice.clamped) == (code, True)


# Two paths on perturbed designs
DROPPED_UNIT_MISS = ("one unit of the p half of integrator 3's branch from V2 (1.67 units) moves the edge to "
                     "903.8 Hz at code 8, -9.6%, beyond the trim's reach of +3.8%; code 0 leaves 942.0 Hz")


@pytest.mark.parametrize("name, code", [("integrator 3 at +2%", 8), ("integrating capacitor of integrator 3 at +2%", 6),
                                        ("cap bcs", 8), ("cap wcs", 8)])
def test_z_domain_path_trims_onto_the_edge(lpf5_trim, name, code):
    # every capacitor of one integrator at +2% keeps its ratios, so its edge does not move
    record, setting = lpf5_trim
    row = z_domain_row(record, name)
    assert (row["code"], row["clamped"]) == (code, False)
    assert abs(row["edge_hz"] / setting.target_hz - 1) <= setting.lsb / 2, row
    assert row["within_half_lsb"]


@pytest.mark.xfail(strict=True, reason=DROPPED_UNIT_MISS)
def test_z_domain_path_trims_the_dropped_unit_onto_the_edge(lpf5_trim):
    record, setting = lpf5_trim
    row = z_domain_row(record, "dropped unit")
    assert abs(row["edge_hz"] / setting.target_hz - 1) <= setting.lsb / 2, row


def test_dropped_unit_clamps_at_the_highest_edge(lpf5_trim):
    record, setting = lpf5_trim
    row = z_domain_row(record, "dropped unit")
    assert (row["code"], row["clamped"], row["within_half_lsb"]) == (0, True, False)
    period = record["specification"]["values"]["clock_period"]
    edges = [true_edge(perturbed_network(record, "dropped unit", code), period, setting) for code in (0, 1, 8)]
    assert edges[0] > edges[1] > edges[2]
    assert edges[0] == pytest.approx(row["edge_hz"]) and edges[0] < 980.0


def test_unknown_perturbation_fails(lpf5_trim):
    with pytest.raises(CalibrationError, match="perturbation"):
        perturbed_network(lpf5_trim[0], "integrator 6 at +2%", NOMINAL_CODE)


def test_ngspice_path_picks_the_z_domain_code(lpf5_trim, tmp_path):
    record, setting = lpf5_trim
    row = ngspice_row(record, "integrating capacitor of integrator 3 at +2%", folder=tmp_path)
    assert row["ngspice_code"] == row["zdomain_code"] == 6
    assert row["ngspice_estimate_hz"] == pytest.approx(row["zdomain_estimate_hz"], rel=setting.lsb / 10)
    assert row["equal"]


def test_ngspice_path_without_ngspice_fails(lpf5_trim, tmp_path):
    with pytest.raises(ValueError, match="not found"):
        ngspice_row(lpf5_trim[0], "cap bcs", folder=tmp_path, ngspice="ngspice-not-here")


def test_comparison_command(lpf5_record, capsys):
    # the dropped unit stays a miss of the command until the trim can reach it
    assert calibration_comparison.main([str(lpf5_record)]) == 1
    captured = capsys.readouterr()
    assert "integrating capacitor of integrator 3 at +2%" in captured.out
    assert captured.err.strip() == "miss: dropped unit"


@pytest.mark.parametrize("arguments", [["no-such-record.json"], ["garbled.json"],
                                       ["RECORD", "--ngspice", "integrator 6 at +2%"]])
def test_comparison_command_fails_on_bad_input(lpf5_record, tmp_path, capsys, arguments):
    (tmp_path / "garbled.json").write_text('{"sizing": ')
    arguments = [str(lpf5_record) if item == "RECORD" else str(tmp_path / item) if item.endswith(".json") else item
                 for item in arguments]
    assert calibration_comparison.main(arguments) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_hz_for_rad_record_gives_a_finite_estimate_and_a_clamped_code(tmp_path):
    # review case R5 end to end: the faulty design's own record and its network at code 8
    copy_project(tmp_path)
    apply_patch(tmp_path, "hz_for_rad")
    built = goplas(tmp_path, "design", "designs/lpf5.toml", "--build", "build")
    assert built.returncode == 0, built.stderr
    record = read_record(tmp_path / "build" / "lpf5" / "design.json")
    setting = trim_setting(record)
    network = network_at_code(record, NOMINAL_CODE)
    result = calibrate(record, z_domain_tones(network, 1e-5), reference_gain(setting))
    assert result.estimate.edge_hz == pytest.approx(1000 / (2 * math.pi), rel=0.01)
    assert not result.estimate.bracketed
    assert (result.code, result.choice.clamped) == (0, True)


@pytest.mark.parametrize("offset_db, low, high", [(0.1, -0.005, -0.004), (-0.1, 0.004, 0.005)])
def test_a_tenth_of_a_db_of_reference_is_about_one_lsb(lpf5_trim, offset_db, low, high):
    # a reference read high puts every tone further down, so the edge reads low
    record, setting = lpf5_trim
    tones = z_domain_tones(network_at_code(record, NOMINAL_CODE), 1e-5)
    centre = calibrate(record, tones, reference_gain(setting)).estimate.edge_hz
    moved = calibrate(record, tones, reference_gain(setting) * 10 ** (offset_db / 20)).estimate.edge_hz
    assert low < moved / centre - 1 < high
