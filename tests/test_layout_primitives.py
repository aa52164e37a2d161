import klayout.db as db
import pytest

from goplas.layout import mos, rules, taps, vias


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(rules.layer(cell.layout(), name)))


# Cells die with their layout, so every layout drawn here stays referenced
LAYOUTS = []


def drawn(model, w, l, ng):
    LAYOUTS.append(rules.new_layout())
    return mos.draw_mos(LAYOUTS[-1], "dut", model, w, l, ng)


@pytest.mark.parametrize("model", mos.MODELS)
@pytest.mark.parametrize("ng", [1, 2, 3, 4])
def test_mos_builds_with_one_gate_per_finger(model, ng):
    device = drawn(model, 2000 * ng, 1000, ng)
    gates = (region(device.cell, "Activ") & region(device.cell, "GatPoly")).merged()
    assert gates.count() == ng
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (1000, 2000)


@pytest.mark.parametrize("model", mos.MODELS)
def test_thick_oxide_encloses_activ_and_gates(model):
    device = drawn(model, 6000, 500, 3)
    oxide = region(device.cell, "ThickGateOx")
    activ = region(device.cell, "Activ")
    gates = activ & region(device.cell, "GatPoly")
    assert (activ.sized(rules.TGO_ENCLOSE_ACTIV) - oxide).is_empty()
    assert (gates.sized(rules.TGO_ENCLOSE_GATE) - oxide).is_empty()
    assert not (activ.sized(rules.TGO_ENCLOSE_GATE + 5) - oxide).is_empty()


def test_contacts_per_finger_match_a_hand_calculation():
    # Hand calculation for w/ng = 2 um: (2000 - 2*70 + 180) // (160 + 180) = 6 contacts
    # on each of the ng + 1 diffusion strips, and one on the poly of each finger.
    ng = 4
    device = drawn("sg13_hv_nmos", 2000 * ng, 450, ng)
    contacts = region(device.cell, "Cont")
    activ = region(device.cell, "Activ")
    assert device.contacts_per_strip == 6
    assert contacts.inside(activ).count() == 6 * (ng + 1)
    assert contacts.outside(activ).count() == ng


def test_narrowest_finger_takes_one_contact():
    device = drawn("sg13_hv_nmos", 300, 450, 1)
    assert device.contacts_per_strip == 1
    with pytest.raises(ValueError, match="too narrow"):
        drawn("sg13_hv_nmos", 295, 450, 1)


def test_gate_length_limits_differ_for_nmos_and_pmos():
    drawn("sg13_hv_pmos", 1000, 400, 1)
    with pytest.raises(ValueError, match="thick-oxide minimum"):
        drawn("sg13_hv_pmos", 1000, 395, 1)
    drawn("sg13_hv_nmos", 1000, 450, 1)
    with pytest.raises(ValueError, match="thick-oxide minimum"):
        drawn("sg13_hv_nmos", 1000, 445, 1)


def test_unknown_model_and_fractional_fingers_raise():
    with pytest.raises(ValueError):
        drawn("sg13_lv_nmos", 1000, 450, 1)
    with pytest.raises(ValueError):
        drawn("sg13_hv_nmos", 1000, 450, 1.5)


def test_pmos_implant_and_well_enclose_it():
    device = drawn("sg13_hv_pmos", 4000, 400, 2)
    activ = region(device.cell, "Activ")
    assert (activ.sized(rules.PSD_ENCLOSE_PGATE_HV) - region(device.cell, "pSD")).is_empty()
    assert (activ.sized(rules.NWELL_ENCLOSE_PACTIV_HV) - region(device.cell, "NWell")).is_empty()


def test_nmos_draws_no_implant_or_well():
    device = drawn("sg13_hv_nmos", 4000, 450, 2)
    for name in ("pSD", "nSD", "NWell"):
        assert region(device.cell, name).is_empty()


def test_terminal_pads_are_apart_on_metal2():
    device = drawn("sg13_hv_nmos", 2000, 450, 1)
    pads = db.Region()
    for pad in device.pads.values():
        pads.insert(pad)
    assert set(device.pads) == {"d", "g", "s"}
    assert pads.merged().count() == 3
    assert pads.space_check(mos.STRAP_SPACE).is_empty()


def test_source_pad_can_be_left_out():
    layout = rules.new_layout()
    device = mos.draw_mos(layout, "dut", "sg13_hv_nmos", 2000, 450, 1, source_pad=False)
    assert set(device.pads) == {"d", "g"}


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_is_closed_and_contacted(kind):
    layout = rules.new_layout()
    cell = layout.create_cell("ring")
    inner = db.Box(0, 0, 10000, 4000)
    ring = taps.guard_ring(cell, inner, kind)
    activ = region(cell, "Activ").merged()
    assert activ.count() == 1
    assert activ.holes().count() == 1
    assert ring.contacts == region(cell, "Cont").count() > 20
    assert (region(cell, "Cont") - activ).is_empty()
    if kind == "p":
        assert (activ.sized(rules.PSD_ENCLOSE_PACTIV_PWELL) - region(cell, "pSD")).is_empty()
        assert region(cell, "NWell").is_empty()
    else:
        assert region(cell, "pSD").is_empty()
        assert (db.Region(ring.outer).sized(rules.NWELL_ENCLOSE_NTIE) - region(cell, "NWell")).is_empty()


