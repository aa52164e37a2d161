"""xschem schematic and symbol of the lpf5_trim cell, with every size from the record's switches.trim object.

    python cells/write_trim.py RECORD OUTDIR
"""

import math

from goplas.schematic import SCHEMATIC_HEAD, mos_lines, pin_lines, symbol_head, write_cell

CELL = "lpf5_trim"
BITS = 4
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PLATES = [f"t{n}p" for n in range(BITS)] + [f"t{n}n" for n in range(BITS)]
CODE = [f"trim{n}" for n in range(BITS)]
PORTS = ["vdd", "vss", "vcm", "outp", "outn", *PLATES, *CODE]
PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vcm"), ("iopin", "outp"), ("iopin", "outn")] \
    + [("iopin", net) for net in PLATES] + [("ipin", net) for net in CODE]


def topology():
    """Instances as (name, device, sizing entry, x, y, nets).

    A MOS lists its top pin, bottom pin, gate and body (the PMOS symbol has its source on top, the
    NMOS its drain). The sizing entry names the switch (out or vcm) or the inverter it takes its
    size from.
    """
    found = []
    for n in range(BITS):
        x = 600 * n
        for row, (half, output) in enumerate((("P", "outp"), ("N", "outn"))):
            plate, y = f"t{n}{half.lower()}", 400 * row
            found += [
                (f"MNO{n}{half}", NMOS, ("out", n, 0), x, y, (plate, output, f"trim{n}", "vss")),
                (f"MPO{n}{half}", PMOS, ("out", n, 1), x + 200, y, (output, plate, f"trim{n}b", "vdd")),
                (f"MNV{n}{half}", NMOS, ("vcm", n, 0), x + 400, y, (plate, "vcm", f"trim{n}b", "vss")),
            ]
        found += [
            (f"MPI{n}", PMOS, ("inverter", n, 1), x, 800, ("vdd", f"trim{n}b", f"trim{n}", "vdd")),
            (f"MNI{n}", NMOS, ("inverter", n, 0), x, 1000, (f"trim{n}b", "vss", f"trim{n}", "vss")),
        ]
    return found


def whole(holder, key, where):
    value = holder.get(key) if isinstance(holder, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}.{key} is {value!r}, expected a number above 0")
    if value != int(value):
        raise ValueError(f"{where}.{key} is {value!r}, expected a whole number of nm")
    return int(value)


def device_size(item, model, where):
    if not isinstance(item, dict):
        raise ValueError(f"{where} is not an object")
    if item.get("device") != model:
        raise ValueError(f"{where} is {item.get('device')!r}, the cell draws {model} there")
    return whole(item, "drawn_w_nm", where), whole(item, "l_nm", where)


