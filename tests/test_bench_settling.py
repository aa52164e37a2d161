import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from goplas import ota_sizing
from goplas.benches import ota, settling
from goplas.benches.ota import BenchError

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PCT = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lpf5.limits.toml").read_text())["spec"]}[
    "settling"]["max"]

START, END, STOP = 10e-6, 13.5e-6, 33.5e-6
# integrator 5's full-scale transfer, 52.7 mV a side
STEP = 0.1054


def step_wave(step, error_pct, drift=0.0, tau=0.2e-6, points=4001):
    """Differential output at -step/2 until START, then an exponential approach to +step/2 that leaves
    error_pct of the step at END; drift moves the held value linearly over the last half of the hold."""
    time = np.linspace(0, STOP, points)
    time = np.union1d(time, [START, END, (END + STOP) / 2])
    rate = math.log(100 / error_pct) / (END - START)
    after = np.clip(time - START, 0, None)
    wave = -step / 2 + step * (1 - np.exp(-rate * after))
    ramp = np.clip((time - (END + STOP) / 2) / ((STOP - END) / 2), 0, None)
    return time, wave + drift * ramp


# The figure
@pytest.mark.parametrize("error_pct", [0.0499, 0.0501])
def test_error_just_either_side_of_the_row(error_pct):
    time, wave = step_wave(STEP, error_pct)
    figures = settling.error_figures(time, wave, START, END, STOP, STEP)
    assert figures["error_pct"] == pytest.approx(error_pct, rel=1e-3)
    assert (figures["error_pct"] <= LIMIT_PCT) == (error_pct < LIMIT_PCT)


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_step_of_either_sign(step):
    time, wave = step_wave(step, 0.3)
    figures = settling.error_figures(time, wave, START, END, STOP, step)
    assert figures["error_pct"] == pytest.approx(0.3, rel=1e-3)
    assert figures["step_v"] == pytest.approx(step, rel=1e-6)


def test_step_of_the_wrong_sign_fails():
    time, wave = step_wave(-STEP, 0.3)
    with pytest.raises(BenchError, match="not the full-scale step"):
        settling.error_figures(time, wave, START, END, STOP, STEP)


@pytest.mark.parametrize("moved, fails", [(0.951, False), (0.949, True), (1.049, False), (1.051, True)])
def test_step_away_from_full_scale_fails(moved, fails):
    time, wave = step_wave(moved * STEP, 0.3)
    wave = wave - (moved - 1) * STEP / 2
    if fails:
        with pytest.raises(BenchError, match="not the full-scale step"):
            settling.error_figures(time, wave, START, END, STOP, STEP)
    else:
        settling.error_figures(time, wave, START, END, STOP, STEP)


