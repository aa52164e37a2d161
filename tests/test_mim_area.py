from pathlib import Path

import klayout.db as db
import pytest

from goplas.layout.mim_area import RECOMMENDED_PER_CHIP_UM2, main, mim_area_um2, report
from goplas.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ota", "lpf5_caps1", "lpf5_caps2", "lpf5_caps3", "lpf5_caps4", "lpf5_caps5"]


def layout_with_mim(path, width_um, height_um, name="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(*LAYERS["MIM"])).insert(db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))
    return path


def built(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path}: no layout; run make")
    return path


# Limit of one layout
def test_area_at_the_limit_passes(tmp_path, capsys):
    path = layout_with_mim(tmp_path / "at.gds", 400, 437)
    assert mim_area_um2(path) == pytest.approx(RECOMMENDED_PER_CHIP_UM2, abs=1e-6)
    assert main([str(path)]) == 0


def test_area_just_past_the_limit_fails(tmp_path, capsys):
    path = layout_with_mim(tmp_path / "past.gds", 400, 437.005)
    assert main([str(path)]) == 1
    assert "past alone is over MIM.gR" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_the_layout_over_the_limit_is_named_in_either_order(tmp_path, capsys, order):
    sizes = {"small": 100, "large": 500}
    paths = [layout_with_mim(tmp_path / f"{name}.gds", sizes[name], 400, name) for name in order]
    assert main([str(path) for path in paths]) == 1
    err = capsys.readouterr().err
    assert "large alone is over" in err and "small alone" not in err


def test_missing_or_garbled_layout_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    for path in (tmp_path / "missing.gds", garbled):
        with pytest.raises(ValueError):
            mim_area_um2(path)
        assert main([str(path)]) == 1
    assert main([]) == 2


def test_layout_without_mim_has_none(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    assert mim_area_um2(tmp_path / "bare.gds") == 0.0


# The built cells
def test_each_layout_alone_is_within_the_recommended_area():
    rows, _ = report([built(cell) for cell in CELLS])
    for name, area in rows:
        assert 0 < area <= RECOMMENDED_PER_CHIP_UM2, (name, area)


def test_ota_area_against_its_capacitors():
    # four 18 x 18 um cmfb capacitors
    assert mim_area_um2(built("ota")) == pytest.approx(4 * 18 * 18, rel=1e-6)


@pytest.mark.xfail(strict=True, reason=(
    "the kT/C sizing puts 168 510 um2 of MIM in active units, cells and trim banks and 115 322 um2 in dummies, "
    "so the filter's arrays and the OTA hold about 163% of the MIM that MIM.gR recommends per chip"))
def test_filter_total_is_within_the_recommended_area():
    _, total = report([built(cell) for cell in CELLS])
    assert total <= RECOMMENDED_PER_CHIP_UM2, total
