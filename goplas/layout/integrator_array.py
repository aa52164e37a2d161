"""Capacitor array of one lpf5 integrator, both halves and a dummy ring, drawn from the cell's netlist.

    python -m goplas.layout.integrator_array build/spice/lpf5_caps3.spice build/gds/lpf5_caps3.gds
"""

import itertools
import sys
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from goplas.layout import mim
from goplas.layout.cmim_array import (BOUNDARY, LEAD, M5_SPACE_WIDE, METAL4_PIN, RING_M4, TAB_LENGTH,
                                      TM1_CLEAR_MIM, TOPMETAL1_PIN, TRACK, TRUNK, TRUNK_GAP, assign_sides,
                                      column_gap, draw_dummy_tie, draw_ring, label, read_devices, ring_direction,
                                      row_gap, span, track_centres)
from goplas.spice import SpiceError

HALVES = ("p", "n")

# A fractional cell shorter than this takes its top-plate lead out through its
# long side, so that the lead's edges keep MIM.e from the MIM's corners.
STRAIGHT_LEAD_LEAST_L = LEAD + 2 * mim.TM1_SPACE_MIM

# Metal4 trunks of the bottom-plate nets, beside the dummy ring
M4_TRUNK_GAP = 1000

# Channel width beyond the exact fit, so that tracks spread on the grid keep their spaces
CHANNEL_SLACK = 2 * mim.GRID

# A unit count that fills no core rectangle (41 is prime) leaves core sites to dummies. Their
# bottom plates run on Metal5 lanes of this net to the ring, like a capacitor's to its trunk.
DUMMY_NET = "vss"
MAX_CORE_DUMMY_ORBITS = 3


# Netlist reading

@dataclass(frozen=True)
class Part:
    """One capacitor of a half: net names without the half's suffix, whole units (may be 0) and the fractional cell's l."""

    top: str
    bottom: str
    units: int
    fraction: int


@dataclass(frozen=True)
class ArraySpec:
    cell: str
    ports: tuple
    w: int
    l: int
    parts: tuple            # of one half, in canonical order
    dummy_net: str
    dummies: int


def canonical(parts):
    """Parts in the order the placement uses: largest first, then by net names."""
    return tuple(sorted(parts, key=lambda part: (-part.units, -part.fraction, part.bottom, part.top)))


def _half(net):
    return net[-1] if len(net) > 1 and net[-1] in HALVES else None


def read_netlist(path, cell=None):
    """The array from the cell's subcircuit: unit size, each half's capacitors and the dummies."""
    cell = cell or Path(path).stem
    ports, devices = read_devices(path, cell)
    if not devices:
        raise ValueError(f"{path}: {cell} holds no cap_cmim")

    for device in devices:
        if device.multiplier != 1:
            raise SpiceError(f"{path}:{device.line}: {device.name}: m={device.multiplier:g}, "
                             f"every unit must be its own instance")
    dummies = [device for device in devices if device.top == device.bottom]
    if not dummies:
        raise ValueError(f"{path}: {cell} has no dummy unit (both plates on one net)")
    first = dummies[0]
    w, l = first.w, first.l

    wholes, fractions, dummy_nets = {}, {}, set()
    for device in devices:
        where = f"{path}:{device.line}: {device.name}"
        try:
            mim.check_grid(device.w, device.l)
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if device.w != w:
            raise ValueError(f"{where}: units of unequal size, w={device.w} nm against the {w} nm of {first.name}")
        if device.top == device.bottom:
            if device.l != l:
                raise ValueError(f"{where}: units of unequal size, l={device.l} nm against the {l} nm of {first.name}")
            dummy_nets.add(device.top)
            continue
        if device.l > l:
            raise ValueError(f"{where}: fractional cell of l={device.l} nm is longer than the {l} nm unit")
        half = _half(device.top)
        if half is None or _half(device.bottom) != half:
            raise ValueError(f"{where}: nets {device.top} and {device.bottom} are not of one half "
                             f"(names end in {' or '.join(HALVES)})")
        key = (half, device.top[:-1], device.bottom[:-1])
        if device.l == l:
            wholes[key] = wholes.get(key, 0) + 1
        elif key in fractions:
            raise ValueError(f"{where}: a second fractional cell between {device.top} and {device.bottom}")
        else:
            fractions[key] = device.l

    if len(dummy_nets) != 1:
        raise ValueError(f"{path}: dummies must sit on one net, found {sorted(dummy_nets)}")
    dummy_net, = dummy_nets

    halves = {half: set() for half in HALVES}
    for key in set(wholes) | set(fractions):
        half, top, bottom = key
        halves[half].add(Part(top, bottom, wholes.get(key, 0), fractions.get(key, 0)))
    if halves["p"] != halves["n"]:
        only_p = sorted(halves["p"] - halves["n"], key=repr)
        only_n = sorted(halves["n"] - halves["p"], key=repr)
        raise ValueError(f"{path}: halves differ, only in p: {only_p}, only in n: {only_n}")
    parts = canonical(halves["p"])
    if parts[0].units == 0:
        raise ValueError(f"{path}: no capacitor has a whole unit")

    nets = {dummy_net} | {part.top + half for part in parts for half in HALVES} | \
        {part.bottom + half for part in parts for half in HALVES}
    if set(ports) != nets:
        raise ValueError(f"{path}: ports {sorted(set(ports) - nets)} reach no unit, "
                         f"nets {sorted(nets - set(ports))} are not ports of {cell}")
    tops = {part.top for part in parts}
    bottoms = {part.bottom for part in parts}
    if len(tops) > 2:
        raise ValueError(f"{path}: top plates of one half sit on {len(tops)} nets {sorted(tops)}, at most two fit")
    if tops & bottoms:
        raise ValueError(f"{path}: nets {sorted(tops & bottoms)} hold both top and bottom plates")
    return ArraySpec(cell, ports, w, l, parts, dummy_net, len(dummies))


