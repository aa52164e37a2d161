import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from goplas.layout import lpf5_bias, rules
from goplas.spice import SpiceError

# Stand-in of the bias generator in xschem's LVS form: PMOS-core beta multiplier with a chain of
# four rppd in the source of the wide PMOS, whose body is on that source, a start-up with a stacked
# PMOS in its own well, and five outputs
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
    assert len(subckt.devices) == 17
    rppd = next(device for device in subckt.devices if device.model == "rppd")
    assert (rppd.nets, rppd.w, rppd.l, rppd.m) == (("vdd", "r1", "vss"), 1000, 25_000, 1)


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
    assert sorted(polygon.bbox().height() for polygon in bodies.each()) == [25_000] * 4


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
    resistor_ring = next(ring for ring in p_rings if ring.contains(cells["RR1_RR2_RR3_RR4"].center()))
    nmos_ring = next(ring for ring in p_rings if ring is not resistor_ring)
    for name, box in cells.items():
        if name.startswith("MMN"):
            assert box.inside(nmos_ring), name
        elif name.startswith("MMP"):
            assert box.inside(n_rings[0]), name
        else:
            assert name == "RR1_RR2_RR3_RR4" and box.inside(resistor_ring), name


def test_the_degenerated_pmos_has_its_own_well_apart_from_the_vdd_well(built):
    _, layout, top = built
    cells = placed_cells(layout, top)
    wells = region(top, "NWell").merged()
    islands = db.Region()
    for name in ("MMPR", "MMPU2"):
        island = wells.interacting(db.Region(cells[name]))
        assert island.count() == 1, name
        islands += island
    vdd_well = wells - islands
    assert islands.count() == 2 and vdd_well.count() == 1
    assert sum(polygon.holes() for polygon in vdd_well.each()) == 2
    assert islands.separation_check(vdd_well, rules.NWELL_SPACE_OTHER_NET).is_empty()
    assert islands.space_check(rules.NWELL_SPACE_OTHER_NET).is_empty()
    assert not islands.separation_check(vdd_well, rules.NWELL_SPACE_OTHER_NET + 1000).is_empty()
    for name in ("MMPA_1", "MMPA_2", "MMPU1"):
        assert (wells.interacting(db.Region(cells[name])) & islands).is_empty(), name


def test_reference_pairs_and_outputs_are_placed_symmetrically(built):
    _, layout, top = built
    cells = placed_cells(layout, top)
    middle = cells["MMPR"].center().x
    assert cells["MMPA_1"].center().x + cells["MMPA_2"].center().x == pytest.approx(2 * middle, abs=10)
    assert cells["MMPA_1"].width() == cells["MMPA_2"].width()
    axis = (cells["MMNO3_1"].center().x + cells["MMNO3_2"].center().x) / 2
    for left, right in (("MMNA_1", "MMNA_2"), ("MMNB_1", "MMNB_2"), ("MMNO2", "MMNO4"), ("MMNO1", "MMNO5")):
        assert cells[left].center().x + cells[right].center().x == pytest.approx(2 * axis, abs=10), (left, right)
    # the mirror pair shares one centroid
    assert cells["MMNB_1"].center().x < axis < cells["MMNB_2"].center().x
    assert cells["MMNA_1"].center().x < cells["MMNB_1"].center().x


@pytest.mark.parametrize("old, new, message", [
    ("MMNA vbp vbn vss vss", "MMNA vbp vbn vss vbp", "MMNA: bulk on vbp; this floorplan ties every sg13_hv_nmos bulk to vss"),
    ("MMPA vbp vbp vdd vdd", "MMPA vbp vbp vdd vbp", "MMPA: bulk on vbp; this floorplan ties every sg13_hv_pmos bulk to vdd or to its own source"),
    ("$SUB=vss", "$SUB=vdd", "RR1: body on vdd; this floorplan places every rppd over the substrate"),
    (STAND_IN[STAND_IN.index("RR1"):STAND_IN.index(".ends")], "", "holds no rppd"),
    ("MMNO5 ib5 vbn vss vss", "MMNO5 x5 vbn vss vss", "port ib5 reaches no device"),
    (".subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4 ib5", ".subckt lpf5_bias vdd vss ib1 ib2 ib3 ib4", "lacks the ports ib5"),
])
def test_a_netlist_that_this_floorplan_cannot_draw_is_refused(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message.replace("$", r"\$")):
        lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, replaced(old, new))))


