import json
import re
from pathlib import Path

import pytest

from goplas.cmim_model import CORNERS, kit_model
from goplas.layout import array_report, integrator_array, mim
from goplas.layout.integrator_array import HALVES, Part, Unit
from goplas.spice import SpiceError, spice_number

from conftest import cell_writer

ROOT = Path(__file__).resolve().parents[1]

# Unit of the small arrays that exercise the generator on their own
UNIT = 15000


write_arrays = cell_writer("write_arrays")


def parts_of(array):
    return [Part(item["top"], item["bottom"], item["units"], item["fraction_l_nm"]) for item in array["capacitors"]]


def metres(nm):
    return f"{nm / 1000}e-6"


def netlist(parts, cell="lpf5_caps9", dummies=None, extra=(), w=UNIT, l=UNIT, drop=()):
    """A stand-in for the netlist that xschem writes: every unit its own capacitor line."""
    if dummies is None:
        dummies = integrator_array.plan_array(parts, w, l).dummies
    nets = list(dict.fromkeys(net for part in parts for net in (part.top, part.bottom)))
    ports = [net + half for half in HALVES for net in nets] + ["vss"]
    lines = [f"** sch_path: cells/{cell}.sch", f".subckt {cell} {' '.join(ports)}"]
    for half in HALVES:
        for index, part in enumerate(parts):
            for unit in range(1, part.units + 1):
                lines.append(f"CC{index}{half.upper()}[{unit}] {part.top}{half} {part.bottom}{half} cap_cmim "
                             f"w={metres(w)} l={metres(l)} m=1")
            if part.fraction:
                lines.append(f"CC{index}{half.upper()}F {part.top}{half} {part.bottom}{half} cap_cmim "
                             f"w={metres(w)} l={metres(part.fraction)} m=1")
    lines += [f"CD[{index}] vss vss cap_cmim w={metres(w)} l={metres(l)} m=1" for index in range(1, dummies + 1)]
    lines = [line for line in lines if not any(line.startswith(name) for name in drop)]
    return "\n".join([*lines, *extra, ".ends", ""])