@pytest.mark.parametrize("offset, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_start_away_from_the_step_fails(offset, fails):
    time, wave = step_wave(STEP, 0.3)
    if fails:
        with pytest.raises(BenchError, match="started at"):
            settling.error_figures(time, wave + offset * STEP, START, END, STOP, STEP)
    else:
        settling.error_figures(time, wave + offset * STEP, START, END, STOP, STEP)


@pytest.mark.parametrize("drift, fails", [(0.9e-5, False), (1.1e-5, True), (-1.1e-5, True)])
def test_unsettled_reference_fails(drift, fails):
    time, wave = step_wave(STEP, 0.3, drift=drift * STEP)
    if fails:
        with pytest.raises(BenchError, match="reference not settled"):
            settling.error_figures(time, wave, START, END, STOP, STEP)
    else:
        settling.error_figures(time, wave, START, END, STOP, STEP)


@pytest.mark.parametrize("start, end, stop, match", [
    (START, END, STOP * 1.01, "outside the transient"),
    (END, START, STOP, "out of order"),
])
def test_instants_outside_or_out_of_order_fail(start, end, stop, match):
    time, wave = step_wave(STEP, 0.3)
    with pytest.raises(BenchError, match=match):
        settling.error_figures(time, wave, start, end, stop, STEP)


def test_nan_in_the_wave_fails():
    time, wave = step_wave(STEP, 0.3)
    wave[100] = math.nan
    with pytest.raises(BenchError, match="NaN"):
        settling.error_figures(time, wave, START, END, STOP, STEP)


def test_settling_time_is_the_interpolated_last_exit():
    time, wave = step_wave(STEP, 0.3, points=20001)
    rate = math.log(100 / 0.3) / (END - START)
    expected = math.log(1 / 5e-4) / rate
    assert settling.settling_time(time, wave, START, STEP / 2, 5e-4 * STEP) == pytest.approx(expected, rel=1e-3)


def test_settling_time_of_an_output_still_outside_fails():
    time, wave = step_wave(STEP, 0.3)
    with pytest.raises(BenchError, match="had not settled"):
        settling.settling_time(time, wave, START, 0.6 * STEP, 5e-4 * STEP)


# Output file
GOOD = " time v(outp) v(outn) i(vibias)\n 0.0 1.40 1.90 1.0e-06\n 1.0e-06 1.40 1.90 1.0e-06\n"


@pytest.mark.parametrize("text, match", [
    (GOOD.replace("v(outn) ", ""), "columns"),
    (GOOD.replace(" 1.90 1.0e-06\n 1.0e-06", " 1.90 1.0e-06\n 1.0e-06x"), "unparsed"),
    (GOOD.replace("1.40", "nan", 1), "NaN"),
    ("", "empty"),
])
def test_missing_or_garbled_column_fails(tmp_path, text, match):
    path = tmp_path / "settling.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=match):
        ota.read_columns(path, settling.COLUMNS)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        ota.read_columns(tmp_path / "settling.txt", settling.COLUMNS)


# Hand calculation
def test_hand_error_meets_the_band_at_the_stage_settling_time():
    parts = ota_sizing.settle(8e-12, 0.8, 60e-6, 6e-6, 0.5, 2.5e-4)
    error, _ = settling.hand_error(8e-12, 0.8, 60e-6, 6e-6, 0.5, parts["total_s"], 0.5)
    assert error == pytest.approx(5e-4, rel=1e-9)


def test_hand_error_while_slewing():
    error, parts = settling.hand_error(8e-12, 0.8, 60e-6, 6e-6, 0.5, 0.5e-6, 0.5)
    assert error == pytest.approx((0.5 - parts["slew_rate_v_per_s"] * 0.5e-6) / 0.5)


@pytest.mark.parametrize("name", ["c_out", "beta", "gm_in", "tail", "travel", "time", "step"])
def test_hand_error_refuses_a_missing_part(name):
    values = {"c_out": 8e-12, "beta": 0.8, "gm_in": 60e-6, "tail": 6e-6, "travel": 0.5, "time": 3e-6, "step": 0.5}
    values[name] = math.nan
    with pytest.raises(BenchError, match=name):
        settling.hand_error(**values)


# Record
@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_worst_integrator_in_either_order(record, order):
    entries = [{"integrator": k, "phase": "phi2", "total_s": 1e-6 * k} for k in order]
    record["ota"]["predicted"]["tt"]["settling"] = entries
    assert settling.worst_integrator(record, "tt") == (5, "phi2")


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_lpf5_plan_at_each_corner(built, corner):
    circuit = settling.plan(built, corner)
    predicted = built["ota"]["predicted"][corner]
    assert f"integrator {circuit.integrator}" == predicted["settling_worst"]
    assert circuit.array_cell == f"lpf5_caps{circuit.integrator}"
    assert circuit.window_s == pytest.approx(3.5e-6)
    load = next(item for item in built["ota"]["loads"] if item["integrator"] == circuit.integrator and item["transfer"])
    assert circuit.step_v == pytest.approx(2 * load["corners"][circuit.cap]["step_v"], rel=1e-9)
    charge = sum(c * plate["peak_v"] for c, plate in zip(circuit.branches_f, circuit.plates))
    assert circuit.step_v == pytest.approx(2 * charge / circuit.integrating_f)
    for plate in circuit.plates:
        assert plate["peak_v"] == pytest.approx(0.5 if plate["source"] == "vin" else 0.25, rel=1e-3), plate
    assert "m=" not in json.dumps(circuit.switches + circuit.capacitors)


def test_lpf5_worst_integrators_by_the_full_scale_transfer(built):
    found = {corner: settling.plan(built, corner) for corner in ("tt", "slow_hot", "fast_cold")}
    assert [found[corner].integrator for corner in ("tt", "slow_hot", "fast_cold")] == [5, 5, 1]
    assert found["tt"].step_v == pytest.approx(0.1054, abs=1e-4)
    assert found["fast_cold"].step_v == pytest.approx(0.1463, abs=1e-4)


def test_lpf5_plan_loads_the_output_as_the_filter_does(built):
    circuit = settling.plan(built, "tt")
    assert circuit.samplers == ["integrator 4 branch 2 on phi2d", "integrator 5 branch 2 on phi2d",
                                "integrator 5 branch 3 on phi1d"]
    assert circuit.output_load_f == pytest.approx(2e-12)
    unit = 23 * 23 * 1.5e-15
    per_half = sum(1 for item in circuit.capacitors if item["top"] == "vcm" and item["bottom"].endswith("p"))
    assert per_half == 3
    assert unit == pytest.approx(built["sizing"]["integrators"][4]["capacitors"][2]["value_f"]["typ"], rel=0.02)


def test_lpf5_plan_switches_are_the_switch_stage_sizes(built):
    circuit = settling.plan(built, "tt")
    sizes = {(item["model"], item["w"], item["l"]) for item in circuit.switches}
    assert sizes == {(ota_sizing.NMOS, "0.15u", "0.45u"), (ota_sizing.PMOS, "0.15u", "0.4u")}
    gates = {item["name"]: item["gate"] for item in circuit.switches}
    nodes = {item["name"]: (item["drain"], item["source"]) for item in circuit.switches}
    # integrator 5: a1 and a2 sample on phi2, a3 on phi1, each reset to vcm on the other phase
    assert gates["a1_source_p_n"] == "phi2d" and gates["a1_source_p_p"] == "phi2db"
    assert gates["a1_vcm_p_n"] == "phi1d" and "a1_vcm_p_p" not in gates
    assert gates["a3_source_n_n"] == "phi1d" and gates["a3_vcm_n_n"] == "phi2d"
    assert nodes["a3_source_n_n"] == ("a3n", "src3n") and nodes["a3_vcm_n_n"] == ("a3n", "vcm")
    assert gates["sh_vg_p_n"] == "phi2" and gates["sh_vcm_p_n"] == "phi1"
    assert not any("before" in name or "after" in name for name in gates)


@pytest.mark.parametrize("change, match", [
    (lambda r: r["ota"]["predicted"]["tt"].pop("settling"), "ota.predicted.tt.settling"),
    (lambda r: r["ota"]["predicted"]["tt"]["settling"][0].update(total_s="long"), "total_s"),
    (lambda r: r["switches"]["integrators"][4]["switches"].pop(), "i5.sh.vcm"),
    (lambda r: r["switches"]["integrators"][4]["switches"][0]["devices"].pop(), "has devices"),
    (lambda r: r["ota"]["targets"].update(settling_window_s=0), "settling_window_s"),
    (lambda r: r["switches"]["clock"].update(period_s=3.9e-6), "leave no other phase"),
    (lambda r: r["ota"]["devices"].pop("MNBN"), "MNBN"),
    (lambda r: r["ota"]["loads"][9]["corners"]["typ"].update(step_v=0.5), "step_v"),
    (lambda r: r["ota"]["loads"][9]["corners"]["typ"].pop("step_v"), "step_v"),
    (lambda r: r["integrators"]["response"].pop("peak_gains_scaled"), "peak_gains_scaled"),
    (lambda r: r["switches"]["integrators"][4]["switches"][0].update(phase="phi1d"), "i5.a1.source closes on phi1d"),
])
def test_garbled_record_gives_no_plan(record, change, match):
    change(record)
    with pytest.raises(BenchError, match=match):
        settling.plan(record, "tt")


def test_unknown_corner_gives_no_plan(built):
    with pytest.raises(BenchError, match="nokit_hot"):
        settling.plan(built, "nokit_hot")


# Clocks
def crossings(points, level):
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v < level <= w or w < level <= v]


