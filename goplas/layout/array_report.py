"""Placement and extracted coupling of an integrator array, as reStructuredText tables for the array note.

    python -m goplas.layout.array_report placement build/spice/lpf5_caps3.spice
    python -m goplas.layout.array_report coupling build/extracted/lpf5_caps3.spice
"""

import re
import sys
from pathlib import Path

from goplas.cmim_model import kit_model
from goplas.layout import integrator_array
from goplas.spice import SpiceError, joined_lines, nanometres, read_netlist_text, spice_number

SUBSTRATE = "untied_substrate"


# Placement

def placement(spec, plan):
    """Label of every site, rows from the top: the bottom-plate net's name without its half, f for a fractional cell, D for a dummy."""
    columns, rows = plan.all_columns, plan.all_rows
    labels = {}
    for column, row, part, l in integrator_array.active_cells(spec, plan):
        name = plan.parts[part].bottom + ("f" if l != spec.l else "")
        labels[column, row] = labels[columns - 1 - column, row] = name
    return [[labels.get((column, row), "D") for column in range(columns)] for row in reversed(range(rows))]


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def placement_table(path):
    spec = integrator_array.read_netlist(path)
    plan = integrator_array.plan_array(spec.parts, spec.w, spec.l)
    grid = placement(spec, plan)
    header = ["row"] + [str(column) for column in range(plan.all_columns)]
    rows = [[str(plan.all_rows - 1 - index)] + labels for index, labels in enumerate(grid)]
    return simple_table(header, rows)


# Coupling

def base(net):
    """A net's name without its half, and the half (p, n or None)."""
    if net in ("vss", SUBSTRATE):
        return net, None
    if len(net) > 1 and net[-1] in integrator_array.HALVES:
        return net[:-1], net[-1]
    raise ValueError(f"net {net} is none of vg, out, sh, a<m>, t<k> of a half, vss or {SUBSTRATE}")


def effect(first, second):
    """Whether a capacitance between two nets of the array is harmless, and why, or how it enters a signal path.

    vg is a virtual ground and sh is on vg in the transfer phase and on vcm in
    the other, so both stay at the common mode. out and every a<m> are driven. A trim plate t<k>
    is on out when its bit is set and on vcm when it is clear, so it counts as driven.
    """
    (a, half_a), (b, half_b) = sorted([base(first), base(second)])
    quiet = {"vg", "sh", "vss", SUBSTRATE}
    for name in (a, b):
        if name not in quiet and name != "out" and not re.fullmatch(r"[at]\d+", name):
            raise ValueError(f"net {name} has no role in an integrator array")
    if a in quiet and b in quiet:
        return "harmless", "both ends stay at fixed voltages"
    if a not in quiet and b not in quiet:
        return "harmless", "both ends are driven"
    if {a, b} & {"vss", SUBSTRATE}:
        return "harmless", "a driven net to ground"
    driven, still = (a, b) if b in quiet else (b, a)
    if half_a != half_b:
        return "signal", f"path from {driven} of one half into {still} of the other, opposite in sign"
    if driven == "out" and still == "vg":
        return "signal", "adds to the integrating capacitor"
    if driven.startswith("t") and still == "vg":
        return "signal", f"adds to trim bit {driven[1:]}, in the integrating capacitor when the bit is set"
    if driven == "out":
        return "signal", "switched path from the output, like a damping branch"
    if still == "sh":
        return "signal", f"adds to branch {driven}"
    return "signal", f"unswitched path from {driven} into the virtual ground"


def netlist_lines(path):
    path = Path(path)
    return joined_lines(read_netlist_text(path), path)


def capacitors(path, corner="typ"):
    """{(top, bottom): farads} of the cap_cmim devices of an extracted netlist, at a capacitor corner."""
    model = kit_model(corner)
    found = {}
    for number, line in netlist_lines(path):
        words = line.split()
        if "cap_cmim" not in words:
            continue
        try:
            params = dict(word.split("=", 1) for word in words[4:])
            w, l = (nanometres(spice_number(params[key], "m")) / 1000 for key in ("w", "l"))
        except (KeyError, ValueError):
            raise SpiceError(f"{path}:{number}: {words[0]}: cap_cmim without a readable w and l") from None
        key = (words[1], words[2])
        found[key] = found.get(key, 0.0) + model.value(w, l)
    return found


def couplings(path):
    """{(net, net): farads} of every capacitor between two nets of an extracted netlist, cap_cmim devices left out."""
    found = {}
    for number, line in netlist_lines(path):
        words = line.split()
        if words[0][0] not in "Cc" or "cap_cmim" in words:
            continue
        if len(words) < 4:
            raise SpiceError(f"{path}:{number}: {words[0]}: capacitor without two nets and a value")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise SpiceError(f"{path}:{number}: {words[0]}: unreadable value {words[3]!r}") from None
        key = tuple(sorted(words[1:3]))
        found[key] = found.get(key, 0.0) + value
    if not found:
        raise ValueError(f"{path}: no wiring capacitance")
    return found


def share(first, second, value, devices):
    """The coupling as a share of the capacitor it is compared with: a branch for sh and vg to a<m>, else the integrating one."""
    (a, half_a), (b, half_b) = sorted([base(first), base(second)])
    driven, still = (a, b) if b in ("vg", "sh") else (b, a)
    half = half_b if still == b else half_a
    compared = ("sh", driven) if driven.startswith("a") and half_a == half_b else ("vg", "out")
    reference = devices.get((compared[0] + half, compared[1] + half))
    if not reference:
        raise ValueError(f"no cap_cmim between {compared[0] + half} and {compared[1] + half}")
    name = "Cint" if compared == ("vg", "out") else driven
    percent = 100 * value / reference
    return f"{percent:.3f}% of {name}" if percent >= 0.001 else f"<0.001% of {name}"


def coupling_table(path):
    """One row for each pair of the positive half and each pair across the halves, with its effect."""
    devices = capacitors(path)
    rows = []
    for (first, second), value in sorted(couplings(path).items()):
        halves = {base(first)[1], base(second)[1]}
        if "n" in halves and "p" not in halves:
            continue
        kind, why = effect(first, second)
        size = share(first, second, value, devices) if kind == "signal" else ""
        rows.append([first, second, f"{value * 1e15:.2f}", kind, size, why])
    return simple_table(["net", "net", "fF", "effect", "share", "because"], rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"placement": placement_table, "coupling": coupling_table}
    if len(argv) != 2 or argv[0] not in commands:
        sys.exit("usage: python -m goplas.layout.array_report placement NETLIST | coupling EXTRACTED")
    try:
        print(commands[argv[0]](argv[1]))
    except (OSError, ValueError) as error:
        sys.exit(f"array_report: {error}")


if __name__ == "__main__":
    main()
