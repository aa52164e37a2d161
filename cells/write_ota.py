"""xschem schematic and symbol of the ota cell, with every size from the record's ota object.

    python cells/write_ota.py RECORD OUTDIR
"""

import math

from goplas.schematic import SCHEMATIC_HEAD, mos_lines, pin_lines, symbol_head, write_cell

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

PINS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
        ("ipin", "vcm"), ("iopin", "ibias"), ("ipin", "phi1"), ("ipin", "phi1b"), ("ipin", "phi2"),
        ("ipin", "phi2b")]

# Instances: name, device, position, first label number and nets. A MOS lists its top pin, bottom pin,
# gate and body (the PMOS symbol has its source on top, the NMOS its drain); a capacitor top and bottom.
TOPOLOGY = [
    ("MPB", "sg13_hv_pmos", 0, 0, 12, ("vdd", "ibias", "ibias", "vdd")),
    ("MPBN", "sg13_hv_pmos", 200, 0, 21, ("vdd", "vbn", "ibias", "vdd")),
    ("MNBN", "sg13_hv_nmos", 200, 200, 30, ("vbn", "vss", "vbn", "vss")),
    ("MPBN2", "sg13_hv_pmos", 400, 0, 39, ("vdd", "vbn2", "ibias", "vdd")),
    ("MNBN2", "sg13_hv_nmos", 400, 200, 48, ("vbn2", "vss", "vbn2", "vss")),
    ("MPBP2", "sg13_hv_pmos", 600, 0, 57, ("vdd", "vbp2", "vbp2", "vdd")),
    ("MNBP2", "sg13_hv_nmos", 600, 200, 66, ("vbp2", "vss", "vbn", "vss")),
    ("MPT", "sg13_hv_pmos", 1000, -200, 75, ("vdd", "tail", "ibias", "vdd")),
    ("MP1", "sg13_hv_pmos", 800, 0, 84, ("tail", "x1", "inp", "vdd")),
    ("MP2", "sg13_hv_pmos", 1200, 0, 93, ("tail", "x2", "inn", "vdd")),
    ("MPL1", "sg13_hv_pmos", 1600, -200, 102, ("vdd", "y1", "ibias", "vdd")),
    ("MPC1", "sg13_hv_pmos", 1600, 0, 111, ("y1", "outn", "vbp2", "vdd")),
    ("MNC1", "sg13_hv_nmos", 1600, 200, 120, ("outn", "x1", "vbn2", "vss")),
    ("MNS1", "sg13_hv_nmos", 1600, 400, 129, ("x1", "vss", "cmfb", "vss")),
    ("MPL2", "sg13_hv_pmos", 2000, -200, 138, ("vdd", "y2", "ibias", "vdd")),
    ("MPC2", "sg13_hv_pmos", 2000, 0, 147, ("y2", "outp", "vbp2", "vdd")),
    ("MNC2", "sg13_hv_nmos", 2000, 200, 156, ("outp", "x2", "vbn2", "vss")),
    ("MNS2", "sg13_hv_nmos", 2000, 400, 165, ("x2", "vss", "cmfb", "vss")),
    ("CS1", "cap_cmim", 2400, 0, 174, ("outp", "cmfb")),
    ("CS2", "cap_cmim", 2600, 0, 179, ("outn", "cmfb")),
    ("CR1", "cap_cmim", 2800, 0, 184, ("cr_tp", "cr_bp")),
    ("CR2", "cap_cmim", 3000, 0, 189, ("cr_tn", "cr_bn")),
    ("MS1", "sg13_hv_nmos", 2400, 300, 194, ("cr_tp", "vcm", "phi1", "vss")),
    ("MS2", "sg13_hv_nmos", 2600, 300, 203, ("cr_bp", "vbn", "phi1", "vss")),
    ("MS3", "sg13_hv_nmos", 2800, 300, 212, ("cr_tp", "outp", "phi2", "vss")),
    ("MS4", "sg13_hv_nmos", 3000, 300, 221, ("cr_bp", "cmfb", "phi2", "vss")),
    ("MS5", "sg13_hv_nmos", 2400, 500, 230, ("cr_tn", "vcm", "phi1", "vss")),
    ("MS6", "sg13_hv_nmos", 2600, 500, 239, ("cr_bn", "vbn", "phi1", "vss")),
    ("MS7", "sg13_hv_nmos", 2800, 500, 248, ("cr_tn", "outn", "phi2", "vss")),
    ("MS8", "sg13_hv_nmos", 3000, 500, 257, ("cr_bn", "cmfb", "phi2", "vss")),
    ("MPS3", "sg13_hv_pmos", 3200, 300, 266, ("outp", "cr_tp", "phi2b", "vdd")),
    ("MPS7", "sg13_hv_pmos", 3200, 500, 274, ("outn", "cr_tn", "phi2b", "vdd")),
]