def write(tmp_path, text, cell="lpf5_caps9"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path


# A small array with one fractional cell, a capacitor of two units and single units
SMALL = [Part("vg", "out", 12, 6000), Part("sh", "a1", 2, 2500), Part("sh", "a2", 1, 0)]


@pytest.fixture(scope="module")
def arrays(lpf5_record):
    return json.loads(lpf5_record.read_text())["sizing"]["arrays"]


@pytest.fixture(scope="module")
def drawn(arrays, tmp_path_factory):
    """The record's five arrays drawn from stand-in netlists and traced: {integrator: (spec, layout, geometry, units)}."""
    folder = tmp_path_factory.mktemp("arrays")
    found = {}
    for array in arrays:
        unit = array["unit"]
        text = netlist(parts_of(array), cell=array["cell"], w=unit["w_nm"], l=unit["l_nm"])
        path = write(folder, text, cell=array["cell"])
        spec = integrator_array.read_netlist(path)
        layout, _, geometry = integrator_array.build(spec)
        units = integrator_array.check(spec, layout, geometry)
        found[array["integrator"]] = (spec, layout, geometry, units)
    return found


INTEGRATORS = [1, 2, 3, 4, 5]


# Placement of the five arrays

@pytest.mark.parametrize("integrator", INTEGRATORS)
def test_centroids_meet_their_half_centre(drawn, integrator):
    spec, _, geometry, units = drawn[integrator]
    centre_x, centre_y = geometry.core_centre()
    checked = 0
    for half in HALVES:
        expected_x = centre_x if half == "p" else geometry.mirror_x(centre_x)
        for part in spec.parts:
            if part.units < 2:
                continue
            points = [unit for unit in units if (unit.top, unit.bottom) == (part.top + half, part.bottom + half)
                      and unit.l == spec.l]
            assert len(points) == part.units
            x = sum(unit.x for unit in points) / len(points)
            y = sum(unit.y for unit in points) / len(points)
            assert abs(x - expected_x) <= mim.GRID and abs(y - centre_y) <= mim.GRID
            checked += 1
    assert checked == 2 * sum(1 for part in spec.parts if part.units >= 2)


@pytest.mark.parametrize("integrator", INTEGRATORS)
def test_halves_are_mirror_images(drawn, integrator):
    _, _, geometry, units = drawn[integrator]
    positive = sorted((unit.top[:-1], unit.bottom[:-1], unit.w, unit.l, geometry.mirror_x(unit.x), unit.y)
                      for unit in units if unit.top.endswith("p"))
    negative = sorted((unit.top[:-1], unit.bottom[:-1], unit.w, unit.l, unit.x, unit.y)
                      for unit in units if unit.top.endswith("n"))
    assert positive == negative and positive
    assert all(unit.x < geometry.axis for unit in units if unit.top.endswith("p"))


@pytest.mark.parametrize("integrator", INTEGRATORS)
def test_fractional_cells_sit_beside_the_centre_line(drawn, arrays, integrator):
    spec, _, geometry, units = drawn[integrator]
    fractions = [unit for unit in units if unit.l != spec.l]
    wanted = sum(1 for item in arrays[integrator - 1]["capacitors"] if item["fraction_l_nm"])
    assert len(fractions) == 2 * wanted
    line = geometry.mim(geometry.centre_column, 1).center().x
    assert geometry.mirror_x(line) - line == geometry.pitch_x
    assert (line + geometry.mirror_x(line)) / 2 == geometry.axis
    assert {unit.x for unit in fractions} <= {line, geometry.mirror_x(line)}


@pytest.mark.parametrize("integrator", INTEGRATORS)
def test_every_mim_is_traced_to_its_nets_and_dummies_fill_the_rest(drawn, integrator):
    spec, _, geometry, units = drawn[integrator]
    assert len(units) == geometry.columns * geometry.rows
    dummies = [unit for unit in units if unit.top == unit.bottom == "vss"]
    assert len(dummies) == spec.dummies
    assert all(unit.top and unit.bottom for unit in units)


def test_ports_are_labelled_on_metal_pins(drawn):
    spec, layout, _, _ = drawn[3]
    top = layout.top_cell()
    labels = {}
    for layer in ((126, 2), (50, 2)):
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels[shape.text.string] = layer[0]
    assert set(labels) == set(spec.ports)
    assert all(labels[f"{net}{half}"] == 126 for net in ("vg", "sh") for half in HALVES)
    assert all(labels[f"{net}{half}"] == 50 for net in ("out", "a1", "a2", "t0", "t1", "t2", "t3") for half in HALVES)


def test_largest_capacitor_fills_the_core_in_either_order():
    forward = integrator_array.plan_array(SMALL, UNIT, UNIT)
    backward = integrator_array.plan_array(SMALL[::-1], UNIT, UNIT)
    assert forward.core == backward.core and forward.column == backward.column
    assert forward.parts[0] == Part("vg", "out", 12, 6000)


def test_small_array_with_every_kind_of_cell_checks(tmp_path):
    spec = integrator_array.read_netlist(write(tmp_path, netlist(SMALL)))
    layout, plan, geometry = integrator_array.build(spec)
    units = integrator_array.check(spec, layout, geometry)
    assert {unit.l for unit in units} == {UNIT, 6000, 2500}
    assert plan.has_column


def test_array_without_fractions_needs_no_centre_column(tmp_path):
    parts = [Part("vg", "out", 32, 0), Part("sh", "a1", 2, 0), Part("sh", "a2", 2, 0)]
    spec = integrator_array.read_netlist(write(tmp_path, netlist(parts)))
    layout, plan, geometry = integrator_array.build(spec)
    integrator_array.check(spec, layout, geometry)
    assert not plan.has_column and plan.column_dummies == 0


# A trim bank: bits of one fractional cell, and a bit of a unit and a cell, all on the integrating capacitor's top
BANK = [Part("vg", "out", 12, 6000), Part("sh", "a1", 1, 4000), Part("vg", "t0", 0, 2500),
        Part("vg", "t1", 0, 5000), Part("vg", "t2", 0, 10000), Part("vg", "t3", 1, 5000)]


def test_array_with_a_trim_bank_draws_and_checks(tmp_path):
    spec = integrator_array.read_netlist(write(tmp_path, netlist(BANK)))
    layout, plan, geometry = integrator_array.build(spec)
    units = integrator_array.check(spec, layout, geometry)
    line = geometry.mim(geometry.centre_column, 1).center().x
    for bit in range(3):
        cells = [unit for unit in units if unit.bottom == f"t{bit}p"]
        assert len(cells) == 1 and cells[0].x == line and cells[0].top == "vgp"
    assert sorted(unit.l for unit in units if unit.bottom == "t3n") == [5000, UNIT]


def test_trim_bank_takes_the_same_sites_in_either_order():
    forward = integrator_array.plan_array(BANK, UNIT, UNIT)
    backward = integrator_array.plan_array(BANK[::-1], UNIT, UNIT)
    assert forward.core == backward.core and forward.column == backward.column
    parts = forward.parts
    # cells on the top plate's upper net lie above the others, and a row holds one net besides out
    rows = {row: parts[part] for row, (part, _) in forward.column.items()}
    assert min(row for row, part in rows.items() if part.top == "vg") > max(
        row for row, part in rows.items() if part.top == "sh")
    for row, part in rows.items():
        core = {parts[index].bottom for (_, core_row), index in forward.core.items() if core_row == row}
        assert len((core | {part.bottom}) - {"out"}) <= 1


def test_array_of_lone_fractional_cells_fails(tmp_path):
    parts = [Part("vg", "out", 0, 6000), Part("sh", "a1", 0, 4000)]
    with pytest.raises(ValueError, match="no capacitor has a whole unit"):
        integrator_array.read_netlist(write(tmp_path, netlist(parts, dummies=12)))


# Core dummies: 41 units of the integrating capacitor and two single units fill no core rectangle
PRIME = [Part("vg", "out", 41, 6000), Part("sh", "a1", 1, 5000), Part("sh", "a2", 1, 2500)]


def test_core_dummies_take_the_outermost_orbit_only_where_needed(drawn):
    plan = integrator_array.plan_array(PRIME, UNIT, UNIT)
    assert (plan.columns, plan.rows) == (5, 9)
    assert plan.core_dummies == {(0, 8), (4, 0)}
    assert plan.dummies == plan.ring + 2 * plan.column_dummies + 4
    assert integrator_array.plan_array(SMALL, UNIT, UNIT).core_dummies == frozenset()
    # every array of the record fills its core with its units alone
    assert {integrator: len(integrator_array.plan_array(spec.parts, spec.w, spec.l).core_dummies)
            for integrator, (spec, _, _, _) in drawn.items()} == {1: 0, 2: 0, 3: 0, 4: 0, 5: 0}


def test_core_dummies_are_traced_to_the_dummy_net(tmp_path):
    spec = integrator_array.read_netlist(write(tmp_path, netlist(PRIME)))
    layout, plan, geometry = integrator_array.build(spec)
    units = integrator_array.check(spec, layout, geometry)
    for column, row in plan.core_dummies:
        centre = geometry.mim(1 + column, 1 + row).center()
        for x in (centre.x, geometry.mirror_x(centre.x)):
            assert [(unit.top, unit.bottom) for unit in units if (unit.x, unit.y) == (x, centre.y)] == [("vss", "vss")]


def test_core_dummy_without_its_topvia1_fails_the_check(tmp_path):
    spec = integrator_array.read_netlist(write(tmp_path, netlist(PRIME)))
    layout, plan, geometry = integrator_array.build(spec)
    column, row = min(plan.core_dummies)
    x = geometry.mim(1 + column, 1 + row).center().x
    shapes = layout.top_cell().shapes(layout.layer(*mim.TOPVIA1))
    kept = [shape.box for shape in shapes.each() if shape.box.center().x != x]
    assert len(kept) < shapes.size()
    shapes.clear()
    for box in kept:
        shapes.insert(box)
    with pytest.raises(ValueError, match="differ"):
        integrator_array.check(spec, layout, geometry)


def test_core_dummies_just_past_their_limit(monkeypatch):
    # 37, 39, 41 and 43 sites make no core of odd sides within 4:1; 45 (5 x 9) takes eight dummies
    parts = [Part("vg", "out", 37, 0)]
    with pytest.raises(ValueError, match="with up to 6 core dummies"):
        integrator_array.plan_array(parts, UNIT, UNIT)
    monkeypatch.setattr(integrator_array, "MAX_CORE_DUMMY_ORBITS", 4)
    assert len(integrator_array.plan_array(parts, UNIT, UNIT).core_dummies) == 8


# Own checks, each just past its limit

def units_of(drawn, integrator=3):
    spec, _, geometry, units = drawn[integrator]
    return spec, geometry, list(units)


def moved(unit, dx=0, dy=0):
    return Unit(unit.top, unit.bottom, unit.w, unit.l, unit.x + dx, unit.y + dy)


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("offset, passes", [(mim.GRID, True), (mim.GRID + 1, False)])
def test_centroid_check_just_past_a_grid_step(drawn, axis, offset, passes):
    spec, geometry, units = units_of(drawn)
    x, y = geometry.core_centre()
    centre = (x + offset, y) if axis == "x" else (x, y + offset)
    if passes:
        integrator_array.check_centroids(spec, units, centre, geometry.mirror_x)
    else:
        with pytest.raises(ValueError, match="centroid"):
            integrator_array.check_centroids(spec, units, centre, geometry.mirror_x)


@pytest.mark.parametrize("half", HALVES)
def test_mirror_check_finds_a_unit_moved_by_a_grid_step(drawn, half):
    spec, geometry, units = units_of(drawn)
    index = next(index for index, unit in enumerate(units) if unit.top == "sh" + half)
    units[index] = moved(units[index], dx=mim.GRID)
    with pytest.raises(ValueError, match="mirror"):
        integrator_array.check_mirror(units, geometry.mirror_x)


def test_centre_line_check_finds_a_fraction_one_column_out(drawn):
    spec, geometry, units = units_of(drawn)
    index = next(index for index, unit in enumerate(units) if unit.l != spec.l)
    units[index] = moved(units[index], dx=-geometry.pitch_x)
    with pytest.raises(ValueError, match="centre line"):
        integrator_array.check_centre_line(spec, units, geometry.mim(geometry.centre_column, 1).center().x,
                                           geometry.mirror_x)


@pytest.mark.parametrize("change", ["untraced", "missing", "dummy"])
def test_unit_check_finds_a_unit_on_the_wrong_nets(drawn, change):
    spec, _, units = units_of(drawn)
    index = next(index for index, unit in enumerate(units) if unit.top == "vgp")
    unit = units[index]
    if change == "untraced":
        units[index] = Unit(None, unit.bottom, unit.w, unit.l, unit.x, unit.y)
    elif change == "missing":
        del units[index]
    else:
        units[index] = Unit("vss", "vss", unit.w, unit.l, unit.x, unit.y)
    with pytest.raises(ValueError, match="differ"):
        integrator_array.check_units(spec, units)


def test_drawn_array_with_a_trunk_cut_off_fails_its_check(tmp_path):
    spec = integrator_array.read_netlist(write(tmp_path, netlist(SMALL)))
    layout, _, geometry = integrator_array.build(spec)
    via4 = layout.layer(*mim.VIA4)
    outline = geometry.plate(0, 0)
    shapes = layout.top_cell().shapes(via4)
    kept = [shape.box for shape in shapes.each() if shape.box.right > outline.left - 5200]
    shapes.clear()
    for box in kept:
        shapes.insert(box)
    with pytest.raises(ValueError, match="differ"):
        integrator_array.check(spec, layout, geometry)


# Netlists the generator refuses

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"lpf5_caps9\.spice: no such netlist"):
        integrator_array.read_netlist(tmp_path / "lpf5_caps9.spice")