# Placement

class NoFit(Exception):
    pass


@dataclass
class Plan:
    """Placement of one half and its routing sides; the other half is its mirror image.

    core maps (column, row) of the core to a part index, and core_dummies holds
    the core sites left to dummies. column maps a row to (part index, "unit" or
    "fraction") in the column on the centre line, and its rows that are missing
    hold dummies.
    """

    parts: tuple
    columns: int
    rows: int
    core: dict
    column: dict
    has_column: bool
    core_dummies: frozenset = frozenset()
    row_sides: list = field(default_factory=list)
    row_channels: list = field(default_factory=list)
    column_sides: list = field(default_factory=list)
    column_channels: list = field(default_factory=list)

    @property
    def all_columns(self):
        """Site columns of the whole array, ring included."""
        return 2 * (self.columns + self.has_column) + 2

    @property
    def all_rows(self):
        return self.rows + 2

    @property
    def column_dummies(self):
        return (self.rows - len(self.column)) if self.has_column else 0

    @property
    def ring(self):
        return 2 * (self.all_columns - 2 + self.all_rows - 2) + 4

    @property
    def dummies(self):
        return self.ring + 2 * self.column_dummies + 2 * len(self.core_dummies)

    @property
    def upper(self):
        """Top net whose tracks run up to a trunk above the array; the other runs down."""
        return self.parts[0].top


def orbits_of(columns, rows):
    """Point-symmetric sets of core sites, nearest the centre first."""
    def distance(site):
        return (2 * site[0] - columns + 1) ** 2 + (2 * site[1] - rows + 1) ** 2

    seen, orbits = set(), []
    for site in sorted(itertools.product(range(columns), range(rows)), key=lambda site: (distance(site), site)):
        if site not in seen:
            orbit = tuple(sorted({site, (columns - 1 - site[0], rows - 1 - site[1])}))
            seen.update(orbit)
            orbits.append(orbit)
    return orbits


