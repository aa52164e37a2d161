"""xschem schematics and symbols of the integrator arrays of lpf5, from their description.

    python cells/write_arrays.py DESCRIPTION.json OUTDIR

DESCRIPTION is a design record with sizing.arrays, an object with arrays, or
the list of arrays itself.
"""

import json
import sys
from pathlib import Path

from goplas.layout import mim
from goplas.layout.integrator_array import HALVES, Part, plan_array
from goplas.schematic import SCHEMATIC_HEAD, symbol_head

DEVICE = "sg13g2_pr/cap_cmim.sym"
SPACING = 200


def arrays_of(description, source):
    if isinstance(description, dict) and "sizing" in description:
        description = description["sizing"].get("arrays")
    elif isinstance(description, dict):
        description = description.get("arrays")
    if not isinstance(description, list) or not description:
        raise ValueError(f"{source}: no list of arrays (sizing.arrays, arrays, or a list)")
    return description


def metres(nm):
    return f"{nm / 1000}e-6"


ROLES = ("integrating", "branch", "trim")


def checked(array, source):
    """The array's cell, unit and capacitors, or a one-line error naming what is wrong."""
    where = f"{source}: array {array.get('cell', array.get('integrator', '?'))}"
    try:
        cell, _ = array["cell"], array["integrator"]
        w, l = int(array["unit"]["w_nm"]), int(array["unit"]["l_nm"])
        capacitors = array["capacitors"]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{where}: missing or unreadable {error}") from None
    names, parts = set(), []
    for capacitor in capacitors:
        try:
            name, role, top, bottom = (capacitor[key] for key in ("name", "role", "top", "bottom"))
            units, fraction = capacitor["units"], capacitor["fraction_l_nm"]
        except (KeyError, TypeError) as error:
            raise ValueError(f"{where}: capacitor without {error}") from None
        if role not in ROLES:
            raise ValueError(f"{where}: capacitor {name}: role {role!r}, expected one of {', '.join(ROLES)}")
        # a trim bit below one unit is a fractional cell alone
        least = 0 if role == "trim" else 1
        if (not isinstance(units, int) or not isinstance(fraction, int) or units < least or not 0 <= fraction < l
                or units + fraction == 0):
            raise ValueError(f"{where}: capacitor {name}: units={units!r} and fraction_l_nm={fraction!r} "
                             f"must be whole, units at least {least}, the fraction shorter than the {l} nm unit "
                             f"and the capacitor not empty")
        if 0 < fraction < mim.LEAST_SIDE:
            raise ValueError(f"{where}: capacitor {name}: fraction_l_nm={fraction} is shorter than the "
                             f"{mim.LEAST_SIDE} nm of the shortest MIM cell")
        if name in names:
            raise ValueError(f"{where}: capacitor {name} appears twice")
        names.add(name)
        parts.append(Part(top, bottom, units, fraction))
    integrating = [capacitor for capacitor in capacitors if capacitor["role"] == "integrating"]
    if len(integrating) != 1:
        raise ValueError(f"{where}: one integrating capacitor expected, found "
                         f"{[capacitor['name'] for capacitor in integrating]}")
    check_bank(where, integrating[0], [capacitor for capacitor in capacitors if capacitor["role"] == "trim"])
    return cell, w, l, capacitors, parts


def check_bank(where, integrating, bank):
    """Trim bits 0 to n-1, each ct<K> from the integrating capacitor's top plate to its own plate t<K>."""
    bits = []
    for capacitor in bank:
        bit = capacitor.get("bit")
        if isinstance(bit, bool) or not isinstance(bit, int) or bit < 0:
            raise ValueError(f"{where}: trim capacitor {capacitor['name']}: bit {bit!r}, expected a whole number "
                             f"of at least 0")
        wanted = (f"ct{bit}", integrating["top"], f"t{bit}")
        if (capacitor["name"], capacitor["top"], capacitor["bottom"]) != wanted:
            raise ValueError(f"{where}: trim capacitor {capacitor['name']} of bit {bit}: name, top and bottom "
                             f"{capacitor['name']}, {capacitor['top']}, {capacitor['bottom']}, expected "
                             f"{', '.join(wanted)}")
        bits.append(bit)
    if sorted(bits) != list(range(len(bits))):
        raise ValueError(f"{where}: trim bits {sorted(bits)}, expected each of 0 to {len(bits) - 1} once")


def ports_of(capacitors):
    """Ports in the order of the subcircuit: each half's nets, integrating capacitor, branches, trim bits, then vss."""
    ordered = sorted(capacitors, key=lambda capacitor: (ROLES.index(capacitor["role"]), capacitor.get("bit", 0)))
    nets = list(dict.fromkeys(net for capacitor in ordered for net in (capacitor["top"], capacitor["bottom"])))
    return [net + half for half in HALVES for net in nets] + ["vss"]


def instance_name(capacitor, half, fraction=False):
    name = capacitor["name"].upper()
    return f"{'' if name.startswith('C') else 'C'}{name}{half.upper()}{'F' if fraction else ''}"


def kind_of(capacitor):
    if capacitor["role"] == "trim":
        return f"trim bit {capacitor['bit']}"
    return capacitor["role"] + (f" from {capacitor['source']}" if capacitor.get("source") else "")


