import math
from pathlib import Path

import pytest

from goplas.extracted_network import (CORNERS, ExtractedError, array_descriptions, butterworth_comparison,
                                      drawn_ratio_misses, drawn_ratio_rows, dropped_unit_figure, extracted_network,
                                      figures, kit_model, load_netlists, ngspice_comparison)
from goplas.record import read_record
from goplas.spec import load_spec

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
