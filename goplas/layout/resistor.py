"""Unsalicided p+ poly resistor rppd, drawn as straight segments in series.

The kit recognises an rppd where GatPoly, pSD, SalBlock and EXTBlock overlap
(Magic) or where PolyRes, pSD, SalBlock and EXTBlock overlap GatPoly (the
KLayout LVS deck). We draw all of them. The body of a segment is the GatPoly
under SalBlock and PolyRes, so its width is the poly width and its length the
SalBlock length. A head of poly with one row of contacts under Metal1 closes
each end, and neighbouring segments join head to head on Metal1.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from goplas.layout import rules, vias
from goplas.layout.vias import draw
from goplas.spice import SpiceError, nanometres, parameters, whole

MODEL = "rppd"
TERMINALS = ("p", "m", "b")
PARAMETER_UNITS = {"w": "m", "l": "m", "b": "", "m": ""}

# Poly beyond the body at each end: the contact row sits exactly Rppd.c from SalBlock
HEAD = rules.RPPD_SAL_SPACE_CONT + rules.CONT_SIZE + rules.POLY_ENCLOSE_CONT
# Poly between segments, so that each keeps its own SalBlock (Sal.c on both, Sal.b between)
SEGMENT_SPACE = 2 * rules.SAL_EXTENSION + rules.SAL_SPACE
# The longest segment before the resistor is folded
MAX_SEGMENT = 40_000

# Terminal pads on Metal2, below or above the end heads, for a router's straps
STRAP = 300
PAD_LENGTH = 500
STUB = 500


@dataclass
class Rppd:
    """A drawn resistor: its cell, sizes in nm, the body box of every segment and the Metal2 pads of its ends."""

    cell: db.Cell
    w: int
    l: int
    bodies: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Instance:
    """An rppd of a netlist: nets in the order p, m and body, sizes in nm."""

    name: str
    nets: tuple
    w: int
    l: int
    m: int = 1
    where: str = ""
    model: str = MODEL

    def terminal(self, role):
        return self.nets[TERMINALS.index(role)]


def is_rppd(line):
    """Whether a device line names the rppd model, in either of the forms that parse_line reads."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    return f"$[{MODEL}]" in (word.lower() for word in words) or (
        len(positional) > 1 and positional[-1].lower() == MODEL)


def parse_line(where, line):
    """One rppd line, in xschem's LVS form or as a subcircuit call; sizes are checked before anything is drawn.

        RR1 p m VALUE $SUB=body $[rppd] w=1e-6 l=100e-6 b=0 m=1
        XR1 p m body rppd w=1e-6 l=100e-6 b=0 m=1

    The LVS form's value is xschem's expression for the resistance, which is not read.
    """
    words = line.split()
    name = words[0]
    model_words = [index for index, word in enumerate(words) if word.lower() == f"$[{MODEL}]"]
    if model_words:
        if name[0].upper() != "R":
            raise SpiceError(f"{where}: {name}: an rppd in the LVS form needs a device name starting R")
        bodies = [word for word in words if word.upper().startswith("$SUB=")]
        if len(model_words) != 1 or len(bodies) != 1 or len(words) < 4:
            raise SpiceError(f"{where}: {name}: an rppd in the LVS form takes two nets, a value, "
                             f"one $SUB= and one $[{MODEL}]")
        body = bodies[0].partition("=")[2]
        nets = (words[1], words[2], body)
        settings = words[model_words[0] + 1:]
        if any("=" not in word or word.startswith("$") for word in settings):
            raise SpiceError(f"{where}: {name}: a word after $[{MODEL}] that is no parameter")
        if not body or "=" in words[1] + words[2]:
            raise SpiceError(f"{where}: {name}: no nets or body")
    else:
        positional = [word for word in words if "=" not in word]
        if positional != words[:len(positional)]:
            raise SpiceError(f"{where}: {name}: a node or model after the parameters")
        if name[0].upper() != "X":
            raise SpiceError(f"{where}: {name}: an rppd subcircuit call needs a device name starting X")
        if len(positional) != 5 or positional[-1].lower() != MODEL:
            raise SpiceError(f"{where}: {name}: an rppd takes three nets (p, m, body) and the model {MODEL}")
        nets = tuple(positional[1:4])
        settings = words[len(positional):]

    try:
        values = parameters(settings, PARAMETER_UNITS)
        missing = sorted({"w", "l"} - set(values))
        if missing:
            raise ValueError(f"no {', '.join(missing)}")
        copies = whole(values.get("m", 1), "m")
        w, l = nanometres(values["w"]), nanometres(values["l"])
        check_size(w, l, values.get("b", 0))
    except ValueError as error:
        raise SpiceError(f"{where}: {name}: {error}") from None
    return Instance(name, nets, int(w), int(l), copies, where)


