"""Common-centroid array of cap_cmim units with a ring of dummies, drawn from the cell's netlist.

    python -m goplas.layout.cap_array build/spice/cap_array.spice build/gds/cap_array.gds
"""

import itertools
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from goplas.layout import mim, rules
from goplas.layout.cmim_array import (BOUNDARY, DEVICE, LEAD, M5_SPACE_WIDE, METAL4_PIN, METAL5_PIN,
                                      TAB_LENGTH, TM1_CLEAR_MIM, TOPMETAL1_PIN, TRACK, TRUNK, TRUNK_GAP,
                                      assign_sides, column_gap, draw_dummy_tie, draw_ring, label, read_devices, row_gap,
                                      span, track_centres)
from goplas.spice import SpiceError

CELL = "cap_array"


# Netlist reading

@dataclass(frozen=True)
class Capacitor:
    top: str
    bottom: str
    units: int


@dataclass(frozen=True)
class ArraySpec:
    ports: tuple
    w: int
    l: int
    capacitors: tuple       # fewest units first
    dummy_net: str
    dummies: int


def read_netlist(path, cell=CELL):
    """The array's units from the cell's subcircuit: unit size, capacitors and dummies."""
    ports, devices = read_devices(path, cell)
    sizes, counts = {}, {}
    for device in devices:
        sizes.setdefault((device.w, device.l), f"{path}:{device.line}")
        key = (device.top, device.bottom)
        counts[key] = counts.get(key, 0) + int(device.multiplier)

    if not counts:
        raise SpiceError(f"{path}: {cell} holds no {DEVICE}")
    if len(sizes) != 1:
        (first, where), (second, other) = list(sizes.items())[:2]
        raise SpiceError(f"{other}: unit of {second[0] / 1000:g} x {second[1] / 1000:g} um, but "
                         f"{where} has {first[0] / 1000:g} x {first[1] / 1000:g} um")
    (w, l), = sizes

    shorted = {top: units for (top, bottom), units in counts.items() if top == bottom}
    active = [Capacitor(top, bottom, units) for (top, bottom), units in counts.items() if top != bottom]
    if len(shorted) != 1:
        raise ValueError(f"{path}: dummies must sit on one net, found {sorted(shorted)}")
    if len(active) != 2:
        raise ValueError(f"{path}: two capacitors expected, found {len(active)}")
    (dummy_net, dummies), = shorted.items()
    nets = [net for capacitor in active for net in (capacitor.top, capacitor.bottom)]
    if len(set(nets)) != 4 or dummy_net in nets:
        raise ValueError(f"{path}: each plate of each capacitor needs its own net")
    missing = set(nets + [dummy_net]) - set(ports)
    if missing:
        raise ValueError(f"{path}: nets {sorted(missing)} are not ports of {cell}")
    active.sort(key=lambda capacitor: (capacitor.units, ports.index(capacitor.top)))
    return ArraySpec(ports, w, l, tuple(active), dummy_net, dummies)


# Placement

def core_shape(units):
    """Columns and rows of the most nearly square rectangle that holds exactly this many units."""
    for columns in range(math.isqrt(units), 0, -1):
        if units % columns == 0:
            rows = units // columns
            if rows <= 2 * columns:
                return max(columns, rows), min(columns, rows)
            break
    raise ValueError(f"{units} units fill no rectangle with sides within a factor of 2")


def ring_size(columns, rows):
    """Dummy units in a one-unit ring around a core of columns x rows."""
    return 2 * (columns + rows) + 4


def place(spec):
    """{(column, row): capacitor index or None for a dummy} over the array with its ring.

    The smaller capacitor takes the point-symmetric pairs of sites nearest the
    centre, so both capacitors have their centroid on the array's centre.
    """
    columns, rows = core_shape(sum(capacitor.units for capacitor in spec.capacitors))
    if spec.dummies != ring_size(columns, rows):
        raise ValueError(f"{spec.dummies} dummies in the netlist but the ring around "
                         f"{columns} x {rows} holds {ring_size(columns, rows)}")

    def mirror(site):
        return (columns - 1 - site[0], rows - 1 - site[1])

    def distance(site):
        return (2 * site[0] - columns + 1) ** 2 + (2 * site[1] - rows + 1) ** 2

    orbits = []
    for site in sorted(itertools.product(range(columns), range(rows)), key=lambda site: (distance(site), site)):
        orbit = tuple(sorted({site, mirror(site)}))
        if orbit not in orbits:
            orbits.append(orbit)

    inner = spec.capacitors[0].units
    taken = []
    for orbit in orbits:
        if len(taken) == inner:
            break
        if len(taken) + len(orbit) > inner:
            raise ValueError(f"{inner} units of the smaller capacitor fill no point-symmetric set")
        taken.extend(orbit)

    sites = {}
    for column in range(columns + 2):
        for row in range(rows + 2):
            core = 0 < column <= columns and 0 < row <= rows
            sites[column, row] = (0 if (column - 1, row - 1) in taken else 1) if core else None
    return sites


