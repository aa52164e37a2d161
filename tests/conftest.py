"""Test selection (tests marked extracted read build/extracted and run only when asked for with -m), the lpf5 record
and the helpers that several test modules import."""

import copy
import importlib.util
import json
from pathlib import Path

import pytest

from goplas import cli

ROOT = Path(__file__).resolve().parents[1]


def pytest_configure(config):
    config.addinivalue_line("markers", "extracted: reads signoff's extracted netlists; make extracted (a stage of "
                                       "make test) runs them")


def pytest_collection_modifyitems(config, items):
    if "extracted" in (config.option.markexpr or ""):
        return
    chosen, deselected = [], []
    for item in items:
        (deselected if item.get_closest_marker("extracted") else chosen).append(item)
    if deselected:
        config.hook.pytest_deselected(items=deselected)
        items[:] = chosen


@pytest.fixture(scope="session")
def lpf5_record(tmp_path_factory):
    """Path of a design record of lpf5 that goplas design writes for this session; tests only read it."""
    folder = tmp_path_factory.mktemp("lpf5_record")
    assert cli.main(["design", str(ROOT / "designs" / "lpf5.toml"), "--build", str(folder)]) == 0
    return folder / "lpf5" / "design.json"


@pytest.fixture(scope="module")
def built(lpf5_record):
    """The lpf5 record, read once for a test module; tests only read it."""
    return json.loads(lpf5_record.read_text())


@pytest.fixture
def record(built):
    """A copy of the lpf5 record that a test may change."""
    return copy.deepcopy(built)


def cell_writer(name):
    """A script of cells/ as a module; cells/ is not a package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Record changes
def drop(*keys):
    def change(record):
        holder = record
        for key in keys[:-1]:
            holder = holder[key]
        del holder[keys[-1]]
    return change


def put(value, *keys):
    def change(record):
        holder = record
        for key in keys[:-1]:
            holder = holder[key]
        holder[keys[-1]] = value
    return change


def before_switches(record):
    result = copy.deepcopy(record)
    del result["switches"]
    return result


# goplas check of a record
def check_status(record, tmp_path, capsys):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(record))
    status = cli.main(["check", str(path)])
    return status, capsys.readouterr().err


def row(result, figure):
    return next(item for item in result["checks"] if item["figure"] == figure)
