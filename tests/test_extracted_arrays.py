import math
from pathlib import Path

import pytest

from goplas.cmim_model import kit_model
from goplas.extracted_network import (CORNERS, ExtractedError, array_descriptions, array_elements,
                                      butterworth_comparison, drawn_ratio_misses, drawn_ratio_rows,
                                      dropped_unit_figure, extracted_network, figures, load_netlists,
                                      ngspice_comparison)
from goplas.record import read_record
from goplas.spec import load_spec
from goplas.trim_bank import BankError, bank_rows, banks_of, load_netlists as bank_netlists, misses

pytestmark = pytest.mark.extracted

ROOT = Path(__file__).parents[1]
RECORD = ROOT / "build" / "lpf5" / "design.json"
EXTRACTED = ROOT / "build" / "extracted"
SPEC = ROOT / "designs" / "lpf5.toml"

# dc_gain row: the prototype's -6.02 dB within 0.3 dB, with its sign
DC_GAIN_DB = 20 * math.log10(0.5)
DC_GAIN_WINDOW_DB = 0.3


@pytest.fixture(scope="module")
def arrays():
    spec, _ = load_spec(SPEC)
    if not RECORD.is_file():
        pytest.fail(f"{RECORD}: no design record; run make (goplas design designs/lpf5.toml)")
    record = read_record(RECORD)
    try:
        descriptions = array_descriptions(record)
    except ExtractedError as error:
        pytest.fail(f"{RECORD}: {error}; run make")
    try:
        netlists = load_netlists(EXTRACTED, descriptions)
    except ExtractedError as error:
        pytest.fail(str(error))
    models = {corner: kit_model(corner) for corner in CORNERS}
    integrators = record["integrators"]["integrators"]
    network = extracted_network(integrators, descriptions, netlists, models["typ"], title="lpf5 extracted")
    return spec, record, descriptions, netlists, models, network


def test_drawn_ratios_at_every_corner(arrays):
    _, _, descriptions, netlists, models, _ = arrays
    rows = drawn_ratio_rows(descriptions, netlists, models=models)
    assert len(rows) == 2 * len(CORNERS) * sum(len(item["capacitors"]) for item in descriptions)
    missed = [(row["corner"], row["cell"], row["capacitor"], row["half"]) for row in drawn_ratio_misses(rows)]
    assert not missed


# Branch capacitors of lpf5's integrators, and the ratios that CJSW moves past one grid step at a corner.
# cmim_core's CJSW is the same at every corner while cornerCAP scales the area term, so a short
# fractional cell's share of a unit rises at bcs and falls at wcs.
BRANCHES = {1: ("c1", "c2", "c3", "c4"), 2: ("c1", "c2"), 3: ("c1", "c2"), 4: ("c1", "c2"), 5: ("c1", "c2", "c3")}
CJSW_MISSES = {
    ("bcs", 1, "c1"): "the vin branch of integrator 1 (a 2830 nm cell) is 1.46 grid steps off at bcs",
    ("bcs", 1, "c2"): "an int1 branch of integrator 1 (a 2040 nm cell) is 1.03 grid steps off at bcs",
    ("bcs", 1, "c3"): "an int1 branch of integrator 1 (a 2040 nm cell) is 1.03 grid steps off at bcs",
    ("bcs", 5, "c1"): "the int4 branch of integrator 5 (a 3390 nm cell) is 1.20 grid steps off at bcs",
}


def cjsw_case(integrator, item, corner, misses, label):
    """One case at one corner, a strict expected failure where misses names it."""
    reason = misses.get((corner, integrator, item))
    marks = [pytest.mark.xfail(strict=True, reason=f"CJSW fixed at every corner: {reason}")] if reason else []
    return pytest.param(integrator, item, corner, marks=marks, id=f"lpf5_caps{integrator}-{label}-{corner}")


def record_cases():
    return [cjsw_case(integrator, name, corner, CJSW_MISSES, name)
            for corner in CORNERS for integrator, names in BRANCHES.items() for name in names]


