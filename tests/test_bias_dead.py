import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from goplas.benches import bias

ROOT = Path(__file__).resolve().parents[1]
FAULT = Path(__file__).parent / "faults" / "no_startup.patch"
CORNERS = ("tt", "slow_hot", "fast_cold")
FIGURE = re.compile(r"^bias (\w+): current_error_pct=(\S+), startup_us=(\S+)$", re.M)


def limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lpf5.toml").read_text())["spec"]}
    return rows["bias_current"], rows["bias_startup"]


def netlist(target, cell):
    """The cell's schematic netlist as make writes it (Makefile, build/spice/%.spice)."""
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    home = target / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
                           "set undo_type memory; set lvs_netlist 1; set top_subckt 1",
                           "-o", str(target / "build" / "spice"), "-N", f"{cell}.spice", f"cells/{cell}.sch"],
                          cwd=target, capture_output=True, text=True, env={**os.environ, "HOME": str(home)})
    path = target / "build" / "spice" / f"{cell}.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


def project(target, record, patch=None):
    for folder in ("goplas", "benches", "cells", "signoff", "designs"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=target,
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name} does not apply:\n{done.stdout}{done.stderr}"
    (target / "build" / "lpf5").mkdir(parents=True)
    shutil.copy(record, target / "build" / "lpf5" / "design.json")
    netlist(target, "ota")
    return netlist(target, "lpf5_bias")


def bench(target, corners):
    """Figures of the bias bench on the schematic netlists, one dict a corner, as signoff sim prints them."""
    path = f"{Path(sys.executable).parent}:{os.environ['PATH']}"
    done = subprocess.run(["signoff", "sim", "signoff/lpf5.toml", "bias", "--schematic", "-j", "2",
                           "--corner", ",".join(corners), "--out", str(target / "out")],
                          cwd=target, capture_output=True, text=True, env={**os.environ, "PATH": path})
    found = {corner: (float(error), float(startup)) for corner, error, startup in FIGURE.findall(done.stdout)}
    assert set(found) == set(corners), done.stdout + done.stderr
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory, lpf5_record):
    """Figures of the clean cell at tt and of the cell without its injector at every corner."""
    clean = tmp_path_factory.mktemp("clean")
    assert re.search(r"(?m)^MMNI ", project(clean, lpf5_record))
    dead = tmp_path_factory.mktemp("no_startup")
    assert not re.search(r"(?m)^MMNI ", project(dead, lpf5_record, FAULT))
    return {"clean": bench(clean, ("tt",)), "dead": bench(dead, CORNERS),
            "run_us": bias.contract(lpf5_record).run_s * 1e6}


def test_clean_cell_meets_both_rows(runs):
    current_row, startup_row = limits()
    error, startup = runs["clean"]["tt"]
    assert current_row["min"] <= error <= current_row["max"]
    assert startup <= startup_row["max"]


@pytest.mark.parametrize("corner", CORNERS)
def test_no_startup_fails_the_startup_row(runs, corner):
    _, startup_row = limits()
    assert runs["dead"][corner][1] > startup_row["max"]


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("slow_hot", marks=pytest.mark.xfail(
        strict=True, reason="at ss and 125 C the loop starts by leakage without the injector and enters the "
                            "band about 167 us after the ramp, so it fails the row late rather than staying dead")),
    "fast_cold",
])
def test_no_startup_stays_dead(runs, corner):
    error, startup = runs["dead"][corner]
    assert error < -99
    assert startup == pytest.approx(runs["run_us"], rel=1e-6)