def sizes_of(record, source):
    """Drawn W and L in nm of each switch and inverter device; a missing or garbled entry raises ValueError.

    Both trimmed integrators use this one cell, so each switch is drawn at the larger of the two
    banks' sizes for its bit.
    """
    switches = record.get("switches") if isinstance(record, dict) else None
    trim = switches.get("trim") if isinstance(switches, dict) else None
    if not isinstance(trim, dict):
        raise ValueError(f"{source}: no switches.trim object (goplas design writes it)")
    if trim.get("cell") != CELL or trim.get("bits") != BITS:
        raise ValueError(f"{source}: switches.trim is for {trim.get('cell')!r} with {trim.get('bits')!r} bits, "
                         f"this writer draws {CELL} with {BITS}")
    banks = trim.get("banks")
    if not isinstance(banks, list) or not banks:
        raise ValueError(f"{source}: switches.trim.banks is missing or empty")

    sizes = {}
    for k, bank in enumerate(banks):
        entries = bank.get("switches") if isinstance(bank, dict) else None
        if not isinstance(entries, list) or len(entries) != 2 * BITS:
            raise ValueError(f"{source}: switches.trim.banks[{k}] holds no {2 * BITS} switches")
        for m, switch in enumerate(entries):
            where = f"{source}: switches.trim.banks[{k}].switches[{m}]"
            if not isinstance(switch, dict):
                raise ValueError(f"{where} is not an object")
            end = str(switch.get("name", "")).rpartition(".")[2]
            kind = {"out": "tg", "vcm": "nmos"}.get(end)
            if switch.get("bit") not in range(BITS) or kind is None or switch.get("type") != kind:
                raise ValueError(f"{where} is {switch.get('name')!r}, a {switch.get('type')!r} on bit "
                                 f"{switch.get('bit')!r}; expected a tg to out or an nmos to vcm on bit 0 to {BITS - 1}")
            devices = switch.get("devices")
            models = (NMOS, PMOS) if kind == "tg" else (NMOS,)
            if not isinstance(devices, list) or len(devices) != len(models):
                raise ValueError(f"{where}.devices is {devices!r}, expected {len(models)} devices")
            for index, (item, model) in enumerate(zip(devices, models)):
                size = device_size(item, model, f"{where}.devices[{index}]")
                key = (end, switch["bit"], index)
                sizes[key] = max(sizes.get(key, size), size)

    inverters = trim.get("inverters")
    if not isinstance(inverters, list) or len(inverters) != BITS:
        raise ValueError(f"{source}: switches.trim.inverters does not hold {BITS} inverters")
    for n, inverter in enumerate(inverters):
        where = f"{source}: switches.trim.inverters[{n}]"
        devices = inverter.get("devices") if isinstance(inverter, dict) else None
        if not isinstance(devices, list) or len(devices) != 2 or inverter.get("input") != f"trim{n}" \
                or inverter.get("output") != f"trim{n}b":
            raise ValueError(f"{where} is not an inverter from trim{n} to trim{n}b with two devices")
        for index, (item, model) in enumerate(zip(devices, (NMOS, PMOS))):
            sizes[("inverter", n, index)] = device_size(item, model, f"{where}.devices[{index}]")

    missing = [name for name, _, key, *_ in topology() if key not in sizes]
    if missing:
        raise ValueError(f"{source}: switches.trim has no size for {', '.join(missing)}")
    return sizes


def micrometres(nm):
    return f"{nm / 1000:g}u"


def schematic(sizes, command):
    lines = [SCHEMATIC_HEAD]
    lines.append(f"T {{Generated by {command}; edit the switch stage, not this file}} -400 -400 0 0 0.3 0.3 {{}}")
    lines += pin_lines(PINS, -600, -300)
    label = 1
    for name, model, key, x, y, nets in topology():
        w, l = sizes[key]
        mos, label = mos_lines(name, model, x, y, micrometres(w), micrometres(l), 1, nets, label)
        lines += mos
    return "\n".join(lines) + "\n"


def symbol(command):
    """A box with the supplies on top and bottom, vcm, the outputs and the code on the left and the plates on the right."""
    left = ["vcm", "outp", "outn", *CODE]
    lines = [symbol_head(command, -80, -140),
             "L 4 -80 -100 80 -100 {}", "L 4 80 -100 80 100 {}", "L 4 80 100 -80 100 {}", "L 4 -80 100 -80 -100 {}",
             "L 4 0 -120 0 -100 {}", "L 4 0 100 0 120 {}"]
    boxes = {"vdd": (0, -120), "vss": (0, 120)}
    for index, net in enumerate(left):
        boxes[net] = (-100, -60 + 20 * index)
    for index, net in enumerate(PLATES):
        boxes[net] = (100, -70 + 20 * index)
    texts = []
    for net in PORTS:
        x, y = boxes[net]
        if x:
            lines.append(f"L 4 {x} {y} {x // abs(x) * 80} {y} {{}}")
            texts.append(f"T {{{net}}} {x // abs(x) * 75} {y - 7} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")
        else:
            texts.append(f"T {{{net}}} 5 {-95 if y < 0 else 80} 0 0 0.2 0.2 {{}}")
    # pins in the order of the subcircuit's ports
    direction = {net: "in" if kind == "ipin" else "inout" for kind, net in PINS}
    for net in PORTS:
        x, y = boxes[net]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction[net]}}}")
    lines += ["T {@symname} -60 -90 0 0 0.3 0.3 {}", "T {@name} 85 -115 0 0 0.2 0.2 {}", *texts]
    return "\n".join(lines) + "\n"


def main(argv=None):
    write_cell(argv, "write_trim", CELL, sizes_of, schematic, symbol)


if __name__ == "__main__":
    main()
