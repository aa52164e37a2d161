"""Substrate and n-well ties, and guard rings built from them.

A p+ tie is Activ under pSD in the p substrate and goes to vss. An n+ tie is
Activ without pSD inside NWell and goes to vdd; SG13G2 makes nSD wherever pSD
is absent, so no implant is drawn for it. Ties stay outside ThickGateOx, which
gives the thin-oxide well and implant rules.
"""

from dataclasses import dataclass, field

import klayout.db as db

from goplas.layout import rules, vias
from goplas.layout.vias import draw

TIE_WIDTH = 360
# Contacts of a ring side keep clear of the sides that it meets
RING_CORNER_MARGIN = 300


@dataclass
class Ring:
    """A drawn guard ring: its Metal1 sides, and the box that its inner edge bounds."""

    kind: str
    inner: db.Box
    outer: db.Box
    sides: dict = field(default_factory=dict)
    contacts: int = 0


def tie(cell, box, kind, margin=rules.ACTIV_ENCLOSE_CONT):
    """One tie: Activ and Metal1 over a box with a line of contacts; returns the contacts drawn."""
    if kind not in ("p", "n"):
        raise ValueError(f"a tie is p or n, not {kind}")
    if min(box.width(), box.height()) < rules.CONT_SIZE + 2 * rules.ACTIV_ENCLOSE_CONT:
        raise ValueError(f"a tie of {box.width()} x {box.height()} nm holds no contact")
    draw(cell, "Activ", box)
    draw(cell, "Metal1", box)
    if kind == "p":
        draw(cell, "pSD", box.enlarged(rules.PSD_ENCLOSE_PACTIV_PWELL, rules.PSD_ENCLOSE_PACTIV_PWELL))
    return vias.contact_line(cell, box, margin)


def substrate_tie(cell, box):
    return tie(cell, box, "p")


def nwell_tie(cell, box):
    """An n+ tie with its own NWell around it."""
    contacts = tie(cell, box, "n")
    draw(cell, "NWell", box.enlarged(rules.NWELL_ENCLOSE_NTIE, rules.NWELL_ENCLOSE_NTIE))
    return contacts


def guard_ring(cell, inner, kind, width=TIE_WIDTH, well=True, keep_out=()):
    """A rectangular ring of ties around the box `inner`.

    A p ring goes to vss. An n ring goes to vdd; with well set, NWell fills the
    ring and everything inside it except the boxes in keep_out, which hold
    wells of other nets.
    """
    outer = inner.enlarged(width, width)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    ring = Ring(kind, inner, outer, sides)
    for name, box in sides.items():
        margin = rules.ACTIV_ENCLOSE_CONT if name in ("bottom", "top") else RING_CORNER_MARGIN
        ring.contacts += len(tie(cell, box, kind, margin))
    if keep_out and not (kind == "n" and well):
        raise ValueError("only an n ring that fills its well keeps boxes out of it")
    if kind == "n" and well:
        fill = db.Region(outer.enlarged(rules.NWELL_ENCLOSE_NTIE, rules.NWELL_ENCLOSE_NTIE))
        allowed = inner.enlarged(-rules.NWELL_ENCLOSE_NTIE, -rules.NWELL_ENCLOSE_NTIE)
        for box in keep_out:
            if not box.inside(allowed):
                raise ValueError(f"keep-out {box} comes within NW.e of the ring's ties")
            fill -= db.Region(box)
        cell.shapes(rules.layer(cell.layout(), "NWell")).insert(fill)
    return ring