def test_cli_refuses_a_missing_netlist_in_one_line(tmp_path):
    with pytest.raises(SystemExit) as stop:
        integrator_array.main([str(tmp_path / "lpf5_caps9.spice"), str(tmp_path / "lpf5_caps9.gds")])
    message = str(stop.value.code)
    assert message.startswith("integrator_array: ") and "\n" not in message and "lpf5_caps9.spice" in message
    assert not (tmp_path / "lpf5_caps9.gds").exists()


def test_cli_writes_a_good_array(tmp_path, capsys):
    gds = tmp_path / "out" / "lpf5_caps9.gds"
    integrator_array.main([str(write(tmp_path, netlist(SMALL))), str(gds)])
    assert gds.is_file()
    assert capsys.readouterr().out.count("\n") == 1


@pytest.mark.parametrize("line, match", [
    ("CCX shp a1p cap_cmim w=15.0e-6 l=", r"\.spice:\d+: CCX: cannot read parameter 'l='"),
    ("CCX shp a1p cap_cmim w=fifteen l=15.0e-6", r"\.spice:\d+: CCX: w=fifteen is no number"),
    ("CCX shp cap_cmim w=15.0e-6 l=15.0e-6", r"\.spice:\d+: CCX: 1 nets, cap_cmim takes 2"),
    ("CCX shp a1p nokit_cmim w=15.0e-6 l=15.0e-6", r"\.spice:\d+: CCX: model nokit_cmim, only cap_cmim units"),
    ("RX shp a1p 1k", r"\.spice:\d+: RX: model 1k, only cap_cmim units"),
    ("CCX shp a1p cap_cmim w=15.0e-6 l=15.0e-6 m=2", r"\.spice:\d+: CCX: m=2, every unit must be its own instance"),
    ("CCX shp a1p cap_cmim w=15.0e-6 l=15.0e-6 m=1.5", r"\.spice:\d+: CCX: m=1.5 is not a whole number"),
])
def test_garbled_or_foreign_line_fails_naming_line_and_device(tmp_path, line, match):
    with pytest.raises(ValueError, match=match):
        integrator_array.read_netlist(write(tmp_path, netlist(SMALL, extra=[line])))


