"""A routing channel: one horizontal Metal3 track for each net.

Device terminals reach their track on vertical straps with a via only at their
own track, so a strap may cross any other track. Straps come on Metal2 from
one side of the channel and on Metal4 from the other, and terminals that sit
above Metal4 come down on Metal4 as well.
"""

import klayout.db as db

from goplas.layout import rules, vias
from goplas.layout.vias import draw

TRACK = 300
TRACK_SPACE = 240
TRACK_PITCH = TRACK + TRACK_SPACE
STRAP = 300
DROP = 400
# A track runs this far past its outermost via
TRACK_END = 200


class Channel:
    """Tracks stacked upwards from a bottom edge, in the order of `nets`."""

    def __init__(self, bottom, nets):
        if len(set(nets)) != len(nets):
            raise ValueError(f"a net has two tracks: {nets}")
        self.bottom = bottom
        self.nets = list(nets)
        self.spans = {net: [] for net in self.nets}
        self.verticals = []

    @property
    def top(self):
        return self.bottom + len(self.nets) * TRACK_PITCH - TRACK_SPACE

    def center(self, net):
        if net not in self.spans:
            raise KeyError(f"no track for net {net}")
        return self.bottom + self.nets.index(net) * TRACK_PITCH + TRACK // 2

    def claim(self, metal, box, net):
        """Record a vertical wire; one of another net on its metal must keep the spacing."""
        clearance = box.enlarged(TRACK_SPACE - 1, TRACK_SPACE - 1)
        for other_metal, other, other_net in self.verticals:
            if other_metal == metal and other_net != net and clearance.overlaps(other):
                raise ValueError(f"{metal} wires of {net} and {other_net} meet at {box} and {other}")
        self.verticals.append((metal, box, net))

    def track_box(self, net):
        xs = self.spans[net]
        if not xs:
            raise ValueError(f"the track of {net} connects nothing")
        middle = self.center(net)
        return db.Box(min(xs) - TRACK_END - DROP // 2, middle - TRACK // 2, max(xs) + TRACK_END + DROP // 2, middle + TRACK // 2)

    def strap(self, cell, net, pad, metal="Metal2"):
        """A strap from a Metal2 pad straight up or down to the net's track, of the pad's width.

        On Metal4 the strap starts from a Via2 and Via3 stack in the pad, so
        that it can cross Metal2 straps coming from the other side.
        """
        if pad.width() != STRAP:
            raise ValueError(f"a pad of {pad.width()} nm does not fit a {STRAP} nm strap")
        if metal not in ("Metal2", "Metal4"):
            raise ValueError(f"no strap on {metal}")
        middle = self.center(net)
        x = pad.center().x
        start = pad
        if metal == "Metal4":
            center = pad.center()
            vias.via_stack(cell, center.x, center.y, "Metal2", "Metal4", pads="inner")
            start = vias.square(center.x, center.y, STRAP)
        if middle > start.top:
            box = db.Box(start.left, start.bottom, start.right, middle + TRACK // 2)
        elif middle < start.bottom:
            box = db.Box(start.left, middle - TRACK // 2, start.right, start.top)
        else:
            raise ValueError(f"a pad of {net} lies on its own track")
        self.claim(metal, box, net)
        draw(cell, metal, box)
        vias.via(cell, "Metal2" if metal == "Metal2" else "Metal3", x, middle)
        self.spans[net].append(x)
        return box

    def drop(self, cell, net, x, top):
        """A Metal4 line from height `top` down to the net's track, with its Via3."""
        middle = self.center(net)
        if top <= middle:
            raise ValueError(f"a drop of {net} starts below its track")
        box = db.Box(x - DROP // 2, middle - DROP // 2, x + DROP // 2, top)
        self.claim("Metal4", box, net)
        draw(cell, "Metal4", box)
        vias.via(cell, "Metal3", x, middle)
        self.spans[net].append(x)

    def reserve(self, net, x):
        """A piece of the net's track at x for a port that no terminal reaches."""
        self.center(net)
        self.spans[net].append(x)

    def draw_tracks(self, cell):
        boxes = {}
        for net in self.nets:
            boxes[net] = draw(cell, "Metal3", self.track_box(net))
        return boxes


def label(cell, metal, box, text):
    """A port: a pin shape over the metal and its name on the pin and text datatypes."""
    layout = cell.layout()
    number, _ = rules.LAYERS[metal]
    cell.shapes(layout.layer(number, rules.PIN_DATATYPE)).insert(box)
    center = box.center()
    for datatype in (rules.PIN_DATATYPE, rules.TEXT_DATATYPE):
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(center.x, center.y)))


def label_ports(cell, tracks, ports, vdd_side, vss_side):
    """Signal ports at the left end of their tracks, vdd and vss at the left end of their ring sides."""
    for port in ports:
        if port not in ("vdd", "vss"):
            box = tracks[port]
            label(cell, "Metal3", db.Box(box.left, box.bottom, box.left + box.height(), box.top), port)
    for side, port in ((vdd_side, "vdd"), (vss_side, "vss")):
        label(cell, "Metal1", db.Box(side.left, side.bottom, side.left + side.height(), side.top), port)
