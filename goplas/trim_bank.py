"""Drawn trim banks of the extracted arrays against the record's bits, at every capacitor corner.

    python -m goplas.trim_bank build/lpf5/design.json build/extracted
"""

import sys
from pathlib import Path

from goplas.cmim_model import CORNERS, kit_model
from goplas.extracted_network import ExtractedError, extract_hint, read_array_netlist, recorded_value
from goplas.record import read_record

# Each bit is its ideal share of the integrating capacitor rounded to the nearest 5 nm step of its
# fractional cell. A bit and twice the bit below it can therefore differ by half a step and one step.
BINARY_STEPS = 1.5


class BankError(ValueError):
    """A record or an extracted array whose trim bank can't be compared."""


def whole(value, where, least=0):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise BankError(f"{where} is {value!r}, expected a whole number of at least {least}")
    return value


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise BankError(f"{where} is {value!r}, expected a positive number")
    return float(value)


def banks_of(record):
    """(bank, array) of every trimmed integrator, from sizing.trim.banks and sizing.arrays of the record."""
    sizing = record.get("sizing") if isinstance(record, dict) else None
    trim = sizing.get("trim") if isinstance(sizing, dict) else None
    banks = trim.get("banks") if isinstance(trim, dict) else None
    if not isinstance(banks, list) or not banks:
        raise BankError("record: no sizing.trim.banks; run goplas design")
    arrays = sizing.get("arrays")
    if not isinstance(arrays, list):
        raise BankError("record: no sizing.arrays; run goplas design")

    found = []
    for index, bank in enumerate(banks):
        where = f"sizing.trim.banks[{index}]"
        if not isinstance(bank, dict) or not isinstance(bank.get("bits"), list) or not bank["bits"]:
            raise BankError(f"record: {where} has no list of bits")
        k = whole(bank.get("integrator"), f"record: {where}.integrator", 1)
        matches = [array for array in arrays if isinstance(array, dict) and array.get("integrator") == k]
        if len(matches) != 1:
            raise BankError(f"record: {len(matches)} arrays of integrator {k} in sizing.arrays, expected one")
        array = matches[0]
        entries = {item.get("bit"): item for item in array.get("capacitors", [])
                   if isinstance(item, dict) and item.get("role") == "trim"}
        for number, bit in enumerate(bank["bits"]):
            place = f"record: {where}.bits[{number}]"
            if not isinstance(bit, dict) or bit.get("bit") != number:
                raise BankError(f"{place} is not the entry of bit {number}")
            units = whole(bit.get("units"), f"{place}.units")
            fraction = whole(bit.get("fraction_l_nm"), f"{place}.fraction_l_nm")
            values = bit.get("value_f")
            if not isinstance(values, dict):
                raise BankError(f"{place}.value_f is {values!r}, expected a value at each of {', '.join(CORNERS)}")
            for corner in CORNERS:
                positive(values.get(corner), f"{place}.value_f.{corner}")
            entry = entries.get(number)
            drawn = (entry.get("name"), entry.get("units"), entry.get("fraction_l_nm")) if entry else None
            if drawn != (bit.get("name"), units, fraction):
                raise BankError(f"{place} is {bit.get('name')}, {units} units and a {fraction} nm cell, and "
                                f"{array.get('cell')} in sizing.arrays holds {drawn}")
        if len(entries) != len(bank["bits"]):
            raise BankError(f"record: {array.get('cell')} holds {len(entries)} trim capacitors and {where} "
                            f"{len(bank['bits'])} bits")
        found.append((bank, array))
    return found


def load_netlists(folder, banks):
    """Extracted netlist of each bank's array, folder/<cell>.spice."""
    try:
        return [read_array_netlist(Path(folder) / f"{array['cell']}.spice", array["cell"],
                                   extract_hint(array["cell"])) for _, array in banks]
    except ExtractedError as error:
        raise BankError(str(error)) from None


def drawn_bank(netlist, array, model):
    """{half: {"main": F, bit: F}} at the model's corner, from the units of an extracted array."""
    integrating = next(item for item in array["capacitors"] if item["role"] == "integrating")
    trims = [item for item in array["capacitors"] if item["role"] == "trim"]
    wanted = {}
    for half in "pn":
        wanted[integrating["top"] + half, integrating["bottom"] + half] = (half, "main")
        for item in trims:
            wanted[item["top"] + half, item["bottom"] + half] = (half, item["bit"])

    drawn = {half: {} for half in "pn"}
    for unit in netlist.units:
        if (unit.bottom, unit.top) in wanted:
            raise BankError(f"{netlist.path}: unit {unit.name} has its top plate on {unit.top}, "
                            f"the record puts it on {unit.bottom}")
        if (unit.top, unit.bottom) in wanted:
            half, key = wanted[unit.top, unit.bottom]
            value = unit.count * model.value(unit.w_nm / 1000, unit.l_nm / 1000)
            drawn[half][key] = drawn[half].get(key, 0.0) + value
    for half, key in wanted.values():
        if key not in drawn[half]:
            name = "the integrating capacitor" if key == "main" else f"trim bit {key}"
            raise BankError(f"{netlist.path}: {name} has no unit in half {half}")
    return drawn


