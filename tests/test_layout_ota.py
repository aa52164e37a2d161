import re
import subprocess
import sys

import klayout.db as db
import pytest

from goplas.layout import mim, mos, ota, rules
from goplas.spice import SpiceError

# Stand-in of the OTA's topology: folded cascode with PMOS input pair and a
# switched-capacitor CMFB, in xschem's LVS form
STAND_IN = """** sch_path: stand-in
.subckt ota vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b
*.PININFO vdd:B vss:B
MMPB ibias ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MMPBN vbn ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MMNBN vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
MMPT tail ibias vdd vdd sg13_hv_pmos w=8u l=2u ng=4 m=1
MMP1 x1 inp tail vdd sg13_hv_pmos w=20u l=1u ng=4 m=1
MMP2 x2 inn tail vdd sg13_hv_pmos w=20u l=1u ng=4 m=1
MMPC1 outn vbn y1 vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
MMPL1 y1 ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MMPC2 outp vbn y2 vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
MMPL2 y2 ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
MMNC1 outn vbn x1 vss sg13_hv_nmos w=8u l=4u ng=2 m=1
MMNS1 x1 cmfb vss vss sg13_hv_nmos w=6u l=4u
+ ng=3 m=1
MMNC2 outp vbn x2 vss sg13_hv_nmos w=8u l=4u ng=2 m=1
MMNS2 x2 cmfb vss vss sg13_hv_nmos w=6u l=4u ng=3 m=1
CCS1 outp cmfb cap_cmim w=10u l=10u m=1
CCS2 outn cmfb cap_cmim w=10u l=10u m=1
CCR1 cr_tp cr_bp cap_cmim w=5u l=5u m=1
CCR2 cr_tn cr_bn cap_cmim w=5u l=5u m=1
MMS1 cr_tp phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS2 cr_bp phi1 vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS3 cr_tp phi2 outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS4 cr_bp phi2 cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS5 cr_tn phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS6 cr_bn phi1 vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS7 cr_tn phi2 outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MMS8 cr_bn phi2 cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
MMPS3 cr_tp phi2b outp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MMPS7 cr_tn phi2b outn vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
.ends
"""


def netlist(tmp_path, text=STAND_IN):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(rules.layer(cell.layout(), name)))


def test_reader_takes_every_device_with_its_sizes(tmp_path):
    subckt = ota.read_subckt(netlist(tmp_path))
    assert subckt.ports == ota.PORTS
    assert len(subckt.devices) == 28
    sink = next(device for device in subckt.devices if device.name == "MMNS1")
    assert sink.nets == ("x1", "cmfb", "vss", "vss")
    assert sink.params == pytest.approx({"w": 6e-6, "l": 4e-6, "ng": 3, "m": 1})
    assert sink.terminal("g") == "cmfb"


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="no such netlist"):
        ota.read_subckt(tmp_path / "none.spice")


@pytest.mark.parametrize("garbled", [
    "MMX d g s sg13_hv_nmos w=1u l=1u ng=1",
    "MMX d g s b sg13_hv_nmos w=1x9 l=1u ng=1",
    "MMX d g s b sg13_hv_nmos w=1u l=1u ng",
    "MMX d g s b sg13_hv_nmos w=1u ng=1",
    "MMX d g s b w=1u l=1u ng=1",
    "MMX d g s b sg13_hv_nmos w={wn} l=1u ng=1",
    "RR1 a b rppd w=1u l=1u",
    ".param wn=1u",
])
def test_reader_fails_on_a_garbled_line(tmp_path, garbled):
    text = STAND_IN.replace(".ends", garbled + "\n.ends")
    with pytest.raises(ValueError):
        ota.read_subckt(netlist(tmp_path, text))


def test_reader_fails_without_the_subcircuit_or_its_end(tmp_path):
    with pytest.raises(ValueError, match="no complete subcircuit"):
        ota.read_subckt(netlist(tmp_path, STAND_IN.replace(".ends", "")))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        ota.read_subckt(netlist(tmp_path, STAND_IN.replace(".subckt ota", ".subckt other")))


def with_device(line):
    return STAND_IN.replace(".ends", line + "\n.ends")


