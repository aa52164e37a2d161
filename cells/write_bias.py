"""xschem schematic and symbol of the lpf5_bias cell, with every size from the record's bias object.

    python cells/write_bias.py RECORD OUTDIR
"""

import math

from goplas.schematic import SCHEMATIC_HEAD, mos_lines, pin_lines, symbol_head, write_cell

OUTPUTS = ("ib1", "ib2", "ib3", "ib4", "ib5")
PINS = [("iopin", "vdd"), ("iopin", "vss")] + [("iopin", net) for net in OUTPUTS]

# Instances: name, device, position and nets. A MOS lists its top pin, bottom pin, gate and body (the
# PMOS symbol has its source on top, the NMOS its drain).
TOPOLOGY = [
    ("MPA", "sg13_hv_pmos", 0, 0, ("vdd", "vbp", "vbp", "vdd")),
    ("MPR", "sg13_hv_pmos", 300, 0, ("vr", "vbn", "vbp", "vr")),
    ("MNA", "sg13_hv_nmos", 0, 300, ("vbp", "vss", "vbn", "vss")),
    ("MNB", "sg13_hv_nmos", 300, 300, ("vbn", "vss", "vbn", "vss")),
    ("MNO1", "sg13_hv_nmos", 600, 300, ("ib1", "vss", "vbn", "vss")),
    ("MNO2", "sg13_hv_nmos", 800, 300, ("ib2", "vss", "vbn", "vss")),
    ("MNO3", "sg13_hv_nmos", 1000, 300, ("ib3", "vss", "vbn", "vss")),
    ("MNO4", "sg13_hv_nmos", 1200, 300, ("ib4", "vss", "vbn", "vss")),
    ("MNO5", "sg13_hv_nmos", 1400, 300, ("ib5", "vss", "vbn", "vss")),
    ("MPU1", "sg13_hv_pmos", -600, -300, ("vdd", "u1", "u1", "vdd")),
    ("MPU2", "sg13_hv_pmos", -600, -100, ("u1", "u2", "u2", "u1")),
    ("MPU3", "sg13_hv_pmos", -600, 100, ("u2", "u3", "u3", "u2")),
    ("MPU4", "sg13_hv_pmos", -600, 300, ("u3", "su", "su", "u3")),
    ("MNK", "sg13_hv_nmos", -600, 500, ("su", "vss", "vbn", "vss")),
    ("MNI", "sg13_hv_nmos", -300, 300, ("vbp", "vss", "su", "vss")),
]
MODELS = {name: model for name, model, *_ in TOPOLOGY}


def micrometres(value):
    return f"{value:g}u"


def number(holder, key, where):
    value = holder.get(key) if isinstance(holder, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}.{key} is {value!r}, expected a number above 0")
    return value


def sizes_of(record, source):
    """The bias object's device and resistor sizes, each checked; a missing or garbled one raises ValueError."""
    bias = record.get("bias") if isinstance(record, dict) else None
    if not isinstance(bias, dict):
        raise ValueError(f"{source}: no bias object (goplas design writes it)")
    devices = bias.get("devices")
    if not isinstance(devices, dict):
        raise ValueError(f"{source}: bias.devices is missing")
    sizes = {}
    for name, item in devices.items():
        where = f"{source}: bias.devices.{name}"
        if not isinstance(item, dict):
            raise ValueError(f"{where} is not an object")
        values = {field: number(item, field, where) for field in ("w_um", "l_um", "ng")}
        if values["ng"] != int(values["ng"]):
            raise ValueError(f"{where}.ng is {values['ng']!r}, expected a whole number")
        if name in MODELS and item.get("model") != MODELS[name]:
            raise ValueError(f"{where} is {item.get('model')!r}, the cell draws {MODELS[name]}")
        sizes[name] = values
    missing = [name for name in MODELS if name not in sizes]
    if missing:
        raise ValueError(f"{source}: bias has no size for {', '.join(missing)}")
    extra = sorted(set(sizes) - set(MODELS))
    if extra:
        raise ValueError(f"{source}: bias sizes {', '.join(extra)}, which the cell does not hold")

    resistor = bias.get("resistor")
    if not isinstance(resistor, dict):
        raise ValueError(f"{source}: bias.resistor is missing")
    if resistor.get("model") != "rppd":
        raise ValueError(f"{source}: bias.resistor.model is {resistor.get('model')!r}, the cell draws rppd")
    segments = number(resistor, "segments", f"{source}: bias.resistor")
    if segments != int(segments):
        raise ValueError(f"{source}: bias.resistor.segments is {segments!r}, expected a whole number")
    values = resistor.get("value_ohm")
    sizes["resistor"] = {"w_um": number(resistor, "w_um", f"{source}: bias.resistor"),
                         "l_um": number(resistor, "l_um", f"{source}: bias.resistor"), "segments": int(segments),
                         "value_ohm": number(values, "tt", f"{source}: bias.resistor.value_ohm")}
    return sizes


def resistor_lines(size, x, y):
    """Series rppd segments from vdd down to vr, bodies on vss, each with its value at tt.

    The value is written out because the kit symbol's own expression reaches the LVS netlist unevaluated.
    """
    lines = []
    count = size["segments"]
    for k in range(1, count + 1):
        top = "vdd" if k == 1 else f"r{k - 1}"
        bottom = "vr" if k == count else f"r{k}"
        left = y + 100 * (k - 1)
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {left} 0 0 {{name=R{k}\nw={size['w_um']:g}e-6\n"
                     f"l={size['l_um']:g}e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n"
                     f"value={size['value_ohm'] / size['segments']:.6g}\n}}")
        for offset, net, end in ((-30, top, "a"), (30, bottom, "b")):
            lines.append(f"N {x} {left + offset} {x} {left + 2 * offset} {{}}")
            lines.append(f"C {{lab_pin.sym}} {x} {left + 2 * offset} 0 1 {{name=lr{k}{end} lab={net}}}")
    return lines


def schematic(sizes, command):
    lines = [SCHEMATIC_HEAD]
    lines.append(f"T {{Generated by {command}; edit the sizing stage, not this file}} -400 -900 0 0 0.3 0.3 {{}}")
    lines += pin_lines(PINS, -1000, -700)
    label = 1
    for name, model, x, y, nets in TOPOLOGY:
        size = sizes[name]
        mos, label = mos_lines(name, model, x, y, micrometres(size["w_um"]), micrometres(size["l_um"]),
                               int(size["ng"]), nets, label)
        lines += mos
    lines += resistor_lines(sizes["resistor"], 300, -600)
    return "\n".join(lines) + "\n"


# Symbol body: pins in the order of the subcircuit's ports
SYMBOL = """\
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=ib1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=ib2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=ib3 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ib4 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=ib5 dir=inout}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {ib1} 75 -47 0 1 0.2 0.2 {}
T {ib2} 75 -27 0 1 0.2 0.2 {}
T {ib3} 75 -7 0 1 0.2 0.2 {}
T {ib4} 75 13 0 1 0.2 0.2 {}
T {ib5} 75 33 0 1 0.2 0.2 {}
"""


def symbol(command):
    return symbol_head(command, -80, -120) + "\n" + SYMBOL


def main(argv=None):
    write_cell(argv, "write_bias", "lpf5_bias", sizes_of, schematic, symbol)


if __name__ == "__main__":
    main()
