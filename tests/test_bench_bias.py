import json
import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from goplas.benches import bias
from goplas.benches.ota import BenchError, Setting

CONFIG = Path(__file__).parents[1] / "signoff" / "lpf5.toml"
DESIGN = 1e-6
LOW, HIGH = -20.0, 25.0
RAMP = bias.RAMP_S
STOP = RAMP + 300e-6
TIME = np.concatenate(([0.0], np.linspace(RAMP, STOP, 3001)))


def record(tmp_path, **changes):
    entry = {"output_a": DESIGN, "outputs": list(bias.OUTPUTS), "band": {"low_pct": LOW, "high_pct": HIGH},
             "startup_limit_s": 100e-6}
    entry.update(changes)
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"bias": entry}))
    return path


def settling(tau, final=DESIGN, start=0.0):
    """A current that rises from `start` at the ramp's end towards `final` with time constant tau."""
    after = np.clip(TIME - RAMP, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def crossing(tau, error_pct, final=DESIGN):
    """When settling(tau) comes within error_pct below DESIGN."""
    return tau * math.log(final / (final - DESIGN * (1 + error_pct / 100)))


def startup(currents):
    return bias.startup_time(TIME, currents, DESIGN, LOW, HIGH, RAMP)


# Record
def test_contract_reads_the_record(tmp_path):
    terms = bias.contract(record(tmp_path))
    assert terms.output_a == DESIGN
    assert terms.outputs == bias.OUTPUTS
    assert (terms.low_pct, terms.high_pct) == (LOW, HIGH)
    assert terms.run_s == pytest.approx(300e-6)


@pytest.mark.parametrize("changes, message", [
    ({"output_a": "1u"}, "output_a"),
    ({"output_a": 0}, "output_a"),
    ({"output_a": float("nan")}, "output_a"),
    ({"output_a": True}, "output_a"),
    ({"band": {"low_pct": 20.0}}, "high_pct"),
    ({"band": {"low_pct": "-20", "high_pct": 25.0}}, "low_pct"),
    ({"band": {"low_pct": -20.0, "high_pct": float("inf")}}, "high_pct"),
    ({"band": {"low_pct": 1.0, "high_pct": 25.0}}, "at most 0"),
    ({"band": {"low_pct": -20.0, "high_pct": -1.0}}, "at least 0"),
    ({"band": {"low_pct": -100.0, "high_pct": 25.0}}, "dead output"),
    ({"outputs": ["ib1", "ib2"]}, "outputs"),
    ({"outputs": "ib1"}, "outputs"),
    ({"startup_limit_s": None}, "startup_limit_s"),
])
def test_contract_refuses_a_garbled_record(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        bias.contract(record(tmp_path, **changes))


def test_contract_refuses_a_record_without_bias(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"ota": {}}))
    with pytest.raises(BenchError, match="no bias contract"):
        bias.contract(path)
    with pytest.raises(BenchError, match="no bias contract"):
        bias.contract(tmp_path / "absent.json")


# Current error
@pytest.mark.parametrize("errors, expected", [
    ({"ib1": -5.0, "ib2": 8.0}, ("ib2", 8.0)),
    ({"ib1": 8.0, "ib2": -5.0}, ("ib1", 8.0)),
    ({"ib1": -9.0, "ib2": 8.0}, ("ib1", -9.0)),
    ({"ib1": 8.0, "ib2": -9.0}, ("ib2", -9.0)),
])
def test_farthest_output_is_picked_in_either_order(errors, expected):
    assert bias.farthest(errors) == expected


@pytest.mark.parametrize("errors", [{}, {"ib1": float("nan")}, {"ib1": 1.0, "ib2": float("inf")}])
def test_farthest_refuses_empty_or_not_finite(errors):
    with pytest.raises(BenchError):
        bias.farthest(errors)


def test_final_errors_are_signed_and_settled():
    currents = {"ib1": settling(2e-6, final=0.9e-6), "ib2": settling(2e-6, final=1.12e-6)}
    finals = bias.final_errors(TIME, currents, DESIGN)
    assert finals["ib1"] == pytest.approx(-10.0, abs=1e-6)
    assert finals["ib2"] == pytest.approx(12.0, abs=1e-6)
    assert bias.farthest(finals) == ("ib2", pytest.approx(12.0, abs=1e-6))


