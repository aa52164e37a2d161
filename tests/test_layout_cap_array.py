import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from goplas.layout import cap_array, mim
from goplas.spice import SpiceError

UNIT = 15000


def netlist(a=4, b=32, dummies=28, w="15.0e-6", l="15.0e-6", b_first=False, extra=()):
    groups = [("CA", "ca_top", "ca_bot", a), ("CB", "cb_top", "cb_bot", b)]
    if b_first:
        groups.reverse()
    lines = [".subckt cap_array ca_top ca_bot cb_top cb_bot vss", "*.PININFO ca_top:B ca_bot:B cb_top:B cb_bot:B vss:B"]
    for name, top, bottom, count in groups + [("CD", "vss", "vss", dummies)]:
        lines += [f"C{name}[{index}] {top} {bottom} cap_cmim w={w} l={l} m=1" for index in range(1, count + 1)]
    return "\n".join(["** sch_path: cells/cap_array.sch", *lines, *extra, ".ends", ""])


def write(tmp_path, text):
    path = tmp_path / "cap_array.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    path = write(tmp_path_factory.mktemp("netlist"), netlist())
    spec = cap_array.read_netlist(path)
    layout, sites, geometry = cap_array.build(spec)
    return spec, layout, sites, geometry


# Unit

def unit_cell():
    """A layout holding one unit, and the unit's cell. Keep the layout while the cell is used."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("unit")
    mim.draw_cmim(cell, UNIT, UNIT)
    return layout, cell


def violations_resized(layer, grow):
    layout, cell = unit_cell()
    shapes = cell.shapes(layout.layer(*layer))
    boxes = [shape.box for shape in shapes.each()]
    shapes.clear()
    for box in boxes:
        shapes.insert(box.enlarged(grow, grow))
    return mim.unit_violations(cell)


def test_unit_meets_its_rules():
    layout, cell = unit_cell()
    assert mim.unit_violations(cell) == []
    plates = mim.draw_cmim(layout.create_cell("second"), UNIT, UNIT)
    inset = mim.M5_ENCLOSE_MIM + mim.TM1_INSET_MIM
    assert plates["top"].box.inside(plates["bottom"].box.enlarged(-inset, -inset))
    assert plates["bottom"].box.center() == plates["top"].box.center()
    assert plates["top"].layer == mim.TOPMETAL1 and plates["bottom"].layer == mim.METAL5


def enclosure(outer, inner):
    """Least distance in nm from the bounding box of inner's shapes to that of outer's, in the unit."""
    layout, cell = unit_cell()
    outside, inside = (cell.bbox_per_layer(layout.layer(*layer)) for layer in (outer, inner))
    return min(inside.left - outside.left, inside.bottom - outside.bottom,
               outside.right - inside.right, outside.top - inside.top)


@pytest.mark.parametrize("rule, layer, outer, inner, limit", [
    ("MIM.c", mim.METAL5, mim.METAL5, mim.MIM, mim.M5_ENCLOSE_MIM),
    ("TV1.d", mim.TOPMETAL1, mim.TOPMETAL1, mim.VMIM, mim.TM1_ENCLOSE_TOPVIA1),
    ("MIM.d", mim.MIM, mim.MIM, mim.VMIM, mim.MIM_ENCLOSE_TOPVIA1),
    ("top plate inside MIM", mim.TOPMETAL1, mim.MIM, mim.TOPMETAL1, 0),
])
def test_unit_check_fails_just_past_each_limit(rule, layer, outer, inner, limit):
    spare = enclosure(outer, inner) - limit
    assert spare >= 0
    grow = -spare if layer == outer else spare
    step = -mim.GRID if layer == outer else mim.GRID
    assert rule not in violations_resized(layer, grow)
    assert rule in violations_resized(layer, grow + step)


def test_unit_check_needs_every_layer():
    layout, cell = unit_cell()
    cell.shapes(layout.layer(*mim.VMIM)).clear()
    with pytest.raises(ValueError, match="no shapes"):
        mim.unit_violations(cell)


@pytest.mark.parametrize("w, l", [(1135, 20000), (15002, 15000), (80000, 80000)])
def test_unit_outside_the_rules_is_refused(w, l):
    layout, _ = unit_cell()
    with pytest.raises(ValueError):
        mim.draw_cmim(layout.create_cell("bad"), w, l)


def test_unit_capacitance_matches_hand_calculation(tmp_path):
    # 1.5 fF/um2 * 225 um2 + 0.04 fF/um * 60 um
    hand = 1.5e-15 * 225 + 40e-18 * 60
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "unit.cir").write_text(f"""* cap_cmim unit
.lib {kit}/models/cornerCAP.lib cap_typ
V1 top 0 dc 0 ac 1
X1 top 0 cap_cmim w={UNIT / 1000:g}u l={UNIT / 1000:g}u
.control
set num_threads=1
ac lin 1 1meg 1meg
let cunit = abs(imag(i(V1))) / (2 * pi * 1e6)
print cunit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "unit.cir"], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"PDK": "ihp-sg13g2"})
    found = re.search(r"cunit\s*=\s*(\S+)", run.stdout)
    assert found, run.stdout + run.stderr
    assert float(found.group(1)) == pytest.approx(hand, rel=0.01)