def bank_wiring(netlist, array):
    """{half: {bit: F}}, the extracted wiring capacitance from each bit's plate to its top plate's net.

    It adds to the bit while the bit is set, and ties the virtual ground to vcm while it is clear.
    """
    trims = [item for item in array["capacitors"] if item["role"] == "trim"]
    wiring = {half: {item["bit"]: 0.0 for item in trims} for half in "pn"}
    for half in "pn":
        for item in trims:
            pair = {item["top"] + half, item["bottom"] + half}
            wiring[half][item["bit"]] = sum(element.value for element in netlist.wiring
                                            if {element.first, element.second} == pair)
    return wiring


def binary_check(lower, upper, step):
    """Ratio of a bit to the bit below it against 2, and its tolerance of BINARY_STEPS steps over the lower bit."""
    error = upper / lower - 2
    tolerance = BINARY_STEPS * step / lower
    return error, tolerance, abs(error) <= tolerance


def bank_rows(banks, netlists, models):
    """One row for each corner, bank, bit and half.

    A bit's drawn value must be within one 5 nm step of the record's value, its ratio to the
    integrating capacitor within that step over the integrating capacitor, and from bit 1 up
    its ratio to the bit below within binary_check's tolerance.
    """
    rows = []
    for corner, model in models.items():
        for (bank, array), netlist in zip(banks, netlists):
            unit = array["unit"]
            step = model.length_step(unit["w_nm"] / 1000)
            integrating = next(item for item in array["capacitors"] if item["role"] == "integrating")
            recorded_main = recorded_value(integrating, unit, model)
            drawn = drawn_bank(netlist, array, model)
            wiring = bank_wiring(netlist, array)
            for half in "pn":
                for bit in bank["bits"]:
                    number, value = bit["bit"], drawn[half][bit["bit"]]
                    record_value = bit["value_f"][corner]
                    row = {"corner": corner, "integrator": bank["integrator"], "cell": array["cell"],
                           "bit": number, "half": half, "drawn_f": value, "recorded_f": record_value,
                           "value_error_steps": (value - record_value) / step,
                           "wiring_f": wiring[half][number]}
                    row["value_pass"] = abs(value - record_value) <= step
                    row["drawn_ratio"] = value / drawn[half]["main"]
                    row["recorded_ratio"] = record_value / recorded_main
                    row["ratio_pass"] = abs(row["drawn_ratio"] - row["recorded_ratio"]) <= step / recorded_main
                    if number:
                        lower = drawn[half][number - 1]
                        error, tolerance, passed = binary_check(lower, value, step)
                        row.update(binary_ratio=value / lower, binary_error_steps=error * lower / step,
                                   binary_tolerance=tolerance, binary_pass=passed)
                    rows.append(row)
    return rows


def misses(rows, binary=True):
    keys = ("value_pass", "ratio_pass") + (("binary_pass",) if binary else ())
    return [row for row in rows if not all(row.get(key, True) for key in keys)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m goplas.trim_bank RECORD FOLDER", file=sys.stderr)
        return 2
    record_path, folder = argv
    try:
        banks = banks_of(read_record(record_path))
        rows = bank_rows(banks, load_netlists(folder, banks), {corner: kit_model(corner) for corner in CORNERS})
    except (OSError, ValueError) as error:
        print(f"trim_bank: {error}", file=sys.stderr)
        return 1
    print("corner  cell        bit  half  drawn (fF)  record (fF)  error (steps)  bit over bit below  error (steps)"
          "  wiring to vg (fF)")
    for row in rows:
        binary = (f"{row['binary_ratio']:18.5f}  {row['binary_error_steps']:+13.2f}"
                  if "binary_ratio" in row else f"{'':18}  {'':13}")
        print(f"{row['corner']:<6}  {row['cell']:<10}  {row['bit']:>3}  {row['half']:>4}  "
              f"{row['drawn_f'] * 1e15:10.3f}  {row['recorded_f'] * 1e15:11.3f}  {row['value_error_steps']:+13.2f}  {binary}  "
              f"{row['wiring_f'] * 1e15:17.2f}")
    missed = misses(rows)
    print(f"{len(rows) - len(missed)} of {len(rows)} bit halves within their limits")
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())
