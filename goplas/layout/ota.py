"""Layout of the ota cell, drawn from the netlist that xschem writes for it.

    python -m goplas.layout.ota build/spice/ota.spice build/gds/ota.gds

Every device takes its sizes from the netlist, so a change of sizing needs no
edit here. The floorplan names the devices of each row; a device that it does
not name goes to the end of its row.
"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from goplas.layout import mim, mos, rules, taps, vias
from goplas.spice import SpiceError, joined_lines, nanometres, parameters, read_netlist_text, whole
from goplas.layout.route import STRAP, Channel, label_ports
from goplas.layout.vias import draw

CELL = "ota"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1b", "phi2", "phi2b")
SUPPLY = {"sg13_hv_pmos": "vdd", "sg13_hv_nmos": "vss"}
CLOCK_COMPLEMENTS = ("phi1b", "phi2b")
TERMINALS = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("top", "bottom")}
# Floorplan: rows from the left, a name in brackets is drawn mirrored and
# NAME:k is the k-th part of a device split in equal parts. Matched pairs sit
# mirror-symmetric, and the input pair's halves share one centroid (ABBA).
PMOS_ROW = ["MPB", "MPBN", "MPBN2", "MPBP2", "MPT", "MPS3", "MPL1", "MPC1",
            "MP1:1", "MP2:1", "[MP2:2]", "[MP1:2]", "[MPC2]", "[MPL2]", "[MPS7]"]
NMOS_ROW = ["MNBN", "MNBN2", "MNBP2", "MS1", "MS2", "MS3", "MS4", "MNS1", "MNC1",
            "[MNC2]", "[MNS2]", "[MS8]", "[MS7]", "[MS6]", "[MS5]"]
CAP_ROW = ["CS1", "CR1", "CR2", "CS2"]
# Common-mode loop tracks as one block: each refresh top plate sits as far from cmfb and from the
# other side's bottom plate as its partner does, with a quiet bias track between it and the bottom
# plates. A top plate carries its output on phi2, so an unequal coupling onto the cmfb side moves
# the output common mode with the differential output.
LOOP_TRACKS = ["cr_tp", "vbn", "cr_bp", "cmfb", "cr_bn", "vbn2", "cr_tn"]

# Spacing between neighbours in a row, between a row and its ring, and around the channel
DEVICE_GAP = 300
RING_CLEARANCE = 300
CHANNEL_MARGIN = 600
CAP_GAP = 3000

# Cap terminals: the top plate's TopMetal1 lead and its landing below the plate
LEAD = 2100
LANDING_GAP = 1000
LANDING_CUTS = 2


# Netlist

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    params: dict
    where: str = ""

    def terminal(self, role):
        return self.nets[TERMINALS[self.model].index(role)]


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)


PARAMETER_UNITS = {"sg13_hv_nmos": {"w": "m", "l": "m", "ng": "", "m": ""},
         "sg13_hv_pmos": {"w": "m", "l": "m", "ng": "", "m": ""},
         "cap_cmim": {"w": "m", "l": "m", "m": ""}}


def parse_device(where, line):
    """One device line; every size is checked against the ranges of the rules before anything is drawn."""
    words = line.split()
    name = words[0]
    positional = [word for word in words if "=" not in word]
    if positional != words[:len(positional)]:
        raise SpiceError(f"{where}: {name}: a node or model after the parameters")
    if len(positional) < 2:
        raise SpiceError(f"{where}: {name}: no nodes or model")
    model = positional[-1].lower()
    if model not in TERMINALS:
        raise SpiceError(f"{where}: {name}: model {positional[-1]} is not one this layout draws "
                         f"({', '.join(TERMINALS)})")
    letters = "MX" if model in mos.MODELS else "CX"
    if name[0].upper() not in letters:
        raise SpiceError(f"{where}: {name}: {model} needs a device name starting {' or '.join(letters)}")
    nets = tuple(positional[1:-1])
    if len(nets) != len(TERMINALS[model]):
        raise SpiceError(f"{where}: {name}: {len(nets)} nets, {model} takes {len(TERMINALS[model])}")

    try:
        params = parameters(words[len(positional):], PARAMETER_UNITS[model])
        missing = sorted(set(PARAMETER_UNITS[model]) - {"m"} - set(params))
        if missing:
            raise ValueError(f"no {', '.join(missing)}")
        params["m"] = whole(params.get("m", 1), "m")
        if model in mos.MODELS:
            mos.check_size(model, nanometres(params["w"]), nanometres(params["l"]), params["ng"])
            params["ng"] = int(params["ng"])
        else:
            mim.check_size(nanometres(params["w"]), nanometres(params["l"]))
    except ValueError as error:
        raise SpiceError(f"{where}: {name}: {error}") from None
    return Device(name, model, nets, params, where)


def read_subckt(path, name=CELL, parse=parse_device):
    """The devices of one subcircuit of a SPICE netlist; a line that can't be read raises SpiceError.

    parse reads one device line; a cell with other primitives passes its own.
    """
    found = None
    for number, line in joined_lines(read_netlist_text(path), path):
        words = line.split()
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                found = Subckt(name, tuple(words[2:]))
            continue
        if keyword == ".ends":
            if not found.devices:
                raise SpiceError(f"{path}:{number}: subcircuit {name} holds no device")
            return found
        if keyword.startswith("."):
            raise SpiceError(f"{path}:{number}: {words[0]} inside {name} is not read")
        device = parse(f"{path}:{number}", line)
        if any(plain_name(other.name) == plain_name(device.name) for other in found.devices):
            raise SpiceError(f"{path}:{number}: {device.name}: {plain_name(device.name)} given twice")
        found.devices.append(device)
    raise SpiceError(f"{path}: no complete subcircuit {name} (.subckt {name} to .ends)")


def plain_name(device_name):
    """The schematic's name of an instance: xschem's LVS netlist doubles the first letter (MMP1, CCS1)."""
    if len(device_name) > 2 and device_name[0].upper() in "MXC" and device_name[1].upper() in "MC":
        return device_name[1:]
    return device_name


def copies(device):
    return device.params.get("m", 1)


# Rows of transistors

@dataclass
class Placed:
    device: Device
    mos: mos.Mos
    trans: db.Trans

    def pad(self, role):
        return self.trans * self.mos.pads[role]


def ordered(devices, plan):
    """Devices in the plan's order as (device, mirrored, part, parts); unplanned ones follow.

    A name that the plan gives as NAME:1, NAME:2 ... is drawn in that many
    parts, each with its share of the fingers. A device whose fingers don't
    divide evenly is drawn whole at its first place.
    """
    by_name = {plain_name(device.name): device for device in devices}
    entries = [(entry.strip("[]").partition(":")[0], entry.startswith("[")) for entry in plan]
    counts = {name: sum(other == name for other, _ in entries) for name, _ in entries}
    rows, seen = [], {}
    for name, mirrored in entries:
        if name not in by_name:
            continue
        device = by_name[name]
        parts = counts[name] if device.model in mos.MODELS and device.params["ng"] % counts[name] == 0 else 1
        part = seen.get(name, 0) + 1
        seen[name] = part
        if part <= parts:
            rows.append((device, mirrored, part, parts))
    rows += [(device, False, 1, 1) for device in devices if plain_name(device.name) not in seen]
    return rows


def check_bulk(device):
    bulk = device.terminal("b")
    if bulk != SUPPLY[device.model]:
        raise ValueError(f"{device.where}: {device.name}: bulk on {bulk}; this floorplan ties every {device.model} bulk to {SUPPLY[device.model]}")


def cover_row(layout, row, placed, kind):
    """ThickGateOx over the whole row, and pSD as well on a PMOS row; returns the oxide box."""
    oxide = db.Box()
    for one in placed:
        oxide += one.trans * one.mos.cell.bbox(rules.layer(layout, "ThickGateOx"))
    draw(row, "ThickGateOx", oxide)
    if kind == "p":
        implant = db.Box()
        for one in placed:
            implant += one.trans * one.mos.cell.bbox(rules.layer(layout, "pSD"))
        draw(row, "pSD", implant)
    return oxide


def tie_sources(row, placed, inner, kind, supply):
    """Metal1 from every source on the supply to the ring's rail side of inner."""
    for one in placed:
        if one.device.terminal("s") != supply:
            continue
        bar = one.trans * one.mos.source_bar
        if kind == "n":
            draw(row, "Metal1", db.Box(bar.left, inner.bottom, bar.right, bar.bottom))
        else:
            draw(row, "Metal1", db.Box(bar.left, bar.top, bar.right, inner.top))


