import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from goplas import switches
from goplas.benches.ota import BenchError, read_prints
from goplas.bias_sizing import simulation_netlist
from goplas.layout import lpf5_trim, rules

from conftest import cell_writer, drop, put

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "lpf5_trim.spice"
PORTS = "vdd vss vcm outp outn t0p t1p t2p t3p t0n t1n t2n t3n trim0 trim1 trim2 trim3"
PLATES = [f"t{n}{half}" for half in "pn" for n in range(4)]


write_trim = cell_writer("write_trim")


def netlist_text():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make writes it")
    return NETLIST.read_text()


# Schematic writer
def test_committed_schematic_is_what_the_script_writes(tmp_path, lpf5_record, monkeypatch):
    source = tmp_path / "build" / "lpf5" / "design.json"
    source.parent.mkdir(parents=True)
    source.write_text(lpf5_record.read_text())
    monkeypatch.chdir(tmp_path)
    write_trim.main(["build/lpf5/design.json", str(tmp_path / "cells")])
    for name in ("lpf5_trim.sch", "lpf5_trim.sym"):
        assert (tmp_path / "cells" / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_netlist_ports_and_devices(built):
    text = netlist_text()
    assert re.search(rf"^\.subckt lpf5_trim {PORTS}$", text, re.M)
    devices = re.findall(r"^M(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u ng=1 m=1$", text, re.M)
    assert len(devices) == built["switches"]["trim"]["cell_mos_count"] == 32
    assert {device[5] for device in devices} == {"sg13_hv_nmos", "sg13_hv_pmos"}
    # each plate: a gate to its half's output on trimK and trimKb, an NMOS to vcm on trimKb
    for n in range(4):
        for half in "pn":
            plate = f"t{n}{half}"
            ends = sorted((device[3], device[2], device[5]) for device in devices if device[1] == plate)
            assert ends == [(f"out{half}", f"trim{n}", "sg13_hv_nmos"), (f"out{half}", f"trim{n}b", "sg13_hv_pmos"),
                            ("vcm", f"trim{n}b", "sg13_hv_nmos")], plate
    assert re.search(r"^MMNI2 trim2b trim2 vss vss sg13_hv_nmos ", text, re.M)
    assert re.search(r"^MMPI2 trim2b trim2 vdd vdd sg13_hv_pmos ", text, re.M)


def larger(value):
    def change(record):
        for bank, size in zip(record["switches"]["trim"]["banks"], value):
            for device in bank["switches"][6]["devices"]:
                device["drawn_w_nm"] = size
    return change


@pytest.mark.parametrize("sizes", [(400, 350), (350, 400)])
def test_each_switch_takes_the_larger_bank_size_in_both_orders(record, sizes):
    larger(sizes)(record)
    drawn = write_trim.sizes_of(record, "record")
    assert drawn[("out", 3, 0)] == (400, 450) and drawn[("out", 3, 1)] == (400, 400)
    assert drawn[("out", 2, 0)] == (300, 450)


SWITCH = ("switches", "trim", "banks", 1, "switches")


@pytest.mark.parametrize("change, match", [
    (drop("switches", "trim"), "no switches.trim object"),
    (put(3, "switches", "trim", "bits"), "with 3 bits"),
    (put([], "switches", "trim", "banks"), "banks is missing or empty"),
    (drop(*SWITCH, 7), "holds no 8 switches"),
    (put("sg13_hv_pmos", *SWITCH, 1, "devices", 0, "device"), "the cell draws sg13_hv_nmos"),
    (put(300.5, *SWITCH, 0, "devices", 1, "drawn_w_nm"), "whole number of nm"),
    (put(-300, *SWITCH, 0, "devices", 1, "drawn_w_nm"), "expected a number above 0"),
    (put("i2.t0.source", *SWITCH, 0, "name"), "expected a tg to out"),
    (put(4, *SWITCH, 0, "bit"), "expected a tg to out"),
    (put("trim1", "switches", "trim", "inverters", 0, "input"), "not an inverter from trim0"),
])
def test_writer_refuses_a_bad_record(tmp_path, record, change, match):
    change(record)
    source = tmp_path / "design.json"
    source.write_text(json.dumps(record))
    with pytest.raises(SystemExit) as stop:
        write_trim.main([str(source), str(tmp_path / "out")])
    assert re.search(match, str(stop.value.code)) and "\n" not in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_writer_fails_on_a_missing_record(tmp_path):
    with pytest.raises(SystemExit) as stop:
        write_trim.main([str(tmp_path / "none.json"), str(tmp_path / "out")])
    assert "none.json" in str(stop.value.code)


# Layout
@pytest.fixture(scope="module")
def drawn():
    netlist_text()
    subckt = lpf5_trim.read_trim(NETLIST)
    layout, top = lpf5_trim.build(subckt)
    return subckt, layout, top


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(rules.layer(cell.layout(), name)))


