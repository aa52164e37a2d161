"""A routing channel: one horizontal Metal3 track for each net.

Device terminals reach their track on vertical Metal2 straps with a Via2 only
at their own track, so a strap may cross any other track. Terminals that sit
above Metal3 come down on vertical Metal4 lines with a Via3 at the track.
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

    @property
    def top(self):
        return self.bottom + len(self.nets) * TRACK_PITCH - TRACK_SPACE

    def center(self, net):
        if net not in self.spans:
            raise KeyError(f"no track for net {net}")
        return self.bottom + self.nets.index(net) * TRACK_PITCH + TRACK // 2

    def track_box(self, net):
        xs = self.spans[net]
        if not xs:
            raise ValueError(f"the track of {net} connects nothing")
        middle = self.center(net)
        return db.Box(min(xs) - TRACK_END - DROP // 2, middle - TRACK // 2, max(xs) + TRACK_END + DROP // 2, middle + TRACK // 2)

    def strap(self, cell, net, pad):
        """A Metal2 strap from a pad, of the strap's width, straight up or down to the net's track."""
        if pad.width() != STRAP:
            raise ValueError(f"a pad of {pad.width()} nm does not fit a {STRAP} nm strap")
        middle = self.center(net)
        x = pad.center().x
        if middle > pad.top:
            box = db.Box(pad.left, pad.bottom, pad.right, middle + TRACK // 2)
        elif middle < pad.bottom:
            box = db.Box(pad.left, middle - TRACK // 2, pad.right, pad.top)
        else:
            raise ValueError(f"a pad of {net} lies on its own track")
        draw(cell, "Metal2", box)
        vias.via(cell, "Metal2", x, middle)
        self.spans[net].append(x)
        return box

    def drop(self, cell, net, x, top):
        """A Metal4 line from height `top` down to the net's track, with its Via3."""
        middle = self.center(net)
        if top <= middle:
            raise ValueError(f"a drop of {net} starts below its track")
        draw(cell, "Metal4", db.Box(x - DROP // 2, middle - DROP // 2, x + DROP // 2, top))
        vias.via(cell, "Metal3", x, middle)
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