def test_final_error_averages_the_last_window():
    current = np.full_like(TIME, DESIGN)
    current[TIME > STOP - bias.FINAL_WINDOW_S / 2] = 1.2 * DESIGN
    assert bias.final_errors(TIME, {"ib1": current}, DESIGN)["ib1"] == pytest.approx(10.0, abs=0.1)


# Start-up
def test_startup_of_an_exponential():
    tau = 5e-6
    assert startup({"ib1": settling(tau)}) == pytest.approx(crossing(tau, LOW), rel=1e-3)


@pytest.mark.parametrize("slow", ["ib1", "ib2"])
def test_startup_waits_for_the_slowest_output(slow):
    currents = {"ib1": settling(2e-6), "ib2": settling(2e-6)}
    currents[slow] = settling(8e-6)
    assert startup(currents) == pytest.approx(crossing(8e-6, LOW), rel=1e-3)


def test_startup_from_above_enters_at_the_high_end():
    tau = 5e-6
    current = settling(tau, start=3 * DESIGN)
    expected = tau * math.log(2 / (HIGH / 100))
    assert startup({"ib1": current}) == pytest.approx(expected, rel=1e-3)


def test_dead_bias_gives_the_run_length():
    assert startup({"ib1": np.zeros_like(TIME), "ib2": settling(2e-6)}) == pytest.approx(STOP - RAMP)


def test_bias_that_leaves_the_band_again_is_not_settled_until_it_returns():
    current = settling(2e-6)
    late = (TIME > 150e-6) & (TIME < 160e-6)
    current[late] = 0.5 * DESIGN
    assert startup({"ib1": current}) == pytest.approx(160e-6 - RAMP, abs=0.2e-6)


def test_bias_that_leaves_the_band_for_good_gives_the_run_length():
    current = settling(2e-6)
    current[TIME > 200e-6] = 0.5 * DESIGN
    assert startup({"ib1": current}) == pytest.approx(STOP - RAMP)


@pytest.mark.parametrize("error, settled", [(LOW + 0.01, True), (LOW - 0.01, False),
                                            (HIGH - 0.01, True), (HIGH + 0.01, False)])
def test_band_ends(error, settled):
    current = settling(2e-6, final=DESIGN * (1 + error / 100))
    figure = startup({"ib1": current, "ib2": settling(2e-6)})
    if settled:
        assert figure < 100e-6
    else:
        assert figure == pytest.approx(STOP - RAMP)


def test_inside_the_band_from_the_ramp_end_reads_zero():
    assert startup({"ib1": np.full_like(TIME, DESIGN)}) == 0.0


@pytest.mark.parametrize("currents, message", [
    ({}, "no output"),
    ({"ib1": np.where(TIME > 50e-6, np.nan, DESIGN)}, "not finite"),
])
def test_startup_refuses(currents, message):
    with pytest.raises(BenchError, match=message):
        startup(currents)


def test_startup_refuses_a_ramp_outside_the_run():
    with pytest.raises(BenchError, match="outside the run"):
        bias.startup_time(TIME, {"ib1": settling(2e-6)}, DESIGN, LOW, HIGH, STOP)


