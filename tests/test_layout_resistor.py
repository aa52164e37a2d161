import klayout.db as db
import pytest

from goplas.layout import resistor, route, rules
from goplas.spice import SpiceError


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(rules.layer(cell.layout(), name)))


# Cells die with their layout, so every layout drawn here stays referenced
LAYOUTS = []


def drawn(w, l, longest=resistor.MAX_SEGMENT):
    LAYOUTS.append(rules.new_layout())
    return resistor.draw_rppd(LAYOUTS[-1], "dut", w, resistor.segment_lengths(l, longest))


def body(cell):
    """Where the kit sees an rppd: GatPoly under pSD, SalBlock, EXTBlock and PolyRes."""
    found = region(cell, "GatPoly")
    for name in ("pSD", "SalBlock", "EXTBlock", "PolyRes"):
        found &= region(cell, name)
    return found.merged()


@pytest.mark.parametrize("w, l", [(500, 500), (1000, 100_000), (2000, 85_005), (500, 39_995), (500, 40_005)])
def test_drawn_body_width_and_length_equal_the_netlist(w, l):
    device = drawn(w, l)
    bodies = body(device.cell)
    assert bodies.count() == len(device.bodies)
    assert sum(polygon.bbox().height() for polygon in bodies.each()) == l
    assert {polygon.bbox().width() for polygon in bodies.each()} == {w}
    assert bodies.area() == w * l


def test_segments_fold_in_even_counts_and_differ_by_one_step_at_most():
    assert resistor.segment_lengths(40_000) == [40_000]
    assert resistor.segment_lengths(40_005) == [20_005, 20_000]
    assert resistor.segment_lengths(100_000) == [25_000] * 4
    lengths = resistor.segment_lengths(85_005)
    assert len(lengths) == 4 and sum(lengths) == 85_005 and max(lengths) - min(lengths) == rules.GRID


def test_a_fold_never_makes_a_segment_shorter_than_rppd_e():
    assert resistor.segment_lengths(1_500, longest=500) == [750, 750]
    assert resistor.segment_lengths(900, longest=400) == [900]


def test_segments_join_in_series_on_metal1():
    device = drawn(1000, 100_000)
    metal = region(device.cell, "Metal1").merged()
    # four segments: two end heads with their stubs and three joins
    assert metal.count() == 5
    ends = [polygon for polygon in metal.each() if any(polygon.bbox().contains(pad.center())
                                                       for pad in device.pads.values())]
    assert len(ends) == 2


def test_contacts_sit_exactly_rppd_c_from_salblock():
    # Hand calculation for w = 1 um: (1000 - 2*70 + 180) // (160 + 180) = 3 contacts a head
    device = drawn(1000, 20_000)
    contacts = region(device.cell, "Cont")
    salblock = region(device.cell, "SalBlock")
    assert contacts.count() == 2 * 3
    assert contacts.separation_check(salblock, rules.RPPD_SAL_SPACE_CONT).is_empty()
    assert not contacts.separation_check(salblock, rules.RPPD_SAL_SPACE_CONT + rules.GRID).is_empty()


def test_implant_and_halo_block_enclose_the_poly():
    device = drawn(500, 5000)
    poly = region(device.cell, "GatPoly")
    for name, margin in (("pSD", rules.RPPD_PSD_ENCLOSE_POLY), ("EXTBlock", rules.RPPD_EXTB_ENCLOSE_POLY)):
        assert (poly.sized(margin) - region(device.cell, name)).is_empty()
    assert (poly.sized(rules.SAL_EXTENSION) & region(device.cell, "SalBlock")).area() > 0


def test_one_segment_has_its_second_pad_above():
    device = drawn(500, 5000)
    lower, upper = device.pads["p"], device.pads["m"]
    assert lower.top < 0 < 5000 < upper.bottom
    # straps from both pads run down side by side, so they keep a track space apart
    assert upper.left - lower.right >= route.TRACK_SPACE


@pytest.mark.parametrize("w, l, passes", [
    (500, 500, True), (495, 500, False), (500, 495, False),
    (rules.RPPD_MAX_W, 500, True), (rules.RPPD_MAX_W + 5, 500, False),
    (500, rules.RPPD_MAX_L, True), (500, rules.RPPD_MAX_L + 5, False),
    (502.5, 1000, False), (500, 1002.5, False),
])
def test_size_bounds(w, l, passes):
    if passes:
        resistor.check_size(w, l)
    else:
        with pytest.raises(ValueError, match=r"(w|l)=[0-9.]+ um is (outside|off)"):
            resistor.check_size(w, l)


