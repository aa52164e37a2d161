import json

import pytest

from goplas import trim_bank
from goplas.cmim_model import CORNERS, kit_model
from goplas.extracted_network import read_array_netlist
from goplas.trim_bank import BINARY_STEPS, BankError, bank_rows, banks_of, binary_check, drawn_bank, misses


@pytest.fixture(scope="module")
def record(lpf5_record):
    return json.loads(lpf5_record.read_text())


@pytest.fixture(scope="module")
def models():
    return {corner: kit_model(corner) for corner in CORNERS}


def stand_in(array, lengthen=None, drop=None, flip=None):
    """An extracted array as signoff writes it, from its description.

    lengthen is (bit, nm) to change a bit's fractional cell, drop a bit that loses its cell in half p,
    and flip a bit whose plates swap in half p.
    """
    w, l = (f"{array['unit'][key] / 1000:g}u" for key in ("w_nm", "l_nm"))
    lines = [f".subckt {array['cell']}"]
    for half in "pn":
        for item in array["capacitors"]:
            top, bottom = item["top"] + half, item["bottom"] + half
            if half == "p" and item.get("bit") == flip and item["role"] == "trim":
                top, bottom = bottom, top
            for _ in range(item["units"]):
                lines.append(f"X{len(lines)} {top} {bottom} cap_cmim l={l} w={w}")
            fraction = item["fraction_l_nm"]
            if item["role"] == "trim" and lengthen and item["bit"] == lengthen[0]:
                fraction += lengthen[1]
            if fraction and not (half == "p" and item.get("bit") == drop and item["role"] == "trim"):
                lines.append(f"X{len(lines)} {top} {bottom} cap_cmim l={fraction / 1000}u w={w}")
    lines += ["X900 vss vss cap_cmim l=23u w=23u", "Cw0 vgp t0p 3f", "Cw1 t0p vgp 0.5f", "Cw2 vgn t0p 1f", ".ends"]
    return "\n".join(lines) + "\n"


def netlists_of(banks, folder, **change):
    found = []
    for _, array in banks:
        path = folder / f"{array['cell']}.spice"
        path.write_text(stand_in(array, **change))
        found.append(read_array_netlist(path, array["cell"]))
    return found


def test_record_holds_two_banks_of_four_bits(record):
    banks = banks_of(record)
    assert [bank["integrator"] for bank, _ in banks] == record["sizing"]["trim"]["integrators"] == [3, 2]
    assert all(len(bank["bits"]) == 4 and array["cell"] == f"lpf5_caps{bank['integrator']}" for bank, array in banks)


def test_stand_in_arrays_meet_every_limit(record, models, tmp_path):
    banks = banks_of(record)
    rows = bank_rows(banks, netlists_of(banks, tmp_path), {"typ": models["typ"]})
    assert len(rows) == 2 * 2 * 4
    assert misses(rows) == []
    assert all(abs(row["value_error_steps"]) < 1e-6 for row in rows)


def test_wiring_to_the_top_plate_is_summed_in_its_own_half(record, models, tmp_path):
    banks = banks_of(record)
    rows = bank_rows(banks, netlists_of(banks, tmp_path), {"typ": models["typ"]})
    wiring = {(row["cell"], row["bit"], row["half"]): row["wiring_f"] for row in rows}
    assert wiring["lpf5_caps3", 0, "p"] == pytest.approx(3.5e-15)
    assert wiring["lpf5_caps3", 0, "n"] == 0 and wiring["lpf5_caps3", 1, "p"] == 0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("nm, passes", [(4, True), (-4, True), (6, False), (-6, False)])
def test_bit_value_just_past_one_step(record, models, tmp_path, corner, nm, passes):
    # bit 3 against the record; bits 2 and 3 are its neighbours, so the binary check is left out here
    banks = banks_of(record)
    rows = bank_rows(banks, netlists_of(banks, tmp_path, lengthen=(3, nm)), {corner: models[corner]})
    missed = {(row["cell"], row["bit"], row["half"]) for row in misses(rows, binary=False)}
    expected = set() if passes else {(f"lpf5_caps{k}", 3, half) for k in (2, 3) for half in "pn"}
    assert missed == expected


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("off", ["upper", "lower"])
def test_binary_ratio_just_past_its_tolerance(sign, off):
    # the same limit whether the upper bit is off or the bit below it
    step, lower = 0.17e-15, 150e-15
    for factor, passes in ((0.999, True), (1.001, False)):
        offset = sign * BINARY_STEPS * step * factor
        low, high = (lower, 2 * lower + offset) if off == "upper" else (lower - offset / 2, 2 * lower)
        assert binary_check(low, high, step)[2] == passes, (factor, low, high)