def high_spans(points, vdd):
    """(rise start, fall start) of each closed span of a PWL clock."""
    spans, rise = [], 0.0 if points[0][1] > vdd / 2 else None
    for (t, v), (_, w) in zip(points, points[1:]):
        if v < vdd / 2 <= w or (v == 0 and w == vdd):
            rise = t
        elif v == vdd and w == 0:
            spans.append((rise, t))
            rise = None
    if rise is not None:
        spans.append((rise, math.inf))
    return spans


def test_clocks_transfer_phase_is_the_window_and_never_overlaps(built):
    circuit = settling.plan(built, "tt")
    clocks, instants = settling.clock_waves(circuit, 3.3, periods=3, hold=20e-6)
    waves = dict(clocks)
    transfer = high_spans(waves["phi2"], 3.3)
    other = high_spans(waves["phi1"], 3.3)
    assert [round(b - a, 12) for a, b in transfer[:-1]] == [3.5e-6] * 3
    assert transfer[-1] == (pytest.approx(instants["start"]), math.inf)
    assert instants["end"] - instants["start"] == pytest.approx(3.5e-6)
    assert instants["stop"] - instants["end"] == pytest.approx(20e-6)
    for (a, b), (c, d) in zip(other, transfer):
        assert c - (b + settling.EDGE_S) == pytest.approx(200e-9)
    for phase in ("phi1", "phi2"):
        delayed = high_spans(waves[f"{phase}d"], 3.3)
        plain = high_spans(waves[phase], 3.3)
        for (a, b), (c, d) in zip(plain[1:], delayed[1:]):
            assert c - a == pytest.approx(settling.DELAY_S)
    for name, points in clocks:
        complement = dict(clocks)[f"{name}b"] if not name.endswith("b") else None
        if complement:
            assert [t for t, _ in points] == [t for t, _ in complement]
            assert all(v + w == pytest.approx(3.3) for (_, v), (_, w) in zip(points, complement))


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_source_levels_move_only_while_their_switches_are_open(built, corner):
    circuit = settling.plan(built, corner)
    clocks, instants = settling.clock_waves(circuit, 3.3)
    levels = dict(settling.plate_levels(circuit, instants))
    waves = dict(clocks)
    assert len(levels) == 2 * len(circuit.plates)
    for plate in circuit.plates:
        for half in ("p", "n"):
            moving = [t for t, _ in levels[f"src{plate['branch']}{half}"][1:]]
            for span_start, span_end in high_spans(waves[f"{plate['sample_phase']}d"], 3.3):
                assert all(not (span_start - 50e-9 <= t <= span_end + 50e-9) for t in moving), plate


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_every_plate_moves_the_output_the_same_way(built, corner):
    # the charge of each plate from its other phase to its transfer phase, all of one sign on each half
    circuit = settling.plan(built, corner)
    _, instants = settling.clock_waves(circuit, 3.3)
    levels = dict(settling.plate_levels(circuit, instants))
    for half, sign in (("p", -1), ("n", 1)):
        charges = []
        for c, plate in zip(circuit.branches_f, circuit.plates):
            level = levels[f"src{plate['branch']}{half}"][-1][1]
            on_transfer, on_other = (level, settling.VCM) if plate["sample_phase"] == circuit.transfer else \
                (settling.VCM, level)
            charges.append(c * (on_transfer - on_other))
        assert all(sign * charge > 0 for charge in charges), half
        assert sum(charges) == pytest.approx(sign * circuit.step_v / 2 * circuit.integrating_f)