def check_size(w, l, b=0):
    """Raise unless w and l (nm) lie in the ranges of the rules module and the body has no bend."""
    if b != 0:
        raise ValueError(f"b={b:g}: this primitive draws straight segments only, so b must be 0")
    if not rules.RPPD_MIN_W <= w <= rules.RPPD_MAX_W:
        raise ValueError(f"w={w / 1000:g} um is outside {rules.RPPD_MIN_W / 1000:g} to "
                         f"{rules.RPPD_MAX_W / 1000:g} um (Rppd.a)")
    if not rules.RPPD_MIN_L <= l <= rules.RPPD_MAX_L:
        raise ValueError(f"l={l / 1000:g} um is outside {rules.RPPD_MIN_L / 1000:g} to "
                         f"{rules.RPPD_MAX_L / 1000:g} um (Rppd.e)")
    if w % rules.GRID or l % rules.GRID:
        raise ValueError(f"w={w / 1000:g} um, l={l / 1000:g} um is off the {rules.GRID} nm grid")


def segment_lengths(l, longest=MAX_SEGMENT):
    """Body lengths of the segments in nm: one, or an even count so that both ends lie on one side.

    The lengths differ by at most one grid step and add up to l exactly.
    """
    count = math.ceil(l / longest)
    if count > 1 and count % 2:
        count += 1
    while count > 1 and l // count < rules.RPPD_MIN_L:
        count = count - 2 if count > 2 else 1
    steps, rest = divmod(l // rules.GRID, count)
    return [(steps + (index < rest)) * rules.GRID for index in range(count)]


def draw_rppd(layout, name, w, lengths):
    """Draw segments of body width w and the given body lengths (nm) in series into a new cell.

    A lone rppd takes its lengths from segment_lengths; a chain of rppd in
    series in the netlist takes one segment for each. Segments stand upright
    from y = 0, the first at x = 0. Pads "p" and "m" are the free ends of the
    first and last segment.
    """
    if not lengths:
        raise ValueError(f"{name}: no segment to draw")
    for length in lengths:
        check_size(w, length)
    cell = layout.create_cell(name)
    resistor = Rppd(cell, w, sum(lengths))
    pitch = w + SEGMENT_SPACE
    heads = []

    for index, length in enumerate(lengths):
        left = index * pitch
        body = db.Box(left, 0, left + w, length)
        resistor.bodies.append(body)
        draw(cell, "GatPoly", db.Box(left, -HEAD, left + w, length + HEAD))
        draw(cell, "PolyRes", body)
        draw(cell, "SalBlock", db.Box(left - rules.SAL_EXTENSION, 0, left + w + rules.SAL_EXTENSION, length))

        # contact heads
        bottom_row = -rules.RPPD_SAL_SPACE_CONT - rules.CONT_SIZE // 2
        top_row = length + rules.RPPD_SAL_SPACE_CONT + rules.CONT_SIZE // 2
        pair = []
        for row in (bottom_row, top_row):
            vias.contact_row(cell, row, left, left + w, rules.POLY_ENCLOSE_CONT)
            half = rules.CONT_SIZE // 2 + rules.M1_ENDCAP_CONT
            pair.append(draw(cell, "Metal1", db.Box(left, row - half, left + w, row + half)))
        heads.append(pair)

    # series joins, alternately at the top and the bottom
    for index in range(len(lengths) - 1):
        end = 1 if index % 2 == 0 else 0
        first, second = heads[index][end], heads[index + 1][end]
        draw(cell, "Metal1", db.Box(first.left, first.bottom, second.right, first.top))

    # implant and halo block over all the poly
    poly = cell.bbox(rules.layer(layout, "GatPoly"))
    draw(cell, "pSD", poly.enlarged(rules.RPPD_PSD_ENCLOSE_POLY, rules.RPPD_PSD_ENCLOSE_POLY))
    draw(cell, "EXTBlock", poly.enlarged(rules.RPPD_EXTB_ENCLOSE_POLY, rules.RPPD_EXTB_ENCLOSE_POLY))

    # terminal pads
    last_end = 1 if len(lengths) % 2 == 1 else 0
    for role, head, downwards in (("p", heads[0][0], True), ("m", heads[-1][last_end], last_end == 0)):
        x = rules.snap(head.center().x)
        if downwards:
            stub = db.Box(x - STRAP // 2, head.top - STUB - head.height(), x + STRAP // 2, head.top)
            pad = db.Box(x - STRAP // 2, stub.bottom, x + STRAP // 2, stub.bottom + PAD_LENGTH)
        else:
            # The upper pad of a lone segment steps aside, so that a strap from it clears the lower one
            x = head.right + STRAP
            stub = db.Box(head.left, head.bottom, x + STRAP // 2, head.bottom + STUB + head.height())
            pad = db.Box(x - STRAP // 2, stub.top - PAD_LENGTH, x + STRAP // 2, stub.top)
        draw(cell, "Metal1", stub)
        vias.via(cell, "Metal1", x, pad.center().y)
        resistor.pads[role] = draw(cell, "Metal2", pad)
    return resistor
