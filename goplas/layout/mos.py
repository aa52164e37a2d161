"""Thick-oxide MOS transistors sg13_hv_nmos and sg13_hv_pmos.

A device is ng vertical poly fingers over one Activ strip. Diffusion strips
alternate source and drain from the left, each with a column of contacts under
a Metal1 strip. Sources join in a Metal1 bar below the Activ, drains in a
Metal2 bar across it, and gates in a poly bar with a Metal1 bar above it.

Each terminal ends in a Metal2 pad that a vertical strap can continue, in
three columns that never cross: source at the far left, gate at the left edge
of the Activ, drain over the rightmost drain strip. In the cell the Activ's
lower left corner is the origin; a router mirrors the cell to turn the pads
downwards.
"""

from dataclasses import dataclass, field

import klayout.db as db

from goplas.layout import rules, taps, vias
from goplas.layout.vias import draw

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Diffusion strips: an end strip and one between two gates
END_STRIP = rules.ACTIV_ENCLOSE_CONT + rules.CONT_SIZE + rules.CONT_SPACE_GATE
INNER_STRIP = 2 * rules.CONT_SPACE_GATE + rules.CONT_SIZE

# Metal widths of strips, bars and straps
SD_METAL = rules.VIA_SIZE + 2 * rules.M1_ENCLOSE_VIA1
BAR = 260
STRAP = 300
STRAP_SPACE = 240
COLUMN_PITCH = STRAP + STRAP_SPACE
PAD_LENGTH = 500

# Vertical plan, from the Activ's bottom edge (y = 0) or top edge (y = wf)
SOURCE_BAR_TOP = -500
SOURCE_BAR_BOTTOM = SOURCE_BAR_TOP - BAR
DRAIN_STRIP_BOTTOM = SOURCE_BAR_TOP + rules.M1_SPACE_WIDE
POLY_BAR_GAP = 180
GATE_BAR_GAP = 200
POLY_BAR_HEIGHT = rules.CONT_SIZE + 2 * rules.POLY_ENCLOSE_CONT + 2 * 10

# Access columns, x of their centres
GATE_COLUMN = 0
SOURCE_COLUMN = GATE_COLUMN - COLUMN_PITCH


@dataclass
class Mos:
    """A drawn transistor: its cell, sizes in nm, and the Metal2 pads of its terminals."""

    cell: db.Cell
    model: str
    w: int
    l: int
    ng: int
    finger_width: int
    pads: dict = field(default_factory=dict)
    source_bar: db.Box = None
    contacts_per_strip: int = 0
    well: db.Box = None

    @property
    def is_pmos(self):
        return self.model == "sg13_hv_pmos"


def finger_width(w, ng):
    """Width of one finger in nm on the grid; w is the total width as the kit's models take it."""
    return rules.snap(w / ng)


def check_size(model, w, l, ng):
    """Raise unless ng is whole and l and w/ng (nm) lie in the ranges of the rules module."""
    if model not in MODELS:
        raise ValueError(f"no primitive for model {model}")
    if isinstance(ng, bool) or ng != int(ng) or not 1 <= ng <= rules.MOS_MAX_FINGERS:
        raise ValueError(f"ng={ng:g} is not a whole number from 1 to {rules.MOS_MAX_FINGERS}")
    if l < rules.HV_MIN_L[model]:
        raise ValueError(f"l={l / 1000:g} um is under the thick-oxide minimum of {rules.HV_MIN_L[model] / 1000:g} um")
    if l > rules.MOS_MAX_L:
        raise ValueError(f"l={l / 1000:g} um is over the kit's limit of {rules.MOS_MAX_L / 1000:g} um")
    if w / ng < rules.MOS_MIN_FINGER_W:
        raise ValueError(f"w/ng={w / ng / 1000:g} um is under {rules.MOS_MIN_FINGER_W / 1000:g} um, "
                         f"too narrow for a contact")
    if w / ng > rules.MOS_MAX_FINGER_W:
        raise ValueError(f"w/ng={w / ng / 1000:g} um is over the kit's limit of {rules.MOS_MAX_FINGER_W / 1000:g} um")


def strip_center(index, l):
    return END_STRIP - rules.CONT_SPACE_GATE - rules.CONT_SIZE // 2 + index * (l + INNER_STRIP)


def gate_left(index, l):
    return END_STRIP + index * (l + INNER_STRIP)


def activ_length(l, ng):
    return 2 * END_STRIP + ng * l + (ng - 1) * INNER_STRIP