# Netlists
def test_pair_and_tail_of_the_schematic():
    path = ROOT / "build" / "spice" / "ota.spice"
    if not path.is_file():
        pytest.fail("build/spice/ota.spice is missing; make writes it")
    pair, tail = settling.pair_and_tail(path)
    assert [d.name for d in pair["inp"]] == ["MMP1"] and [d.name for d in pair["inn"]] == ["MMP2"]
    assert [d.name for d in tail] == ["MMPT"]
    assert settling.probe(pair["inp"][0], "gm") == "@n.xdut.xmmp1.nsg13_hv_pmos[gm]"


def test_pair_and_tail_of_an_extracted_netlist(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b\n"
                    "X0 x2 inn tail vdd sg13_hv_pmos w=9.79u l=2u\n"
                    "X1 tail inn x2 vdd sg13_hv_pmos w=9.79u l=2u\n"
                    "X2 x1 inp tail vdd sg13_hv_pmos w=9.79u l=2u\n"
                    "X3 tail inp x1 vdd sg13_hv_pmos w=9.79u l=2u\n"
                    "X4 vdd ibias tail vdd sg13_hv_pmos w=3.25u l=8u\n"
                    "C0 tail vss 1f\n.ends\n")
    pair, tail = settling.pair_and_tail(path)
    assert [d.name for d in pair["inn"]] == ["X0", "X1"] and [d.name for d in tail] == ["X4"]
    assert settling.probe(tail[0], "ids") == "@n.xdut.x4.nsg13_hv_pmos[ids]"
    assert settling.device_counts([path]) == {"mos": 5, "capacitors": 1, "resistors": 0}


