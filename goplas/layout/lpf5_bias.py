"""Layout of the lpf5_bias cell, drawn from the netlist that xschem writes for it.

    python -m goplas.layout.lpf5_bias build/spice/lpf5_bias.spice build/gds/lpf5_bias.gds

Every device takes its sizes from the netlist. The floorplan names the devices
of each row; a device that it does not name goes to the end of its row.
"""

import sys
from dataclasses import dataclass

import klayout.db as db

from goplas.layout import mos, resistor, rules, taps
from goplas.layout.ota import (Placed, copies, cover_row, feed_rail, ordered, parse_device, read_subckt, strap_rows,
                               tie_sources)
from goplas.layout.route import Channel, label_ports

CELL = "lpf5_bias"
PORTS = ("vdd", "vss", "ib1", "ib2", "ib3", "ib4", "ib5")
SUPPLY = {"sg13_hv_pmos": "vdd", "sg13_hv_nmos": "vss"}
# Floorplan: rows from the left, a name in brackets is drawn mirrored and NAME:k is the k-th
# part of a device split in equal parts. The degenerated PMOS of the reference pair (MPR) sits
# in the middle of the PMOS row in its own well, between the halves of its diode partner (MPA).
# The NMOS mirror pair (MNA, MNB) shares one centroid in the middle of the NMOS row, with the
# outputs in mirrored pairs about it. The start-up devices go to the left ends.
PMOS_ROW = ["MPU1", "MPU2", "MPU3", "MPU4", "MPA:1", "MPR", "[MPA:2]"]
NMOS_ROW = ["MNK", "MNI", "MNO1", "MNO2", "MNO3:1", "MNA:1", "MNB:1", "[MNB:2]", "[MNA:2]", "[MNO3:2]",
            "[MNO4]", "[MNO5]"]

# Spacing between neighbours in a row, between a row and its ring, and around the channel
DEVICE_GAP = 300
RING_CLEARANCE = 300
CHANNEL_MARGIN = 600
RESISTOR_GAP = 3000
# Between the resistor's implant and halo block and its ring: EXTB.c and pSD.b with room to spare
RESISTOR_RING_CLEARANCE = 1000


def parse_line(where, line):
    if resistor.is_rppd(line):
        return resistor.parse_line(where, line)
    return parse_device(where, line)


def read_bias(path):
    return read_subckt(path, CELL, parse_line)


# Rows of transistors

def own_well(device):
    """Whether a PMOS has its body on its own source; raises for a body that this floorplan can't tie."""
    body, source = device.terminal("b"), device.terminal("s")
    supply = SUPPLY[device.model]
    if body == supply:
        return False
    if device.model == "sg13_hv_pmos" and body == source:
        return True
    raise ValueError(f"{device.where}: {device.name}: bulk on {body}; this floorplan ties every "
                     f"{device.model} bulk to {supply}" + " or to its own source" * (device.model == "sg13_hv_pmos"))


def slot(drawn, orientation):
    """The device's footprint widened to be symmetric about its Activ.

    A device's pads make its footprint lopsided, so rows placed on bare
    footprints would put a mirrored neighbour at another distance than an
    unmirrored one. Equal slots keep equal devices at equal pitches.
    """
    footprint = db.Trans(orientation) * mos.footprint(drawn.cell)
    activ = db.Trans(orientation) * drawn.cell.bbox(rules.layer(drawn.cell.layout(), "Activ"))
    overhang = max(activ.left - footprint.left, footprint.right - activ.right)
    return db.Box(activ.left - overhang, footprint.bottom, activ.right + overhang, footprint.top)


def keep_outs(islands):
    """Boxes that the row's well must leave free: each well of another net grown by NW.b1.

    Neighbouring boxes closer than NW.a merge into their bounding box, so that
    the row's well leaves no sliver between them.
    """
    boxes = [island.enlarged(rules.NWELL_SPACE_OTHER_NET, rules.NWELL_SPACE_OTHER_NET) for island in islands]
    merged = True
    while merged:
        merged = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                if boxes[first].enlarged(rules.NWELL_WIDTH - 1, rules.NWELL_WIDTH - 1).overlaps(boxes[second]):
                    boxes[first] += boxes.pop(second)
                    merged = True
                    break
            if merged:
                break
    return boxes


