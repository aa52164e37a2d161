"""The cap_cmim unit capacitor: Metal5 bottom plate, MIM, Vmim and a TopMetal1 top plate.

Lengths are integer nanometres on the 5 nm grid, the database unit being 1 nm.
Rule names are those of the kit's layout rules document (SG13G2 Layout Rules,
sections 5.17 to 5.22 and 6.11).
"""

from dataclasses import dataclass

import klayout.db as db

from goplas.layout.rules import (GRID, LAYERS, M5_ENCLOSE_MIM, M5_ENCLOSE_TOPVIA1, MIM_AREA_MAX, MIM_ENCLOSE_TOPVIA1,
                                 MIM_MAX_SIDE, MIM_MIN_SIDE, MIM_SPACE, MIM_WIDTH, TM1_ENCLOSE_TOPVIA1,
                                 TM1_INSET_MIM, TM1_SPACE, TM1_SPACE_MIM, TM1_WIDTH, TOPVIA1_SIZE, TOPVIA1_SPACE)
from goplas.layout.rules import MN_ENDCAP_VIAN as METAL_ENDCAP_VIA4
from goplas.layout.rules import VIA_SIZE as VIA4_SIZE
from goplas.layout.rules import VIA_SPACE_ARRAY as VIA4_SPACE_ARRAY

METAL4 = LAYERS["Metal4"]
VIA4 = LAYERS["Via4"]
METAL5 = LAYERS["Metal5"]
MIM = LAYERS["MIM"]
VMIM = LAYERS["Vmim"]
TOPVIA1 = LAYERS["TopVia1"]
TOPMETAL1 = LAYERS["TopMetal1"]

# Magic's IHP reading grows each Vmim by 420 nm and shrinks by 60 nm, so a gap
# of up to 840 nm merges the cuts into one contact. We keep to that gap.
VMIM_SPACE = 840

# Vmim cuts keep MIM.d from the MIM edge and TV1.d from the inset top plate's edge
CUT_MARGIN = max(MIM_ENCLOSE_TOPVIA1, TM1_INSET_MIM + TM1_ENCLOSE_TOPVIA1)

# Sides that a unit can have; draw_cmim widens the top plate of the least over its one row of cuts
MIN_SIDE = MIM_MIN_SIDE
LEAST_SIDE = MIN_SIDE
MAX_SIDE = MIM_MAX_SIDE


@dataclass(frozen=True)
class Plate:
    """One terminal's plate: its GDS layer and its box in nanometres."""

    layer: tuple
    box: db.Box


def _index(cell, layer):
    return cell.layout().layer(*layer)


def check_grid(*values):
    """Raise unless every value is a whole number of nanometres on the drawing grid."""
    for value in values:
        if value != int(value) or int(value) % GRID:
            raise ValueError(f"{value} nm is not on the {GRID} nm grid")


def check_size(w, l):
    """Raise unless a unit of MIM sides w and l (nm) is on the grid and within MIN_SIDE, MAX_SIDE and MIM.g."""
    for name, side in (("w", w), ("l", l)):
        if not MIN_SIDE <= side <= MAX_SIDE:
            raise ValueError(f"{name}={side / 1000:g} um is outside {MIN_SIDE / 1000:g} to {MAX_SIDE / 1000:g} um")
        if side != int(side) or int(side) % GRID:
            raise ValueError(f"{name}={side / 1000:g} um is not on the {GRID} nm grid")
    if w * l > MIM_AREA_MAX:
        raise ValueError(f"area {w * l / 1e6:g} um2 is over {MIM_AREA_MAX / 1e6:g} um2 (MIM.g)")


