"""Parts shared by the cap_cmim array generators: netlist devices, channel routing, dummy ties and port labels."""

import itertools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from goplas.layout import mim
from goplas.spice import SpiceError, joined_lines, nanometres, parameters, read_netlist_text, whole

DEVICE = "cap_cmim"

# Port shapes and their texts go on the pin datatype, which Magic reads as a port.
PIN_DATATYPE = 2
METAL4_PIN = (50, PIN_DATATYPE)
METAL5_PIN = (67, PIN_DATATYPE)
TOPMETAL1_PIN = (126, PIN_DATATYPE)
BOUNDARY = (189, 0)

# Routing widths
LEAD = 2000
TRACK = 2000
TRUNK = 3000

# Metal5 lines wider than 10 um with a long parallel run need 600 nm (Mn.f).
M5_SPACE_WIDE = 600

# A TopMetal1 track must keep TM1.b from the top plates beside it, which sit
# TM1_INSET_MIM inside their MIM. That is further than MIM.e asks.
TM1_CLEAR_MIM = max(mim.TM1_SPACE - mim.TM1_INSET_MIM, mim.TM1_SPACE_MIM)

# Dummy tab, measured outward from the bottom plate's edge
TAB_WIDTH = 2000
TAB_TOPVIA1 = (600, 2600)
TAB_VIA4 = (3000, 5000)
TAB_VIA4_WIDTH = 1600
RING_M4 = (2800, 5200)
TAB_LENGTH = 5200
TRUNK_GAP = 1700


# Netlist devices

@dataclass(frozen=True)
class Device:
    name: str
    top: str
    bottom: str
    w: int              # nm
    l: int              # nm
    multiplier: float
    line: int


PARAMETER_UNITS = {"w": "m", "l": "m", "m": ""}


def read_device(where, line):
    """One cap_cmim line as a Device, its sizes in nm and checked before anything is drawn."""
    words = line.split()
    name = words[0]
    positional = [word for word in words if "=" not in word]
    if positional != words[:len(positional)]:
        raise SpiceError(f"{where}: {name}: a node or model after the parameters")
    if len(positional) < 2:
        raise SpiceError(f"{where}: {name}: no nodes or model")
    if positional[-1] != DEVICE:
        raise SpiceError(f"{where}: {name}: model {positional[-1]}, only {DEVICE} units are drawn")
    if name[0] not in "CcXx":
        raise SpiceError(f"{where}: {name}: {DEVICE} needs a device name starting C or X")
    if len(positional) != 4:
        raise SpiceError(f"{where}: {name}: {len(positional) - 2} nets, {DEVICE} takes 2")
    try:
        params = parameters(words[4:], PARAMETER_UNITS)
        if not {"w", "l"} <= params.keys():
            raise ValueError("needs w and l")
        multiplier = whole(params.get("m", 1), "m")
        w, l = nanometres(params["w"]), nanometres(params["l"])
        mim.check_size(w, l)
    except ValueError as error:
        raise SpiceError(f"{where}: {name}: {error}") from None
    return positional[1], positional[2], int(w), int(l), multiplier