def strap_rows(cell, channel, nplaced, pplaced):
    """Metal2 straps up from the NMOS row's pads and Metal4 straps down from the PMOS row's."""
    for one in nplaced:
        for role in one.mos.pads:
            channel.strap(cell, one.device.terminal(role), one.pad(role))
    for one in pplaced:
        for role in one.mos.pads:
            channel.strap(cell, one.device.terminal(role), one.pad(role), "Metal4")


def feed_rail(cell, channel, net, x, y, upward):
    """A via onto the ring side at (x, y) and a pad on it, strapped to the net's track.

    A ring below the channel is strapped up on Metal2, one above it down on Metal4.
    """
    vias.via(cell, "Metal1", x, y)
    if upward:
        pad = draw(cell, "Metal2", db.Box(x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, y - STRAP // 2 + mos.PAD_LENGTH))
        channel.strap(cell, net, pad)
    else:
        pad = draw(cell, "Metal2", db.Box(x - STRAP // 2, y + STRAP // 2 - mos.PAD_LENGTH, x + STRAP // 2, y + STRAP // 2))
        channel.strap(cell, net, pad, "Metal4")


def draw_row(layout, devices, plan, kind):
    """One row of transistors in its own cell, inside a guard ring.

    The NMOS row has its pads upwards and its sources towards the vss side of
    the ring below; the PMOS row is mirrored top to bottom, so its pads point
    down and its sources up towards vdd.
    """
    supply = "vss" if kind == "n" else "vdd"
    row = layout.create_cell(f"{CELL}_{kind}row")
    placed = []
    cursor = 0
    for device, mirrored, part, parts in ordered(devices, plan):
        check_bulk(device)
        to_rail = device.terminal("s") == supply
        w = rules.nanometres(device.params["w"] / parts * 1e6)
        l = rules.nanometres(device.params["l"] * 1e6)
        for copy in range(copies(device)):
            name = f"{CELL}_{device.name}" + f"_{part}" * (parts > 1) + f"_{copy + 1}" * (copies(device) > 1)
            drawn = mos.draw_mos(layout, name, device.model, w, l, int(device.params["ng"]) // parts, source_pad=not to_rail)
            if kind == "n":
                trans = db.Trans.M90 if mirrored else db.Trans.R0
            else:
                trans = db.Trans.R180 if mirrored else db.Trans.M0
            footprint = db.Trans(trans) * mos.footprint(drawn.cell)
            trans = db.Trans(trans, cursor - footprint.left, 0)
            row.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            placed.append(Placed(device, drawn, trans))
            cursor += footprint.width() + DEVICE_GAP

    oxide = cover_row(layout, row, placed, kind)

    # ring, and sources tied to the rail side
    inner = oxide.enlarged(rules.TGO_SPACE_ACTIV, rules.TGO_SPACE_ACTIV)
    for one in placed:
        inner += one.trans * mos.footprint(one.mos.cell)
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = taps.guard_ring(row, inner, "p" if kind == "n" else "n")
    tie_sources(row, placed, inner, kind, supply)
    return row, placed, ring


# Capacitors

@dataclass
class CapTerminal:
    net: str
    x: int
    top: int


def draw_caps(cell, devices, left, bottom):
    """The capacitors in a row from (left, bottom), each with both terminals brought down to Metal4.

    The top plate leaves its MIM downwards on a TopMetal1 lead to a TopVia1
    landing under the capacitor; the bottom plate takes a Via4 in its lower
    margin. Returns the terminals, each where a Metal4 line down to a track
    starts.
    """
    terminals = []
    x = left
    for device, *_ in ordered(devices, CAP_ROW):
        for _copy in range(copies(device)):
            w = rules.nanometres(device.params["w"] * 1e6)
            l = rules.nanometres(device.params["l"] * 1e6)
            mim_bottom = bottom + LEAD + LANDING_GAP + mim.M5_ENCLOSE_MIM
            plates = mim.draw_cmim(cell, w, l, x + mim.M5_ENCLOSE_MIM, mim_bottom)
            outline = plates["bottom"].box

            # top plate
            middle = rules.snap(outline.center().x)
            draw(cell, "TopMetal1", db.Box(middle - LEAD // 2, bottom, middle + LEAD // 2, plates["top"].box.bottom + LEAD))
            cut_span = LANDING_CUTS * rules.TOPVIA1_SIZE + (LANDING_CUTS - 1) * rules.TOPVIA1_SPACE
            landing_y = bottom + LEAD // 2
            mim.draw_topvia1(cell, vias.square(middle, landing_y, cut_span))
            vias.via_stack(cell, middle, landing_y, "Metal4", "Metal5")
            terminals.append(CapTerminal(device.terminal("top"), middle, landing_y + vias.PAD["Metal4"] // 2))

            # bottom plate
            plate_x = rules.snap(outline.left + (middle - outline.left) / 2)
            plate_y = outline.bottom + mim.M5_ENCLOSE_MIM // 2
            vias.via_stack(cell, plate_x, plate_y, "Metal4", "Metal5", pads="inner")
            draw(cell, "Metal4", vias.square(plate_x, plate_y, vias.PAD["Metal4"]))
            terminals.append(CapTerminal(device.terminal("bottom"), plate_x, plate_y + vias.PAD["Metal4"] // 2))
            x = outline.right + CAP_GAP
    return terminals


# The cell

def build(subckt):
    """The ota layout from its subcircuit; returns (layout, top cell)."""
    missing = set(PORTS) - set(subckt.ports)
    if missing:
        raise ValueError(f"subcircuit {subckt.name} lacks the ports {', '.join(sorted(missing))}")
    transistors = [device for device in subckt.devices if device.model in mos.MODELS]
    capacitors = [device for device in subckt.devices if device.model == "cap_cmim"]
    layout = rules.new_layout()
    top = layout.create_cell(CELL)

    # rows
    nrow, nplaced, nring = draw_row(layout, [d for d in transistors if d.model == "sg13_hv_nmos"], NMOS_ROW, "n")
    prow, pplaced, pring = draw_row(layout, [d for d in transistors if d.model == "sg13_hv_pmos"], PMOS_ROW, "p")

    # tracks: every net that a strap or a capacitor reaches, those reached
    # mostly from below (the NMOS row) low in the channel
    reach = {}
    for one in nplaced + pplaced:
        for role in one.mos.pads:
            reach.setdefault(one.device.terminal(role), []).append(1 if one.mos.is_pmos else -1)
    for device in capacitors:
        for role in ("top", "bottom"):
            reach.setdefault(device.terminal(role), []).append(1)
    # A clock complement that no switch of this cell uses still gets a piece of track next to the
    # clocks, so that the cell keeps every port of the clock bus.
    unused = [port for port in CLOCK_COMPLEMENTS if port in PORTS and port not in reach]
    for port in PORTS:
        if port not in ("vdd", "vss") and port not in reach and port not in unused:
            raise ValueError(f"port {port} reaches no device")
    for port in unused:
        reach[port] = [-1]
    nets = sorted(reach, key=lambda net: sum(reach[net]) / len(reach[net]))
    if all(net in nets for net in LOOP_TRACKS):
        first = min(nets.index(net) for net in LOOP_TRACKS)
        rest = [net for net in nets if net not in LOOP_TRACKS]
        nets = rest[:first] + LOOP_TRACKS + rest[first:]

    # place: NMOS row at the origin, channel above it, PMOS row above the channel
    channel_bottom = nring.outer.top + CHANNEL_MARGIN
    channel = Channel(channel_bottom, nets)
    well_margin = rules.NWELL_ENCLOSE_NTIE
    prow_bottom = channel.top + CHANNEL_MARGIN + well_margin
    poffset = db.Trans(0, prow_bottom - pring.outer.bottom)
    top.insert(db.CellInstArray(nrow.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(prow.cell_index(), poffset))
    for one in pplaced:
        one.trans = poffset * one.trans

    # straps: Metal2 up from the NMOS row, Metal4 down from the PMOS row
    strap_rows(top, channel, nplaced, pplaced)

    # supply tracks, fed from the ring sides along the channel
    if "vss" in reach:
        side = nring.sides["top"]
        feed_rail(top, channel, "vss", side.left + taps.TIE_WIDTH // 2, side.center().y, upward=True)
    if "vdd" in reach:
        side = poffset * pring.sides["bottom"]
        feed_rail(top, channel, "vdd", side.left + taps.TIE_WIDTH // 2, side.center().y, upward=False)

    if unused:
        left = min(min(xs) for net, xs in channel.spans.items() if xs)
        for port in unused:
            channel.reserve(port, left)

    # capacitors right of the PMOS row, over the channel's far end
    pright = pring.outer.right + well_margin
    terminals = draw_caps(top, capacitors, pright + CAP_GAP, channel.top + CHANNEL_MARGIN)
    for terminal in terminals:
        channel.drop(top, terminal.net, terminal.x, terminal.top)

    # ports
    tracks = channel.draw_tracks(top)
    label_ports(top, tracks, PORTS, poffset * pring.sides["top"], nring.sides["bottom"])
    return layout, top


def main(argv=None):
    return rules.layout_main(CELL, read_subckt, build, argv)


if __name__ == "__main__":
    sys.exit(main())