@pytest.mark.parametrize("integrator, name, corner", record_cases())
def test_drawn_ratio_holds_the_record(arrays, integrator, name, corner):
    # within one 5 nm step of the branch's fractional cell, over the integrating capacitor, in both halves;
    # a trimmed integrator's integrating capacitor is its main one and the bits that code 8 sets
    _, record, descriptions, netlists, models, _ = arrays
    description, netlist = descriptions[integrator - 1], netlists[integrator - 1]
    branches = [item for item in description["capacitors"] if item["role"] == "branch"]
    assert tuple(item["name"] for item in branches) == BRANCHES[integrator]
    number = next(m for m, item in enumerate(branches) if item["name"] == name)
    corrected = record["integrators"]["integrators"][integrator - 1]["branches"][number]["ratio_corrected"]
    nominal = [item["name"] for item in description["capacitors"]
               if item["role"] == "trim" and record["sizing"]["trim"]["nominal_code"] >> item["bit"] & 1]
    model = models[corner]
    values = array_elements(netlist, description, model).values
    step = model.length_step(description["unit"]["w_nm"] / 1000)
    for half in "pn":
        integrating = values["ci", half] + sum(values[bit, half] for bit in nominal)
        assert abs(values[name, half] / integrating - corrected) <= step / integrating, half


def test_untrimmed_figures(arrays):
    spec, _, _, _, _, network = arrays
    shown = figures(network, spec.clock_period, spec.a_pb_db, spec.omega_pb / (2 * math.pi))
    assert 980 <= shown["edge_hz"] <= 1020
    assert shown["dc_gain_sign"] == 1
    assert abs(shown["dc_gain_db"] - DC_GAIN_DB) <= DC_GAIN_WINDOW_DB
    assert shown["atten_2k_db"] >= 28


def test_against_butterworth(arrays):
    # the edge offset is what the trim takes out; the shape must stay within 0.05 dB up to 2 kHz
    spec, _, _, _, _, network = arrays
    compared = butterworth_comparison(network, spec.clock_period, 5, 1000.0)
    assert abs(compared["shape_db"]) <= compared["limit_db"], compared
    assert abs(compared["largest_db"] - compared["edge_part_db"]) <= compared["limit_db"], compared


def test_against_ideal_switch_ngspice(arrays, tmp_path):
    _, _, _, _, _, network = arrays
    rows = ngspice_comparison(network, folder=tmp_path)
    assert all(row["pass"] for row in rows), rows


def test_dropped_unit_leaves_the_window(arrays):
    spec, record, descriptions, netlists, models, _ = arrays
    result = dropped_unit_figure(record["integrators"]["integrators"], descriptions, netlists, models["typ"],
                                 spec.clock_period, spec.a_pb_db, spec.omega_pb / (2 * math.pi))
    assert result["outside_window"], result


# Trim banks of integrators 3 and 2: every bit against the record's value and its ratio to the
# integrating capacitor, and each bit against twice the bit below it
@pytest.fixture(scope="module")
def bank_table():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD}: no design record; run make (goplas design designs/lpf5.toml)")
    try:
        banks = banks_of(read_record(RECORD))
        netlists = bank_netlists(EXTRACTED, banks)
    except BankError as error:
        pytest.fail(str(error))
    return bank_rows(banks, netlists, {corner: kit_model(corner) for corner in CORNERS})


def test_every_trim_bit_holds_the_record(bank_table):
    assert len(bank_table) == len(CORNERS) * 2 * 2 * 4
    missed = [(row["corner"], row["cell"], row["bit"], row["half"]) for row in misses(bank_table, binary=False)]
    assert not missed


# A bit within half a step of its share and twice the bit below it within its half step come to
# 1.5 steps apart at most. CJSW moves the short cells past that at bcs.
BINARY_MISSES = {
    ("bcs", 3, 1): "bit 1 of integrator 3 (a 9800 nm cell) is 1.82 steps under twice bit 0 (a 4875 nm cell) at bcs",
    ("bcs", 3, 2): "bit 2 of integrator 3 (a 19650 nm cell) is 1.82 steps under twice bit 1 (a 9800 nm cell) at bcs",
    ("bcs", 2, 2): "bit 2 of integrator 2 (a 17060 nm cell) is 1.82 steps under twice bit 1 (an 8505 nm cell) at bcs",
}


def binary_cases():
    return [cjsw_case(integrator, bit, corner, BINARY_MISSES, f"bit{bit}")
            for corner in CORNERS for integrator in (3, 2) for bit in (1, 2, 3)]


@pytest.mark.parametrize("integrator, bit, corner", binary_cases())
def test_trim_bits_are_binary(bank_table, integrator, bit, corner):
    rows = [row for row in bank_table if (row["integrator"], row["bit"], row["corner"]) == (integrator, bit, corner)]
    assert [row["half"] for row in rows] == ["p", "n"]
    assert all(row["binary_pass"] for row in rows), [(row["half"], row["binary_error_steps"]) for row in rows]