def read_devices(path, cell):
    """Ports and cap_cmim devices of one subcircuit; any other line or a garbled one raises with its line."""
    text = read_netlist_text(path)
    ports, body, inside = None, [], False
    for number, line in joined_lines(text, path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = tuple(words[2:]), True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append((number, line))
    if ports is None:
        raise SpiceError(f"{path}: no subcircuit {cell}")
    if inside:
        raise SpiceError(f"{path}: subcircuit {cell} has no .ends")

    devices = []
    for number, line in body:
        top, bottom, w, l, multiplier = read_device(f"{path}:{number}", line)
        devices.append(Device(line.split()[0], top, bottom, w, l, multiplier, number))
    return ports, devices


# Channel assignment

def assign_sides(lines, fixed=None):
    """Pick, for each line of units, which side each net's units connect to.

    lines[i] is the set of nets present in line i. Channel k lies below line
    k, so channel 0 and channel n are the outer ones. A line with two nets
    sends one to each side. fixed[k], when given, counts tracks that channel k
    holds besides these. Returns (sides, channels): sides[i] maps net to -1
    (low) or +1 (high), and channels[k] lists the nets whose tracks run in
    channel k, from low to high.
    """
    count = len(lines)
    options = []
    for present in lines:
        present = sorted(present)
        if len(present) == 2:
            options.append([{present[0]: -1, present[1]: 1}, {present[0]: 1, present[1]: -1}])
        elif len(present) == 1:
            options.append([{present[0]: -1}, {present[0]: 1}])
        elif not present:
            options.append([{}])
        else:
            raise ValueError(f"a line holds {len(present)} nets ({', '.join(map(str, present))}), at most two fit")

    def channels_of(sides):
        channels = [[] for _ in range(count + 1)]
        for index, chosen in enumerate(sides):
            for net, side in chosen.items():
                channels[index + (side > 0)].append((side, net))
        ordered = []
        for tracks in channels:
            nets = [net for _, net in sorted(tracks, key=lambda track: -track[0])]
            ordered.append(list(dict.fromkeys(nets)))
        return ordered

    def cost(sides):
        channels = channels_of(sides)
        widest = max(len(tracks) + (fixed[k] if fixed else 0) for k, tracks in enumerate(channels))
        outer = len(channels[0]) + len(channels[-1])
        total = sum(len(tracks) for tracks in channels)
        asymmetry = sum(sorted(channels[k]) != sorted(channels[count - k]) for k in range(count + 1))
        return widest, outer, total, asymmetry

    best = min(itertools.product(*options), key=cost)
    return list(best), channels_of(best)


# Geometry

def snap_up(value):
    return -mim.GRID * (-value // mim.GRID)


def column_gap(tracks):
    """MIM to MIM distance across a column channel of TopMetal1 tracks."""
    return snap_up(2 * TM1_CLEAR_MIM + max(tracks, 1) * TRACK + max(tracks - 1, 0) * mim.TM1_SPACE)


def row_gap(tracks):
    """MIM to MIM distance across a row channel of Metal5 tracks."""
    plates = 2 * M5_SPACE_WIDE + max(tracks, 1) * TRACK + max(tracks - 1, 0) * M5_SPACE_WIDE
    return snap_up(plates + 2 * mim.M5_ENCLOSE_MIM)


def track_centres(low_edge, high_edge, tracks, space):
    """Centres of tracks spread across a channel between two edges, low to high."""
    if tracks == 1:
        return [mim.GRID * ((low_edge + high_edge) // (2 * mim.GRID))]
    first = low_edge + (high_edge - low_edge - tracks * TRACK - (tracks - 1) * space) // 2 + TRACK // 2
    return [mim.GRID * ((first + index * (TRACK + space)) // mim.GRID) for index in range(tracks)]


def outward(box, direction, near, far, half_width):
    """A box beside box's edge on the named side, from near to far past that edge, centred on the edge."""
    centre = box.center()
    if direction == "up":
        return db.Box(centre.x - half_width, box.top + near, centre.x + half_width, box.top + far)
    if direction == "down":
        return db.Box(centre.x - half_width, box.bottom - far, centre.x + half_width, box.bottom - near)
    if direction == "right":
        return db.Box(box.right + near, centre.y - half_width, box.right + far, centre.y + half_width)
    return db.Box(box.left - far, centre.y - half_width, box.left - near, centre.y + half_width)


def span(a, b):
    return min(a, b), max(a, b)


# Dummy ring

def ring_direction(column, row, columns, rows):
    return "down" if row == 0 else "up" if row == rows - 1 else "left" if column == 0 else "right"


def draw_dummy_tie(cell, plate, direction):
    """Tie a ring dummy's top plate to its bottom plate on an outward Metal5 tab, and the tab to the Metal4 ring."""
    shapes = lambda layer: cell.shapes(cell.layout().layer(*layer))
    shapes(mim.METAL5).insert(outward(plate, direction, -mim.M5_ENCLOSE_MIM, TAB_LENGTH, TAB_WIDTH // 2))
    lead = outward(plate, direction, -min(plate.width(), plate.height()) // 2, TAB_TOPVIA1[1], LEAD // 2)
    shapes(mim.TOPMETAL1).insert(lead)
    middle = sum(TAB_TOPVIA1) // 2
    via = outward(plate, direction, middle - mim.TOPVIA1_SIZE // 2, middle + mim.TOPVIA1_SIZE // 2, mim.TOPVIA1_SIZE // 2)
    mim.draw_topvia1(cell, via)
    mim.draw_via4(cell, outward(plate, direction, TAB_VIA4[0], TAB_VIA4[1], TAB_VIA4_WIDTH // 2))


def draw_ring(cell, outline):
    """The Metal4 ring around outline that the dummy tabs land on; returns the box of its lower left corner."""
    ring = db.Region(outline.enlarged(RING_M4[1], RING_M4[1])) - db.Region(outline.enlarged(RING_M4[0], RING_M4[0]))
    cell.shapes(cell.layout().layer(*mim.METAL4)).insert(ring)
    corner = outline.enlarged(RING_M4[1], RING_M4[1])
    side = RING_M4[1] - RING_M4[0]
    return db.Box(corner.left, corner.bottom, corner.left + side, corner.bottom + side)


def label(cell, name, layer, box):
    """A port: its pin shape and its name on the pin datatype of its metal."""
    shapes = cell.shapes(cell.layout().layer(*layer))
    shapes.insert(box)
    shapes.insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