def test_tie_too_narrow_for_a_contact_raises():
    layout = rules.new_layout()
    with pytest.raises(ValueError):
        taps.substrate_tie(layout.create_cell("tie"), db.Box(0, 0, 2000, 290))


def test_via_stack_encloses_each_cut():
    layout = rules.new_layout()
    cell = layout.create_cell("stack")
    vias.via_stack(cell, 0, 0, "Metal1", "Metal5")
    for index, cut in enumerate(rules.VIAS):
        cuts = region(cell, cut)
        assert cuts.count() == 1
        below, above = region(cell, rules.METALS[index]), region(cell, rules.METALS[index + 1])
        assert (cuts.sized(rules.MN_ENDCAP_VIAN) - below).is_empty()
        assert (cuts.sized(rules.MN_ENDCAP_VIAN) - above).is_empty()
    for metal in rules.METALS:
        area = region(cell, metal).area()
        assert area >= (rules.M1_AREA if metal == "Metal1" else rules.MN_AREA)


def test_via_stack_must_go_up():
    layout = rules.new_layout()
    with pytest.raises(ValueError):
        vias.via_stack(layout.create_cell("stack"), 0, 0, "Metal3", "Metal2")


def test_grid_snapping():
    assert rules.snap(1002) == 1000
    assert rules.snap(1003) == 1005
    assert rules.snap_up(1001) == 1005
    assert rules.snap_up(1000) == 1000
    assert rules.nanometres("0.45") == 450


def test_pmos_at_vdd_draws_no_tie_of_its_own():
    device = drawn("sg13_hv_pmos", 4000, 400, 2)
    activ = region(device.cell, "Activ").merged()
    assert activ.count() == 1
    assert device.well == region(device.cell, "NWell").bbox()


def test_pmos_in_its_own_well_ties_the_well_to_its_source():
    layout = rules.new_layout()
    LAYOUTS.append(layout)
    device = mos.draw_mos(layout, "dut", "sg13_hv_pmos", 4000, 400, 2, own_well=True)
    activ = region(device.cell, "Activ").merged()
    implant = region(device.cell, "pSD")
    ties = activ.not_interacting(implant)
    assert ties.count() == 1
    tie = ties.bbox()
    assert tie.top < 0
    # the tie's Metal1 is one piece with the source bar
    metal = region(device.cell, "Metal1").merged()
    joined = [polygon for polygon in metal.each() if polygon.bbox().contains(tie.center())]
    assert len(joined) == 1 and joined[0].bbox().contains(device.source_bar.center())
    assert (region(device.cell, "Cont") & db.Region(tie)).count() > 0
    # one well round the device and its tie, the tie outside the oxide and the implant
    well = region(device.cell, "NWell")
    assert well.count() == 1 and device.well == well.bbox()
    assert (db.Region(tie).sized(rules.NWELL_ENCLOSE_NTIE) - well).is_empty()
    assert (activ.interacting(implant).sized(rules.NWELL_ENCLOSE_PACTIV_HV) - well).is_empty()
    assert db.Region(tie).separation_check(region(device.cell, "ThickGateOx"), rules.TGO_SPACE_ACTIV).is_empty()
    assert (db.Region(tie) & implant).is_empty()


def test_nmos_has_no_well_of_its_own():
    with pytest.raises(ValueError, match="only sg13_hv_pmos takes own_well"):
        mos.draw_mos(rules.new_layout(), "dut", "sg13_hv_nmos", 2000, 450, 1, own_well=True)


def test_n_ring_keeps_its_well_off_a_box_inside_it():
    layout = rules.new_layout()
    cell = layout.create_cell("ring")
    inner = db.Box(0, 0, 20000, 10000)
    hole = db.Box(5000, 2000, 12000, 8000)
    taps.guard_ring(cell, inner, "n", keep_out=[hole])
    well = region(cell, "NWell").merged()
    assert well.count() == 1 and well.holes().count() == 1
    assert (well & db.Region(hole)).is_empty()
    ring_activ = region(cell, "Activ")
    assert (ring_activ.sized(rules.NWELL_ENCLOSE_NTIE) - well).is_empty()


@pytest.mark.parametrize("hole, passes", [
    (db.Box(240, 240, 19760, 9760), True), (db.Box(235, 240, 19760, 9760), False),
    (db.Box(240, 240, 19765, 9760), False), (db.Box(240, 240, 19760, 9765), False),
])
def test_a_keep_out_within_nw_e_of_the_ties_is_refused(hole, passes):
    layout = rules.new_layout()
    inner = db.Box(0, 0, 20000, 10000)
    if passes:
        taps.guard_ring(layout.create_cell("ring"), inner, "n", keep_out=[hole])
    else:
        with pytest.raises(ValueError, match="within NW.e"):
            taps.guard_ring(layout.create_cell("ring"), inner, "n", keep_out=[hole])


def test_only_a_filled_n_ring_takes_a_keep_out():
    layout = rules.new_layout()
    with pytest.raises(ValueError, match="keeps boxes out"):
        taps.guard_ring(layout.create_cell("ring"), db.Box(0, 0, 9000, 9000), "p", keep_out=[db.Box(2000, 2000, 3000, 3000)])