def size_of(capacitor):
    units, fraction = capacitor["units"], capacitor["fraction_l_nm"]
    cell = f"one cell of l={fraction / 1000:g} um"
    if not units:
        return cell
    whole = f"{units} unit{'s' if units != 1 else ''}"
    return f"{whole} and {cell}" if fraction else whole


def schematic(array, command, dummies):
    cell = array["cell"]
    w, l = array["unit"]["w_nm"], array["unit"]["l_nm"]
    capacitors = array["capacitors"]
    lines = [SCHEMATIC_HEAD]
    lines.append(f"T {{Generated by {command}; edit the description, not this file}} -300 -300 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{{cell}: capacitor array of integrator {array['integrator']}, halves p and n, "
                 f"units of {w / 1000:g} x {l / 1000:g} um}} -300 -260 0 0 0.25 0.25 {{}}")
    text_y = -230
    for capacitor in capacitors:
        lines.append(f"T {{{capacitor['name']}: {kind_of(capacitor)}, {size_of(capacitor)}, "
                     f"top {capacitor['top']}, bottom {capacitor['bottom']}}} -300 {text_y} 0 0 0.2 0.2 {{}}")
        text_y += 20
    lines.append(f"T {{Dummies: {dummies} units, both plates on vss}} -300 {text_y} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{Top plate (first terminal) up, bottom plate down}} -300 {text_y + 20} 0 0 0.2 0.2 {{}}")

    labels = 0

    def device(x, name, length, top, bottom):
        nonlocal labels
        lines.append(f"C {{{DEVICE}}} {x} 0 0 0 {{name={name} model=cap_cmim w={metres(w)} l={metres(length)} "
                     f"m=1 spiceprefix=X}}")
        for y, net in ((-30, top), (30, bottom)):
            labels += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}")

    x = 0
    for half in HALVES:
        for capacitor in capacitors:
            top, bottom = capacitor["top"] + half, capacitor["bottom"] + half
            units = capacitor["units"]
            name = instance_name(capacitor, half)
            if units:
                device(x, f"{name}[1:{units}]" if units > 1 else name, l, top, bottom)
                x += SPACING
            if capacitor["fraction_l_nm"]:
                device(x, instance_name(capacitor, half, fraction=True), capacitor["fraction_l_nm"], top, bottom)
                x += SPACING
    device(x, f"CD[1:{dummies}]", l, "vss", "vss")

    for index, port in enumerate(ports_of(capacitors)):
        labels += 1
        lines.append(f"C {{devices/iopin.sym}} -300 {100 + 20 * index} 0 1 {{name=p{labels} lab={port}}}")
    return "\n".join(lines) + "\n"


def symbol(array, command):
    ports = ports_of(array["capacitors"])
    sides = {half: [port for port in ports if port != "vss" and port.endswith(half)] for half in HALVES}
    height = 20 * max(len(pins) for pins in sides.values()) + 40
    lines = [symbol_head(command, -100, -60)]
    lines += ["L 4 -100 0 100 0 {}", f"L 4 100 0 100 {height} {{}}", f"L 4 100 {height} -100 {height} {{}}",
              f"L 4 -100 {height} -100 0 {{}}"]
    for half, edge, sign in (("p", -100, -1), ("n", 100, 1)):
        for index, port in enumerate(sides[half]):
            y = 30 + 20 * index
            lines.append(f"L 7 {edge} {y} {edge + 20 * sign} {y} {{}}")
            lines.append(f"B 5 {edge + 20 * sign - 2.5} {y - 2.5} {edge + 20 * sign + 2.5} {y + 2.5} "
                         f"{{name={port} dir=inout}}")
            flip = 0 if sign < 0 else 1
            lines.append(f"T {{{port}}} {edge - 5 * sign} {y - 6} 0 {flip} 0.15 0.15 {{}}")
    lines.append(f"L 7 0 {height} 0 {height + 20} {{}}")
    lines.append(f"B 5 -2.5 {height + 17.5} 2.5 {height + 22.5} {{name=vss dir=inout}}")
    lines.append(f"T {{vss}} 5 {height - 20} 0 0 0.15 0.15 {{}}")
    lines.append("T {@symname} -60 -40 0 0 0.25 0.25 {}")
    lines.append("T {@name} -100 -20 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python cells/write_arrays.py DESCRIPTION.json OUTDIR")
    source, folder = argv
    command = f"python cells/write_arrays.py {source} cells"
    try:
        arrays = arrays_of(json.loads(Path(source).read_text()), source)
        written = []
        for array in arrays:
            cell, w, l, capacitors, parts = checked(array, source)
            dummies = plan_array(parts, w, l).dummies
            written.append((cell, schematic(array, command, dummies), symbol(array, command)))
    except (OSError, ValueError) as error:
        sys.exit(f"write_arrays: {error}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    for cell, sch, sym in written:
        (Path(folder) / f"{cell}.sch").write_text(sch)
        (Path(folder) / f"{cell}.sym").write_text(sym)
        print(f"{folder}/{cell}.sch, {cell}.sym")


if __name__ == "__main__":
    main()
