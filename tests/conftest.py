"""Test selection (tests marked extracted read build/extracted and run only when asked for with -m) and the lpf5 record."""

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