# (w, l, ng) of an added NMOS or PMOS, and whether the reader takes it; the bounds are in
# the rules module and the mos primitive's size check
MOS_BOUNDS = [
    ("sg13_hv_nmos", "1u", "0.45u", "1", True), ("sg13_hv_nmos", "1u", "0.445u", "1", False),
    ("sg13_hv_pmos", "1u", "0.4u", "1", True), ("sg13_hv_pmos", "1u", "0.395u", "1", False),
    ("sg13_hv_nmos", "1u", "10u", "1", True), ("sg13_hv_nmos", "1u", "10.005u", "1", False),
    ("sg13_hv_pmos", "1u", "10u", "1", True), ("sg13_hv_pmos", "1u", "10.005u", "1", False),
    ("sg13_hv_nmos", "0.3u", "1u", "1", True), ("sg13_hv_nmos", "0.295u", "1u", "1", False),
    ("sg13_hv_pmos", "0.6u", "1u", "2", True), ("sg13_hv_pmos", "0.59u", "1u", "2", False),
    ("sg13_hv_nmos", "10u", "1u", "1", True), ("sg13_hv_nmos", "10.005u", "1u", "1", False),
    ("sg13_hv_pmos", "20u", "1u", "2", True), ("sg13_hv_pmos", "20.01u", "1u", "2", False),
    ("sg13_hv_nmos", "100u", "1u", "100", True), ("sg13_hv_nmos", "101u", "1u", "101", False),
    ("sg13_hv_nmos", "1u", "1u", "0", False), ("sg13_hv_nmos", "4.5u", "1u", "4.5", False),
]


@pytest.mark.parametrize("model, w, l, ng, passes", MOS_BOUNDS)
def test_transistor_size_bounds(tmp_path, model, w, l, ng, passes):
    text = with_device(f"MMX1 d g s b {model} w={w} l={l} ng={ng} m=1")
    if passes:
        assert ota.read_subckt(netlist(tmp_path, text)).devices[-1].name == "MMX1"
    else:
        with pytest.raises(SpiceError, match=r"ota.spice:\d+: MMX1: (l|w/ng|ng)="):
            ota.read_subckt(netlist(tmp_path, text))


# unit sides in um: 2.04 holds a TM1.a top plate over one row of Vmim cuts, 1 mm is the kit's limit,
# and MIM.g bounds the area at 5625 um2
MIM_BOUNDS = [
    ("2.04u", "2.04u", True), ("2.035u", "2.04u", False), ("2.04u", "2.035u", False),
    ("1000u", "5.625u", True), ("1000.005u", "5u", False),
    ("75u", "75u", True), ("75u", "75.005u", False), ("15.002u", "15u", False),
]


@pytest.mark.parametrize("w, l, passes", MIM_BOUNDS)
def test_capacitor_size_bounds(tmp_path, w, l, passes):
    text = with_device(f"CCX1 a b cap_cmim w={w} l={l} m=1")
    if passes:
        assert ota.read_subckt(netlist(tmp_path, text)).devices[-1].name == "CCX1"
    else:
        with pytest.raises(SpiceError, match=r"ota.spice:\d+: CCX1: (w|l|area)"):
            ota.read_subckt(netlist(tmp_path, text))


@pytest.mark.parametrize("model, w, l, ng", [
    ("sg13_hv_nmos", 300, 10000, 1), ("sg13_hv_pmos", 10000, 400, 1), ("sg13_hv_nmos", 30000, 450, 100),
])
def test_transistors_at_the_bounds_are_drawn(model, w, l, ng):
    layout = rules.new_layout()
    device = mos.draw_mos(layout, "dut", model, w, l, ng)
    gates = (region(device.cell, "Activ") & region(device.cell, "GatPoly")).merged()
    assert gates.count() == ng and gates.area() == w * l