@pytest.mark.parametrize("replace, match", [
    (("CC0P[3] vgp outp cap_cmim w=15.0e-6", "CC0P[3] vgp outp cap_cmim w=15.005e-6"), "CC0P\\[3\\]: units of unequal size"),
    (("CD[4] vss vss cap_cmim w=15.0e-6 l=15.0e-6", "CD[4] vss vss cap_cmim w=15.0e-6 l=14.995e-6"),
     "CD\\[4\\]: units of unequal size"),
    (("CC0PF vgp outp cap_cmim w=15.0e-6 l=6.0e-6", "CC0PF vgp outp cap_cmim w=15.0e-6 l=15.005e-6"),
     "CC0PF: fractional cell of l=15005 nm is longer than the 15000 nm unit"),
    (("CC1PF shp a1p cap_cmim w=15.0e-6 l=2.5e-6", f"CC1PF shp a1p cap_cmim w=15.0e-6 l={mim.LEAST_SIDE - 5}e-9"),
     f"CC1PF: l={(mim.LEAST_SIDE - 5) / 1000:g} um is outside {mim.LEAST_SIDE / 1000:g} to"),
])
def test_units_of_unequal_size_and_bad_fractions_fail(tmp_path, replace, match):
    text = netlist(SMALL)
    assert replace[0] in text
    with pytest.raises(ValueError, match=match):
        integrator_array.read_netlist(write(tmp_path, text.replace(replace[0], replace[1])))