def draw_row(layout, devices, plan, kind, cell=CELL):
    """One row of transistors in its own cell, inside a guard ring.

    The NMOS row has its pads upwards and its sources towards the vss side of
    the ring below; the PMOS row is mirrored top to bottom, so its pads point
    down and its sources up towards vdd. A PMOS with its body on its source
    keeps NW.b1 of p substrate between its well and the ring's well.
    """
    supply = "vss" if kind == "n" else "vdd"
    row = layout.create_cell(f"{cell}_{kind}row")
    placed, islands, wells = [], [], []
    cursor = None
    for device, mirrored, part, parts in ordered(devices, plan):
        apart = own_well(device)
        to_rail = device.terminal("s") == supply
        w = rules.nanometres(device.params["w"] / parts * 1e6)
        l = rules.nanometres(device.params["l"] * 1e6)
        for copy in range(copies(device)):
            name = f"{cell}_{device.name}" + f"_{part}" * (parts > 1) + f"_{copy + 1}" * (copies(device) > 1)
            drawn = mos.draw_mos(layout, name, device.model, w, l, int(device.params["ng"]) // parts,
                                 source_pad=not to_rail, own_well=apart)
            if kind == "n":
                orientation = db.Trans.M90 if mirrored else db.Trans.R0
            else:
                orientation = db.Trans.R180 if mirrored else db.Trans.M0
            footprint = slot(drawn, orientation)
            x = 0 if cursor is None else cursor - footprint.left

            # wells of other nets keep NW.b1 apart
            if drawn.well is not None:
                well = db.Trans(orientation) * drawn.well
                others = wells + islands if apart else islands
                x = max([x] + [other.right + rules.NWELL_SPACE_OTHER_NET - well.left for other in others])
            trans = db.Trans(orientation, x, 0)
            row.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            placed.append(Placed(device, drawn, trans))
            if drawn.well is not None:
                (islands if apart else wells).append(trans * drawn.well)
            cursor = x + footprint.right + DEVICE_GAP

    oxide = cover_row(layout, row, placed, kind)

    # ring, and sources tied to the rail side
    inner = oxide.enlarged(rules.TGO_SPACE_ACTIV, rules.TGO_SPACE_ACTIV)
    for one in placed:
        inner += one.trans * mos.footprint(one.mos.cell)
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    keep_out = keep_outs(islands)
    for box in keep_out:
        inner += box.enlarged(rules.NWELL_ENCLOSE_NTIE, rules.NWELL_ENCLOSE_NTIE)
    ring = taps.guard_ring(row, inner, "p" if kind == "n" else "n", keep_out=keep_out)
    tie_sources(row, placed, inner, kind, supply)
    return row, placed, ring


# Resistor

@dataclass
class ResistorPad:
    net: str
    box: db.Box


def chains(resistors, transistors, ports):
    """The rppd as chains in series: lists of (instance, reversed) from one free end to the other.

    Two rppd of equal width and one copy each form a chain where they share a
    net that nothing else reaches. Every other rppd copy is a chain of its own.
    """
    reached = {}
    for device in transistors:
        for net in device.nets:
            reached[net] = reached.get(net, 0) + 1
    for port in ports:
        reached[port] = reached.get(port, 0) + 1
    ends = {}
    for device in resistors:
        for role in ("p", "m"):
            ends.setdefault(device.terminal(role), []).append(device)

    def joins(net):
        pair = ends.get(net, [])
        return (net not in reached and len(pair) == 2 and pair[0] is not pair[1]
                and all(device.m == 1 for device in pair) and pair[0].w == pair[1].w)

    found, used = [], set()
    for device in resistors:
        if device.name in used or device.m > 1:
            continue
        free = [role for role in ("p", "m") if not joins(device.terminal(role))]
        if len(free) == 2 or not free:
            continue
        chain, current, reverse = [], device, free[0] == "m"
        while True:
            chain.append((current, reverse))
            used.add(current.name)
            far = current.terminal("p" if reverse else "m")
            if not joins(far):
                break
            current = next(other for other in ends[far] if other is not current)
            reverse = current.terminal("m") == far
        found.append(chain)
    for device in resistors:
        if device.name in used:
            continue
        if device.m == 1 and all(joins(device.terminal(role)) for role in ("p", "m")):
            raise ValueError(f"{device.where}: {device.name}: rppd in a loop that reaches nothing else")
        found += [[(device, False)] for _ in range(device.m)]
    return found


