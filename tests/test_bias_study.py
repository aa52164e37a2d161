import json

import pytest

from goplas import ota_sizing
from goplas.benches import bias_study
from goplas.benches.ota import BenchError


def row(mos, settling):
    return {"mos": mos, "res": "typ", "temp": 27.0, "settling_s": dict(zip(bias_study.CAP, settling))}


@pytest.mark.parametrize("rows, expected", [
    ([row("tt", (1e-6, 2e-6, 3e-6)), row("ff", (1e-6, 4e-6, 2e-6))], ("ff", "bcs")),
    ([row("ff", (1e-6, 4e-6, 2e-6)), row("tt", (1e-6, 2e-6, 3e-6))], ("ff", "bcs")),
    ([row("ss", (5e-6, 2e-6, 3e-6)), row("ff", (1e-6, 4e-6, 2e-6))], ("ss", "typ")),
    ([row("ff", (1e-6, 4e-6, 2e-6)), row("ss", (5e-6, 2e-6, 3e-6))], ("ss", "typ")),
])
def test_worst_is_the_longest_settling_in_either_order(rows, expected):
    time, found, cap = bias_study.worst(rows)
    assert (found["mos"], cap) == expected
    assert time == max(max(item["settling_s"].values()) for item in rows)


def point(gm_in_s, tail_a):
    return bias_study.Point("tt", "typ", 27.0, 1e-6, 0.0, tail_a, gm_in_s, 0.5e-12, 20e-6)


def test_settling_is_the_worst_transfer_integrator_and_follows_the_bias(lpf5_record):
    record = json.loads(lpf5_record.read_text())
    loads = ota_sizing.integrator_loads(record)
    nominal = point(60e-6, 6e-6)
    time, integrator = bias_study.settling(nominal, "wcs", loads)
    each = []
    for load in loads:
        if load["transfer"]:
            part = load["corners"]["wcs"]
            c_out, beta = ota_sizing.output_capacitance(part, nominal.input_f, 2 * ota_sizing.LOOP_CAP_F)
            kick = ota_sizing.kick(part["integrating_f"], part["virtual_ground_f"] + nominal.input_f,
                                   c_out - part["integrating_f"] * (part["virtual_ground_f"] + nominal.input_f)
                                   / (part["integrating_f"] + part["virtual_ground_f"] + nominal.input_f))
            each.append(ota_sizing.settle(c_out, beta, 60e-6, 6e-6, part["step_v"] * (1 + kick),
                                          ota_sizing.SETTLING_ERROR * part["step_v"])["total_s"])
    assert time == pytest.approx(max(each), rel=1e-12)
    assert integrator in {load["integrator"] for load in loads}
    assert bias_study.settling(point(30e-6, 3e-6), "wcs", loads)[0] > time
    assert bias_study.settling(nominal, "wcs", loads)[0] > bias_study.settling(nominal, "bcs", loads)[0]


def test_scaled_devices_carry_the_ratio(lpf5_record):
    record = json.loads(lpf5_record.read_text())
    devices = {device.name: device for device in bias_study.scaled_devices(record, 0.5)}
    assert devices["MPT"].current_a == pytest.approx(0.5 * record["ota"]["devices"]["MPT"]["current_a"])
    assert devices["MP1"].w_um == pytest.approx(record["ota"]["devices"]["MP1"]["w_um"])
    loads = ota_sizing.integrator_loads(record)
    for corner in ("tt", "slow_hot", "fast_cold"):
        ratio = record["bias"]["predicted"][corner]["output_a"] / record["bias"]["output_a"]
        found = bias_study.predicted(record, corner, ratio, loads)
        assert found["settling_s"] == pytest.approx(record["ota"]["predicted"][corner]["settling_s"], rel=1e-9)
        assert bias_study.predicted(record, corner, 0.5 * ratio, loads)["settling_s"] > found["settling_s"]


@pytest.mark.parametrize("record", [{}, {"ota": {"devices": {"MPB": {}, "MPT": {}}}}, {"ota": None}])
def test_a_record_without_the_ota_devices_fails(record):
    with pytest.raises(BenchError, match="ota.devices"):
        bias_study.ota_devices(record)