def micrometres(value):
    return f"{value:g}u"


def sizes_of(record, source):
    """The ota object's device and capacitor sizes, each checked; a missing or garbled one raises ValueError."""
    ota = record.get("ota") if isinstance(record, dict) else None
    if not isinstance(ota, dict):
        raise ValueError(f"{source}: no ota object (goplas design writes it)")
    sizes = {}
    for key, fields in (("devices", ("w_um", "l_um", "ng")), ("capacitors", ("w_um", "l_um"))):
        group = ota.get(key)
        if not isinstance(group, dict):
            raise ValueError(f"{source}: ota.{key} is missing")
        for name, item in group.items():
            if not isinstance(item, dict):
                raise ValueError(f"{source}: ota.{key}.{name} is not an object")
            values = {}
            for field in fields:
                value = item.get(field)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value <= 0:
                    raise ValueError(f"{source}: ota.{key}.{name}.{field} is {value!r}, expected a number above 0")
                values[field] = value
            if "ng" in values and values["ng"] != int(values["ng"]):
                raise ValueError(f"{source}: ota.{key}.{name}.ng is {values['ng']!r}, expected a whole number")
            values["model"] = item.get("model")
            sizes[name] = values
    for name, model, *_ in TOPOLOGY:
        if name not in sizes:
            raise ValueError(f"{source}: ota has no size for {name}")
        if sizes[name]["model"] != model:
            raise ValueError(f"{source}: ota.{name} is {sizes[name]['model']!r}, the cell draws {model}")
    extra = sorted(set(sizes) - {name for name, *_ in TOPOLOGY})
    if extra:
        raise ValueError(f"{source}: ota sizes {', '.join(extra)}, which the cell does not hold")
    return sizes


def schematic(sizes, command):
    lines = [SCHEMATIC_HEAD]
    lines.append(f"T {{Generated by {command}; edit the sizing stage, not this file}} -400 -600 0 0 0.3 0.3 {{}}")
    lines += pin_lines(PINS, -400, -400)
    for name, model, x, y, label, nets in TOPOLOGY:
        size = sizes[name]
        if model == "cap_cmim":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
                         f"w={micrometres(size['w_um'])}\nl={micrometres(size['l_um'])}\nm=1\nspiceprefix=X\n}}")
            for offset, net in zip((-1, 1), nets):
                lines.append(f"N {x} {y + 30 * offset} {x} {y + 60 * offset} {{}}")
                lines.append(f"C {{lab_pin.sym}} {x} {y + 60 * offset} 0 1 {{name=l{label} lab={net}}}")
                label += 2
            continue
        lines += mos_lines(name, model, x, y, micrometres(size["w_um"]), micrometres(size["l_um"]), int(size["ng"]),
                           nets, label, step=2)[0]
    return "\n".join(lines) + "\n"


# Symbol body: pins in the order of the subcircuit's ports
SYMBOL = """\
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 140 0 160 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=phi1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=phi1b dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=phi2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=phi2b dir=in}
T {@symname} -30 -90 0 0 0.3 0.3 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {inp} -75 -67 0 0 0.2 0.2 {}
T {inn} -75 -27 0 0 0.2 0.2 {}
T {outp} 75 -27 0 1 0.2 0.2 {}
T {outn} 75 13 0 1 0.2 0.2 {}
T {vcm} -75 13 0 0 0.2 0.2 {}
T {ibias} -75 33 0 0 0.2 0.2 {}
T {phi1} -75 53 0 0 0.2 0.2 {}
T {phi1b} -75 73 0 0 0.2 0.2 {}
T {phi2} -75 93 0 0 0.2 0.2 {}
T {phi2b} -75 113 0 0 0.2 0.2 {}
P 4 4 -20 -40 -20 40 30 0 -20 -40 {}
"""


def symbol(command):
    return symbol_head(command, -80, -140) + "\n" + SYMBOL


def main(argv=None):
    write_cell(argv, "write_ota", "ota", sizes_of, schematic, symbol)


if __name__ == "__main__":
    main()