def test_a_bent_body_is_refused():
    with pytest.raises(ValueError, match="b must be 0"):
        resistor.check_size(1000, 1000, b=1)


# Netlist lines, in xschem's LVS form (with its unread value expression) and as a subcircuit call

LVS_LINE = ("RR1 vdd rs expr_eng( ( 70.0e-6 / 1e-6 + 260.0 * ( (0 + 1)* 100e-6 ) / ( 1e-6 + 6.0e-9 ) ) / 1 ) "
            "$SUB=vss $[rppd] w=1e-6 l=100e-6 b=0 m=1")


def test_lvs_form_is_read():
    device = resistor.parse_line("x.spice:3", LVS_LINE)
    assert (device.name, device.nets, device.w, device.l, device.m) == ("RR1", ("vdd", "rs", "vss"), 1000, 100_000, 1)
    assert device.terminal("m") == "rs" and device.terminal("b") == "vss"
    assert resistor.is_rppd(LVS_LINE)


def test_subcircuit_form_is_read():
    line = "XR1 vdd rs vss rppd w=0.5u l=20u m=2 b=0"
    device = resistor.parse_line("x.spice:3", line)
    assert (device.nets, device.w, device.l, device.m) == (("vdd", "rs", "vss"), 500, 20_000, 2)
    assert resistor.is_rppd(line)
    assert not resistor.is_rppd("MMP1 d g s b sg13_hv_pmos w=1u l=1u ng=1 m=1")


@pytest.mark.parametrize("line, message", [
    ("RR1 a b 1k $SUB=vss $[rppd] w=0.495e-6 l=10e-6 b=0 m=1", "RR1: w=0.495 um is outside 0.5 to 1000 um"),
    ("RR1 a b 1k $SUB=vss $[rppd] w=1e-6 l=0.4e-6 b=0 m=1", "RR1: l=0.4 um is outside 0.5 to 1000 um"),
    ("RR1 a b 1k $SUB=vss $[rppd] w=1e-6 l=10e-6 b=2 m=1", "RR1: b=2: this primitive draws straight segments"),
    ("RR1 a b 1k $SUB=vss $[rppd] w=1e-6 l=10e-6 b=0 m=0", "RR1: m=0 is not a whole number"),
    ("RR1 a b 1k $SUB=vss $[rppd] w=1x l=10e-6", "RR1: w=1x is no number"),
    ("RR1 a b 1k $SUB=vss $[rppd] l=10e-6", "RR1: no w"),
    ("RR1 a b 1k $SUB=vss $[rppd] w=1e-6 l=10e-6 ps=1e-6", "RR1: parameter ps is not one of"),
    ("RR1 a b 1k $[rppd] w=1e-6 l=10e-6", "RR1: an rppd in the LVS form takes two nets"),
    ("RR1 a b 1k $SUB=vss $[rppd] w=1e-6 junk l=10e-6", "RR1: a word after $[rppd] that is no parameter"),
    ("XR1 a b 1k $SUB=vss $[rppd] w=1e-6 l=10e-6", "XR1: an rppd in the LVS form needs a device name starting R"),
    ("XR1 a b rppd w=1e-6 l=10e-6", "XR1: an rppd takes three nets"),
    ("RR1 a b vss rppd w=1e-6 l=10e-6", "RR1: an rppd subcircuit call needs a device name starting X"),
    ("XR1 a b vss rppd w=1e-6 l=10e-6 x", "XR1: a node or model after the parameters"),
])
def test_a_garbled_or_out_of_range_line_fails_in_one_line(line, message):
    with pytest.raises(SpiceError) as error:
        resistor.parse_line("x.spice:7", line)
    assert str(error.value).startswith("x.spice:7: ")
    assert message in str(error.value)
    assert "\n" not in str(error.value)


def test_a_chain_takes_one_segment_for_each_length_in_order():
    LAYOUTS.append(rules.new_layout())
    device = resistor.draw_rppd(LAYOUTS[-1], "chain", 500, [18_790] * 9 + [10_000])
    assert [body.height() for body in device.bodies] == [18_790] * 9 + [10_000]
    assert device.l == 9 * 18_790 + 10_000
    # an even count ends on the side where it starts
    assert device.pads["p"].top < 0 and device.pads["m"].top < 0


@pytest.mark.parametrize("lengths, message", [([], "no segment"), ([20_000, 495], "l=0.495 um is outside")])
def test_a_chain_with_no_or_a_short_segment_is_refused(lengths, message):
    with pytest.raises(ValueError, match=message):
        resistor.draw_rppd(rules.new_layout(), "chain", 500, lengths)
