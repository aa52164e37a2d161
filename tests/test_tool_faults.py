import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"

# Windows of the lpf5 rows the faults must leave
EDGE_WINDOW = (980.0, 1020.0)
DC_GAIN_DB = -6.02
DC_GAIN_TOLERANCE_DB = 0.3

RUN = """
import json, goplas
from goplas import approximation
from goplas.integrators import integrators_stage
from goplas.ladder import ladder_stage
from goplas.spec import load_spec
from goplas.zdomain import zdomain_stage

spec, _ = load_spec("designs/lpf5.toml")
record = {"approximation": approximation.stage({}, spec)}
record["ladder"] = ladder_stage(record, spec)
record["integrators"] = integrators_stage(record, spec)
corrected, result = zdomain_stage(record, spec)
print(json.dumps({"package": goplas.__file__, "edge_hz": result["edge_hz"], "dc_gain": result["dc_gain"],
                  "correction": result["correction"]}))
"""


def copy_project(target):
    # the switch stage reads the OTA schematic and the locked corners
    for folder in ("goplas", "designs", "cells", "signoff", "tests/cases", "tests/fixtures"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))


def apply_patch(target, name):
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=target, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"{name}.patch does not apply:\n{done.stdout}{done.stderr}")


def design(target):
    done = subprocess.run([sys.executable, "-c", RUN], cwd=target, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(target), "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout.splitlines()[-1])
    assert Path(result["package"]).resolve().is_relative_to(target.resolve()), result["package"]
    return result


def edge_outside(result):
    """Distance in Hz outside the edge window, negative inside."""
    low, high = EDGE_WINDOW
    return max(low - result["edge_hz"], result["edge_hz"] - high)


def gain_outside(result):
    """Distance outside the signed DC gain window, in linear gain, negative inside."""
    low = 10 ** ((DC_GAIN_DB - DC_GAIN_TOLERANCE_DB) / 20)
    high = 10 ** ((DC_GAIN_DB + DC_GAIN_TOLERANCE_DB) / 20)
    return max(low - result["dc_gain"], result["dc_gain"] - high)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    target = tmp_path_factory.mktemp("clean")
    copy_project(target)
    return design(target)


def faulty(tmp_path, name):
    copy_project(tmp_path)
    apply_patch(tmp_path, name)
    return design(tmp_path)


def test_clean_design_is_inside_both_windows(clean):
    assert edge_outside(clean) < 0
    assert gain_outside(clean) < 0


def test_hz_for_rad_moves_the_edge_out(clean, tmp_path):
    result = faulty(tmp_path, "hz_for_rad")
    assert result["edge_hz"] == pytest.approx(1000 / (2 * math.pi), rel=0.01)
    assert not result["correction"]["applied"]
    assert edge_outside(result) > -edge_outside(clean)


def test_swapped_signs_inverts_the_dc_gain(clean, tmp_path):
    result = faulty(tmp_path, "swapped_signs")
    assert result["dc_gain"] == pytest.approx(-0.5, rel=1e-6)
    assert gain_outside(result) > -gain_outside(clean)
    # the magnitude response does not change, so only the signed gain shows the fault
    assert result["edge_hz"] == pytest.approx(clean["edge_hz"], rel=1e-9)


@pytest.mark.parametrize("name", ["hz_for_rad", "swapped_signs"])
def test_patch_says_it_is_a_test_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith(f"Deliberate test bug: {name}.")


def test_a_patch_that_does_not_apply_fails(tmp_path):
    copy_project(tmp_path)
    apply_patch(tmp_path, "hz_for_rad")
    with pytest.raises(AssertionError, match="does not apply"):
        apply_patch(tmp_path, "hz_for_rad")


def goplas(target, *arguments):
    # goplas design runs ngspice in its switch stage, so the kit and ngspice come along
    ngspice = shutil.which("ngspice")
    path = ":".join(([os.path.dirname(ngspice)] if ngspice else []) + ["/usr/bin", "/bin"])
    environment = {"PATH": path, "PYTHONPATH": str(target), "OMP_NUM_THREADS": "1"}
    if "PDK_ROOT" in os.environ:
        environment["PDK_ROOT"] = os.environ["PDK_ROOT"]
    return subprocess.run([sys.executable, "-m", "goplas.cli", *arguments], cwd=target, capture_output=True,
                          text=True, env=environment)


def test_hz_for_rad_builds_and_fails_its_own_check(tmp_path):
    # goplas design must write the record of the faulty filter for the benches, and goplas check is the gate
    copy_project(tmp_path)
    apply_patch(tmp_path, "hz_for_rad")
    built = goplas(tmp_path, "design", "designs/lpf5.toml", "--build", "build")
    assert built.returncode == 0, built.stderr
    assert "miss: zdomain.edge_hz" in built.stderr
    assert "miss: zdomain.correction.needed_factor" in built.stderr
    record = json.loads((tmp_path / "build" / "lpf5" / "design.json").read_text())
    assert record["zdomain"]["edge_hz"] == pytest.approx(1000 / (2 * math.pi), rel=0.01)

    checked = goplas(tmp_path, "check", "build/lpf5/design.json")
    assert checked.returncode != 0
    assert "miss: zdomain.edge_hz" in checked.stderr
    assert "miss: zdomain.correction.needed_factor" in checked.stderr


def test_clean_copy_passes_its_own_check(tmp_path):
    copy_project(tmp_path)
    assert goplas(tmp_path, "design", "designs/lpf5.toml", "--build", "build").returncode == 0
    checked = goplas(tmp_path, "check", "build/lpf5/design.json")
    assert checked.returncode == 0, checked.stderr