def test_every_transistor_is_drawn_with_its_gate_area(drawn):
    subckt, _, top = drawn
    expected = sum(device.params["w"] * device.params["l"] * 1e18 for device in subckt.devices)
    gates = region(top, "Activ") & region(top, "GatPoly")
    assert gates.area() == pytest.approx(expected, rel=1e-3)
    assert gates.merged().count() == 32


def test_every_port_is_labelled_once_on_metal_in_the_top_cell(drawn):
    _, layout, top = drawn
    labels = {}
    for metal in ("Metal1", "Metal3"):
        number, _ = rules.LAYERS[metal]
        metal_region = region(top, metal)
        for text in top.shapes(layout.layer(number, rules.TEXT_DATATYPE)).each():
            point = db.Region(db.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1, 1))
            labels.setdefault(text.text.string, []).append(metal_region.interacting(point).count())
    assert sorted(labels) == sorted(PORTS.split())
    assert all(counts == [1] for counts in labels.values())


def test_nmos_and_pmos_rows_each_sit_in_a_ring(drawn):
    _, layout, top = drawn
    activ = region(top, "Activ").merged()
    implant = region(top, "pSD")
    holes = {}
    for kind, ties in (("p", activ.interacting(implant)), ("n", activ.not_interacting(implant))):
        holes[kind] = [db.Polygon(list(polygon.each_point_hole(k))).bbox()
                       for polygon in ties.each() for k in range(polygon.holes())]
    assert len(holes["p"]) == 1 and len(holes["n"]) == 1
    for instance in top.each_inst():
        for child in instance.cell.each_inst():
            box = child.cell.bbox(rules.layer(layout, "Activ")).transformed(instance.trans * child.trans)
            ring = holes["n"][0] if child.cell.name.startswith("lpf5_trim_MMP") else holes["p"][0]
            assert box.inside(ring), child.cell.name


def test_layout_refuses_a_supply_terminal_off_its_rail(tmp_path):
    text = netlist_text().replace("MMNO0P t0p trim0 outp vss", "MMNO0P t0p trim0 vdd vss")
    path = tmp_path / "lpf5_trim.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match="on vdd has no rail"):
        lpf5_trim.build(lpf5_trim.read_trim(path))


def test_layout_refuses_a_port_that_reaches_nothing(tmp_path):
    text = re.sub(r"^MMNO3N .*\n|^MMPO3N .*\n|^MMNV3N .*\n", "", netlist_text(), flags=re.M)
    path = tmp_path / "lpf5_trim.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match="port t3n reaches no device"):
        lpf5_trim.build(lpf5_trim.read_trim(path))


def test_command_line_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "goplas.layout.lpf5_trim", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.gds")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("lpf5_trim layout: ") and result.stderr.count("\n") == 1
    assert not (tmp_path / "out.gds").exists()


# The schematic in ngspice at every code
CORNER = "slow_hot"
LEVELS = {"vcm": 1.65, "outp": 2.2, "outn": 1.1}
# current drawn out of every plate, so that a plate sits I * R_on from the node its switch ties it to
PROBE_A = 20e-9
# a plate with no switch on sits on this alone, and reads as a resistance of about 1e12 Ohm
LEAK_OHM = 1e12


