import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from goplas.layout import lpf5_bias, rules
from goplas.spice import SpiceError

# Stand-in of the bias generator in xschem's LVS form: PMOS-core beta multiplier with the rppd in
# the source of the wide PMOS, whose body is on that source, a three-device start-up and five outputs
STAND_IN = (Path(__file__).parent / "cases" / "lpf5_bias_stand_in.spice").read_text()


def netlist(tmp_path, text=STAND_IN):
    path = tmp_path / "lpf5_bias.spice"
    path.write_text(text)
    return path


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(rules.layer(cell.layout(), name)))


def replaced(old, new):
    assert old in STAND_IN
    return STAND_IN.replace(old, new)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    subckt = lpf5_bias.read_bias(netlist(tmp_path_factory.mktemp("bias")))
    layout, top = lpf5_bias.build(subckt)
    return subckt, layout, top


def placed_cells(layout, top):
    """{device cell name: its box of Activ, or of GatPoly for a resistor, in the top cell}."""
    found = {}
    for instance in top.each_inst():
        for child in instance.cell.each_inst():
            name = child.cell.name.removeprefix("lpf5_bias_")
            shapes = "PolyRes" if child.cell.name.startswith("lpf5_bias_RR") else "Activ"
            box = child.cell.bbox(rules.layer(layout, shapes))
            found[name] = box.transformed(instance.trans * child.trans)
    return found


def test_reader_takes_every_device_with_its_sizes(built):
    subckt, _, _ = built
    assert subckt.ports == lpf5_bias.PORTS
    assert len(subckt.devices) == 13
    rppd = next(device for device in subckt.devices if device.model == "rppd")
    assert (rppd.nets, rppd.w, rppd.l, rppd.m) == (("vdd", "rs", "vss"), 1000, 100_000, 1)


def test_every_transistor_is_drawn_with_its_gate_area(built):
    subckt, _, top = built
    expected = sum(device.params["w"] * device.params["l"] * device.params["m"] * 1e18
                   for device in subckt.devices if device.model != "rppd")
    gates = region(top, "Activ") & region(top, "GatPoly")
    assert gates.area() == pytest.approx(expected, rel=1e-3)
    assert gates.merged().count() == sum(device.params["ng"] for device in subckt.devices if device.model != "rppd")


def test_drawn_resistor_body_equals_the_netlist(built):
    _, _, top = built
    bodies = region(top, "GatPoly")
    for name in ("pSD", "SalBlock", "EXTBlock", "PolyRes"):
        bodies &= region(top, name)
    bodies = bodies.merged()
    assert {polygon.bbox().width() for polygon in bodies.each()} == {1000}
    assert sum(polygon.bbox().height() for polygon in bodies.each()) == 100_000


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    _, layout, top = built
    labels = {}
    for metal in ("Metal1", "Metal3"):
        number, _ = rules.LAYERS[metal]
        shapes = top.shapes(layout.layer(number, rules.TEXT_DATATYPE))
        metal_region = region(top, metal)
        for text in shapes.each():
            labels[text.text.string] = metal_region.interacting(db.Region(db.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1, 1))).count()
    assert set(labels) == set(lpf5_bias.PORTS)
    assert all(count == 1 for count in labels.values())


def rings(top, kind):
    """The holes of the merged ring Activ of one kind, as boxes."""
    activ = region(top, "Activ").merged()
    implant = region(top, "pSD")
    ties = activ.interacting(implant) if kind == "p" else activ.not_interacting(implant)
    boxes = []
    for polygon in ties.each():
        for index in range(polygon.holes()):
            boxes.append(db.Polygon(list(polygon.each_point_hole(index))).bbox())
    return boxes


def test_each_group_sits_in_its_own_ring(built):
    _, layout, top = built
    cells = placed_cells(layout, top)
    p_rings = rings(top, "p")
    n_rings = rings(top, "n")
    assert len(p_rings) == 2 and len(n_rings) == 1
    resistor_ring = next(ring for ring in p_rings if ring.contains(cells["RR1"].center()))
    nmos_ring = next(ring for ring in p_rings if ring is not resistor_ring)
    for name, box in cells.items():
        if name.startswith("MMN"):
            assert box.inside(nmos_ring), name
        elif name.startswith("MMP"):
            assert box.inside(n_rings[0]), name
        else:
            assert name.startswith("RR1") and box.inside(resistor_ring), name


def test_the_degenerated_pmos_has_its_own_well_apart_from_the_vdd_well(built):
    _, layout, top = built
    cells = placed_cells(layout, top)
    wells = region(top, "NWell").merged()
    island = wells.interacting(db.Region(cells["MMP2"]))
    vdd_well = wells.not_interacting(db.Region(cells["MMP2"]))
    assert island.count() == 1 and vdd_well.count() == 1
    assert sum(polygon.holes() for polygon in vdd_well.each()) == 1
    assert island.separation_check(vdd_well, rules.NWELL_SPACE_OTHER_NET).is_empty()
    assert not island.separation_check(vdd_well, rules.NWELL_SPACE_OTHER_NET + 1000).is_empty()
    for name in ("MMP1_1", "MMP1_2", "MMPS"):
        assert wells.interacting(db.Region(cells[name])).count() == 1
        assert not (wells.interacting(db.Region(cells[name])) & island).area()