def test_netlist_without_the_pair_fails(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b\n"
                    "X4 vdd ibias tail vdd sg13_hv_pmos w=3.25u l=8u\n.ends\n")
    with pytest.raises(BenchError, match="input pair"):
        settling.pair_and_tail(path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit lpf5_bias"):
        settling.read_subckt(path, "lpf5_bias")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert settling.main([]) == 1
    assert "incomplete" in capsys.readouterr().err


# Against the hand calculation, in ngspice
@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    for name in ("ota", settling.BIAS_CELL, "lpf5_caps5"):
        if not (ROOT / "build" / "spice" / f"{name}.spice").is_file():
            pytest.fail(f"build/spice/{name}.spice is missing; make writes it")
    setting = settling.standalone_setting(tmp_path_factory.mktemp("settling"), "tt")
    result = settling.run_bench(setting)
    return setting, result, settling.hand(result, json.loads(settling.RECORD.read_text()))


@pytest.mark.xfail(strict=True, reason="with the full-scale transfer the settling is mostly linear, and the hand "
                   "figure leaves out the switches' on-resistance in the loop and the OTA's second pole: at tt the "
                   "schematic takes 2.37 us to 0.05% against 2.06 us by hand (15%), beyond the 8% that this test holds")
def test_schematic_settling_time_against_the_hand_calculation_at_tt(schematic_run):
    # a factor of 2 on gm, the load, the feedback factor or the tail moves the hand time by 10% or more
    _, result, by_hand = schematic_run
    assert result["figures"]["settling_time_s"] == pytest.approx(by_hand["settling_time_s"], rel=0.08)
    assert by_hand["time_to_bench_error_s"] == pytest.approx(by_hand["time_s"], rel=0.08)


def test_schematic_run_reads_a_live_bias_and_a_balanced_pair(schematic_run):
    _, result, _ = schematic_run
    assert result["ibias_a"] == pytest.approx(1e-6, rel=0.3)
    assert result["gm_inp_s"] == pytest.approx(result["gm_inn_s"], rel=0.01)
    record = json.loads(settling.RECORD.read_text())
    assert result["tail_a"] == pytest.approx(record["ota"]["devices"]["MPT"]["current_a"], rel=0.3)
    assert result["figures"]["step_v"] == pytest.approx(result["plan"].step_v, rel=0.05)


# Planted fault
def test_half_tail_patch_halves_the_tail_and_passes_the_record_check(built, tmp_path):
    patch = ROOT / "tests" / "faults" / "half_tail.patch"
    assert patch.read_text().startswith("Deliberate test bug: half_tail.")
    for folder in ("goplas", "designs", "cells", "signoff", "tests/cases", "tests/fixtures"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    environment = {**os.environ, "PYTHONPATH": str(tmp_path), "OMP_NUM_THREADS": "1"}
    for command in (["design", "designs/lpf5.toml", "--build", "out"], ["check", "out/lpf5/design.json"]):
        done = subprocess.run([sys.executable, "-m", "goplas.cli", *command], cwd=tmp_path, capture_output=True,
                              text=True, env=environment)
        assert done.returncode == 0, done.stdout + done.stderr
    faulty = json.loads((tmp_path / "out" / "lpf5" / "design.json").read_text())["ota"]
    clean = built["ota"]
    assert faulty["devices"]["MPT"]["ng"] * 2 == clean["devices"]["MPT"]["ng"]
    assert faulty["devices"]["MPT"]["current_a"] * 2 == pytest.approx(clean["devices"]["MPT"]["current_a"])
    assert faulty["devices"]["MPB"] == clean["devices"]["MPB"]
    assert faulty["predicted"] == clean["predicted"]


@pytest.mark.parametrize("error", [0.3, 0.01, 2.5e-4])
def test_hand_time_inverts_the_hand_error(error):
    parts = ota_sizing.settle(8e-12, 0.8, 60e-6, 6e-6, 0.5, 0.5)
    time = settling.hand_time(parts, 0.5, error)
    assert settling.hand_error(8e-12, 0.8, 60e-6, 6e-6, 0.5, time, 0.5)[0] * 0.5 == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("error", [0.0, 0.5, -0.1])
def test_hand_time_outside_the_travel_fails(error):
    parts = ota_sizing.settle(8e-12, 0.8, 60e-6, 6e-6, 0.5, 0.5)
    with pytest.raises(BenchError, match="not inside"):
        settling.hand_time(parts, 0.5, error)
