import pytest

from goplas.charge_equations import ZdomainError
from goplas.ideal_switch import read_waveform
from goplas.spice import SpiceError, joined_lines, ngspice_number, parameters, read_netlist_text, spice_number, whole


# Numbers
@pytest.mark.parametrize("text, unit, value", [
    ("2u", "", 2e-6), ("0.45e-6", "", 0.45e-6), ("1meg", "", 1e6), ("3", "", 3.0), (".5", "", 0.5),
    ("-1.5E3", "", -1500.0), ("2.5e-6u", "", 2.5e-12), ("3m", "", 3e-3), ("0.5p", "", 0.5e-12),
    ("15.0e-6", "m", 15e-6), ("1.5um", "m", 1.5e-6), ("15U", "m", 15e-6), ("2meg", "m", 2e6),
    ("10pF", "f", 10e-12), ("1f", "f", 1e-15), ("1ff", "f", 1e-15), ("0.5", "f", 0.5),
])
def test_spice_number(text, unit, value):
    assert spice_number(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit", [
    ("", ""), ("u", ""), ("1..2u", ""), ("{w}", ""), ("2*u", ""), ("1_000", ""), ("\u0661", ""),
    ("20x", ""), ("20x", "m"), ("1.5um", ""), ("1.5uf", "m"), ("10pF", ""), ("2m m", "m"), ("1mil", ""),
    ("10V", ""), ("1e999", ""), ("nan", ""), ("inf", ""), ("1e", ""), ("e5", ""),
])
def test_spice_numbers_that_are_not(text, unit):
    with pytest.raises(ValueError):
        spice_number(text, unit)


def test_a_unit_letter_follows_only_a_scale():
    # "1m" under the unit m is one millimetre, never one metre
    assert spice_number("1m", "m") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        spice_number("1mm", "")


# Parameters
def test_parameters_take_their_units():
    assert parameters(["W=2um", "l=1u", "ng=2"], {"w": "m", "l": "m", "ng": ""}) == pytest.approx(
        {"w": 2e-6, "l": 1e-6, "ng": 2})


@pytest.mark.parametrize("words, message", [
    (["w=20x"], "w=20x is no number"), (["ng=2um"], "ng=2um is no number"), (["w"], "cannot read"),
    (["w="], "cannot read"), (["=1u"], "cannot read"), (["nf=2"], "not one of"), (["w=1u", "W=2u"], "twice"),
])
def test_parameters_that_are_refused(words, message):
    with pytest.raises(ValueError, match=message):
        parameters(words, {"w": "m", "ng": ""})


@pytest.mark.parametrize("value, least, passes", [(1.0, 1, True), (100.0, 1, True), (0.0, 1, False),
                                                  (4.5, 1, False), (1.0 + 1e-9, 1, False), (0.0, 0, True)])
def test_whole_numbers(value, least, passes):
    if passes:
        assert whole(value, "m", least) == int(value)
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            whole(value, "m", least)


# Files and lines
def test_netlist_text(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.end\n")
    assert read_netlist_text(path) == "* cell\n.end\n"


@pytest.mark.parametrize("data, message", [
    (None, "no such netlist"), (b"", "empty"), (b" \n\n", "empty"),
    (b"* cell\n.subckt a b\nR1 a b 1k \xb5\n", r"cell.spice:3: byte 0xb5 is not UTF-8"),
])
def test_netlist_text_that_is_refused(tmp_path, data, message):
    path = tmp_path / "cell.spice"
    if data is not None:
        path.write_bytes(data)
    with pytest.raises(SpiceError, match=message):
        read_netlist_text(path)


def test_a_folder_is_no_netlist(tmp_path):
    with pytest.raises(SpiceError, match="can't read"):
        read_netlist_text(tmp_path)


def test_continuations_are_joined():
    text = "* title\nM1 d g\n+ s b nch\n\nR1 a b 1k\n"
    assert joined_lines(text, "cell.spice") == [(2, "M1 d g s b nch"), (5, "R1 a b 1k")]


def test_a_continuation_with_nothing_before_it_fails():
    with pytest.raises(SpiceError, match="cell.spice:2: a continuation"):
        joined_lines("* title\n+ s b nch\n", "cell.spice")


# Values as ngspice prints them
@pytest.mark.parametrize("text, value", [("1.650136e+00", 1.650136), ("-9.99170e-06", -9.9917e-06), ("1106", 1106.0)])
def test_printed_values(text, value):
    assert ngspice_number(text) == value


@pytest.mark.parametrize("text", ["1_000", "nan", "inf", "1e999", "1.6u", "", "１２", "0x10"])
def test_printed_value_refused(text):
    with pytest.raises(ValueError):
        ngspice_number(text)


def test_waveform_reader_takes_only_printed_numbers(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(o5p) v(o5n)\n0 1.0 -1.0\n1e-06 1.5e+00 -2\n")
    table = read_waveform(good, ["v(o5p)", "v(o5n)"])
    assert table.shape == (3, 2) and table[1, 1] == 1.5
    for field in ("1_000", "nan", "１"):
        bad = tmp_path / "bad.txt"
        bad.write_text(f"time v(o5p) v(o5n)\n0 1.0 -1.0\n1e-06 {field} -2\n")
        with pytest.raises(ZdomainError, match="unparsed line"):
            read_waveform(bad, ["v(o5p)", "v(o5n)"])