def draw_mos(layout, name, model, w, l, ng, source_pad=True, own_well=False):
    """Draw one transistor into a new cell; sizes in nm, w the total over all fingers.

    Without source_pad the source bar stays within the device, for a source
    that a router ties straight to a rail. A PMOS with own_well has its body
    on its own source: an n+ tie under the source bar joins it on Metal1, and
    the NWell covers the device and the tie only, so that a neighbour's well
    must keep NW.b1 from it.
    """
    check_size(model, w, l, ng)
    if own_well and model != "sg13_hv_pmos":
        raise ValueError(f"{model} has no well of its own; only sg13_hv_pmos takes own_well")
    cell = layout.create_cell(name)
    wf = finger_width(w, ng)
    length = activ_length(l, ng)
    activ = draw(cell, "Activ", db.Box(0, 0, length, wf))

    # gates
    poly_bar_bottom = wf + POLY_BAR_GAP
    poly_bar_top = poly_bar_bottom + POLY_BAR_HEIGHT
    for index in range(ng):
        left = gate_left(index, l)
        draw(cell, "GatPoly", db.Box(left, -rules.POLY_ENDCAP, left + l, poly_bar_bottom))
    draw(cell, "GatPoly", db.Box(gate_left(0, l), poly_bar_bottom, gate_left(ng - 1, l) + l, poly_bar_top))
    contact_y = (poly_bar_bottom + poly_bar_top) // 2
    gate_contacts = []
    for index in range(ng):
        center = gate_left(index, l) + l // 2
        gate_contacts.append(draw(cell, "Cont", vias.square(center, contact_y, rules.CONT_SIZE)))
    gate_bar = db.Box(GATE_COLUMN - STRAP // 2, contact_y - BAR // 2,
                      max(gate_contacts[-1].right + rules.M1_ENDCAP_CONT, GATE_COLUMN + STRAP // 2), contact_y + BAR // 2)
    draw(cell, "Metal1", gate_bar)
    vias.via(cell, "Metal1", GATE_COLUMN, contact_y)
    gate_pad = db.Box(GATE_COLUMN - STRAP // 2, contact_y - STRAP // 2, GATE_COLUMN + STRAP // 2, contact_y - STRAP // 2 + PAD_LENGTH)
    draw(cell, "Metal2", gate_pad)

    # diffusion strips
    counts = []
    middle = rules.snap(wf / 2)
    for index in range(ng + 1):
        center = strip_center(index, l)
        contacts = vias.contact_column(cell, center, 0, wf)
        counts.append(len(contacts))
        strip_top = max(contacts[-1].top + rules.M1_ENDCAP_CONT, middle + rules.VIA_SIZE // 2 + rules.M1_ENDCAP_VIA1)
        bottom = SOURCE_BAR_BOTTOM if index % 2 == 0 else DRAIN_STRIP_BOTTOM
        draw(cell, "Metal1", db.Box(center - SD_METAL // 2, bottom, center + SD_METAL // 2, strip_top))

    # sources
    sources = [strip_center(index, l) for index in range(0, ng + 1, 2)]
    left = SOURCE_COLUMN - STRAP // 2 if source_pad else sources[0] - SD_METAL // 2
    source_bar = draw(cell, "Metal1", db.Box(left, SOURCE_BAR_BOTTOM, sources[-1] + SD_METAL // 2, SOURCE_BAR_TOP))
    pads = {"g": gate_pad}
    if source_pad:
        center_y = (SOURCE_BAR_BOTTOM + SOURCE_BAR_TOP) // 2
        vias.via(cell, "Metal1", SOURCE_COLUMN, center_y)
        pads["s"] = draw(cell, "Metal2", db.Box(SOURCE_COLUMN - STRAP // 2, center_y - STRAP // 2,
                                                 SOURCE_COLUMN + STRAP // 2, center_y - STRAP // 2 + PAD_LENGTH))

    # drains
    drains = [strip_center(index, l) for index in range(1, ng + 1, 2)]
    for center in drains:
        vias.via(cell, "Metal1", center, middle)
    draw(cell, "Metal2", db.Box(drains[0] - STRAP // 2, middle - STRAP // 2, drains[-1] + STRAP // 2, middle + STRAP // 2))
    pads["d"] = draw(cell, "Metal2", db.Box(drains[-1] - STRAP // 2, middle - STRAP // 2,
                                             drains[-1] + STRAP // 2, middle - STRAP // 2 + PAD_LENGTH))

    # oxide, implant and well
    draw(cell, "ThickGateOx", activ.enlarged(rules.TGO_ENCLOSE_GATE, rules.TGO_ENCLOSE_GATE))
    well = None
    if model == "sg13_hv_pmos":
        draw(cell, "pSD", activ.enlarged(rules.PSD_ENCLOSE_PGATE_HV, rules.PSD_ENCLOSE_PGATE_HV))
        well = activ.enlarged(rules.NWELL_ENCLOSE_PACTIV_HV, rules.NWELL_ENCLOSE_PACTIV_HV)
        if own_well:
            tie = db.Box(0, SOURCE_BAR_BOTTOM - taps.TIE_WIDTH, length, SOURCE_BAR_BOTTOM)
            taps.tie(cell, tie, "n")
            well += tie.enlarged(rules.NWELL_ENCLOSE_NTIE, rules.NWELL_ENCLOSE_NTIE)
        draw(cell, "NWell", well)

    if min(counts) != max(counts):
        raise AssertionError(f"{name}: strips hold {counts} contacts")
    return Mos(cell, model, w, l, ng, wf, pads, source_bar, counts[0], well)


def footprint(cell):
    """Box of the conducting layers of a cell, which neighbours keep their spacing to."""
    layout = cell.layout()
    box = db.Box()
    for name in ("Activ", "GatPoly", "Metal1", "Metal2"):
        box += cell.bbox(rules.layer(layout, name))
    return box