def centroid(sites, which):
    points = [site for site, capacitor in sites.items() if capacitor == which]
    return (sum(point[0] for point in points) / len(points), sum(point[1] for point in points) / len(points))


# Drawing

@dataclass
class Geometry:
    w: int
    l: int
    columns: int            # with the ring
    rows: int
    pitch_x: int
    pitch_y: int
    column_tracks: int      # TopMetal1 tracks per column channel
    row_tracks: int         # Metal5 tracks per row channel

    def mim(self, column, row):
        return mim.mim_box(self.w, self.l, column * self.pitch_x, row * self.pitch_y)

    def plate(self, column, row):
        return mim.outline(self.w, self.l, column * self.pitch_x, row * self.pitch_y)


def build(spec):
    """The array's layout and its placement: (layout, sites, geometry)."""
    sites = place(spec)
    columns = max(site[0] for site in sites) + 1
    rows = max(site[1] for site in sites) + 1
    core_columns = [{sites[column, row] for row in range(1, rows - 1)} for column in range(1, columns - 1)]
    core_rows = [{sites[column, row] for column in range(1, columns - 1)} for row in range(1, rows - 1)]
    top_sides, top_channels = assign_sides(core_columns)
    bottom_sides, bottom_channels = assign_sides(core_rows)

    column_tracks = max(len(tracks) for tracks in top_channels)
    row_tracks = max(len(tracks) for tracks in bottom_channels)
    geometry = Geometry(spec.w, spec.l, columns, rows,
                        spec.w + column_gap(column_tracks), spec.l + row_gap(row_tracks),
                        column_tracks, row_tracks)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    unit = layout.create_cell(f"{CELL}_unit")
    plates = mim.draw_cmim(unit, spec.w, spec.l)
    broken = mim.unit_violations(unit)
    if broken:
        raise ValueError(f"unit of {spec.w} x {spec.l} nm breaks {', '.join(broken)}")
    for column, row in sites:
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(column * geometry.pitch_x, row * geometry.pitch_y)))

    def shapes(layer):
        return top.shapes(layout.layer(*layer))

    def top_plate(column, row):
        return plates["top"].box.moved(column * geometry.pitch_x, row * geometry.pitch_y)

    # Top plates to TopMetal1 tracks
    track_x, track_x_in = {}, {}
    for channel, tracks in enumerate(top_channels):
        low_mim = geometry.mim(channel, 1).right
        high_mim = geometry.mim(channel + 1, 1).left
        centres = track_centres(low_mim + TM1_CLEAR_MIM, high_mim - TM1_CLEAR_MIM, len(tracks), mim.TM1_SPACE)
        for capacitor, centre in zip(tracks, centres):
            track_x.setdefault(capacitor, []).append(centre)
            track_x_in[channel, capacitor] = centre

    for (column, row), capacitor in sites.items():
        if capacitor is None:
            continue
        channel = column - 1 + (top_sides[column - 1][capacitor] > 0)
        centre = top_plate(column, row).center()
        left, right = span(centre.x, track_x_in[channel, capacitor])
        shapes(mim.TOPMETAL1).insert(db.Box(left, centre.y - LEAD // 2, right, centre.y + LEAD // 2))

    # Bottom plates to Metal5 tracks
    track_y, track_y_in = {}, {}
    for channel, tracks in enumerate(bottom_channels):
        low_plate = geometry.plate(1, channel).top
        high_plate = geometry.plate(1, channel + 1).bottom
        centres = track_centres(low_plate + M5_SPACE_WIDE, high_plate - M5_SPACE_WIDE, len(tracks), M5_SPACE_WIDE)
        for capacitor, centre in zip(tracks, centres):
            track_y.setdefault(capacitor, []).append(centre)
            track_y_in[channel, capacitor] = centre

    for (column, row), capacitor in sites.items():
        if capacitor is None:
            continue
        channel = row - 1 + (bottom_sides[row - 1][capacitor] > 0)
        centre = geometry.plate(column, row).center()
        low, high = span(centre.y, track_y_in[channel, capacitor])
        shapes(mim.METAL5).insert(db.Box(centre.x - LEAD // 2, low, centre.x + LEAD // 2, high))

    # Dummy ties
    outline = geometry.plate(0, 0) + geometry.plate(columns - 1, rows - 1)
    for (column, row), capacitor in sites.items():
        if capacitor is None:
            direction = "down" if row == 0 else "up" if row == rows - 1 else "left" if column == 0 else "right"
            draw_dummy_tie(top, geometry.plate(column, row), direction)
    ring_corner = draw_ring(top, outline)

    # Trunks and ports
    core_low = geometry.mim(1, 1).bottom
    core_high = geometry.mim(columns - 2, rows - 2).top
    core_left = geometry.plate(1, 1).left
    core_right = geometry.plate(columns - 2, rows - 2).right
    reach = TAB_LENGTH + TRUNK_GAP
    ports = []
    for capacitor, (name, upward) in enumerate(((spec.capacitors[0].top, True), (spec.capacitors[1].top, False))):
        xs = track_x[capacitor]
        trunk = (db.Box(min(xs) - TRACK // 2, outline.top + reach, max(xs) + TRACK // 2, outline.top + reach + TRUNK) if upward
                 else db.Box(min(xs) - TRACK // 2, outline.bottom - reach - TRUNK, max(xs) + TRACK // 2, outline.bottom - reach))
        shapes(mim.TOPMETAL1).insert(trunk)
        for x in xs:
            low, high = (core_low, trunk.top) if upward else (trunk.bottom, core_high)
            shapes(mim.TOPMETAL1).insert(db.Box(x - TRACK // 2, low, x + TRACK // 2, high))
        ports.append((name, TOPMETAL1_PIN, trunk))
    for capacitor, (name, leftward) in enumerate(((spec.capacitors[0].bottom, True), (spec.capacitors[1].bottom, False))):
        ys = track_y[capacitor]
        trunk = (db.Box(outline.left - reach - TRUNK, min(ys) - TRACK // 2, outline.left - reach, max(ys) + TRACK // 2) if leftward
                 else db.Box(outline.right + reach, min(ys) - TRACK // 2, outline.right + reach + TRUNK, max(ys) + TRACK // 2))
        shapes(mim.METAL5).insert(trunk)
        for y in ys:
            low, high = (trunk.left, core_right) if leftward else (core_left, trunk.right)
            shapes(mim.METAL5).insert(db.Box(low, y - TRACK // 2, high, y + TRACK // 2))
        ports.append((name, METAL5_PIN, trunk))
    ports.append((spec.dummy_net, METAL4_PIN, ring_corner))

    for name, layer, box in ports:
        label(top, name, layer, box)

    shapes(BOUNDARY).insert(top.bbox())
    return layout, sites, geometry


# Checks on the drawn array

def net_centroids(layout):
    """Centroid in nm of the MIMs on each TopMetal1 port net, and the count of MIMs on none.

    A MIM belongs to a net when the merged TopMetal1 shape under that net's
    port text lies on it. Returns ({net: (x, y, units)}, unlabelled units).
    """
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*mim.TOPMETAL1))).merged()
    capacitors = db.Region(top.begin_shapes_rec(layout.layer(*mim.MIM))).merged()
    if capacitors.is_empty():
        raise ValueError(f"{top.name} has no MIM")
    found, claimed = {}, db.Region()
    for shape in top.shapes(layout.layer(*TOPMETAL1_PIN)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        net = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        units = capacitors.interacting(net)
        if units.is_empty():
            raise ValueError(f"port {shape.text.string} reaches no MIM")
        centres = [polygon.bbox().center() for polygon in units.each()]
        found[shape.text.string] = (sum(centre.x for centre in centres) / len(centres),
                                    sum(centre.y for centre in centres) / len(centres), len(centres))
        claimed += units
    return found, (capacitors - claimed).count()


def check_common_centroid(centroids, tolerance=mim.GRID):
    """Raise unless every net's centroid lies within tolerance (nm) of every other's in x and in y."""
    if len(centroids) < 2:
        raise ValueError(f"two nets needed for a common centroid, got {sorted(centroids)}")
    points = list(centroids.values())
    for axis in (0, 1):
        spread = max(point[axis] for point in points) - min(point[axis] for point in points)
        if spread > tolerance:
            raise ValueError(f"centroids are {spread:g} nm apart in {'xy'[axis]}: {centroids}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m goplas.layout.cap_array NETLIST GDS", file=sys.stderr)
        return 2
    netlist, gds = argv
    try:
        spec = read_netlist(netlist)
        layout, _, geometry = build(spec)
        centroids, unlabelled = net_centroids(layout)
        check_common_centroid(centroids)
        if unlabelled != spec.dummies:
            raise ValueError(f"{unlabelled} MIMs are on no capacitor's top net, {spec.dummies} dummies expected")
        rules.write_gds(layout, gds)
    except ValueError as error:
        print(f"cap_array layout: {error}", file=sys.stderr)
        return 1
    columns, rows = geometry.columns, geometry.rows
    print(f"{gds}: {columns} x {rows} units of {spec.w / 1000:g} x {spec.l / 1000:g} um, "
          f"pitch {geometry.pitch_x / 1000:g} x {geometry.pitch_y / 1000:g} um, "
          f"{spec.capacitors[0].units} + {spec.capacitors[1].units} units and {spec.dummies} dummies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