def test_reference_pairs_and_outputs_are_placed_symmetrically(built):
    _, layout, top = built
    cells = placed_cells(layout, top)
    middle = cells["MMP2"].center().x
    assert cells["MMP1_1"].center().x + cells["MMP1_2"].center().x == pytest.approx(2 * middle, abs=10)
    assert cells["MMP1_1"].width() == cells["MMP1_2"].width()
    axis = cells["MMNO3"].center().x
    for left, right in (("MMN1", "MMN2"), ("MMNO2", "MMNO4"), ("MMNO1", "MMNO5")):
        assert cells[left].center().x + cells[right].center().x == pytest.approx(2 * axis, abs=10), (left, right)


@pytest.mark.parametrize("old, new, message", [
    ("MMN1 pg ng vss vss", "MMN1 pg ng vss pg", "MMN1: bulk on pg; this floorplan ties every sg13_hv_nmos bulk to vss"),
    ("MMP1 pg pg vdd vdd", "MMP1 pg pg vdd pg", "MMP1: bulk on pg; this floorplan ties every sg13_hv_pmos bulk to vdd or to its own source"),
    ("$SUB=vss", "$SUB=vdd", "RR1: body on vdd; this floorplan places every rppd over the substrate"),
    ("RR1 vdd rs 26.2k $SUB=vss $[rppd] w=1e-6 l=100e-6 b=0 m=1\n", "", "holds no rppd"),
    ("MMNO5 ib5 ng vss vss", "MMNO5 x5 ng vss vss", "port ib5 reaches no device"),
    (".subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4 ib5", ".subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4", "lacks the ports ib5"),
])
def test_a_netlist_that_this_floorplan_cannot_draw_is_refused(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message.replace("$", r"\$")):
        lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, replaced(old, new))))


def test_a_capacitor_is_refused(tmp_path):
    text = replaced(".ends", "CC1 ib1 vss cap_cmim w=5u l=5u m=1\n.ends")
    with pytest.raises(ValueError, match="CC1: this floorplan places only MOS devices and rppd"):
        lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, text)))


def test_a_resistor_in_series_parts_and_parallel_copies_is_drawn_whole(tmp_path):
    text = replaced("RR1 vdd rs 26.2k $SUB=vss $[rppd] w=1e-6 l=100e-6 b=0 m=1",
                    "RR1 vdd ra 1k $SUB=vss $[rppd] w=1e-6 l=30e-6 b=0 m=2\n"
                    "XR2 ra rs vss rppd w=1e-6 l=20e-6 b=0 m=1")
    layout, top = lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, text)))
    bodies = region(top, "PolyRes").merged()
    assert sum(polygon.bbox().height() for polygon in bodies.each()) == 2 * 30_000 + 20_000


def run_main(capsys, netlist_path, out):
    code = lpf5_bias.main([str(netlist_path), str(out)])
    return code, capsys.readouterr().err.splitlines()


def line_of(start):
    return STAND_IN[:STAND_IN.index(start)].count("\n") + 1


@pytest.mark.parametrize("text, message", [
    (None, "lpf5_bias.spice: no such netlist"),
    ("", "lpf5_bias.spice: empty netlist"),
    (STAND_IN[:STAND_IN.index("MMNO3")], "lpf5_bias.spice: no complete subcircuit lpf5_bias"),
    (STAND_IN.replace("w=1e-6 l=100e-6", "w=0.4e-6 l=100e-6"),
     f"lpf5_bias.spice:{line_of('RR1')}: RR1: w=0.4 um is outside 0.5 to 1000 um (Rppd.a)"),
    (STAND_IN.replace("$SUB=vss $[rppd]", "$[rppd]"), f"lpf5_bias.spice:{line_of('RR1')}: RR1: an rppd in the LVS form"),
    (STAND_IN.replace("MMNO2 ib2 ng vss vss sg13_hv_nmos", "MMNO2 ib2 ng vss vss nokit_nmos"),
     f"lpf5_bias.spice:{line_of('MMNO2')}: MMNO2: model nokit_nmos is not one this layout draws"),
    (STAND_IN.replace("MMP1 pg pg vdd vdd", "MMP1 pg pg vdd x"), f"lpf5_bias.spice:{line_of('MMP1')}: MMP1: bulk on x"),
])
def test_command_line_fails_in_one_line(tmp_path, capsys, text, message):
    path = tmp_path / "lpf5_bias.spice"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "gds" / "lpf5_bias.gds"
    code, lines = run_main(capsys, path, out)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("lpf5_bias layout: ")
    assert message in lines[0], lines[0]
    assert not out.exists()


def test_command_line_fails_on_an_unwritable_gds(tmp_path, capsys):
    blocker = tmp_path / "gds"
    blocker.write_text("a file where the folder should be\n")
    code, lines = run_main(capsys, netlist(tmp_path), blocker / "lpf5_bias.gds")
    assert code == 1 and len(lines) == 1 and "can't write the layout" in lines[0]


def test_module_run_writes_the_gds_and_fails_without_a_traceback(tmp_path):
    out = tmp_path / "lpf5_bias.gds"
    run = subprocess.run([sys.executable, "-m", "goplas.layout.lpf5_bias", str(netlist(tmp_path)), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "lpf5_bias"
    bad = netlist(tmp_path, STAND_IN.replace("l=100e-6", "l=100x"))
    run = subprocess.run([sys.executable, "-m", "goplas.layout.lpf5_bias", str(bad), str(tmp_path / "bad.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1 and "Traceback" not in run.stderr
    assert not (tmp_path / "bad.gds").exists()


def test_reader_refuses_a_duplicate_name(tmp_path):
    text = replaced(".ends", "MMN1 x ng vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends")
    with pytest.raises(SpiceError, match="MN1 given twice"):
        lpf5_bias.read_bias(netlist(tmp_path, text))