def test_fraction_of_the_least_side_is_drawn(tmp_path):
    parts = [Part("vg", "out", 12, 6000), Part("sh", "a1", 2, mim.LEAST_SIDE), Part("sh", "a2", 1, 0)]
    spec = integrator_array.read_netlist(write(tmp_path, netlist(parts)))
    layout, _, geometry = integrator_array.build(spec)
    integrator_array.check(spec, layout, geometry)


def test_second_fraction_of_one_capacitor_fails(tmp_path):
    extra = ["CCXPF shp a1p cap_cmim w=15.0e-6 l=3.0e-6"]
    with pytest.raises(ValueError, match="second fractional cell"):
        integrator_array.read_netlist(write(tmp_path, netlist(SMALL, extra=extra)))


def test_halves_that_differ_fail(tmp_path):
    with pytest.raises(ValueError, match="halves differ"):
        integrator_array.read_netlist(write(tmp_path, netlist(SMALL, drop=["CC2N["])))


@pytest.mark.parametrize("change", [-1, 1])
def test_dummy_count_other_than_the_placement_fails(tmp_path, change):
    right = integrator_array.plan_array(SMALL, UNIT, UNIT).dummies
    spec = integrator_array.read_netlist(write(tmp_path, netlist(SMALL, dummies=right + change)))
    with pytest.raises(ValueError, match="dummies in the netlist"):
        integrator_array.build(spec)


def test_net_outside_the_halves_fails(tmp_path):
    text = netlist(SMALL).replace("CC2P[1] shp a2p", "CC2P[1] shp a2x")
    with pytest.raises(ValueError, match="not of one half"):
        integrator_array.read_netlist(write(tmp_path, text))


def test_three_top_plate_nets_fail(tmp_path):
    parts = SMALL + [Part("tx", "a3", 1, 0)]
    with pytest.raises(ValueError, match="at most two fit"):
        integrator_array.read_netlist(write(tmp_path, netlist(parts, dummies=60)))


def test_two_odd_capacitors_fail():
    parts = [Part("vg", "out", 19, 0), Part("sh", "a1", 3, 0)]
    with pytest.raises(ValueError, match="only one can take the centre site"):
        integrator_array.plan_array(parts, UNIT, UNIT)


@pytest.mark.parametrize("text", ["", "* nothing\n", netlist(SMALL).replace(".ends", "")])
def test_netlist_without_the_subcircuit_fails(tmp_path, text):
    with pytest.raises(ValueError):
        integrator_array.read_netlist(write(tmp_path, text))


# Schematics written from the record

def test_committed_schematics_are_what_the_script_writes(tmp_path, lpf5_record, arrays, monkeypatch):
    # the script names its source in each file, so it reads the record from the path that make gives it
    source = tmp_path / "build" / "lpf5" / "design.json"
    source.parent.mkdir(parents=True)
    source.write_text(lpf5_record.read_text())
    monkeypatch.chdir(tmp_path)
    write_arrays.main(["build/lpf5/design.json", str(tmp_path / "cells")])
    for array in arrays:
        for suffix in (".sch", ".sym"):
            name = array["cell"] + suffix
            assert (tmp_path / "cells" / name).read_text() == (ROOT / "cells" / name).read_text(), name