# Deck and run
def fake_ngspice(folder, data, prints=("Transient analysis time = 1.5",)):
    """An ngspice on PATH that writes `data` as the bench's wrdata file and prints the given lines."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir(exist_ok=True)
    (folder / "data.txt").write_text(data)
    script.write_text(f"#!/bin/sh\ncp '{folder / 'data.txt'}' bias_tran.txt\ncat <<'EOF'\n" + "\n".join(prints)
                      + "\nEOF\n")
    script.chmod(0o755)
    return f"{script.parent}:{os.environ['PATH']}"


def wrdata(columns, names):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in np.array(columns).T]
    return "\n".join(lines) + "\n"


NAMES = ["time", "v(vdd)", *(f"i(v{name})" for name in bias.OUTPUTS)]


def good_columns(stop=STOP):
    time = TIME[TIME <= stop]
    supply = np.clip(time / RAMP, 0, 1) * 3.3
    currents = [settling(2e-6 * (k + 1))[:len(time)] * (1 + 0.01 * k) for k in range(len(bias.OUTPUTS))]
    return [time, supply, *currents]


def setting(tmp_path):
    return Setting(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", 3.3)


def test_run_reads_the_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, wrdata(good_columns(), NAMES)))
    figures, notes = bias.run_bench(setting(tmp_path), bias.contract(record(tmp_path)))
    assert figures["current_error_pct"] == pytest.approx(4.0, abs=1e-3)
    assert notes["farthest output"] == "ib5"
    assert figures["startup_us"] == pytest.approx(crossing(10e-6, LOW, final=1.04 * DESIGN) * 1e6, rel=1e-3)
    deck = (tmp_path / "run" / "bias_tran.sp").read_text()
    assert "Xdut vdd vss ib1 ib2 ib3 ib4 ib5 lpf5_bias" in deck
    assert f"pwl(0 0 {RAMP} 3.3)" in deck
    assert "wrdata bias_tran.txt v(vdd) i(vib1) i(vib2) i(vib3) i(vib4) i(vib5)" in deck


@pytest.mark.parametrize("data, message", [
    (wrdata(good_columns()[:-1], NAMES[:-1]), "columns"),
    (wrdata(good_columns(), NAMES).replace("i(vib3)", "i(vib9)"), "columns"),
    (wrdata(good_columns(), NAMES).replace("e-07 ", "e-07garbage ", 1), "unparsed"),
    (wrdata(good_columns(), NAMES) + "nan nan nan nan nan nan nan\n", "NaN"),
    ("", "empty"),
    (wrdata(good_columns(stop=150e-6), NAMES), "ended"),
])
def test_run_refuses_a_missing_or_garbled_column(tmp_path, monkeypatch, data, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, data))
    with pytest.raises(BenchError, match=message):
        bias.run_bench(setting(tmp_path), bias.contract(record(tmp_path)))


def test_run_fails_when_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, wrdata(good_columns(), NAMES),
                                            prints=["doAnalyses: TRAN:  Timestep too small"]))
    with pytest.raises(BenchError, match="Timestep too small"):
        bias.run_bench(setting(tmp_path), bias.contract(record(tmp_path)))


def test_main_exits_non_zero_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bias, "RECORD", tmp_path / "absent.json")
    assert bias.main([]) == 1
    assert "no bias contract" in capsys.readouterr().err


def test_rows_hold_the_record_band(lpf5_record):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    terms = bias.contract(lpf5_record)
    assert (rows["bias_current"]["min"], rows["bias_current"]["max"]) == (terms.low_pct, terms.high_pct)
    assert rows["bias_startup"]["max"] == pytest.approx(terms.startup_limit_s * 1e6, rel=1e-12)
    assert rows["bias_startup"]["unit"] == "us" and rows["bias_current"]["unit"] == "%"
    assert terms.run_s >= 3 * terms.startup_limit_s


def test_schematic_cells_call_the_kit_devices(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "lpf5_bias.spice").write_text(
        ".subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4 ib5\n"
        "MMNI vbp su vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1\n"
        "RR1 vdd r1 9681.8 $SUB=vss $[rppd] w=0.5e-6 l=18.79e-6 b=0 m=1\n.ends\n")
    (spice / "ota.spice").write_text(".subckt ota vdd\nCCS1 outp cmfb cap_cmim w=18u l=18u m=1\n.ends\n")
    text = bias.schematic_cells(tmp_path, spice).read_text()
    assert "XMMNI vbp su vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1" in text
    assert "XRR1 vdd r1 vss rppd w=0.5e-6 l=18.79e-6 b=0 m=1" in text
    assert "XCCS1 outp cmfb cap_cmim" in text
    (spice / "ota.spice").unlink()
    with pytest.raises(BenchError, match="ota.spice: no such file"):
        bias.schematic_cells(tmp_path, spice)