@pytest.mark.parametrize("w, l", [(mim.MIN_SIDE, mim.MIN_SIDE), (mim.MAX_SIDE, mim.MIM_AREA_MAX // mim.MAX_SIDE)])
def test_capacitors_at_the_bounds_are_drawn(w, l):
    layout = rules.new_layout()
    cell = layout.create_cell("unit")
    mim.draw_cmim(cell, w, l)
    assert mim.unit_violations(cell) == []


def test_the_least_side_is_where_the_top_plate_fits():
    assert mim.MIN_SIDE == 2040
    layout = rules.new_layout()
    with pytest.raises(ValueError, match="2.035 um is outside 2.04 to 1000 um"):
        mim.draw_cmim(layout.create_cell("unit"), mim.MIN_SIDE - mim.GRID, mim.MIN_SIDE)


@pytest.mark.parametrize("line, message", [
    ("MMX1 d g s b nokit_nmos w=1u l=1u ng=1", "MMX1: model nokit_nmos is not one this layout draws"),
    ("MMX1 d g s b sg13_hv_nmos w=20x l=1u ng=1", "MMX1: w=20x is no number"),
    ("MMX1 d g s b sg13_hv_nmos w=1u l=1u ng=4.5", "MMX1: ng=4.5 is not a whole number from 1 to 100"),
    ("MMX1 d g s b sg13_hv_nmos w=1u l=1u ng=1 m=0", "MMX1: m=0 is not a whole number"),
    ("MMX1 d g s b sg13_hv_nmos w=1u l=1u ng=1 m=1.5", "MMX1: m=1.5 is not a whole number"),
    ("MMX1 d g s b sg13_hv_nmos w=1u l=1u ng=1 nf=2", "MMX1: parameter nf is not one of"),
    ("MMX1 d g s b sg13_hv_nmos w=1u l=1u ng=1 w=2u", "MMX1: w given twice"),
    ("MMX1 d g s b sg13_hv_nmos w=1u l=1u", "MMX1: no ng"),
    ("MMX1 d g s b sg13_hv_nmos w=1u ng=1 x", "MMX1: a node or model after the parameters"),
    ("MMX1 w=1u", "MMX1: no nodes or model"),
    ("CMX1 d g s b sg13_hv_nmos w=1u l=1u ng=1", "CMX1: sg13_hv_nmos needs a device name starting M or X"),
    ("MMP1 d g s b sg13_hv_nmos w=1u l=1u ng=1", "MMP1: MP1 given twice"),
    ("MP1 d g s b sg13_hv_nmos w=1u l=1u ng=1", "MP1: MP1 given twice"),
])
def test_reader_names_the_line_and_device(tmp_path, line, message):
    where = f"ota.spice:{STAND_IN.count(chr(10))}: "
    with pytest.raises(SpiceError, match=re.escape(where + message)):
        ota.read_subckt(netlist(tmp_path, with_device(line)))


# Command line
def run_main(capsys, netlist_path, out):
    code = ota.main([str(netlist_path), str(out)])
    lines = capsys.readouterr().err.splitlines()
    return code, lines


def cli_case(tmp_path, case):
    """A netlist path for each bad input of the command line."""
    path = tmp_path / "ota.spice"
    if case == "missing":
        return path
    data = {
        "not UTF-8": STAND_IN.replace("x1 vss sg13_hv_nmos w=8u", "x1 vss sg13_hv_nmos w=8\u00b5").encode("latin-1"),
        "empty": b"",
        "truncated": STAND_IN[:STAND_IN.index("MMNC2")].encode(),
        "cut in a line": STAND_IN[:STAND_IN.index("MMNC2") + 30].encode(),
        "unknown model": STAND_IN.replace("sg13_hv_nmos w=8u", "nokit_nmos w=8u").encode(),
        "w=20x": STAND_IN.replace("MMNC1 outn vbn x1 vss sg13_hv_nmos w=8u", "MMNC1 outn vbn x1 vss sg13_hv_nmos w=20x").encode(),
        "ng=4.5": STAND_IN.replace("w=8u l=4u ng=2", "w=8u l=4u ng=4.5").encode(),
        "l past": STAND_IN.replace("MMPT tail ibias vdd vdd sg13_hv_pmos w=8u l=2u",
                                   "MMPT tail ibias vdd vdd sg13_hv_pmos w=8u l=10.005u").encode(),
        "bulk": STAND_IN.replace("MMP1 x1 inp tail vdd", "MMP1 x1 inp tail tail").encode(),
    }[case]
    path.write_bytes(data)
    return path


def line_of(start):
    return STAND_IN[:STAND_IN.index(start)].count("\n") + 1


@pytest.mark.parametrize("case, message", [
    ("missing", "ota.spice: no such netlist"),
    ("not UTF-8", f"ota.spice:{line_of('MMNC1')}: byte 0xb5 is not UTF-8 text"),
    ("empty", "ota.spice: empty netlist"),
    ("truncated", "ota.spice: no complete subcircuit ota"),
    ("cut in a line", f"ota.spice:{line_of('MMNC2')}: MMNC2: model sg13_hv_ is not one this layout draws"),
    ("unknown model", f"ota.spice:{line_of('MMNC1')}: MMNC1: model nokit_nmos is not one this layout draws"),
    ("w=20x", f"ota.spice:{line_of('MMNC1')}: MMNC1: w=20x is no number"),
    ("ng=4.5", f"ota.spice:{line_of('MMNC1')}: MMNC1: ng=4.5 is not a whole number from 1 to 100"),
    ("l past", f"ota.spice:{line_of('MMPT')}: MMPT: l=10.005 um is over the kit's limit of 10 um"),
    ("bulk", f"ota.spice:{line_of('MMP1 ')}: MMP1: bulk on tail"),
])
def test_command_line_fails_in_one_line(tmp_path, capsys, case, message):
    out = tmp_path / "gds" / "ota.gds"
    code, lines = run_main(capsys, cli_case(tmp_path, case), out)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("ota layout: ")
    assert message in lines[0], lines[0]
    assert not out.exists()


def test_command_line_fails_on_an_unwritable_gds(tmp_path, capsys):
    blocker = tmp_path / "gds"
    blocker.write_text("a file where the folder should be\n")
    code, lines = run_main(capsys, netlist(tmp_path), blocker / "ota.gds")
    assert code == 1 and len(lines) == 1 and "can't write the layout" in lines[0]


@pytest.mark.parametrize("case", ["missing", "w=20x"])
def test_module_run_ends_without_a_traceback(tmp_path, case):
    out = tmp_path / "ota.gds"
    run = subprocess.run([sys.executable, "-m", "goplas.layout.ota", str(cli_case(tmp_path, case)), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1 and "Traceback" not in run.stderr
    assert not out.exists()


def test_plain_names():
    assert ota.plain_name("MMP1") == "MP1"
    assert ota.plain_name("CCS1") == "CS1"
    assert ota.plain_name("XM1") == "M1"
    assert ota.plain_name("MP1") == "MP1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    subckt = ota.read_subckt(netlist(tmp_path_factory.mktemp("ota")))
    layout, top = ota.build(subckt)
    return subckt, layout, top


def device_cells(layout, top):
    """{cell name: gate area in nm2} of every transistor cell placed in the rows."""
    found = {}
    for row in top.each_child_cell():
        for index in layout.cell(row).each_child_cell():
            cell = layout.cell(index)
            found[cell.name.removeprefix("ota_")] = (region(cell, "Activ") & region(cell, "GatPoly")).area()
    return found


def test_one_device_cell_and_shape_per_netlist_device(built):
    subckt, layout, top = built
    cells = device_cells(layout, top)
    transistors = [device for device in subckt.devices if device.model != "cap_cmim"]
    for device in transistors:
        mine = [name for name in cells if name == device.name or name.startswith(device.name + "_")]
        assert mine, device.name
        expected = device.params["w"] * device.params["l"] * device.params["m"] * 1e18
        assert sum(cells[name] for name in mine) == pytest.approx(expected, rel=1e-3), device.name
    assert len(cells) == sum(1 for device in transistors for name in cells
                             if name == device.name or name.startswith(device.name + "_"))
    gates = (region(top, "Activ") & region(top, "GatPoly")).merged()
    assert gates.count() == sum(int(device.params["ng"] * device.params["m"]) for device in transistors)
    assert region(top, "MIM").merged().count() == 4


def test_input_pair_halves_share_a_centroid(built):
    _, layout, top = built
    rows = {layout.cell(index).name: index for index in top.each_child_cell()}
    prow = layout.cell(rows["ota_prow"])
    centers = {}
    for instance in prow.each_inst():
        if instance.cell.name.startswith(("ota_MMP1_", "ota_MMP2_")):
            activ = instance.cell.bbox(rules.layer(layout, "Activ")).transformed(instance.trans)
            centers.setdefault(instance.cell.name[4:8], []).append(activ.center().x)
    assert sorted(centers) == ["MMP1", "MMP2"]
    assert all(len(xs) == 2 for xs in centers.values())
    assert sum(centers["MMP1"]) == pytest.approx(sum(centers["MMP2"]), abs=10)


def test_gate_area_equals_the_netlist_w_times_l(built):
    subckt, _, top = built
    expected = sum(device.params["w"] * device.params["l"] * device.params["m"] * 1e18
                   for device in subckt.devices if device.model != "cap_cmim")
    gates = region(top, "Activ") & region(top, "GatPoly")
    assert gates.area() == pytest.approx(expected, rel=1e-3)


def test_every_port_is_labelled_on_metal(built):
    _, layout, top = built
    labels = set()
    for metal in ("Metal1", "Metal3"):
        number, _ = rules.LAYERS[metal]
        for text in top.shapes(layout.layer(number, rules.TEXT_DATATYPE)).each():
            labels.add(text.text.string)
    assert labels == set(ota.PORTS)


def test_every_gate_lies_in_thick_oxide(built):
    _, _, top = built
    gates = region(top, "Activ") & region(top, "GatPoly")
    assert (gates.sized(rules.TGO_ENCLOSE_GATE) - region(top, "ThickGateOx")).is_empty()


def test_terminals_on_the_supplies_get_tracks_fed_from_the_rings(tmp_path):
    dummies = ("MMD1 x1 vss x1 vss sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
               "MMD2 tail vdd tail vdd sg13_hv_pmos w=1u l=1u ng=1 m=1\n.ends")
    layout, top = ota.build(ota.read_subckt(netlist(tmp_path, STAND_IN.replace(".ends", dummies))))
    ring_metal = region(top, "Metal1").merged()
    feeds = db.Region(top.shapes(rules.layer(layout, "Via1")))
    assert feeds.count() == 2
    assert (feeds - ring_metal).is_empty()


def test_a_pmos_bulk_off_vdd_is_refused(tmp_path):
    text = STAND_IN.replace("MMP1 x1 inp tail vdd", "MMP1 x1 inp tail tail")
    with pytest.raises(ValueError, match="bulk"):
        ota.build(ota.read_subckt(netlist(tmp_path, text)))


@pytest.mark.parametrize("port", ["phi2", "phi2b", "vcm"])
def test_a_missing_port_is_refused(tmp_path, port):
    head, rest = STAND_IN.split("\n.subckt ota ", 1)
    ports, body = rest.split("\n", 1)
    text = f"{head}\n.subckt ota {' '.join(name for name in ports.split() if name != port)}\n{body}"
    with pytest.raises(ValueError, match=f"lacks the ports {port}$"):
        ota.build(ota.read_subckt(netlist(tmp_path, text)))


def test_a_port_that_reaches_no_device_is_refused(tmp_path):
    text = STAND_IN.replace("MMS1 cr_tp phi1 vcm", "MMS1 cr_tp phi1 cr_tp").replace("MMS5 cr_tn phi1 vcm", "MMS5 cr_tn phi1 cr_tn")
    with pytest.raises(ValueError, match="port vcm reaches no device"):
        ota.build(ota.read_subckt(netlist(tmp_path, text)))


def test_an_unused_clock_complement_keeps_a_labelled_track(built):
    subckt, layout, top = built
    assert not any("phi1b" in device.nets for device in subckt.devices)
    number, _ = rules.LAYERS["Metal3"]
    labels = {text.text.string: text.text.trans.disp
              for text in top.shapes(layout.layer(number, rules.TEXT_DATATYPE)).each()}
    metal3 = region(top, "Metal3").merged()
    phi1b = [polygon for polygon in metal3.each() if polygon.bbox().contains(labels["phi1b"])]
    assert len(phi1b) == 1
    assert not phi1b[0].bbox().contains(labels["phi1"])
    vias = db.Region(top.shapes(rules.layer(layout, "Via2"))) + db.Region(top.shapes(rules.layer(layout, "Via3")))
    assert (vias & db.Region(phi1b[0])).is_empty()


def test_main_writes_the_gds(tmp_path):
    out = tmp_path / "gds" / "ota.gds"
    assert ota.main([str(netlist(tmp_path)), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "ota"
