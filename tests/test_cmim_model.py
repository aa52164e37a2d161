import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from goplas.cmim_model import CORNERS, MISMATCH, MODELS, ModelError, kit_model, kit_models, nominal

ROOT = Path(__file__).resolve().parents[1]


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the kit's capacitor model can't be read")
    return Path(root) / MODELS


@pytest.fixture(scope="module")
def models():
    return kit_models()


# The design stage's figures are the kit's
@pytest.mark.parametrize("corner", CORNERS)
def test_nominal_model_is_the_kit_model(models, corner):
    assert nominal(corner) == models[corner]


def test_mismatch_is_the_kit_one():
    mismatch = (kit_folder() / "capacitors_mod_mismatch.lib").read_text()
    assert f"agauss(1, {MISMATCH:g}," in mismatch
    assert "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))" in mismatch


def test_kit_model_corners(models):
    assert [models[corner].area for corner in CORNERS] == pytest.approx([1.5e-15, 1.35e-15, 1.65e-15], rel=1e-12)
    assert [models[corner].perimeter for corner in CORNERS] == [40e-18] * 3
    # 1.5 fF/um2 times 225 um2 plus 40 aF/um times 60 um of perimeter
    assert models["typ"].value(15, 15) == pytest.approx(339.9e-15, rel=1e-12)
    assert models["typ"].length_step(15) == pytest.approx((22.5e-15 + 80e-18) * 0.005, rel=1e-12)


def test_area_scales_with_the_corner_and_the_perimeter_does_not(models):
    # a short cell's share of a unit therefore rises at bcs and falls at wcs
    share = {corner: models[corner].value(23, 2.04) / models[corner].value(23, 23) for corner in CORNERS}
    assert share["bcs"] > share["typ"] > share["wcs"]


def test_fraction_length_gives_the_fraction_back(models):
    typ = models["typ"]
    length = typ.fraction_length(0.2, 23, 23)
    assert typ.value(23, length) == pytest.approx(0.2 * typ.value(23, 23), rel=1e-12)


def run_cells(folder, corner, temperature, sizes):
    """Values in F that ngspice gives cap_cmim of each (w, l) in um at a corner and temperature."""
    kit = kit_folder().parent
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    lines = [f"cap_cmim at {corner}", f".lib {kit / 'models' / 'cornerCAP.lib'} cap_{corner}", f".temp {temperature}"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"V{k} n{k} 0 dc 0 ac 1", f"X{k} n{k} 0 cap_cmim l={l}u w={w}u"]
    lines += [".control", "set num_threads=1", "ac lin 1 1e6 1e6"]
    lines += [f"let c{k} = -imag(i(v{k}))/(2*pi*1e6)" for k in range(len(sizes))]
    lines += [f"print c{k}" for k in range(len(sizes))] + [".endc", ".end"]
    deck = folder / f"{corner}_{temperature}.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH; the model check runs cap_cmim in ngspice"
    done = subprocess.run([ngspice, "-b", deck.name], capture_output=True, text=True, cwd=folder,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stderr[-1000:]
    printed = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("c"):
            printed[fields[0]] = float(fields[2])
    assert len(printed) == len(sizes), done.stdout[-1000:]
    return [printed[f"c{k}"] for k in range(len(sizes))]


@pytest.mark.parametrize("corner, temperature", [("typ", 27), ("bcs", 27), ("wcs", 27), ("bcs", 125)])
def test_model_against_ngspice(models, tmp_path, corner, temperature):
    sizes = [(23, 23), (23, 2.04), (15, 7.955), (15, 0.215)]
    for (w, l), value in zip(sizes, run_cells(tmp_path, corner, temperature, sizes)):
        assert value == pytest.approx(models[corner].value(w, l, temperature), rel=1e-6), (w, l)
    # with the perimeter term scaled too, a bcs cell would read 0.9 of typ
    if corner == "bcs":
        assert models["bcs"].value(23, 2.04) > 1.001 * 0.9 * models["typ"].value(23, 2.04)


# Kit files the reader refuses
def kit_copy(tmp_path, file_name=None, old=None, new=None):
    folder = tmp_path / MODELS
    folder.mkdir(parents=True)
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(kit_folder() / name, folder / name)
    if file_name:
        path = folder / file_name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return tmp_path


def test_kit_copy_reads_like_the_kit(tmp_path, models):
    assert kit_model("typ", kit_copy(tmp_path)) == models["typ"]


@pytest.mark.parametrize("file_name, old, new, message", [
    ("cornerCAP.lib", ".LIB cap_bcs\n", ".LIB cap_bcs_gone\n", "no .LIB cap_bcs section"),
    ("cornerCAP.lib", ".LIB cap_bcs\n", ".LIB cap_nokit\n", "no .LIB cap_bcs section"),
    ("cornerCAP.lib", ".param cap_carea = 0.9*1.5E-15", ".param cap_carea = 0.9*x", "as a product"),
    ("cornerCAP.lib", ".param cap_carea = 0.9*1.5E-15", "* no area", "sets no cap_carea"),
    ("cornerCAP.lib", ".param cap_carea = 0.9*1.5E-15", ".param cap_carea = -0.9*1.5E-15",
     "cap_carea = .*expected a positive number"),
    ("capacitors_mod.lib", "CJSW=40E-18", "", "sets no CJSW"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJ0=40E-18", "sets no CJSW"),
    ("capacitors_mod.lib", "TC1=3.6E-6", "TC1=fast", "TC1.*as a product"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15", "expected cap_carea"),
    ("capacitors_mod.lib", ".param sf=1E-6\n.param ic", ".param sf=1\n.param ic", "sf=1E-6"),
    ("capacitors_mod.lib", ".model cmim_core", ".model other_core", "no .model cmim_core"),
])
def test_kit_model_refuses_a_changed_kit(tmp_path, file_name, old, new, message):
    root = kit_copy(tmp_path, file_name, old, new)
    with pytest.raises(ModelError, match=message):
        kit_model("bcs", root)


def test_kit_model_refusals(tmp_path, monkeypatch):
    with pytest.raises(ModelError, match="capacitor corner 'nokit'"):
        kit_model("nokit")
    with pytest.raises(ModelError, match="capacitor corner 'nokit'"):
        nominal("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        kit_model("typ")
    with pytest.raises(ModelError, match="no such folder"):
        kit_model("typ", tmp_path)
    folder = tmp_path / MODELS
    folder.mkdir(parents=True)
    with pytest.raises(ModelError, match="can't read the kit's model file"):
        kit_model("typ", tmp_path)


def test_design_stage_runs_without_klayout_and_the_kit():
    code = ("import sys, goplas.cli, goplas.sizing, goplas.cmim_model; "
            "print(sorted(name for name in sys.modules if name.startswith('klayout')))")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"