def draw_resistors(layout, resistors, transistors, ports):
    """Every chain of rppd side by side in one cell inside a p+ ring; returns the cell, its pads and its ring."""
    cell = layout.create_cell(f"{CELL}_res")
    pads = []
    x = 0
    for device in resistors:
        if device.terminal("b") != "vss":
            raise ValueError(f"{device.where}: {device.name}: body on {device.terminal('b')}; this floorplan "
                             f"places every rppd over the substrate, which is vss")
    for index, chain in enumerate(chains(resistors, transistors, ports)):
        first, reverse_first = chain[0]
        last, reverse_last = chain[-1]
        if len(chain) == 1:
            lengths = resistor.segment_lengths(first.l)
        else:
            lengths = [device.l for device, _ in chain]
        name = f"{CELL}_" + "_".join(device.name for device, _ in chain)
        if any(other.name == name for other in layout.each_cell()):
            name += f"_{index + 1}"
        drawn = resistor.draw_rppd(layout, name, first.w, lengths)
        extent = drawn.cell.bbox()
        trans = db.Trans(x - extent.left, 0)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        pads.append(ResistorPad(first.terminal("m" if reverse_first else "p"), trans * drawn.pads["p"]))
        pads.append(ResistorPad(last.terminal("p" if reverse_last else "m"), trans * drawn.pads["m"]))
        x += extent.width() + RESISTOR_RING_CLEARANCE
    inner = cell.bbox().enlarged(RESISTOR_RING_CLEARANCE, RESISTOR_RING_CLEARANCE)
    ring = taps.guard_ring(cell, inner, "p")
    return cell, pads, ring


# The cell

def build(subckt):
    """The lpf5_bias layout from its subcircuit; returns (layout, top cell)."""
    missing = set(PORTS) - set(subckt.ports)
    if missing:
        raise ValueError(f"subcircuit {subckt.name} lacks the ports {', '.join(sorted(missing))}")
    transistors = [device for device in subckt.devices if device.model in mos.MODELS]
    resistors = [device for device in subckt.devices if device.model == resistor.MODEL]
    others = [device.name for device in subckt.devices if device not in transistors + resistors]
    if others:
        raise ValueError(f"{', '.join(others)}: this floorplan places only MOS devices and rppd")
    if not resistors:
        raise ValueError(f"subcircuit {subckt.name} holds no rppd")
    layout = rules.new_layout()
    top = layout.create_cell(CELL)

    # rows and the resistor
    nrow, nplaced, nring = draw_row(layout, [d for d in transistors if d.model == "sg13_hv_nmos"], NMOS_ROW, "n")
    prow, pplaced, pring = draw_row(layout, [d for d in transistors if d.model == "sg13_hv_pmos"], PMOS_ROW, "p")
    rcell, rpads, rring = draw_resistors(layout, resistors, transistors, subckt.ports)

    # tracks: every net that a strap reaches, those reached mostly from below low in the channel
    reach = {}
    for one in nplaced + pplaced:
        for role in one.mos.pads:
            reach.setdefault(one.device.terminal(role), []).append(1 if one.mos.is_pmos else -1)
    for pad in rpads:
        reach.setdefault(pad.net, []).append(1)
    reach.setdefault("vss", []).append(1)
    for port in PORTS:
        if port not in ("vdd", "vss") and port not in reach:
            raise ValueError(f"port {port} reaches no device")
    nets = sorted(reach, key=lambda net: sum(reach[net]) / len(reach[net]))

    # place: NMOS row at the origin, channel above it, PMOS row and resistor above the channel
    channel = Channel(nring.outer.top + CHANNEL_MARGIN, nets)
    well_margin = rules.NWELL_ENCLOSE_NTIE
    upper = channel.top + CHANNEL_MARGIN + well_margin
    poffset = db.Trans(0, upper - pring.outer.bottom)
    roffset = db.Trans(pring.outer.right + well_margin + RESISTOR_GAP - rring.outer.left, upper - rring.outer.bottom)
    top.insert(db.CellInstArray(nrow.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(prow.cell_index(), poffset))
    top.insert(db.CellInstArray(rcell.cell_index(), roffset))
    for one in pplaced:
        one.trans = poffset * one.trans

    # straps: Metal2 up from the NMOS row, Metal4 down from the PMOS row and the resistor
    strap_rows(top, channel, nplaced, pplaced)
    for pad in rpads:
        channel.strap(top, pad.net, roffset * pad.box, "Metal4")

    # supply tracks, fed from the ring sides along the channel
    side = nring.sides["top"]
    feed_rail(top, channel, "vss", side.left + taps.TIE_WIDTH // 2, side.center().y, upward=True)
    side = roffset * rring.sides["bottom"]
    feed_rail(top, channel, "vss", side.right - taps.TIE_WIDTH // 2, side.center().y, upward=False)
    if "vdd" in reach:
        side = poffset * pring.sides["bottom"]
        feed_rail(top, channel, "vdd", side.left + taps.TIE_WIDTH // 2, side.center().y, upward=False)

    # ports
    tracks = channel.draw_tracks(top)
    label_ports(top, tracks, PORTS, poffset * pring.sides["top"], nring.sides["bottom"])
    return layout, top


def main(argv=None):
    return rules.layout_main(CELL, read_bias, build, argv)


if __name__ == "__main__":
    sys.exit(main())