def test_schematic_says_it_is_generated_and_by_which_command():
    text = (ROOT / "cells" / "lpf5_caps3.sch").read_text()
    first = next(line for line in text.splitlines() if line.startswith("T {"))
    assert first.startswith("T {Generated by python cells/write_arrays.py build/lpf5/design.json cells")
    assert "m=1" in text and not re.search(r"\bm=[2-9]", text)


def assert_refused(tmp_path, arrays, change, match):
    """The writer stops on the descriptions with change made to the third, in one line, and writes nothing."""
    changed = json.loads(json.dumps(arrays))
    change(changed[2])
    source = tmp_path / "arrays.json"
    source.write_text(json.dumps({"arrays": changed}))
    with pytest.raises(SystemExit) as stop:
        write_arrays.main([str(source), str(tmp_path / "out")])
    assert re.search(match, str(stop.value.code)) and "\n" not in str(stop.value.code)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("change, match", [
    (lambda array: array["capacitors"][1].update(units=0), "units at least 1"),
    (lambda array: array["capacitors"][1].update(fraction_l_nm=23000), "shorter than the 23000 nm unit"),
    (lambda array: array["capacitors"][1].pop("bottom"), "capacitor without 'bottom'"),
    (lambda array: array.pop("unit"), "missing or unreadable 'unit'"),
    (lambda array: array["capacitors"][1].update(fraction_l_nm=mim.LEAST_SIDE - 5), "shortest MIM cell"),
    (lambda array: array["capacitors"][1].pop("role"), "capacitor without 'role'"),
    (lambda array: array["capacitors"][1].update(role="integrating"), "one integrating capacitor expected"),
])
def test_writer_refuses_a_bad_description(tmp_path, arrays, change, match):
    assert_refused(tmp_path, arrays, change, match)


def trim_entry(array, bit):
    return next(item for item in array["capacitors"] if item.get("bit") == bit)


@pytest.mark.parametrize("change, match", [
    (lambda array: trim_entry(array, 0).update(fraction_l_nm=0), "units at least 0.*not empty"),
    (lambda array: trim_entry(array, 3).update(units=-1), "units at least 0"),
    (lambda array: trim_entry(array, 1).update(bottom="t2"), "expected ct1, vg, t1"),
    (lambda array: trim_entry(array, 1).update(top="sh"), "expected ct1, vg, t1"),
    (lambda array: trim_entry(array, 2).update(bit=True), "bit True"),
    (lambda array: trim_entry(array, 2).update(bit=4, name="ct4", bottom="t4"), r"trim bits \[0, 1, 3, 4\]"),
    (lambda array: array["capacitors"].remove(trim_entry(array, 0)), r"trim bits \[1, 2, 3\]"),
    (lambda array: trim_entry(array, 0).update(role="bank"), "role 'bank'"),
])
def test_writer_refuses_a_bad_trim_bank(tmp_path, arrays, change, match):
    assert_refused(tmp_path, arrays, change, match)


def test_trimmed_arrays_take_the_bank_ports_after_each_half(arrays):
    # the trim contract: t0 to t3 of each half after that half's branch plates, before vss
    trimmed = [array for array in arrays if any(item["role"] == "trim" for item in array["capacitors"])]
    assert [array["integrator"] for array in trimmed] == [2, 3]
    for array in trimmed:
        assert " ".join(write_arrays.ports_of(array["capacitors"])) == (
            "vgp outp shp a1p a2p t0p t1p t2p t3p vgn outn shn a1n a2n t0n t1n t2n t3n vss")
    capacitors = trimmed[0]["capacitors"]
    shuffled = [item for item in capacitors if item["role"] != "trim"] + \
        [item for item in capacitors if item["role"] == "trim"][::-1]
    assert write_arrays.ports_of(shuffled) == write_arrays.ports_of(trimmed[0]["capacitors"])


def test_signoff_ports_are_the_schematic_ports(arrays):
    text = (ROOT / "signoff" / "lpf5.toml").read_text()
    for array in arrays:
        found = re.search(rf'name = "{array["cell"]}"\nports = "([^"]*)"', text)
        assert found, array["cell"]
        assert found.group(1).split() == write_arrays.ports_of(array["capacitors"])


def test_writer_reads_the_record_form(tmp_path, arrays):
    source = tmp_path / "design.json"
    source.write_text(json.dumps({"sizing": {"arrays": arrays}}))
    write_arrays.main([str(source), str(tmp_path / "out")])
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(
        f"lpf5_caps{index}{suffix}" for index in INTEGRATORS for suffix in (".sch", ".sym"))


# Drawn ratios of the extracted arrays