# Netlist

def test_netlist_gives_units_and_nets(tmp_path):
    spec = cap_array.read_netlist(write(tmp_path, netlist()))
    assert (spec.w, spec.l, spec.dummy_net, spec.dummies) == (UNIT, UNIT, "vss", 28)
    assert spec.capacitors == (cap_array.Capacitor("ca_top", "ca_bot", 4), cap_array.Capacitor("cb_top", "cb_bot", 32))


def test_smaller_capacitor_comes_first_in_either_order(tmp_path):
    first = cap_array.read_netlist(write(tmp_path, netlist(b_first=False)))
    second = cap_array.read_netlist(write(tmp_path, netlist(b_first=True)))
    assert first.capacitors == second.capacitors
    assert first.capacitors[0].units < first.capacitors[1].units


def test_multiplier_counts_as_units(tmp_path):
    text = netlist(a=0, extra=["XCA ca_top ca_bot cap_cmim w=15u l=15u m=4"])
    assert cap_array.read_netlist(write(tmp_path, text)).capacitors[0].units == 4


def test_unit_size_follows_the_netlist(tmp_path):
    spec = cap_array.read_netlist(write(tmp_path, netlist(w="10u", l="10u")))
    layout, _, geometry = cap_array.build(spec)
    assert (spec.w, geometry.pitch_x - geometry.pitch_y) == (10000, cap_array.column_gap(1) - cap_array.row_gap(1))
    capacitors = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*mim.MIM))).merged()
    assert {polygon.bbox().width() for polygon in capacitors.each()} == {10000}


@pytest.mark.parametrize("line", [
    "CCA[9] ca_top ca_bot cap_cmim w=15.0e-6 l=",
    "CCA[9] ca_top ca_bot cap_cmim w=15.0e-6",
    "CCA[9] ca_top cap_cmim w=15.0e-6 l=15.0e-6",
    "CCA[9] ca_top ca_bot cap_cmim w=fifteen l=15.0e-6",
    "CCA[9] ca_top ca_bot cap_cmim w=15.0e-6 l=15.0e-6 m=1.5",
    "CCA[9] ca_top ca_bot cap_rfcmim w=15.0e-6 l=15.0e-6",
    "RCA ca_top ca_bot 1k",
])
def test_garbled_capacitor_line_fails(tmp_path, line):
    with pytest.raises(ValueError):
        cap_array.read_netlist(write(tmp_path, netlist(extra=[line])))


@pytest.mark.parametrize("text", ["", "* nothing\n", netlist().replace(".ends", ""),
                                  netlist().replace("w=15.0e-6", "w=16.0e-6", 1)])