def test_bit_three_steps_long_breaks_the_binary_ratio_above_it(record, models, tmp_path):
    banks = banks_of(record)
    rows = bank_rows(banks, netlists_of(banks, tmp_path, lengthen=(0, 15)), {"typ": models["typ"]})
    missed = {(row["cell"], row["bit"], row["half"]) for row in misses(rows) if not row.get("binary_pass", True)}
    assert missed == {(f"lpf5_caps{k}", 1, half) for k in (2, 3) for half in "pn"}


def test_missing_bit_or_flipped_plates_fail(record, models, tmp_path):
    banks = banks_of(record)
    with pytest.raises(BankError, match="trim bit 0 has no unit in half p"):
        drawn_bank(netlists_of(banks, tmp_path, drop=0)[0], banks[0][1], models["typ"])
    with pytest.raises(BankError, match="top plate on t2p"):
        drawn_bank(netlists_of(banks, tmp_path, flip=2)[0], banks[0][1], models["typ"])


def garble(record, change):
    copied = json.loads(json.dumps(record))
    change(copied)
    return copied


@pytest.mark.parametrize("change, match", [
    (lambda r: r["sizing"].pop("trim"), "no sizing.trim.banks"),
    (lambda r: r["sizing"]["trim"].update(banks=[]), "no sizing.trim.banks"),
    (lambda r: r["sizing"].pop("arrays"), "no sizing.arrays"),
    (lambda r: r["sizing"]["trim"]["banks"][0].update(integrator="3"), "integrator is '3'"),
    (lambda r: r["sizing"]["trim"]["banks"][0].update(integrator=7), "0 arrays of integrator 7"),
    (lambda r: r["sizing"]["trim"]["banks"][0]["bits"].reverse(), r"bits\[0\] is not the entry of bit 0"),
    (lambda r: r["sizing"]["trim"]["banks"][0]["bits"][1]["value_f"].pop("wcs"), r"value_f\.wcs is None"),
    (lambda r: r["sizing"]["trim"]["banks"][0]["bits"][1]["value_f"].update(typ=-1e-13), r"value_f\.typ is -1e-13"),
    (lambda r: r["sizing"]["trim"]["banks"][0]["bits"][2].update(fraction_l_nm=1.5), "fraction_l_nm is 1.5"),
    (lambda r: r["sizing"]["trim"]["banks"][1]["bits"][0].update(fraction_l_nm=9000), "in sizing.arrays holds"),
    (lambda r: r["sizing"]["trim"]["banks"][1]["bits"].pop(), "holds 4 trim capacitors"),
])
def test_missing_or_garbled_record_fails(record, change, match):
    with pytest.raises(BankError, match=match):
        banks_of(garble(record, change))


def test_command_names_the_missing_netlist(lpf5_record, tmp_path, capsys):
    assert trim_bank.main([str(lpf5_record), str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "lpf5_caps3.spice: no such netlist" in error and "signoff extract signoff/lpf5.toml lpf5_caps3" in error
    assert trim_bank.main([]) == 2


def test_command_prints_every_bit_and_fails_on_a_miss(lpf5_record, record, models, tmp_path, capsys):
    banks = banks_of(record)
    rows = bank_rows(banks, netlists_of(banks, tmp_path), models)
    passed = len(rows) - len(misses(rows))
    assert trim_bank.main([str(lpf5_record), str(tmp_path)]) == (1 if passed < len(rows) else 0)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + len(rows) == 2 + 48
    assert lines[-1] == f"{passed} of 48 bit halves within their limits"
    netlists_of(banks, tmp_path, lengthen=(0, 10))
    assert trim_bank.main([str(lpf5_record), str(tmp_path)]) == 1
    assert int(capsys.readouterr().out.splitlines()[-1].split()[0]) < passed