def value_of(item, unit, corner):
    model = kit_model(corner)
    w, l, fraction = unit["w_nm"] / 1000, unit["l_nm"] / 1000, item["fraction_l_nm"] / 1000
    return item["units"] * model.value(w, l) + (model.value(w, fraction) if fraction else 0)


def rounding(item, unit, corner):
    """Value that half a grid step of the fractional cell's length makes, in farads."""
    if not item["fraction_l_nm"]:
        return 0.0
    return kit_model(corner).length_step(unit["w_nm"] / 1000) / 2


def ratio_tolerance(item, integrating, unit, corner):
    """The ratio's change from half a grid step on each fractional cell, and float rounding on sums of units."""
    ratio = value_of(item, unit, corner) / value_of(integrating, unit, corner)
    return ratio * (rounding(item, unit, corner) / value_of(item, unit, corner)
                    + rounding(integrating, unit, corner) / value_of(integrating, unit, corner) + 1e-12)


def extracted_values(path, corner):
    """{(top, bottom): capacitance in farads} of every cap_cmim in an extracted netlist."""
    model = kit_model(corner)
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        params = dict(word.split("=", 1) for word in words[4:])
        w, l = (round(spice_number(params[key]) * 1e9) / 1000 for key in ("w", "l"))
        key = (words[1], words[2])
        values[key] = values.get(key, 0.0) + model.value(w, l)
    return values


def description_of(cell):
    """The array description that the committed schematic names in its first line."""
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    found = re.search(r"T \{Generated by python cells/write_arrays.py (\S+) cells;", text)
    assert found, f"cells/{cell}.sch does not name its description"
    source = ROOT / found.group(1)
    arrays = write_arrays.arrays_of(json.loads(source.read_text()), source)
    return next(array for array in arrays if array["cell"] == cell)


def ratio_misses(values, array, corner):
    """Drawn ratios of an extracted array that miss the description: (half, capacitor, drawn, described)."""
    integrating, branches = array["capacitors"][0], array["capacitors"][1:]
    nets = {(item["top"] + half, item["bottom"] + half) for item in array["capacitors"] for half in HALVES}
    if set(values) != nets | {("vss", "vss")}:
        return [("nets", sorted(set(values) ^ (nets | {("vss", "vss")})), None, None)]
    unit = array["unit"]
    misses = []
    for half in HALVES:
        drawn_integrating = values[integrating["top"] + half, integrating["bottom"] + half]
        if drawn_integrating != pytest.approx(value_of(integrating, unit, corner), rel=1e-9):
            misses.append((half, integrating["name"], drawn_integrating, value_of(integrating, unit, corner)))
        for item in branches:
            drawn = values[item["top"] + half, item["bottom"] + half] / drawn_integrating
            described = value_of(item, unit, corner) / value_of(integrating, unit, corner)
            if abs(drawn - described) > ratio_tolerance(item, integrating, unit, corner):
                misses.append((half, item["name"], drawn, described))
    return misses


