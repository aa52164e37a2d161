"""Layout of the lpf5_trim cell, drawn from the netlist that xschem writes for it.

    python -m goplas.layout.lpf5_trim build/spice/lpf5_trim.spice build/gds/lpf5_trim.gds
"""

import sys

import klayout.db as db

from goplas.layout import mos, rules
from goplas.layout.lpf5_bias import CHANNEL_MARGIN, draw_row
from goplas.layout.ota import read_subckt, strap_rows
from goplas.layout.route import Channel, label_ports

CELL = "lpf5_trim"
BITS = 4
PORTS = ("vdd", "vss", "vcm", "outp", "outn", *(f"t{n}p" for n in range(BITS)), *(f"t{n}n" for n in range(BITS)),
         *(f"trim{n}" for n in range(BITS)))
RAILS = ("vdd", "vss")

# Floorplan: one group of columns a bit, the p half's switches left of the inverter and the n half's
# mirrored to its right, so that both halves of a bit see the same neighbours.
NMOS_ROW = [name for n in range(BITS) for name in (f"MNO{n}P", f"MNV{n}P", f"MNI{n}", f"[MNV{n}N]", f"[MNO{n}N]")]
PMOS_ROW = [name for n in range(BITS) for name in (f"MPO{n}P", f"MPI{n}", f"[MPO{n}N]")]


def read_trim(path):
    return read_subckt(path, CELL)


def build(subckt):
    """The lpf5_trim layout from its subcircuit; returns (layout, top cell)."""
    missing = set(PORTS) - set(subckt.ports)
    if missing:
        raise ValueError(f"subcircuit {subckt.name} lacks the ports {', '.join(sorted(missing))}")
    others = [device.name for device in subckt.devices if device.model not in mos.MODELS]
    if others:
        raise ValueError(f"{', '.join(others)}: this floorplan places only MOS devices")
    layout = rules.new_layout()
    top = layout.create_cell(CELL)

    # rows
    nrow, nplaced, nring = draw_row(layout, [d for d in subckt.devices if d.model == "sg13_hv_nmos"], NMOS_ROW, "n",
                                    CELL)
    prow, pplaced, pring = draw_row(layout, [d for d in subckt.devices if d.model == "sg13_hv_pmos"], PMOS_ROW, "p",
                                    CELL)

    # tracks: every net that a strap reaches, those reached mostly from below low in the channel
    reach = {}
    for one in nplaced + pplaced:
        for role in one.mos.pads:
            reach.setdefault(one.device.terminal(role), []).append(1 if one.mos.is_pmos else -1)
    rails = sorted(set(reach) & set(RAILS))
    if rails:
        raise ValueError(f"a terminal on {', '.join(rails)} has no rail of its row; this floorplan ties every "
                         f"supply terminal to its row's ring")
    for port in PORTS:
        if port not in RAILS and port not in reach:
            raise ValueError(f"port {port} reaches no device")
    nets = sorted(reach, key=lambda net: (sum(reach[net]) / len(reach[net]), net))

    # place: NMOS row at the origin, channel above it, PMOS row above the channel
    channel = Channel(nring.outer.top + CHANNEL_MARGIN, nets)
    poffset = db.Trans(0, channel.top + CHANNEL_MARGIN + rules.NWELL_ENCLOSE_NTIE - pring.outer.bottom)
    top.insert(db.CellInstArray(nrow.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(prow.cell_index(), poffset))
    for one in pplaced:
        one.trans = poffset * one.trans

    # straps: Metal2 up from the NMOS row, Metal4 down from the PMOS row
    strap_rows(top, channel, nplaced, pplaced)

    # ports: signals at the left end of their tracks, supplies on their rings
    tracks = channel.draw_tracks(top)
    label_ports(top, tracks, PORTS, poffset * pring.sides["top"], nring.sides["bottom"])
    return layout, top


def main(argv=None):
    return rules.layout_main(CELL, read_trim, build, argv)


if __name__ == "__main__":
    sys.exit(main())