def test_a_capacitor_is_refused(tmp_path):
    text = replaced(".ends", "CC1 ib1 vss cap_cmim w=5u l=5u m=1\n.ends")
    with pytest.raises(ValueError, match="CC1: this floorplan places only MOS devices and rppd"):
        lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, text)))


RESISTORS = STAND_IN[STAND_IN.index("RR1"):STAND_IN.index(".ends")]


def resistor_cells(text, tmp_path):
    """{resistor cell name: [body lengths]} of the layout of a stand-in with other resistors."""
    layout, top = lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, replaced(RESISTORS, text))))
    found = {}
    for cell in layout.each_cell():
        if cell.name.startswith("lpf5_bias_R") or cell.name.startswith("lpf5_bias_X"):
            bodies = region(cell, "PolyRes").merged()
            found[cell.name.removeprefix("lpf5_bias_")] = sorted(polygon.bbox().height() for polygon in bodies.each())
    return found


def test_a_chain_in_series_is_one_cell_with_a_segment_for_each(tmp_path):
    text = ("RR1 vdd r1 1k $SUB=vss $[rppd] w=1e-6 l=20e-6 b=0 m=1\n"
            "XR2 r2 r1 vss rppd w=1e-6 l=30e-6 b=0 m=1\n"
            "RR3 r2 vr 1k $SUB=vss $[rppd] w=1e-6 l=10e-6 b=0 m=1\n")
    assert resistor_cells(text, tmp_path) == {"RR1_XR2_RR3": [10_000, 20_000, 30_000]}


@pytest.mark.parametrize("text, cells", [
    # a tap on the middle net, unequal widths and parallel copies all break a chain
    ("RR1 vdd r1 1k $SUB=vss $[rppd] w=1e-6 l=20e-6 b=0 m=1\nRR2 r1 vr 1k $SUB=vss $[rppd] w=1e-6 l=20e-6 b=0 m=1\n"
     "MMX r1 r1 vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n", {"RR1": [20_000], "RR2": [20_000]}),
    ("RR1 vdd r1 1k $SUB=vss $[rppd] w=1e-6 l=20e-6 b=0 m=1\nRR2 r1 vr 1k $SUB=vss $[rppd] w=2e-6 l=20e-6 b=0 m=1\n",
     {"RR1": [20_000], "RR2": [20_000]}),
    ("RR1 vdd r1 1k $SUB=vss $[rppd] w=1e-6 l=30e-6 b=0 m=2\nXR2 r1 vr vss rppd w=1e-6 l=20e-6 b=0 m=1\n",
     {"RR1": [30_000], "RR1_2": [30_000], "XR2": [20_000]}),
    # a lone long rppd folds into an even count of segments
    ("RR1 vdd vr 1k $SUB=vss $[rppd] w=1e-6 l=100e-6 b=0 m=1\n", {"RR1": [25_000] * 4}),
])
def test_chains_break_where_they_must(tmp_path, text, cells):
    assert resistor_cells(text, tmp_path) == cells


def test_rppd_in_a_closed_loop_are_refused(tmp_path):
    text = (RESISTORS + "RR5 ra rb 1k $SUB=vss $[rppd] w=1e-6 l=20e-6 b=0 m=1\n"
            "RR6 rb ra 1k $SUB=vss $[rppd] w=1e-6 l=20e-6 b=0 m=1\n")
    with pytest.raises(ValueError, match="RR5: rppd in a loop"):
        lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, replaced(RESISTORS, text))))


def run_main(capsys, netlist_path, out):
    code = lpf5_bias.main([str(netlist_path), str(out)])
    return code, capsys.readouterr().err.splitlines()


def line_of(start):
    return STAND_IN[:STAND_IN.index(start)].count("\n") + 1


