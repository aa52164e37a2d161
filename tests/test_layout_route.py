import klayout.db as db
import pytest

from goplas.layout import rules
from goplas.layout.route import STRAP, TRACK_PITCH, TRACK_SPACE, Channel

LAYOUTS = []


def new_cell():
    LAYOUTS.append(rules.new_layout())
    return LAYOUTS[-1].create_cell("channel")


def pad(x, y):
    return db.Box(x - STRAP // 2, y, x + STRAP // 2, y + 500)


def test_tracks_stack_upwards_in_order():
    channel = Channel(10_000, ["a", "b", "c"])
    assert channel.center("b") - channel.center("a") == TRACK_PITCH
    assert channel.top == 10_000 + 3 * TRACK_PITCH - TRACK_SPACE
    with pytest.raises(KeyError):
        channel.center("d")


def test_straps_reach_their_own_track_only():
    cell = new_cell()
    channel = Channel(10_000, ["a", "b"])
    channel.strap(cell, "b", pad(0, 0))
    vias = db.Region(cell.shapes(rules.layer(cell.layout(), "Via2")))
    assert vias.count() == 1
    assert vias.bbox().center().y == channel.center("b")
    box = channel.track_box("b")
    assert box.left < 0 < box.right


def test_straps_of_two_nets_must_keep_apart():
    cell = new_cell()
    channel = Channel(10_000, ["a", "b"])
    channel.strap(cell, "a", pad(0, 0))
    channel.strap(cell, "a", pad(STRAP + TRACK_SPACE - 10, 0))
    with pytest.raises(ValueError, match="meet"):
        channel.strap(cell, "b", pad(-(STRAP + TRACK_SPACE - 10), 0))
    channel.strap(cell, "b", pad(-(STRAP + TRACK_SPACE), 0))


def test_straps_on_other_metals_may_cross():
    cell = new_cell()
    channel = Channel(10_000, ["a", "b"])
    channel.strap(cell, "a", pad(0, 0))
    channel.strap(cell, "b", pad(0, 20_000), "Metal4")


def test_drops_of_two_nets_must_keep_apart():
    cell = new_cell()
    channel = Channel(10_000, ["a", "b"])
    channel.drop(cell, "a", 0, 20_000)
    with pytest.raises(ValueError, match="meet"):
        channel.drop(cell, "b", 500, 20_000)


def test_bad_straps_raise():
    cell = new_cell()
    channel = Channel(10_000, ["a"])
    with pytest.raises(ValueError):
        channel.strap(cell, "a", db.Box(0, 0, 200, 500))
    with pytest.raises(ValueError):
        channel.strap(cell, "a", pad(0, 0), "Metal3")
    with pytest.raises(ValueError):
        channel.strap(cell, "a", pad(0, 10_000))
    with pytest.raises(ValueError, match="connects nothing"):
        channel.track_box("a")
    with pytest.raises(ValueError):
        Channel(0, ["a", "a"])