def test_netlist_without_a_readable_array_fails(tmp_path, text):
    with pytest.raises(ValueError):
        cap_array.read_netlist(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such netlist"):
        cap_array.read_netlist(tmp_path / "absent.spice")


def test_cli_fails_on_missing_netlist(tmp_path, capsys):
    assert cap_array.main([str(tmp_path / "absent.spice"), str(tmp_path / "cap_array.gds")]) == 1
    assert capsys.readouterr().err == f"cap_array layout: {tmp_path / 'absent.spice'}: no such netlist\n"
    assert not (tmp_path / "cap_array.gds").exists()


def line_of(start):
    text = netlist()
    return text[:text.index(start)].count("\n") + 1


# unit sides in um: 2.04 holds a TM1.a top plate over one row of Vmim cuts, 1 mm is the kit's limit,
# and MIM.g bounds the area at 5625 um2
@pytest.mark.parametrize("w, l, passes", [
    ("2.04u", "2.04u", True), ("2.035u", "2.04u", False), ("2.04u", "2.035u", False),
    ("1000u", "5.625u", True), ("1000.005u", "5u", False), ("5u", "1000.005u", False),
    ("75u", "75u", True), ("75u", "75.005u", False), ("15.002u", "15u", False), ("15.0001u", "15u", False),
])
def test_unit_size_bounds(tmp_path, w, l, passes):
    path = write(tmp_path, netlist(w=w, l=l))
    if passes:
        spec = cap_array.read_netlist(path)
        assert (spec.w, spec.l) == (round(float(w[:-1]) * 1000), round(float(l[:-1]) * 1000))
    else:
        with pytest.raises(SpiceError, match=rf"cap_array.spice:{line_of('CCA[1]')}: CCA\[1\]: (w|l|area)"):
            cap_array.read_netlist(path)


def test_units_of_two_sizes_name_both_lines(tmp_path):
    text = netlist().replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6", "CCB[2] cb_top cb_bot cap_cmim w=16.0e-6")
    message = rf"cap_array.spice:{line_of('CCB[2]')}: unit of 16 x 15 um, but .*cap_array.spice:{line_of('CCA[1]')} has 15 x 15"
    with pytest.raises(SpiceError, match=message):
        cap_array.read_netlist(write(tmp_path, text))


def cli_case(tmp_path, case):
    """A netlist path for each bad input of the command line."""
    path = tmp_path / "cap_array.spice"
    if case == "missing":
        return path
    good = netlist()
    data = {
        "not UTF-8": good.replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6", "CCB[2] cb_top cb_bot cap_cmim w=15\u00b5")
                         .encode("latin-1"),
        "empty": b"",
        "truncated": good[:good.index("CCB[20]")].encode(),
        "cut in a line": good[:good.index("CCB[20]") + 21].encode() + b"\n.ends\n",
        "unknown model": good.replace("CCB[2] cb_top cb_bot cap_cmim", "CCB[2] cb_top cb_bot nokit_nmos").encode(),
        "w=20x": good.replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6", "CCB[2] cb_top cb_bot cap_cmim w=20x")
                     .encode(),
        "ng=4.5": good.replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6 l=15.0e-6",
                               "CCB[2] cb_top cb_bot cap_cmim w=15.0e-6 l=15.0e-6 ng=4.5").encode(),
        "m=1.5": good.replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6 l=15.0e-6 m=1",
                              "CCB[2] cb_top cb_bot cap_cmim w=15.0e-6 l=15.0e-6 m=1.5").encode(),
        "side past": good.replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6",
                                  "CCB[2] cb_top cb_bot cap_cmim w=2.035u").encode(),
        "area past": good.replace("CCB[2] cb_top cb_bot cap_cmim w=15.0e-6 l=15.0e-6",
                                  "CCB[2] cb_top cb_bot cap_cmim w=75u l=75.005u").encode(),
    }[case]
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "cap_array.spice: no such netlist"),
    ("not UTF-8", f"cap_array.spice:{line_of('CCB[2]')}: byte 0xb5 is not UTF-8 text"),
    ("empty", "cap_array.spice: empty netlist"),
    ("truncated", "cap_array.spice: subcircuit cap_array has no .ends"),
    ("cut in a line", f"cap_array.spice:{line_of('CCB[20]')}: CCB[20]: model cb_bot, only cap_cmim units are drawn"),
    ("unknown model", f"cap_array.spice:{line_of('CCB[2]')}: CCB[2]: model nokit_nmos, only cap_cmim units are drawn"),
    ("w=20x", f"cap_array.spice:{line_of('CCB[2]')}: CCB[2]: w=20x is no number"),
    ("ng=4.5", f"cap_array.spice:{line_of('CCB[2]')}: CCB[2]: parameter ng is not one of w, l, m"),
    ("m=1.5", f"cap_array.spice:{line_of('CCB[2]')}: CCB[2]: m=1.5 is not a whole number of at least 1"),
    ("side past", f"cap_array.spice:{line_of('CCB[2]')}: CCB[2]: w=2.035 um is outside 2.04 to 1000 um"),
    ("area past", f"cap_array.spice:{line_of('CCB[2]')}: CCB[2]: area 5625.38 um2 is over 5625 um2 (MIM.g)"),
])
def test_command_line_fails_in_one_line(tmp_path, capsys, case, message):
    out = tmp_path / "gds" / "cap_array.gds"
    assert cap_array.main([str(cli_case(tmp_path, case)), str(out)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("cap_array layout: ")
    assert message in lines[0], lines[0]
    assert not out.exists()


@pytest.mark.parametrize("case", ["missing", "w=20x"])
def test_module_run_ends_without_a_traceback(tmp_path, case):
    out = tmp_path / "cap_array.gds"
    run = subprocess.run([sys.executable, "-m", "goplas.layout.cap_array", str(cli_case(tmp_path, case)), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1 and "Traceback" not in run.stderr
    assert not out.exists()


# Placement

def test_core_is_square_when_it_can_be():
    assert cap_array.core_shape(36) == (6, 6)
    assert cap_array.core_shape(40) == (8, 5)
    with pytest.raises(ValueError):
        cap_array.core_shape(37)


def test_odd_inner_count_without_a_centre_site_fails(tmp_path):
    spec = cap_array.read_netlist(write(tmp_path, netlist(a=3, b=33)))
    with pytest.raises(ValueError, match="point-symmetric"):
        cap_array.place(spec)


def test_inner_capacitor_sits_at_the_centre(array):
    _, _, sites, _ = array
    inner = sorted(site for site, capacitor in sites.items() if capacitor == 0)
    assert inner == [(3, 3), (3, 4), (4, 3), (4, 4)]


def test_centroids_of_both_capacitors_coincide(array):
    _, layout, _, geometry = array
    centroids, _ = cap_array.net_centroids(layout)
    assert {net: units for net, (_, _, units) in centroids.items()} == {"ca_top": 4, "cb_top": 32}
    (ax, ay, _), (bx, by, _) = centroids["ca_top"], centroids["cb_top"]
    assert abs(ax - bx) <= mim.GRID and abs(ay - by) <= mim.GRID
    middle = geometry.mim(0, 0) + geometry.mim(7, 7)
    assert abs(ax - middle.center().x) <= mim.GRID and abs(ay - middle.center().y) <= mim.GRID


@pytest.mark.parametrize("offset, passes", [(mim.GRID, True), (mim.GRID + 1, False)])
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("moved", ["ca_top", "cb_top"])
def test_common_centroid_check_just_past_a_grid_step(offset, passes, axis, moved):
    centroids = {"ca_top": [1000.0, 2000.0, 4], "cb_top": [1000.0, 2000.0, 32]}
    centroids[moved][axis] += offset
    if passes:
        cap_array.check_common_centroid(centroids)
    else:
        with pytest.raises(ValueError):
            cap_array.check_common_centroid(centroids)


def test_dummies_fill_the_ring(array):
    spec, layout, sites, _ = array
    _, unlabelled = cap_array.net_centroids(layout)
    ring = [site for site, capacitor in sites.items() if capacitor is None]
    assert unlabelled == len(ring) == spec.dummies == cap_array.ring_size(6, 6) == 28
    assert all(column in (0, 7) or row in (0, 7) for column, row in ring)


@pytest.mark.parametrize("dummies", [27, 29])
def test_dummy_count_other_than_the_ring_fails(tmp_path, dummies):
    spec = cap_array.read_netlist(write(tmp_path, netlist(dummies=dummies)))
    with pytest.raises(ValueError, match="ring"):
        cap_array.place(spec)


def test_each_channel_holds_one_track_in_a_mirrored_pattern():
    lines = [{1}, {1}, {0, 1}, {0, 1}, {1}, {1}]
    _, channels = cap_array.assign_sides(lines)
    assert channels == [[], [1], [0], [1], [0], [1], []]
    _, flipped = cap_array.assign_sides(lines[::-1])
    assert flipped == channels


def test_ports_are_labelled_on_metal(array):
    _, layout, _, _ = array
    top = layout.top_cell()
    labels = {}
    for layer in (cap_array.TOPMETAL1_PIN, cap_array.METAL5_PIN, cap_array.METAL4_PIN):
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels[shape.text.string] = layer[0]
    assert labels == {"ca_top": 126, "cb_top": 126, "ca_bot": 67, "cb_bot": 67, "vss": 50}