def _arrange_core(parts, columns, rows, core_singles, spare=0, branches=3):
    """Core placements, nearest the centre first, each as (core, dummies, row_nets).

    Each core row holds at most one net besides the largest part's, and a row
    with a core dummy counts DUMMY_NET as that net. The spare core sites, an even
    count, go to dummies in the orbits farthest from the centre. Every piece
    tries the first few orbits that fit, so a few alternatives come out.
    """
    background = parts[0].bottom
    orbits = orbits_of(columns, rows)
    singles = list(core_singles)
    wanted = {index: part.units for index, part in enumerate(parts) if part.units >= 2}
    odd = [index for index, units in wanted.items() if units % 2]

    start, free = {}, list(orbits)
    if len(free[0]) == 1:
        centre_part = odd[0] if odd else singles.pop(0)
        start[free.pop(0)[0]] = centre_part
        if centre_part in wanted:
            wanted[centre_part] -= 1

    pieces = [("pair", first, second) for first, second in zip(singles[0::2], singles[1::2])]
    for index in sorted((index for index in wanted if index != 0), key=lambda index: (wanted[index], index)):
        pieces += [("orbit", index, index)] * (wanted[index] // 2)

    def row_nets_of(core, dummies=()):
        nets = [set() for _ in range(rows)]
        for site, part in core.items():
            if parts[part].bottom != background:
                nets[site[1]].add(parts[part].bottom)
        for site in dummies:
            nets[site[1]].add(DUMMY_NET)
        return nets

    def fits(core, placed):
        nets = row_nets_of(core)
        for site, part in placed:
            bottom = parts[part].bottom
            if bottom != background:
                if not nets[site[1]] <= {bottom}:
                    return False
                nets[site[1]].add(bottom)
        return True

    def extend(core, free, pieces):
        if not pieces:
            pairs = [orbit for orbit in free if len(orbit) == 2]
            left = set(itertools.chain(*pairs[len(pairs) - spare // 2:])) if spare else set()
            if len(left) != spare:
                return
            filled = dict(core)
            for orbit in free:
                for site in orbit:
                    if site not in left:
                        filled[site] = 0
            nets = row_nets_of(filled, left)
            if (sum(1 for part in filled.values() if part == 0) == parts[0].units
                    and all(len(present) <= 1 for present in nets)):
                yield filled, frozenset(left), nets
            return
        kind, first, second = pieces[0]
        tried = 0
        for orbit in free:
            if len(orbit) != 2:
                continue
            options = [(first, second), (second, first)] if kind == "pair" and first != second else [(first, second)]
            for a, b in options:
                placed = [(orbit[0], a), (orbit[1], b)]
                if kind == "pair" and orbit[0][1] == orbit[1][1]:
                    continue
                if fits(core, placed):
                    tried += 1
                    yield from extend({**core, **dict(placed)}, [other for other in free if other != orbit], pieces[1:])
                    break
            if tried >= branches:
                return

    yield from extend(start, free, pieces)


def _arrange_column(parts, rows, cells, row_nets, tries=12):
    """Rows of the centre-line cells, upper top net above the other: the arrangements nearest the centre row first.

    Cells of the upper top net take the highest of the chosen rows. Within a choice
    of rows the orders come out as itertools.permutations gives them, upper cells first.
    """
    background = parts[0].bottom
    upper = [cell for cell in cells if parts[cell[0]].top == parts[0].top]
    lower = [cell for cell in cells if parts[cell[0]].top != parts[0].top]

    def allowed(row, cell):
        bottom = parts[cell[0]].bottom
        return bottom == background or row_nets[row] <= {bottom}

    def orders(slots, groups, taken):
        if not slots:
            yield ()
            return
        row, group = slots[0], groups[0]
        for cell in group:
            if cell not in taken and allowed(row, cell):
                for rest in orders(slots[1:], groups[1:], taken | {cell}):
                    yield (cell,) + rest

    choices = sorted(itertools.combinations(range(rows), len(cells)),
                     key=lambda chosen: sum(abs(2 * row - rows + 1) for row in chosen))
    found = []
    for chosen in choices:
        high = sorted(chosen, reverse=True)
        groups = [upper] * len(upper) + [lower] * len(lower)
        for order in orders(high, groups, frozenset()):
            found.append(dict(zip(high, order)))
            if len(found) == tries:
                return found
    return found


def _lines(plan):
    parts = plan.parts
    row_lines = [set() for _ in range(plan.rows)]
    column_lines = [set() for _ in range(plan.columns)]
    for (column, row), part in plan.core.items():
        row_lines[row].add(parts[part].bottom)
        column_lines[column].add(parts[part].top)
    for row, (part, _) in plan.column.items():
        row_lines[row].add(parts[part].bottom)
    for _, row in plan.core_dummies:
        row_lines[row].add(DUMMY_NET)
    return row_lines, column_lines


def column_lanes(plan):
    """TopMetal1 lanes of each column channel of one half, low to high: (net, side) with side "core" or "column"."""
    lanes = [[(net, "core") for net in nets] for nets in plan.column_channels]
    if plan.has_column:
        lanes[plan.columns] = lanes[plan.columns] + [(None, "column")]
    return lanes


def pitches(plan, w, l):
    """Site pitch across and up, from the widest channels of both halves."""
    lanes = column_lanes(plan)
    widest = max(len(channel) for channel in lanes)
    if not plan.has_column:
        widest = max(widest, 2 * len(lanes[plan.columns]))
    pitch_x = w + column_gap(widest) + CHANNEL_SLACK
    pitch_y = l + row_gap(max(len(channel) for channel in plan.row_channels)) + CHANNEL_SLACK
    # The mirror axis must lie on the grid, so (all columns - 1) * pitch_x + w is kept a multiple of 2 grid steps.
    if ((plan.all_columns - 1) * pitch_x + w) % (2 * mim.GRID):
        pitch_x += mim.GRID
    return pitch_x, pitch_y


@lru_cache(maxsize=4096)
def _sides(lines, fixed):
    return assign_sides([set(line) for line in lines], list(fixed))


def _route(plan):
    row_lines, column_lines = _lines(plan)
    if any(len(nets) > 2 for nets in row_lines):
        raise NoFit
    plan.row_sides, plan.row_channels = _sides(tuple(frozenset(line) for line in row_lines), (0,) * (plan.rows + 1))
    fixed = (0,) * plan.columns + (1 if plan.has_column else 0,)
    plan.column_sides, plan.column_channels = _sides(tuple(frozenset(line) for line in column_lines), fixed)
    return plan


def _candidates(parts, spare=0):
    """Every placement that the search tries: core shapes, which single units the core takes, and their sites.

    spare, an even count, is the number of core sites left to dummies.
    """
    symmetric = [index for index, part in enumerate(parts) if part.units >= 2]
    singles = [index for index, part in enumerate(parts) if part.units == 1]
    odd = [index for index in symmetric if parts[index].units % 2]
    fixed = sum(parts[index].units for index in symmetric)
    fractional = [(index, "fraction") for index, part in enumerate(parts) if part.fraction]
    for count in range(len(singles) + 1):
        sites = fixed + count + spare
        for columns in range(1, sites + 1):
            rows = sites // columns
            if sites % columns or max(columns, rows) > 4 * min(columns, rows):
                continue
            centre = columns % 2 == 1 and rows % 2 == 1
            if (odd and not centre) or (centre and not odd and count == 0) or (not centre and count % 2):
                continue
            for chosen in itertools.combinations(singles, count):
                cells = fractional + [(index, "unit") for index in singles if index not in chosen]
                if len(cells) > rows:
                    continue
                for order in sorted(set(itertools.permutations(chosen))):
                    for core, dummies, row_nets in _arrange_core(parts, columns, rows, order, spare):
                        for column in _arrange_column(parts, rows, cells, row_nets) if cells else [{}]:
                            yield Plan(parts, columns, rows, core, column, bool(cells), dummies)


def _cost(plan, w, l, lanes=None):
    """(area in um2, weighted for a side over twice the other; dummies; spread of single units from the centre).

    With lanes given, every channel is taken to hold that many tracks, which
    gives a lower bound before the routing is known.
    """
    if lanes is None:
        pitch_x, pitch_y = pitches(plan, w, l)
    else:
        pitch_x = w + column_gap(lanes) + CHANNEL_SLACK
        pitch_y = l + row_gap(lanes) + CHANNEL_SLACK
    width, height = plan.all_columns * pitch_x, plan.all_rows * pitch_y
    area = width * height * max(1.0, max(width / height, height / width) / 2)
    spread = sum(abs(2 * c - plan.columns + 1) + abs(2 * r - plan.rows + 1)
                 for (c, r), part in plan.core.items() if plan.parts[part].units == 1)
    return round(area / 1e6), plan.dummies, spread


def plan_array(parts, w, l):
    """The placement of one half of lowest cost, area first and squareness next; raises when none fits."""
    parts = canonical(parts)
    if not parts:
        raise ValueError("no capacitor to place")
    odd = [part for part in parts if part.units >= 3 and part.units % 2]
    if len(odd) > 1:
        names = " and ".join(f"{part.top}/{part.bottom}" for part in odd)
        raise ValueError(f"capacitors {names} have odd unit counts of 3 or more, only one can take the centre site")

    # Core dummies only where no core of the units alone fits, fewest first
    for spare in range(0, 2 * MAX_CORE_DUMMY_ORBITS + 1, 2):
        best = None
        for plan in _candidates(parts, spare):
            if best is not None and _cost(plan, w, l, lanes=1) >= best[0]:
                continue
            try:
                _route(plan)
            except NoFit:
                continue
            cost = _cost(plan, w, l)
            if best is None or cost < best[0]:
                best = (cost, plan)
        if best is not None:
            return best[1]
    raise ValueError(f"no placement fits with up to {2 * MAX_CORE_DUMMY_ORBITS} core dummies: no core of at most "
                     f"4:1 holds the units, or a row of a half would take more than two bottom-plate nets")


# Geometry

@dataclass
class Geometry:
    w: int
    l: int
    plan: Plan
    pitch_x: int
    pitch_y: int

    @property
    def columns(self):
        return self.plan.all_columns

    @property
    def rows(self):
        return self.plan.all_rows

    def mim(self, column, row, l=None):
        """MIM box of the site; a fractional cell of length l sits centred in its site."""
        l = self.l if l is None else l
        offset = mim.GRID * ((self.l - l) // (2 * mim.GRID))
        return mim.mim_box(self.w, l, column * self.pitch_x, row * self.pitch_y + offset)

    def plate(self, column, row, l=None):
        return self.mim(column, row, l).enlarged(mim.M5_ENCLOSE_MIM, mim.M5_ENCLOSE_MIM)

    def mirror_x(self, x):
        return (self.columns - 1) * self.pitch_x + self.w - x

    def mirror(self, box):
        return db.Box(self.mirror_x(box.right), box.bottom, self.mirror_x(box.left), box.top)

    @property
    def axis(self):
        return ((self.columns - 1) * self.pitch_x + self.w) // 2

    def core_column(self, column):
        """Site column of the positive half's core column."""
        return 1 + column

    @property
    def centre_column(self):
        """Site column of the positive half's centre-line column."""
        return 1 + self.plan.columns

    def core_centre(self):
        """Centre in nm of the positive half's core, the point every symmetric capacitor's centroid must meet."""
        low = self.mim(self.core_column(0), 1)
        high = self.mim(self.core_column(self.plan.columns - 1), self.plan.rows)
        return ((low.left + high.right) / 2, (low.bottom + high.top) / 2)


def geometry_of(spec, plan):
    pitch_x, pitch_y = pitches(plan, spec.w, spec.l)
    return Geometry(spec.w, spec.l, plan, pitch_x, pitch_y)


# Drawing

def _centre(box):
    """Centre of a box, on the grid."""
    return db.Point(mim.GRID * round(box.center().x / mim.GRID), mim.GRID * round(box.center().y / mim.GRID))


def active_cells(spec, plan):
    """Active sites of the positive half: (site column, site row, part index, l of the MIM)."""
    found = []
    for (column, row), part in plan.core.items():
        found.append((1 + column, 1 + row, part, spec.l))
    for row, (part, kind) in plan.column.items():
        found.append((1 + plan.columns, 1 + row, part, spec.l if kind == "unit" else spec.parts[part].fraction))
    return sorted(found)


def build(spec, plan=None):
    """The array's layout: (layout, plan, geometry)."""
    plan = plan or plan_array(spec.parts, spec.w, spec.l)
    if plan.dummies != spec.dummies:
        raise ValueError(f"{spec.dummies} dummies in the netlist, the placement holds {plan.dummies} "
                         f"({plan.ring} in the ring, {2 * plan.column_dummies} on the centre line)")
    geometry = geometry_of(spec, plan)
    parts = plan.parts
    columns, rows = geometry.columns, geometry.rows

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec.cell)
    unit = layout.create_cell(f"{spec.cell}_unit")
    plates = {spec.l: mim.draw_cmim(unit, spec.w, spec.l)}
    broken = mim.unit_violations(unit)
    if broken:
        raise ValueError(f"unit of {spec.w} x {spec.l} nm breaks {', '.join(broken)}")
    cells = {spec.l: unit}
    for part in parts:
        if part.fraction and part.fraction not in cells:
            cells[part.fraction] = layout.create_cell(f"{spec.cell}_fraction_{part.fraction}")
            plates[part.fraction] = mim.draw_cmim(cells[part.fraction], spec.w, part.fraction)

    def shapes(layer):
        return top.shapes(layout.layer(*layer))

    def both(layer, box):
        shapes(layer).insert(box)
        shapes(layer).insert(geometry.mirror(box))

    def place(column, row, l):
        box = geometry.mim(column, row, l)
        top.insert(db.CellInstArray(cells[l].cell_index(), db.Trans(box.left, box.bottom)))

    active = active_cells(spec, plan)
    taken = {(column, row) for column, row, _, _ in active}
    for column, row, _, l in active:
        place(column, row, l)
        place(columns - 1 - column, row, l)
    dummies = [(column, row) for column in range(columns) for row in range(rows)
               if (column, row) not in taken and (columns - 1 - column, row) not in taken]
    for column, row in dummies:
        place(column, row, spec.l)

    def top_plate(column, row, l):
        box = geometry.mim(column, row, l)
        return plates[l]["top"].box.moved(box.left, box.bottom)

    # TopMetal1 lane positions of the positive half
    lanes = column_lanes(plan)
    lane_x = {}
    for channel, channel_lanes in enumerate(lanes):
        low_mim = geometry.mim(channel, 1).right
        high_mim = geometry.mim(channel + 1, 1).left
        if channel == plan.columns and not plan.has_column:
            # the centre channel is shared with the mirrored half, so lanes are counted from the axis
            count = len(channel_lanes)
            for index in range(count):
                lane_x[channel, index] = geometry.axis - (mim.TM1_SPACE + TRACK) // 2 - \
                    (count - 1 - index) * (TRACK + mim.TM1_SPACE)
        else:
            centres = track_centres(low_mim + TM1_CLEAR_MIM, high_mim - TM1_CLEAR_MIM, len(channel_lanes), mim.TM1_SPACE)
            for index, centre in enumerate(centres):
                lane_x[channel, index] = centre

    def tm1_lane(column, part, from_column_line):
        if from_column_line:
            channel = plan.columns
            return channel, len(lanes[channel]) - 1
        local = column - 1
        side = plan.column_sides[local][parts[part].top]
        channel = local + (side > 0)
        index = next(index for index, (net, origin) in enumerate(lanes[channel])
                     if origin == "core" and net == parts[part].top)
        return channel, index

    # Metal5 lane positions
    lane_y = {}
    for channel, nets in enumerate(plan.row_channels):
        low_plate = geometry.plate(1, channel).top
        high_plate = geometry.plate(1, channel + 1).bottom
        centres = track_centres(low_plate + M5_SPACE_WIDE, high_plate - M5_SPACE_WIDE, len(nets), M5_SPACE_WIDE)
        for net, centre in zip(nets, centres):
            lane_y[channel, net] = centre

    tm1_reach, m5_reach = {}, {}
    for column, row, part, l in active:
        on_column = column == geometry.centre_column
        net_top, net_bottom = parts[part].top, parts[part].bottom
        capacitor = geometry.mim(column, row, l)
        centre = _centre(capacitor)

        # Bottom plate to its Metal5 lane
        side = plan.row_sides[row - 1][net_bottom]
        channel = row - 1 + (side > 0)
        y = lane_y[channel, net_bottom]
        low, high = span(centre.y, y)
        both(mim.METAL5, db.Box(centre.x - LEAD // 2, low, centre.x + LEAD // 2, high))
        m5_reach.setdefault((channel, net_bottom), []).append(centre.x + LEAD // 2)

        # Top plate to its TopMetal1 lane
        lane = tm1_lane(column, part, on_column)
        x = lane_x[lane]
        plate = top_plate(column, row, l)
        if l >= STRAIGHT_LEAD_LEAST_L:
            reach = (centre.y - LEAD // 2, centre.y + LEAD // 2)
            left, right = span(centre.x, x)
            both(mim.TOPMETAL1, db.Box(left, reach[0], right, reach[1]))
        else:
            # out through the long side away from the bottom-plate lead, then across to the lane
            if side > 0:
                inner, outer = capacitor.bottom - TM1_CLEAR_MIM, capacitor.bottom - TM1_CLEAR_MIM - LEAD
                reach = (outer, inner)
                both(mim.TOPMETAL1, db.Box(centre.x - LEAD // 2, outer, centre.x + LEAD // 2, _centre(plate).y))
            else:
                inner, outer = capacitor.top + TM1_CLEAR_MIM, capacitor.top + TM1_CLEAR_MIM + LEAD
                reach = (inner, outer)
                both(mim.TOPMETAL1, db.Box(centre.x - LEAD // 2, _centre(plate).y, centre.x + LEAD // 2, outer))
            site = geometry.mim(column, row)
            if reach[0] < site.bottom or reach[1] > site.top:
                raise ValueError(f"fractional cell of l={l} nm leaves no room for its top-plate lead in a "
                                 f"{spec.l} nm site")
            left, right = span(centre.x, x)
            both(mim.TOPMETAL1, db.Box(left, reach[0], right, reach[1]))
        tm1_reach.setdefault((lane, net_top), []).append(reach)

    # Core dummies: both plates down or up to a lane of the dummy net, the top plate through a TopVia1 on it
    for column, row in sorted(plan.core_dummies):
        capacitor = geometry.mim(1 + column, 1 + row)
        centre = _centre(capacitor)
        side = plan.row_sides[row][DUMMY_NET]
        channel = row + (side > 0)
        y = lane_y[channel, DUMMY_NET]
        low, high = span(centre.y, y)
        both(mim.METAL5, db.Box(centre.x - LEAD // 2, low, centre.x + LEAD // 2, high))
        low, high = (y - LEAD // 2, centre.y) if side < 0 else (centre.y, y + LEAD // 2)
        both(mim.TOPMETAL1, db.Box(centre.x - LEAD // 2, low, centre.x + LEAD // 2, high))
        half = mim.TOPVIA1_SIZE // 2
        via = db.Box(centre.x - half, y - half, centre.x + half, y + half)
        mim.draw_topvia1(top, via)
        mim.draw_topvia1(top, geometry.mirror(via))
        m5_reach.setdefault((channel, DUMMY_NET), []).append(centre.x + LEAD // 2)

    # Dummy ring
    outline = geometry.plate(0, 0) + geometry.plate(columns - 1, rows - 1)
    for column, row in dummies:
        if column in (0, columns - 1) or row in (0, rows - 1):
            draw_dummy_tie(top, geometry.plate(column, row), ring_direction(column, row, columns, rows))
    ring_corner = draw_ring(top, outline)

    # Dummies on the centre line tie to the ring through Metal5 across the centre channel
    centre_dummies = [(column, row) for column, row in dummies if column == geometry.centre_column]
    if centre_dummies:
        axis = geometry.axis
        for row in [0, rows - 1] + [row for _, row in centre_dummies if 0 < row < rows - 1]:
            left = geometry.mim(geometry.centre_column, row)
            middle = left.center().y
            shapes(mim.METAL5).insert(db.Box(left.right, middle - LEAD // 2, geometry.mirror_x(left.right),
                                             middle + LEAD // 2))
            if 0 < row < rows - 1:
                plate = top_plate(geometry.centre_column, row, spec.l)
                shapes(mim.TOPMETAL1).insert(db.Box(plate.center().x, middle - LEAD // 2,
                                                    geometry.mirror_x(plate.center().x), middle + LEAD // 2))
                half = mim.TOPVIA1_SIZE // 2
                mim.draw_topvia1(top, db.Box(axis - half, middle - half, axis + half, middle + half))
        low = geometry.mim(geometry.centre_column, 0).center().y
        high = geometry.mim(geometry.centre_column, rows - 1).center().y
        shapes(mim.METAL5).insert(db.Box(axis - LEAD // 2, low - LEAD // 2, axis + LEAD // 2, high + LEAD // 2))

    # TopMetal1 tracks and trunks
    reach_out = TAB_LENGTH + TRUNK_GAP
    upper_trunk = (outline.top + reach_out, outline.top + reach_out + TRUNK)
    lower_trunk = (outline.bottom - reach_out - TRUNK, outline.bottom - reach_out)
    trunk_x = {}
    for (lane, net), reaches in tm1_reach.items():
        x = lane_x[lane]
        if net == plan.upper:
            box = db.Box(x - TRACK // 2, min(low for low, _ in reaches), x + TRACK // 2, upper_trunk[1])
        else:
            box = db.Box(x - TRACK // 2, lower_trunk[0], x + TRACK // 2, max(high for _, high in reaches))
        both(mim.TOPMETAL1, box)
        trunk_x.setdefault(net, []).append(x)
    ports = []
    for net, xs in trunk_x.items():
        low, high = upper_trunk if net == plan.upper else lower_trunk
        box = db.Box(min(xs) - TRACK // 2, low, max(xs) + TRACK // 2, high)
        both(mim.TOPMETAL1, box)
        ports += [(net + "p", TOPMETAL1_PIN, box), (net + "n", TOPMETAL1_PIN, geometry.mirror(box))]

    # Metal5 tracks to Metal4 trunks beside the ring
    bottoms = sorted({parts[part].bottom for _, _, part, _ in active},
                     key=lambda net: spec.ports.index(net + "p"))
    ring_outside = outline.left - RING_M4[1]
    for index, net in enumerate(bottoms):
        right = ring_outside - M4_TRUNK_GAP - index * (TRUNK + M4_TRUNK_GAP)
        ys = [lane_y[channel, name] for channel, name in lane_y if name == net and (channel, name) in m5_reach]
        trunk = db.Box(right - TRUNK, min(ys) - TRACK // 2, right, max(ys) + TRACK // 2)
        both(mim.METAL4, trunk)
        for (channel, name), ends in m5_reach.items():
            if name != net:
                continue
            y = lane_y[channel, name]
            both(mim.METAL5, db.Box(trunk.left, y - TRACK // 2, max(ends), y + TRACK // 2))
            via = db.Box(trunk.left + mim.METAL_ENDCAP_VIA4, y - TRACK // 2 + mim.METAL_ENDCAP_VIA4,
                         trunk.right - mim.METAL_ENDCAP_VIA4, y + TRACK // 2 - mim.METAL_ENDCAP_VIA4)
            mim.draw_via4(top, via)
            mim.draw_via4(top, geometry.mirror(via))
        ports += [(net + "p", METAL4_PIN, trunk), (net + "n", METAL4_PIN, geometry.mirror(trunk))]

    # Lanes of the dummy net end on the Metal4 ring
    ring_inside = outline.left - RING_M4[0]
    for (channel, name), ends in m5_reach.items():
        if name != DUMMY_NET:
            continue
        y = lane_y[channel, name]
        both(mim.METAL5, db.Box(ring_outside, y - TRACK // 2, max(ends), y + TRACK // 2))
        via = db.Box(ring_outside + mim.METAL_ENDCAP_VIA4, y - TRACK // 2 + mim.METAL_ENDCAP_VIA4,
                     ring_inside - mim.METAL_ENDCAP_VIA4, y + TRACK // 2 - mim.METAL_ENDCAP_VIA4)
        mim.draw_via4(top, via)
        mim.draw_via4(top, geometry.mirror(via))
    ports.append((spec.dummy_net, METAL4_PIN, ring_corner))

    for name, layer, box in ports:
        label(top, name, layer, box)
    shapes(BOUNDARY).insert(top.bbox())
    return layout, plan, geometry


# Checks on the drawn array

@dataclass(frozen=True)
class Unit:
    top: str
    bottom: str
    w: int
    l: int
    x: float            # centre of the MIM, nm
    y: float


def trace(layout):
    """Every MIM of the top cell with the port nets of its two plates, traced through the drawn metal and vias."""
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = {"Metal4": mim.METAL4, "Via4": mim.VIA4, "Metal5": mim.METAL5, "TopVia1": mim.TOPVIA1,
             "TopMetal1": mim.TOPMETAL1}
    regions = {name: extractor.make_layer(layout.layer(*layer), name) for name, layer in names.items()}
    for name in names:
        extractor.connect(regions[name])
    for below, via, above in (("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1")):
        extractor.connect(regions[below], regions[via])
        extractor.connect(regions[via], regions[above])
    extractor.extract_netlist()

    def probe(name, point):
        net = extractor.probe_net(regions[name], point)
        return None if net is None else net.cluster_id

    clusters = {}
    for pin, drawn in ((TOPMETAL1_PIN, "TopMetal1"), (METAL4_PIN, "Metal4"), ((67, 2), "Metal5")):
        for shape in top.shapes(layout.layer(*pin)).each():
            if shape.is_text():
                cluster = probe(drawn, shape.text.trans.disp)
                if cluster is None:
                    raise ValueError(f"port {shape.text.string} lies on no {drawn}")
                if cluster in clusters and clusters[cluster] != shape.text.string:
                    raise ValueError(f"ports {clusters[cluster]} and {shape.text.string} are shorted")
                clusters[cluster] = shape.text.string

    units = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*mim.MIM))).merged().each():
        box = polygon.bbox()
        centre = box.center()
        plates = [clusters.get(probe(name, centre)) for name in ("TopMetal1", "Metal5")]
        units.append(Unit(plates[0], plates[1], box.width(), box.height(),
                          (box.left + box.right) / 2, (box.bottom + box.top) / 2))
    if not units:
        raise ValueError(f"{top.name} has no MIM")
    return units


def expected_units(spec):
    wanted = Counter({(spec.dummy_net, spec.dummy_net, spec.w, spec.l): spec.dummies})
    for half in HALVES:
        for part in spec.parts:
            wanted[part.top + half, part.bottom + half, spec.w, spec.l] += part.units
            if part.fraction:
                wanted[part.top + half, part.bottom + half, spec.w, part.fraction] += 1
    return wanted


def check_units(spec, units):
    """The drawn MIMs are the netlist's devices, and the MIMs on no port net other than the dummy net are the dummies."""
    drawn = Counter((unit.top, unit.bottom, unit.w, unit.l) for unit in units)
    wanted = expected_units(spec)
    if drawn != wanted:
        extra, missing = drawn - wanted, wanted - drawn
        raise ValueError(f"drawn MIMs differ from the netlist: extra {dict(extra)}, missing {dict(missing)}")


def check_mirror(units, mirror_x):
    """Every MIM of the positive half has its partner of the negative half at the mirrored place."""
    def mirrored(unit):
        return (unit.top[:-1] + "n", unit.bottom[:-1] + "n", unit.w, unit.l, mirror_x(unit.x), unit.y)

    positive = {mirrored(unit) for unit in units if _half(unit.top) == "p"}
    negative = {(unit.top, unit.bottom, unit.w, unit.l, unit.x, unit.y) for unit in units if _half(unit.top) == "n"}
    if positive != negative:
        raise ValueError(f"halves are not mirror images: {len(positive ^ negative)} MIMs without a partner")


def check_centroids(spec, units, centre, mirror_x, tolerance=mim.GRID):
    """Each capacitor of two or more units has the centroid of its units within tolerance (nm) of its half's centre."""
    for half in HALVES:
        expected_x = centre[0] if half == "p" else mirror_x(centre[0])
        for part in spec.parts:
            if part.units < 2:
                continue
            points = [unit for unit in units if (unit.top, unit.bottom) == (part.top + half, part.bottom + half)
                      and unit.l == spec.l]
            if not points:
                raise ValueError(f"no unit of {part.top + half}/{part.bottom + half} is drawn")
            x = sum(unit.x for unit in points) / len(points)
            y = sum(unit.y for unit in points) / len(points)
            if abs(x - expected_x) > tolerance or abs(y - centre[1]) > tolerance:
                raise ValueError(f"centroid of {part.top + half}/{part.bottom + half} is ({x:g}, {y:g}) nm, "
                                 f"its half's centre ({expected_x:g}, {centre[1]:g}) nm")


def check_centre_line(spec, units, line, mirror_x):
    """Every fractional cell sits in the column beside the centre line, line being its x in the positive half."""
    for unit in units:
        if unit.l != spec.l and unit.x not in (line, mirror_x(line)):
            raise ValueError(f"fractional cell {unit.top}/{unit.bottom} at x={unit.x:g} nm is off the centre line")


def check(spec, layout, geometry, tolerance=mim.GRID):
    """Raise unless the drawn MIMs are the netlist's, halves mirror, centroids meet and fractions sit on the centre line."""
    units = trace(layout)
    check_units(spec, units)
    check_mirror(units, geometry.mirror_x)
    check_centroids(spec, units, geometry.core_centre(), geometry.mirror_x, tolerance)
    check_centre_line(spec, units, geometry.mim(geometry.centre_column, 1).center().x, geometry.mirror_x)
    return units


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python -m goplas.layout.integrator_array NETLIST GDS")
    netlist, gds = argv
    try:
        spec = read_netlist(netlist)
        layout, plan, geometry = build(spec)
        check(spec, layout, geometry)
    except (OSError, ValueError) as error:
        sys.exit(f"integrator_array: {error}")
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(gds)
    box = layout.top_cell().dbbox()
    whole = sum(part.units for part in spec.parts)
    fractions = sum(1 for part in spec.parts if part.fraction)
    print(f"{gds}: {geometry.columns} x {geometry.rows} sites of {spec.w / 1000:g} x {spec.l / 1000:g} um, "
          f"2 x ({whole} units + {fractions} fractional cells), {spec.dummies} dummies, "
          f"{box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