@pytest.mark.parametrize("text, message", [
    (None, "lpf5_bias.spice: no such netlist"),
    ("", "lpf5_bias.spice: empty netlist"),
    (STAND_IN[:STAND_IN.index("MMNO3")], "lpf5_bias.spice: no complete subcircuit lpf5_bias"),
    (STAND_IN.replace("RR1 vdd r1 1k $SUB=vss $[rppd] w=1e-6", "RR1 vdd r1 1k $SUB=vss $[rppd] w=0.4e-6"),
     f"lpf5_bias.spice:{line_of('RR1')}: RR1: w=0.4 um is outside 0.5 to 1000 um (Rppd.a)"),
    (STAND_IN.replace("$SUB=vss $[rppd]", "$[rppd]"), f"lpf5_bias.spice:{line_of('RR1')}: RR1: an rppd in the LVS form"),
    (STAND_IN.replace("MMNO2 ib2 vbn vss vss sg13_hv_nmos", "MMNO2 ib2 vbn vss vss nokit_nmos"),
     f"lpf5_bias.spice:{line_of('MMNO2')}: MMNO2: model nokit_nmos is not one this layout draws"),
    (STAND_IN.replace("MMPA vbp vbp vdd vdd", "MMPA vbp vbp vdd x"), f"lpf5_bias.spice:{line_of('MMPA')}: MMPA: bulk on x"),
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
    bad = netlist(tmp_path, STAND_IN.replace("l=25e-6", "l=25x"))
    run = subprocess.run([sys.executable, "-m", "goplas.layout.lpf5_bias", str(bad), str(tmp_path / "bad.gds")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1 and "Traceback" not in run.stderr
    assert not (tmp_path / "bad.gds").exists()


def test_reader_refuses_a_duplicate_name(tmp_path):
    text = replaced(".ends", "MMNA x vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends")
    with pytest.raises(SpiceError, match="MNA given twice"):
        lpf5_bias.read_bias(netlist(tmp_path, text))


@pytest.mark.parametrize("gap, count", [(rules.NWELL_WIDTH - 5, 1), (rules.NWELL_WIDTH, 2)])
def test_keep_outs_closer_than_nw_a_merge(gap, count):
    grown = rules.NWELL_SPACE_OTHER_NET
    first = db.Box(0, 0, 1000, 3000)
    second = db.Box(1000 + 2 * grown + gap, 500, 3000 + 2 * grown + gap, 1500)
    for islands in ([first, second], [second, first]):
        boxes = lpf5_bias.keep_outs(islands)
        assert len(boxes) == count
        for island in islands:
            assert any(island.enlarged(grown, grown).inside(box) for box in boxes)


def test_wells_of_two_stacked_start_up_devices_keep_nw_b1_and_no_more(tmp_path):
    text = replaced("MMPU2 su su u1 u1 sg13_hv_pmos w=0.3u l=8u ng=1 m=1",
                    "MMPU2 u2 u2 u1 u1 sg13_hv_pmos w=0.3u l=8u ng=1 m=1\n"
                    "MMPU3 su su u2 u2 sg13_hv_pmos w=0.3u l=8u ng=1 m=1")
    layout, top = lpf5_bias.build(lpf5_bias.read_bias(netlist(tmp_path, text)))
    cells = placed_cells(layout, top)
    wells = region(top, "NWell").merged()
    stacked = [wells.interacting(db.Region(cells[name])) for name in ("MMPU2", "MMPU3")]
    assert all(well.count() == 1 for well in stacked)
    space = stacked[1].bbox().left - stacked[0].bbox().right
    assert rules.NWELL_SPACE_OTHER_NET <= space < 2 * rules.NWELL_SPACE_OTHER_NET
    islands = stacked[0] + stacked[1] + wells.interacting(db.Region(cells["MMPR"]))
    vdd_well = wells - islands
    assert vdd_well.count() == 1
    assert islands.separation_check(vdd_well, rules.NWELL_SPACE_OTHER_NET).is_empty()
    assert vdd_well.width_check(rules.NWELL_WIDTH).is_empty() and vdd_well.space_check(rules.NWELL_SPACE).is_empty()
