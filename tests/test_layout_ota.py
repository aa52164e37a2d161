import klayout.db as db
import pytest

from goplas.layout import ota, rules

# Stand-in of the OTA's topology: folded cascode with PMOS input pair and a
# switched-capacitor CMFB, in xschem's LVS form
STAND_IN = """** sch_path: stand-in
.subckt ota vdd vss inp inn outp outn vcm ibias phi1 phi2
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
    assert len(subckt.devices) == 26
    sink = next(device for device in subckt.devices if device.name == "MMNS1")
    assert sink.nets == ("x1", "cmfb", "vss", "vss")
    assert sink.params == pytest.approx({"w": 6e-6, "l": 4e-6, "ng": 3, "m": 1})
    assert sink.terminal("g") == "cmfb"


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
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


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.45e-6", 0.45e-6), ("1meg", 1e6), ("1.5um", 1.5e-6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert ota.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1..2u", "{w}", "2*u"])
def test_spice_numbers_that_are_not(text):
    with pytest.raises(ValueError):
        ota.spice_number(text)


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


def test_a_missing_port_is_refused(tmp_path):
    text = STAND_IN.replace(" phi2\n", "\n", 1)
    with pytest.raises(ValueError, match="phi2"):
        ota.build(ota.read_subckt(netlist(tmp_path, text)))


def test_main_writes_the_gds(tmp_path):
    out = tmp_path / "gds" / "ota.gds"
    assert ota.main([str(netlist(tmp_path)), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "ota"