def extracted_stand_in(array, drop=None):
    """An extracted netlist as signoff writes it, from a description; drop names a capacitor to lose one unit."""
    w, l = (f"{array['unit'][key] / 1000:g}u" for key in ("w_nm", "l_nm"))
    lines = [f".subckt {array['cell']}"]
    for half in HALVES:
        for item in array["capacitors"]:
            count = item["units"] - (1 if item["name"] == drop else 0)
            nets = f"{item['top']}{half} {item['bottom']}{half}"
            lines += [f"X{len(lines)} {nets} cap_cmim l={l} w={w}"] * count
            if item["fraction_l_nm"]:
                lines.append(f"X{len(lines)} {nets} cap_cmim l={item['fraction_l_nm'] / 1000}u w={w}")
    lines += [f"X900 vss vss cap_cmim l={l} w={w}", "Cw0 vgp outp 1f", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("drop", [None, "ci", "c1", "c2"])
def test_ratio_check_finds_a_dropped_unit(tmp_path, arrays, corner, drop):
    path = tmp_path / "lpf5_caps3.spice"
    path.write_text(extracted_stand_in(arrays[2], drop))
    misses = ratio_misses(extracted_values(path, corner), arrays[2], corner)
    assert bool(misses) == bool(drop)


@pytest.mark.extracted
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("integrator", INTEGRATORS)
def test_drawn_ratios_hold_the_description(integrator, corner):
    cell = f"lpf5_caps{integrator}"
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run signoff extract signoff/lpf5.toml {cell} after make"
    assert ratio_misses(extracted_values(path, corner), description_of(cell), corner) == []


# Reports for the array note

@pytest.mark.parametrize("first, second, kind, because", [
    ("vgp", "outp", "signal", "integrating capacitor"),
    ("shp", "a2p", "signal", "adds to branch a2"),
    ("vgn", "a1n", "signal", "unswitched path from a1"),
    ("outp", "shp", "signal", "damping"),
    ("a1n", "shp", "signal", "of the other"),
    ("vgp", "shp", "harmless", "fixed voltages"),
    ("shp", "shn", "harmless", "fixed voltages"),
    ("vgp", "untied_substrate", "harmless", "fixed voltages"),
    ("outp", "a1p", "harmless", "driven"),
    ("a1p", "a2n", "harmless", "driven"),
    ("outn", "vss", "harmless", "to ground"),
])
def test_coupling_effect_in_either_order(first, second, kind, because):
    for pair in ((first, second), (second, first)):
        found = array_report.effect(*pair)
        assert found[0] == kind and because in found[1]


@pytest.mark.parametrize("net", ["vgx", "gate", "nokit"])
def test_coupling_of_an_unknown_net_fails(net):
    with pytest.raises(ValueError):
        array_report.effect(net, "vgp")


@pytest.mark.parametrize("text, match", [
    ("Cw0 a1p outp\n", r"lpf5_caps9\.spice:2: Cw0: capacitor without two nets and a value"),
    ("Cw0 a1p outp lots\n", r"lpf5_caps9\.spice:2: Cw0: unreadable value"),
    ("X1 vgp outp cap_cmim w=15u l=15u\n", "no wiring capacitance"),
])
def test_garbled_extracted_netlist_fails(tmp_path, text, match):
    path = tmp_path / "lpf5_caps9.spice"
    path.write_text(".subckt lpf5_caps9 vgp outp\n" + text + ".ends\n")
    with pytest.raises(ValueError, match=match):
        array_report.couplings(path)


def test_unit_without_a_length_fails(tmp_path):
    path = tmp_path / "lpf5_caps9.spice"
    path.write_text(".subckt lpf5_caps9 vgp outp\nX1 vgp outp cap_cmim w=15u\n.ends\n")
    with pytest.raises(SpiceError, match=r"lpf5_caps9\.spice:2: X1: cap_cmim without a readable w and l"):
        array_report.capacitors(path)


@pytest.mark.parametrize("content, match", [(None, "no such netlist"), (b"", "empty netlist"),
                                            (b"Cw0 vgp outp 1f\xff\n", "not UTF-8")])
def test_missing_or_unreadable_extracted_netlist_fails(tmp_path, content, match):
    path = tmp_path / "lpf5_caps9.spice"
    if content is not None:
        path.write_bytes(content)
    for read in (array_report.couplings, array_report.capacitors):
        with pytest.raises(SpiceError, match=match):
            read(path)


def test_couplings_add_parallel_capacitors(tmp_path):
    path = tmp_path / "lpf5_caps9.spice"
    path.write_text(".subckt lpf5_caps9 vgp outp vss\nCw0 vgp outp 1f\nCw1 outp vgp 2f\nX1 vgp outp cap_cmim w=15u l=15u\n"
                    "Cw2 vgp vss 0.5f\n.ends\n")
    found = array_report.couplings(path)
    assert found == {("outp", "vgp"): pytest.approx(3e-15), ("vgp", "vss"): pytest.approx(0.5e-15)}


def test_placement_table_shows_mirrored_halves(tmp_path):
    spec = integrator_array.read_netlist(write(tmp_path, netlist(SMALL)))
    plan = integrator_array.plan_array(spec.parts, spec.w, spec.l)
    grid = array_report.placement(spec, plan)
    assert all(row == row[::-1] for row in grid)
    assert all(label == "D" for label in grid[0] + grid[-1])
    flat = [label for row in grid for label in row]
    assert flat.count("out") == 2 * 12 and flat.count("a1") == 4 and flat.count("a1f") == 2
    assert flat.count("D") == spec.dummies


def test_coupling_shares_compare_with_the_right_capacitor(tmp_path):
    path = tmp_path / "lpf5_caps9.spice"
    units = "".join(f"X{index} vgp outp cap_cmim l=15u w=15u\n" for index in range(10))
    path.write_text(".subckt lpf5_caps9 vgp outp shp a1p vss\n" + units + "X20 shp a1p cap_cmim l=15u w=15u\n"
                    "Cw0 vgp outp 33.99f\nCw1 shp a1p 3.399f\nCw2 vgp a1p 0.3399f\nCw3 shp outp 0.001f\n.ends\n")
    table = array_report.coupling_table(path)
    assert "1.000% of Cint" in table and "1.000% of a1" in table and "0.100% of a1" in table
    assert "<0.001% of Cint" in table
