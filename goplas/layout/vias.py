"""Contacts, vias and via stacks between Metal1 and Metal5."""

import klayout.db as db

from goplas.layout import rules

# Pads of a lone stack; a pad meets its metal's minimum area by itself
PAD = {"Metal1": 300, "Metal2": 380, "Metal3": 380, "Metal4": 380, "Metal5": 380}


def square(center_x, center_y, size):
    half = size // 2
    return db.Box(center_x - half, center_y - half, center_x - half + size, center_y - half + size)


def draw(cell, name, box):
    cell.shapes(rules.layer(cell.layout(), name)).insert(box)
    return box


def fit(length, size, space, margin):
    """How many cuts of a size fit in a length, keeping a margin at both ends (at least one)."""
    return max(1, (length - 2 * margin + space) // (size + space))


def cut_positions(low, high, size, space, margin):
    """Lower edges of cuts spread evenly and centred over [low, high], on the grid."""
    count = fit(high - low, size, space, margin)
    span = count * size + (count - 1) * space
    start = low + rules.snap((high - low - span) / 2)
    return [start + index * (size + space) for index in range(count)]


def contact_column(cell, center_x, low, high, margin=rules.ACTIV_ENCLOSE_CONT):
    """A column of contacts centred on x between low and high; returns their boxes."""
    size = rules.CONT_SIZE
    boxes = []
    for bottom in cut_positions(low, high, size, rules.CONT_SPACE, margin):
        boxes.append(draw(cell, "Cont", db.Box(center_x - size // 2, bottom, center_x + size // 2, bottom + size)))
    return boxes


def contact_row(cell, center_y, low, high, margin=rules.ACTIV_ENCLOSE_CONT):
    """A row of contacts centred on y between low and high; returns their boxes."""
    size = rules.CONT_SIZE
    boxes = []
    for left in cut_positions(low, high, size, rules.CONT_SPACE, margin):
        boxes.append(draw(cell, "Cont", db.Box(left, center_y - size // 2, left + size, center_y + size // 2)))
    return boxes


def contact_line(cell, box, margin=rules.ACTIV_ENCLOSE_CONT):
    """Contacts along the long axis of a box, in its middle."""
    center = box.center()
    if box.width() >= box.height():
        return contact_row(cell, center.y, box.left, box.right, margin)
    return contact_column(cell, center.x, box.bottom, box.top, margin)


def via(cell, lower, center_x, center_y):
    """One cut from a metal to the metal above it, without pads."""
    name = rules.VIAS[rules.METALS.index(lower)]
    return draw(cell, name, square(center_x, center_y, rules.VIA_SIZE))


def via_stack(cell, center_x, center_y, lower, upper, pads=True):
    """Single cuts from metal `lower` up to metal `upper` at one point, with square pads.

    Pads of the end layers can be left out where a wire of that layer already
    encloses the cut.
    """
    first, last = rules.METALS.index(lower), rules.METALS.index(upper)
    if last <= first:
        raise ValueError(f"no via from {lower} up to {upper}")
    for level in range(first, last):
        via(cell, rules.METALS[level], center_x, center_y)
    for level in range(first, last + 1):
        metal = rules.METALS[level]
        if pads is True or (pads == "inner" and first < level < last):
            draw(cell, metal, square(center_x, center_y, PAD[metal]))