def code_deck(netlist):
    lines = [f"* lpf5_trim at every code, {CORNER}", switches.header(CORNER), simulation_netlist(netlist),
             "Vdd vdd 0 3.3"]
    lines += [f"V{net} {net} 0 {value:g}" for net, value in LEVELS.items()]
    for code in range(16):
        bits = " ".join("vdd" if code >> n & 1 else "0" for n in range(4))
        plates = " ".join(f"c{code}_{plate}" for plate in ("t0p", "t1p", "t2p", "t3p", "t0n", "t1n", "t2n", "t3n"))
        lines.append(f"X{code} vdd 0 vcm outp outn {plates} {bits} lpf5_trim")
        for plate in PLATES:
            lines.append(f"I{code}_{plate} c{code}_{plate} 0 {PROBE_A:g}")
            lines.append(f"R{code}_{plate} c{code}_{plate} 0 {LEAK_OHM:g}")
    lines += [".control", "op"] + [f"print v(c{code}_{plate})" for code in range(16) for plate in PLATES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def plates_at_every_code(netlist):
    """{code: {plate: (node it should sit at, its resistance to that node)}} from one operating point."""
    log, _ = switches.run_deck(code_deck(netlist))
    names = [f"v(c{code}_{plate})" for code in range(16) for plate in PLATES]
    try:
        printed = read_prints(log, names)
    except BenchError as error:
        pytest.fail(f"ngspice: {error}")
    found = {}
    for code in range(16):
        found[code] = {}
        for plate in PLATES:
            n, half = int(plate[1]), plate[2]
            node = f"out{half}" if code >> n & 1 else "vcm"
            # the probe and the leak resistor pull the plate down from its node
            voltage = printed[f"v(c{code}_{plate})"]
            found[code][plate] = (node, voltage, (LEVELS[node] - voltage) / (PROBE_A + voltage / LEAK_OHM))
    return found


def expected_resistance(record, kind, voltage):
    drawn = {switch["type"]: switch["devices"][0]["drawn_w_nm"] for switch in switches.trim_switches(record["switches"])}
    sweep = next(item for item in record["switches"]["sweeps"] if (item["type"], item["w_nm"]) == (kind, drawn[kind]))
    assert sweep["corner"] == CORNER
    index = min(range(len(sweep["input_v"])), key=lambda k: abs(sweep["input_v"][k] - voltage))
    assert sweep["input_v"][index] == pytest.approx(voltage, abs=1e-6)
    return sweep["r_on_ohm"][index]


def misplaced(found, record, tolerance=0.03):
    """Plates that are not on their node through the switch's own R_on: (code, plate, node, resistance)."""
    wrong = []
    for code, plates in found.items():
        for plate, (node, voltage, resistance) in plates.items():
            expected = expected_resistance(record, "nmos" if node == "vcm" else "tg", LEVELS[node])
            if abs(resistance / expected - 1) > tolerance:
                wrong.append((code, plate, node, resistance))
    return wrong


@pytest.fixture(scope="module")
def every_code():
    return plates_at_every_code(netlist_text())


def test_every_plate_sits_on_its_node_at_every_code(every_code, built):
    assert misplaced(every_code, built) == []
    for code, plates in every_code.items():
        for plate, (node, voltage, _) in plates.items():
            assert voltage == pytest.approx(LEVELS[node], abs=1e-3), (code, plate)


def test_on_resistance_is_the_drawn_switch_own(every_code, built):
    tg = expected_resistance(built, "tg", 2.2)
    nmos = expected_resistance(built, "nmos", 1.65)
    assert every_code[15]["t3p"][2] == pytest.approx(tg, rel=0.03)
    assert every_code[0]["t3p"][2] == pytest.approx(nmos, rel=0.03)
    # the gate at outn (1.1 V) conducts better than at outp (2.2 V), as its sweep says
    assert every_code[15]["t0n"][2] == pytest.approx(expected_resistance(built, "tg", 1.1), rel=0.03)
    assert every_code[15]["t0n"][2] < every_code[15]["t0p"][2]


def test_a_plate_without_its_vcm_switch_is_found_floating(built):
    text = re.sub(r"^MMNV2N .*\n", "", netlist_text(), flags=re.M)
    wrong = misplaced(plates_at_every_code(text), built)
    codes = [code for code in range(16) if not code >> 2 & 1]
    assert [(code, plate, node) for code, plate, node, _ in wrong] == [(code, "t2n", "vcm") for code in codes]
    # the probe pulls a floating plate down until a junction of an open switch holds it
    assert all(resistance > 100 * expected_resistance(built, "nmos", 1.65) for *_, resistance in wrong)


def test_a_gate_on_the_wrong_bit_is_found(built):
    text = netlist_text().replace("MMNO1P t1p trim1 outp", "MMNO1P t1p trim2 outp")
    wrong = {(code, plate) for code, plate, *_ in misplaced(plates_at_every_code(text), built)}
    assert wrong and all(plate == "t1p" for _, plate in wrong)