def _cuts(span, size, space, margin):
    """Cut count and first offset for a row of cuts centred in span with margin at both ends."""
    count = (span - 2 * margin + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {span} nm with {margin} nm margins")
    used = count * size + (count - 1) * space
    offset = GRID * (((span - used) // 2) // GRID)
    return count, offset


def mim_box(w, l, x=0, y=0):
    """The MIM layer's box of a unit whose MIM has its lower left corner at (x, y)."""
    return db.Box(x, y, x + w, y + l)


def outline(w, l, x=0, y=0):
    """The unit's extent, which is its Metal5 bottom plate."""
    return mim_box(w, l, x, y).enlarged(M5_ENCLOSE_MIM, M5_ENCLOSE_MIM)


def draw_cmim(cell, w, l, x=0, y=0):
    """Draw one cap_cmim of MIM width w and length l (nm) into cell.

    The MIM's lower left corner is at (x, y). Its value is that of the kit's
    model with the same w and l, and Magic extracts it as cap_cmim with w, l
    equal to the MIM's sides. Returns {"top": Plate, "bottom": Plate}, the top
    plate being cap_cmim's first terminal (PLUS, TopMetal1) and the bottom plate
    its second (MINUS, Metal5). The top plate's lead must leave the MIM on
    TopMetal1 only, and nothing else on TopMetal1 may come within
    TM1_SPACE_MIM of the MIM.
    """
    check_size(w, l)
    check_grid(x, y)

    mim = mim_box(w, l, x, y)
    bottom = outline(w, l, x, y)

    # Vmim array
    columns, x_offset = _cuts(w, TOPVIA1_SIZE, VMIM_SPACE, CUT_MARGIN)
    rows, y_offset = _cuts(l, TOPVIA1_SIZE, VMIM_SPACE, CUT_MARGIN)
    pitch = TOPVIA1_SIZE + VMIM_SPACE
    vmim = _index(cell, VMIM)
    cuts = db.Box()
    for row in range(rows):
        for column in range(columns):
            left = x + x_offset + column * pitch
            bottom_edge = y + y_offset + row * pitch
            cut = db.Box(left, bottom_edge, left + TOPVIA1_SIZE, bottom_edge + TOPVIA1_SIZE)
            cell.shapes(vmim).insert(cut)
            cuts += cut

    # Magic counts TopMetal1 beyond its contact region as wiring over the
    # Metal5 plate, so the top plate only just encloses the cuts (TV1.d).
    # Over a single row or column of cuts it is widened to TM1.a.
    top = cuts.enlarged(TM1_ENCLOSE_TOPVIA1, TM1_ENCLOSE_TOPVIA1)
    grow_x = GRID * -(-max(TM1_WIDTH - top.width(), 0) // (2 * GRID))
    grow_y = GRID * -(-max(TM1_WIDTH - top.height(), 0) // (2 * GRID))
    top = top.enlarged(grow_x, grow_y)
    if not top.inside(mim.enlarged(-TM1_INSET_MIM, -TM1_INSET_MIM)):
        raise ValueError(f"top plate of TM1.a does not fit {TM1_INSET_MIM} nm inside a {w} x {l} nm MIM")

    cell.shapes(_index(cell, MIM)).insert(mim)
    cell.shapes(_index(cell, METAL5)).insert(bottom)
    cell.shapes(_index(cell, TOPMETAL1)).insert(top)
    return {"top": Plate(TOPMETAL1, top), "bottom": Plate(METAL5, bottom)}


def _via_array(cell, box, size, space, below, above, cut, enclose_below, enclose_above):
    columns, x_offset = _cuts(box.width(), size, space, 0)
    rows, y_offset = _cuts(box.height(), size, space, 0)
    pitch = size + space
    cuts = _index(cell, cut)
    for row in range(rows):
        for column in range(columns):
            left = box.left + x_offset + column * pitch
            low = box.bottom + y_offset + row * pitch
            cell.shapes(cuts).insert(db.Box(left, low, left + size, low + size))
    cell.shapes(_index(cell, below)).insert(box.enlarged(enclose_below, enclose_below))
    cell.shapes(_index(cell, above)).insert(box.enlarged(enclose_above, enclose_above))
    return rows * columns


def draw_topvia1(cell, box):
    """Fill box with TopVia1 cuts and draw Metal5 and TopMetal1 around them; returns the cut count.

    Use it outside a MIM only. The metals are box grown by TV1.c and TV1.d.
    """
    check_grid(box.left, box.bottom, box.right, box.top)
    return _via_array(cell, box, TOPVIA1_SIZE, TOPVIA1_SPACE, METAL5, TOPMETAL1, TOPVIA1,
                      M5_ENCLOSE_TOPVIA1, TM1_ENCLOSE_TOPVIA1)


def draw_via4(cell, box):
    """Fill box with Via4 cuts and draw Metal4 and Metal5 around them; returns the cut count.

    Both metals are box grown by the endcap enclosure (Vn.c1) on every side,
    and the array spacing of Vn.b1 is used in both directions.
    """
    check_grid(box.left, box.bottom, box.right, box.top)
    return _via_array(cell, box, VIA4_SIZE, VIA4_SPACE_ARRAY, METAL4, METAL5, VIA4,
                      METAL_ENDCAP_VIA4, METAL_ENDCAP_VIA4)


def unit_violations(cell):
    """Names of the unit rules that cell's shapes break: MIM.c, MIM.d, TV1.d and the top plate inside the MIM.

    The cell holds one unit as draw_cmim draws it. A cell without one of the
    four layers raises.
    """
    layout = cell.layout()

    def region(layer):
        found = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        if found.is_empty():
            raise ValueError(f"{cell.name} has no shapes on {layer}")
        return found.merged()

    metal5, capacitor, cuts, plate = region(METAL5), region(MIM), region(VMIM), region(TOPMETAL1)
    broken = []
    if not (capacitor - metal5).is_empty() or not metal5.enclosing_check(capacitor, M5_ENCLOSE_MIM).is_empty():
        broken.append("MIM.c")
    if not (cuts - capacitor).is_empty() or not capacitor.enclosing_check(cuts, MIM_ENCLOSE_TOPVIA1).is_empty():
        broken.append("MIM.d")
    if not (cuts - plate).is_empty() or not plate.enclosing_check(cuts, TM1_ENCLOSE_TOPVIA1).is_empty():
        broken.append("TV1.d")
    if not (plate - capacitor).is_empty():
        broken.append("top plate inside MIM")
    return broken
