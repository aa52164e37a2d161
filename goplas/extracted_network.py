"""z-domain network of the extracted integrator arrays.

Each array netlist (signoff extract) is read as its cap_cmim units, valued with the kit's model at
one capacitor corner, and its wiring capacitors. The record's integrators give the switches, phases
and amplifiers, so the filter is solved by the same charge equations as the record's own network.
"""

import argparse
import cmath
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from goplas.calibration import NOMINAL_CODE
from goplas.charge_equations import Analysis, ZdomainError, dc_gain, loss_db, loss_frequency
from goplas.cmim_model import CORNERS, UNIT_MODEL, kit_model, kit_models
from goplas.ideal_switch import Clock, ideal_switch_run
from goplas.integrators import HALF_POWER_DB
from goplas.layout.rules import GRID
from goplas.netlist_reader import GROUND, Capacitor, Switch
from goplas.record import read_record
from goplas.record_network import network_from_integrators
from goplas.spec import load_spec
from goplas.spice import SpiceError, joined_lines, nanometres, read_netlist_text, spice_number
from goplas.zdomain import ATTENUATION_HZ, target_of


# Nets of an array that are ground in the z-domain (signoff ties untied_substrate to 0)
GROUND_NETS = ("vss", "untied_substrate", "0", "gnd")

# Grid of the fractional cell's length
GRID_NM = GRID

# edge_untrimmed row: 980 to 1020 Hz around the 1 kHz target
UNTRIMMED_WINDOW = 0.02

# Ideal-switch comparison: a factor of 2 is 6 dB, and a branch moved to the other phase shifts
# the phase by degrees at every tone
NGSPICE_TOLERANCE_DB = 0.05
NGSPICE_TOLERANCE_DEG = 0.5
TONES_HZ = (500.0, 1000.0, 2000.0)

# Butterworth comparison
BUTTERWORTH_LIMIT_DB = 0.05
BUTTERWORTH_POINTS = 200

SUBSTRATE_TIE = {"untied_substrate", "0"}


class ExtractedError(ZdomainError):
    """An extracted array, a kit model or an array description the analysis can't use."""


# Extracted netlists
@dataclasses.dataclass(frozen=True)
class Unit:
    name: str
    top: str
    bottom: str
    w_nm: float
    l_nm: float
    count: int = 1


@dataclasses.dataclass(frozen=True)
class Wiring:
    name: str
    first: str
    second: str
    value: float


@dataclasses.dataclass(frozen=True)
class ArrayNetlist:
    cell: str
    path: str
    ports: tuple
    units: tuple
    wiring: tuple

    def nets(self):
        found = set(self.ports)
        for unit in self.units:
            found.update((unit.top, unit.bottom))
        for item in self.wiring:
            found.update((item.first, item.second))
        return found

    def without(self, name):
        units = tuple(unit for unit in self.units if unit.name != name)
        if len(units) == len(self.units):
            raise ExtractedError(f"{self.cell}: no unit {name}")
        return dataclasses.replace(self, units=units)


def read_unit(name, fields, where):
    positional = [field for field in fields if "=" not in field]
    parameters = [field for field in fields if "=" in field]
    if len(positional) != 3 or fields[:3] != positional:
        raise ExtractedError(f"{where}: expected '{name} top bottom {UNIT_MODEL} l=... w=...'")
    top, bottom, model = (field.lower() for field in positional)
    if model != UNIT_MODEL:
        raise ExtractedError(f"{where}: {name} is a {positional[2]}, and an array holds only {UNIT_MODEL}")
    values = {}
    for field in parameters:
        key, _, text = field.partition("=")
        key = key.lower()
        if key not in ("l", "w", "m") or not text:
            raise ExtractedError(f"{where}: {name}: parameter {field!r}, expected l, w and m")
        if key in values:
            raise ExtractedError(f"{where}: {name}: {key} given twice")
        try:
            values[key] = spice_number(text, "" if key == "m" else "m")
        except ValueError:
            raise ExtractedError(f"{where}: {name}: {key}={text} is no number") from None
    for key in ("w", "l"):
        if key not in values:
            raise ExtractedError(f"{where}: {UNIT_MODEL} {name} has no {key}")
        if values[key] <= 0:
            raise ExtractedError(f"{where}: {name}: {key} must be above 0")
    count = values.get("m", 1.0)
    if count != int(count) or count < 1:
        raise ExtractedError(f"{where}: {name}: m={count:g} is not a whole number of at least 1")
    return Unit(name, top, bottom, nanometres(values["w"]), nanometres(values["l"]), int(count))


def read_wiring(name, fields, where):
    if len(fields) != 3 or "=" in "".join(fields):
        raise ExtractedError(f"{where}: expected '{name} net net value'")
    try:
        value = spice_number(fields[2], "f")
    except ValueError:
        raise ExtractedError(f"{where}: {name}: value {fields[2]!r} is no number") from None
    if value < 0:
        raise ExtractedError(f"{where}: {name} has a negative value {fields[2]}")
    return Wiring(name, fields[0].lower(), fields[1].lower(), value)


def read_array_netlist(path, cell, hint=""):
    """The units and wiring capacitors of one extracted array subcircuit.

    hint is added to the message of a missing file, to name the command that writes it.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such netlist{hint}")
    try:
        text = read_netlist_text(path)
        lines = joined_lines(text, path)
    except SpiceError as error:
        raise ExtractedError(str(error)) from None

    cell = cell.lower()
    ports, units, wiring, names = None, [], [], set()
    closed = False
    for number, line in lines:
        where = f"{path}:{number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".end":
            break
        if closed:
            raise ExtractedError(f"{where}: {fields[0]} after .ends")
        if head == ".subckt":
            if ports is not None:
                raise ExtractedError(f"{where}: a second .subckt; an array netlist holds one flat subcircuit")
            if len(fields) < 2 or fields[1].lower() != cell:
                found = fields[1] if len(fields) > 1 else "no name"
                raise ExtractedError(f"{where}: subcircuit {found}, expected {cell}")
            ports = tuple(field.lower() for field in fields[2:])
            continue
        if head == ".ends":
            if ports is None:
                raise ExtractedError(f"{where}: .ends before .subckt")
            closed = True
            continue
        if ports is None:
            raise ExtractedError(f"{where}: {fields[0]} outside the subcircuit {cell}")
        if head.startswith("."):
            raise ExtractedError(f"{where}: control line {fields[0]} inside an array subcircuit")
        if head in names:
            raise ExtractedError(f"{where}: element {fields[0]} given twice")
        names.add(head)

        letter = head[0]
        if letter == "x":
            units.append(read_unit(fields[0], fields[1:], where))
        elif letter == "c":
            wiring.append(read_wiring(fields[0], fields[1:], where))
        elif letter == "r":
            # signoff's substrate tie; any other resistor would be a device the z-domain can't hold
            if len(fields) != 4 or {fields[1].lower(), fields[2].lower()} != SUBSTRATE_TIE:
                raise ExtractedError(f"{where}: resistor {fields[0]}; an array netlist holds only the "
                                     f"substrate tie from untied_substrate to 0")
        else:
            raise ExtractedError(f"{where}: element {fields[0]}; an array netlist holds {UNIT_MODEL} "
                                 f"units, wiring capacitors and the substrate tie")

    if ports is None:
        raise ExtractedError(f"{path}: no .subckt {cell}")
    if not closed:
        raise ExtractedError(f"{path}: subcircuit {cell} has no .ends")
    if not units:
        raise ExtractedError(f"{path}: subcircuit {cell} holds no {UNIT_MODEL}")
    return ArrayNetlist(cell, str(path), ports, tuple(units), tuple(wiring))


def extract_hint(cell):
    return f"; run make, then signoff extract signoff/lpf5.toml {cell}"


def load_netlists(folder, descriptions):
    """Extracted netlist of every array, folder/<cell>.spice."""
    result = []
    for description in descriptions:
        cell = description["cell"]
        result.append(read_array_netlist(Path(folder) / f"{cell}.spice", cell, extract_hint(cell)))
    return result


# Array descriptions of the record
def whole_number(value, where, least=0):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ExtractedError(f"{where} {value!r}, expected a whole number of at least {least}")
    return value


def check_description(item, k, integrator):
    """The array description of integrator k, checked against the record's branches of it."""
    where = f"sizing.arrays[{k - 1}]"
    if not isinstance(item, dict):
        raise ExtractedError(f"{where}: {item!r}, expected an object")
    if item.get("integrator") != k:
        raise ExtractedError(f"{where}: integrator {item.get('integrator')!r}, expected {k}")
    cell = item.get("cell")
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", cell):
        raise ExtractedError(f"{where}: cell {cell!r}")
    unit = item.get("unit")
    if not isinstance(unit, dict):
        raise ExtractedError(f"{where}: no unit object")
    for key in ("w_nm", "l_nm"):
        whole_number(unit.get(key), f"{where}: unit {key}", 1)
    capacitors = item.get("capacitors")
    if not isinstance(capacitors, list) or not capacitors:
        raise ExtractedError(f"{where}: no capacitors list")

    branches = integrator.get("branches", [])
    integrating = [c for c in capacitors if isinstance(c, dict) and c.get("role") == "integrating"]
    others = [c for c in capacitors if isinstance(c, dict) and c.get("role") == "branch"]
    trims = [c for c in capacitors if isinstance(c, dict) and c.get("role") == "trim"]
    if len(integrating) != 1 or len(integrating) + len(others) + len(trims) != len(capacitors):
        raise ExtractedError(f"{where}: expected one integrating capacitor and the rest of role branch or trim")
    if len(others) != len(branches):
        raise ExtractedError(f"{where}: {len(others)} branch capacitors, the record's integrator {k} "
                             f"has {len(branches)} branches")
    if capacitors != [*integrating, *others, *trims]:
        raise ExtractedError(f"{where}: expected the integrating capacitor, then the branches, then the trim bits")
    for bit, capacitor in enumerate(trims):
        if capacitor.get("bit") != bit:
            raise ExtractedError(f"{where}: trim capacitor {capacitor.get('name')!r} is bit "
                                 f"{capacitor.get('bit')!r}, expected {bit}")
    expected = [(integrating[0], "vg", "out", None)]
    expected += [(c, "sh", f"a{m}", branches[m - 1].get("source")) for m, c in enumerate(others, start=1)]
    expected += [(c, "vg", f"t{bit}", None) for bit, c in enumerate(trims)]
    names = set()
    for capacitor, top, bottom, source in expected:
        name = capacitor.get("name")
        if not isinstance(name, str) or not name or name in names:
            raise ExtractedError(f"{where}: capacitor name {name!r} missing or given twice")
        names.add(name)
        if (capacitor.get("top"), capacitor.get("bottom")) != (top, bottom):
            raise ExtractedError(f"{where}: capacitor {name} has top {capacitor.get('top')!r} and bottom "
                                 f"{capacitor.get('bottom')!r}, expected {top} and {bottom}")
        if source is not None and capacitor.get("source") != source:
            raise ExtractedError(f"{where}: capacitor {name} has source {capacitor.get('source')!r}, the "
                                 f"record's branch {bottom[1:]} of integrator {k} comes from {source}")
        units = whole_number(capacitor.get("units"), f"{where}: capacitor {name}: units")
        fraction = whole_number(capacitor.get("fraction_l_nm"), f"{where}: capacitor {name}: fraction_l_nm")
        if units == 0 and fraction == 0:
            raise ExtractedError(f"{where}: capacitor {name} has no unit and no fractional cell")
        if fraction >= unit["l_nm"]:
            raise ExtractedError(f"{where}: capacitor {name}: fraction_l_nm {fraction} is not below the "
                                 f"unit's length {unit['l_nm']}")
    return item


def array_descriptions(record):
    """sizing.arrays of the record, one description for each integrator, in order."""
    try:
        integrators = record["integrators"]["integrators"]
    except (KeyError, TypeError):
        raise ExtractedError("record: no integrators object") from None
    if not isinstance(integrators, list) or not integrators:
        raise ExtractedError(f"record: integrators.integrators is {integrators!r}, expected a list of integrators")
    sizing = record.get("sizing") if isinstance(record, dict) else None
    arrays = sizing.get("arrays") if isinstance(sizing, dict) else None
    if not isinstance(arrays, list):
        raise ExtractedError("record: no sizing.arrays; the sizing stage of goplas design writes them")
    if len(arrays) != len(integrators):
        raise ExtractedError(f"record: sizing.arrays has {len(arrays)} arrays for {len(integrators)} integrators")
    return [check_description(item, k, integrator)
            for k, (item, integrator) in enumerate(zip(arrays, integrators), start=1)]


def trim_bits(description):
    return [c["bit"] for c in description["capacitors"] if c["role"] == "trim"]


def node_map(description, code=NOMINAL_CODE):
    """Network node of every net of integrator k's array; a trim plate is on the output when code sets its bit, else on vcm."""
    k = description["integrator"]
    nodes = {net: GROUND for net in GROUND_NETS}
    branches = [c for c in description["capacitors"] if c["role"] == "branch"]
    for half, other in (("p", "n"), ("n", "p")):
        nodes[f"vg{half}"] = f"i{k}{other}"
        nodes[f"out{half}"] = f"o{k}{half}"
        nodes[f"sh{half}"] = f"b{k}{half}"
        for m in range(1, len(branches) + 1):
            nodes[f"a{m}{half}"] = f"a{k}_{m}{half}"
        for bit in trim_bits(description):
            nodes[f"t{bit}{half}"] = f"o{k}{half}" if code >> bit & 1 else GROUND
    return nodes


def network_names(description):
    """(capacitor name, half) to the capacitor's name in the record's network."""
    k = description["integrator"]
    names = {}
    m = 0
    for capacitor in description["capacitors"]:
        if capacitor["role"] == "integrating":
            base = f"ci{k}"
        elif capacitor["role"] == "trim":
            base = f"ct{k}_{capacitor['bit']}"
        else:
            m += 1
            base = f"c{k}_{m}"
        for half in "pn":
            names[(capacitor["name"], half)] = f"{base}{half}"
    return names


def recorded_value(capacitor, unit, model):
    w_um, l_um = unit["w_nm"] / 1000, unit["l_nm"] / 1000
    value = capacitor["units"] * model.value(w_um, l_um)
    if capacitor["fraction_l_nm"]:
        value += model.value(w_um, capacitor["fraction_l_nm"] / 1000)
    return value


@dataclasses.dataclass(frozen=True)
class ArrayElements:
    values: dict
    wiring: tuple
    dummies: int


def array_elements(netlist, description, model, code=NOMINAL_CODE):
    """Value of every capacitor half (cap_cmim at the model's corner) and the wiring in network nodes."""
    k = description["integrator"]
    nodes = node_map(description, code)
    for net in sorted(netlist.nets()):
        if net not in nodes:
            raise ExtractedError(f"{netlist.path}: net {net} is not a net of integrator {k}'s array")

    pairs = {}
    for capacitor in description["capacitors"]:
        for half in "pn":
            top, bottom = capacitor["top"] + half, capacitor["bottom"] + half
            pairs[frozenset((top, bottom))] = (capacitor["name"], half, top)

    values, dummies = {}, 0
    for unit in netlist.units:
        if nodes[unit.top] == GROUND and nodes[unit.bottom] == GROUND:
            dummies += unit.count
            continue
        key = frozenset((unit.top, unit.bottom))
        if key not in pairs:
            raise ExtractedError(f"{netlist.path}: unit {unit.name} joins {unit.top} and {unit.bottom}, "
                                 f"which no capacitor of integrator {k} joins")
        name, half, top = pairs[key]
        if unit.top != top:
            raise ExtractedError(f"{netlist.path}: unit {unit.name} of {name} has its top plate on {unit.top}, "
                                 f"and the record puts it on {top}")
        value = unit.count * model.value(unit.w_nm / 1000, unit.l_nm / 1000)
        values[(name, half)] = values.get((name, half), 0.0) + value
    for capacitor in description["capacitors"]:
        for half in "pn":
            if (capacitor["name"], half) not in values:
                raise ExtractedError(f"{netlist.path}: capacitor {capacitor['name']} of integrator {k} has no "
                                     f"unit in half {half}")

    wiring = []
    for item in netlist.wiring:
        first, second = nodes[item.first], nodes[item.second]
        if first != second and item.value > 0:
            wiring.append(Capacitor(f"cw{k}_{item.name.lower()}", first, second, item.value))
    return ArrayElements(values, tuple(wiring), dummies)


# Network
BRANCH_PLATE = re.compile(r"b(\d+)_\d+([pn])")
BRANCH_PLATE_SWITCH = re.compile(r"s(\d+)_\d+([pn])_(b[01])")


def share_branch_plates(network):
    """The network with the virtual-ground-side plates of each integrator half on one node.

    Every such plate is switched to the virtual ground in the transfer phase and to ground in
    the other, so the shared node and its two switches change no charge equation.
    """
    def shared(node):
        match = BRANCH_PLATE.fullmatch(node)
        return f"b{match.group(1)}{match.group(2)}" if match else node

    capacitors = tuple(dataclasses.replace(item, plus=shared(item.plus), minus=shared(item.minus))
                       for item in network.capacitors)
    switches, seen = [], {}
    for item in network.switches:
        plus, minus = shared(item.plus), shared(item.minus)
        if (plus, minus) == (item.plus, item.minus):
            switches.append(item)
            continue
        key = (plus, minus, item.phase)
        if key in seen:
            continue
        match = BRANCH_PLATE_SWITCH.fullmatch(item.name)
        name = f"s{match.group(1)}{match.group(2)}_{match.group(3)}" if match else item.name
        seen[key] = name
        switches.append(Switch(name, plus, minus, item.phase))
    return dataclasses.replace(network, capacitors=capacitors, switches=tuple(switches))


def extracted_network(integrators, descriptions, netlists, model, gain=None, title="extracted arrays",
                      ratio_key="ratio_corrected", code=NOMINAL_CODE):
    """Filter network of the record's switches and amplifiers with the arrays' extracted capacitors, trim banks at code."""
    if not (len(integrators) == len(descriptions) == len(netlists)):
        raise ExtractedError(f"{len(integrators)} integrators, {len(descriptions)} array descriptions and "
                             f"{len(netlists)} netlists")
    # the bank's values in the base network are stand-ins that the drawn values replace
    banks = {description["integrator"]: [(bit, 1.0, bool(code >> bit & 1)) for bit in trim_bits(description)]
             for description in descriptions}
    base = share_branch_plates(network_from_integrators(integrators, ratio_key, gain=gain, title=title, banks=banks))
    values, wiring = {}, []
    for description, netlist in zip(descriptions, netlists):
        elements = array_elements(netlist, description, model, code)
        names = network_names(description)
        for key, value in elements.values.items():
            values[names[key]] = value
        wiring += elements.wiring

    capacitors = []
    for item in base.capacitors:
        if item.name not in values:
            raise ExtractedError(f"capacitor {item.name} of the record's network has no array capacitor")
        capacitors.append(dataclasses.replace(item, value=values.pop(item.name)))
    if values:
        raise ExtractedError(f"array capacitors {', '.join(sorted(values))} are not in the record's network")
    return base.with_capacitors(capacitors + wiring)


# Figures
def figures(network, clock_period, loss, target_hz, stopband_hz=None):
    """Untrimmed edge, half-power edge, loss at 2 kHz (and at stopband_hz) and signed DC gain."""
    analysis = Analysis(network, clock_period)
    dc = dc_gain(analysis)
    edge = loss_frequency(analysis, loss, target_hz)
    result = {
        "edge_hz": edge,
        "edge_shift": edge / target_hz - 1,
        "edge_3db_hz": loss_frequency(analysis, HALF_POWER_DB, edge),
        "atten_2k_db": float(loss_db(analysis, [ATTENUATION_HZ], dc)[0]),
        "dc_gain": dc,
        "dc_gain_db": 20 * math.log10(abs(dc)),
        "dc_gain_sign": 1 if dc > 0 else -1,
    }
    if stopband_hz is not None:
        result["atten_stopband_db"] = float(loss_db(analysis, [stopband_hz], dc)[0])
    return result


def butterworth_loss(frequencies, edge_3db_hz, order):
    return 10 * np.log10(1 + (np.asarray(frequencies) / edge_3db_hz) ** (2 * order))


def butterworth_comparison(network, clock_period, order, edge_3db_hz, upto_hz=ATTENUATION_HZ,
                           points=BUTTERWORTH_POINTS):
    """Loss below DC against the ideal Butterworth magnitude up to upto_hz.

    The difference is split into the part that the network's own half-power edge explains (the
    untrimmed edge offset) and the rest, which is the shape of the sampled-data ladder.
    """
    analysis = Analysis(network, clock_period)
    frequencies = np.linspace(upto_hz / points, upto_hz, points)
    loss = loss_db(analysis, frequencies)
    own_edge = loss_frequency(analysis, HALF_POWER_DB, edge_3db_hz)
    ideal = butterworth_loss(frequencies, edge_3db_hz, order)
    shifted = butterworth_loss(frequencies, own_edge, order)
    difference, shape = loss - ideal, loss - shifted
    worst, worst_shape = int(np.argmax(np.abs(difference))), int(np.argmax(np.abs(shape)))
    return {
        "edge_3db_hz": edge_3db_hz,
        "own_edge_3db_hz": own_edge,
        "largest_db": float(difference[worst]),
        "largest_at_hz": float(frequencies[worst]),
        "edge_part_db": float((shifted - ideal)[worst]),
        "shape_db": float(shape[worst_shape]),
        "shape_at_hz": float(frequencies[worst_shape]),
        "at_upto_db": float(difference[-1]),
        "upto_hz": upto_hz,
        "limit_db": BUTTERWORTH_LIMIT_DB,
    }


def ngspice_comparison(network, simulated=None, tones=TONES_HZ, settle_periods=800, window_periods=400,
                       gain=1e6, clock=Clock(), folder=None, ngspice="ngspice"):
    """z-domain gains of network against an ngspice run of simulated (the same network unless given),
    both with amplifiers of the same finite gain, at each tone."""
    def with_gain(item):
        return dataclasses.replace(item, otas=tuple(dataclasses.replace(ota, gain=gain) for ota in item.otas))

    network = with_gain(network)
    simulated = network if simulated is None else with_gain(simulated)
    measured, sample_time = ideal_switch_run(simulated, tones, settle_periods, window_periods, clock,
                                             folder=folder, ngspice=ngspice)
    expected = Analysis(network, clock.period, clock.phase_ends()).response(tones, reference_time=sample_time)
    rows = []
    for tone, got, computed in zip(tones, measured, expected):
        difference = 20 * math.log10(abs(got) / abs(computed))
        phase = math.degrees(cmath.phase(got / computed))
        rows.append({"tone_hz": tone, "zdomain_db": 20 * math.log10(abs(computed)),
                     "ngspice_db": 20 * math.log10(abs(got)), "difference_db": difference,
                     "phase_difference_deg": phase,
                     "pass": abs(difference) <= NGSPICE_TOLERANCE_DB and abs(phase) <= NGSPICE_TOLERANCE_DEG})
    return rows


# Dropped unit
def whole_units(netlist, description, capacitor, half):
    unit = description["unit"]
    top, bottom = capacitor["top"] + half, capacitor["bottom"] + half
    return [item for item in netlist.units
            if (item.top, item.bottom) == (top, bottom) and item.count == 1
            and (item.w_nm, item.l_nm) == (unit["w_nm"], unit["l_nm"])]


def drop_unit(netlists, descriptions, integrator=3, source="int2", half="p"):
    """The netlists with the first whole unit of integrator's branch from source taken out of one half.

    Returns (netlists, unit name).
    """
    description = descriptions[integrator - 1]
    matches = [c for c in description["capacitors"] if c["role"] == "branch" and c.get("source") == source]
    if len(matches) != 1:
        raise ExtractedError(f"integrator {integrator}: {len(matches)} branches from {source}, expected one")
    netlist = netlists[integrator - 1]
    units = whole_units(netlist, description, matches[0], half)
    if not units:
        raise ExtractedError(f"{netlist.path}: capacitor {matches[0]['name']} has no whole unit in half {half}")
    changed = list(netlists)
    changed[integrator - 1] = netlist.without(units[0].name)
    return changed, units[0].name


def outside_window(edge_hz, target_hz, window=UNTRIMMED_WINDOW):
    return not target_hz * (1 - window) <= edge_hz <= target_hz * (1 + window)


def dropped_unit_figure(integrators, descriptions, netlists, model, clock_period, loss, target_hz,
                        integrator=3, source="int2", half="p"):
    clean = extracted_network(integrators, descriptions, netlists, model)
    changed, name = drop_unit(netlists, descriptions, integrator, source, half)
    dropped = extracted_network(integrators, descriptions, changed, model)
    before = loss_frequency(Analysis(clean, clock_period), loss, target_hz)
    after = loss_frequency(Analysis(dropped, clock_period), loss, target_hz)
    return {"integrator": integrator, "source": source, "half": half, "unit": name,
            "cell": descriptions[integrator - 1]["cell"], "edge_before_hz": before, "edge_hz": after,
            "shift": after / before - 1, "outside_window": outside_window(after, target_hz),
            "window_hz": (target_hz * (1 - UNTRIMMED_WINDOW), target_hz * (1 + UNTRIMMED_WINDOW))}


# Drawn ratios
def drawn_ratio_rows(descriptions, netlists, corners=CORNERS, pdk_root=None, models=None):
    """Every drawn capacitor and ratio (over its integrating capacitor) against the record's decomposition.

    A capacitor's tolerance is one 5 nm step of its fractional cell's length, and a ratio's is that
    step over the integrating capacitor.
    """
    rows = []
    for corner in corners:
        model = models[corner] if models else kit_model(corner, pdk_root)
        for description, netlist in zip(descriptions, netlists):
            drawn = array_elements(netlist, description, model).values
            unit = description["unit"]
            step = model.length_step(unit["w_nm"] / 1000)
            integrating = next(c for c in description["capacitors"] if c["role"] == "integrating")
            for half in "pn":
                drawn_int = drawn[(integrating["name"], half)]
                recorded_int = recorded_value(integrating, unit, model)
                for capacitor in description["capacitors"]:
                    recorded = recorded_value(capacitor, unit, model)
                    value = drawn[(capacitor["name"], half)]
                    row = {"corner": corner, "integrator": description["integrator"], "cell": description["cell"],
                           "capacitor": capacitor["name"], "half": half, "drawn_f": value, "recorded_f": recorded,
                           "value_error_f": value - recorded, "value_tolerance_f": step}
                    row["value_pass"] = abs(row["value_error_f"]) <= step
                    if capacitor["role"] == "branch":
                        row["drawn_ratio"] = value / drawn_int
                        row["recorded_ratio"] = recorded / recorded_int
                        row["ratio_error"] = row["drawn_ratio"] - row["recorded_ratio"]
                        row["ratio_tolerance"] = step / recorded_int
                        row["ratio_pass"] = abs(row["ratio_error"]) <= row["ratio_tolerance"]
                    rows.append(row)
    return rows


def drawn_ratio_misses(rows):
    return [row for row in rows if not row["value_pass"] or not row.get("ratio_pass", True)]


def corner_models(pdk_root=None):
    return kit_models(pdk_root)


# Command
def spec_and_record(spec_path, record_path):
    spec, sha256 = load_spec(spec_path)
    path = Path(record_path) if record_path else Path("build") / spec.name / "design.json"
    try:
        record = read_record(path)
    except OSError as error:
        raise ExtractedError(f"{path}: can't read the record ({error.strerror}); run goplas design "
                             f"{spec_path}") from None
    except ValueError as error:
        raise ExtractedError(f"{path}: not a design record ({error})") from None
    recorded = record.get("specification", {}).get("sha256") if isinstance(record, dict) else None
    if recorded != sha256:
        raise ExtractedError(f"{path}: made from another specification than {spec_path}; run goplas design "
                             f"{spec_path}")
    return spec, record


def report(spec, record, folder, corner="typ", ngspice=True):
    """Every figure and comparison of the command, computed before anything is printed."""
    descriptions = array_descriptions(record)
    integrators = record["integrators"]["integrators"]
    netlists = load_netlists(folder, descriptions)
    models = corner_models()
    loss, target_hz, stopband_hz = target_of(record, spec)
    period = spec.clock_period
    order = len(integrators)
    edge_3db_hz = target_hz / (10 ** (loss / 10) - 1) ** (1 / (2 * order))
    network = extracted_network(integrators, descriptions, netlists, models[corner], title=f"{spec.name} extracted")

    result = {"folder": str(folder), "corner": corner, "target_hz": target_hz, "order": order,
              "wiring": sum(1 for item in network.capacitors if item.name.startswith("cw")),
              "figures": figures(network, period, loss, target_hz, stopband_hz)}
    result["corners"] = {
        other: figures(extracted_network(integrators, descriptions, netlists, models[other]), period, loss,
                       target_hz)
        for other in CORNERS if other != corner}
    result["butterworth"] = butterworth_comparison(network, period, order, edge_3db_hz)
    result["ngspice"] = ngspice_comparison(network) if ngspice else None
    result["dropped_unit"] = dropped_unit_figure(integrators, descriptions, netlists, models[corner], period,
                                                 loss, target_hz)
    result["ratios"] = drawn_ratio_rows(descriptions, netlists, models=models)
    return result


def print_report(spec, result, ratios=False, out=None):
    out = out or sys.stdout
    shown = result["figures"]
    print(f"{spec.name}: arrays from {result['folder']}, cap_cmim at {result['corner']}, "
          f"{result['wiring']} wiring capacitors", file=out)
    print(f"untrimmed edge {shown['edge_hz']:.3f} Hz ({shown['edge_shift']:+.3%} from {result['target_hz']:g} Hz), "
          f"-3 dB {shown['edge_3db_hz']:.3f} Hz, {shown['atten_2k_db']:.3f} dB at 2 kHz, "
          f"DC gain {shown['dc_gain_db']:.3f} dB sign {shown['dc_gain_sign']:+d}", file=out)
    for corner, shown in result["corners"].items():
        print(f"  at {corner}: edge {shown['edge_hz']:.3f} Hz, {shown['atten_2k_db']:.3f} dB at 2 kHz, "
              f"DC gain {shown['dc_gain_db']:.3f} dB", file=out)

    compared = result["butterworth"]
    print(f"against Butterworth (order {result['order']}, -3 dB at {compared['edge_3db_hz']:.3f} Hz) up to "
          f"{compared['upto_hz']:g} Hz: largest {compared['largest_db']:+.4f} dB at {compared['largest_at_hz']:.0f} Hz, "
          f"of which {compared['edge_part_db']:+.4f} dB is the edge offset (-3 dB at "
          f"{compared['own_edge_3db_hz']:.3f} Hz); shape {compared['shape_db']:+.4f} dB at "
          f"{compared['shape_at_hz']:.0f} Hz", file=out)

    if result["ngspice"] is not None:
        print(f"ngspice, ideal switches and VCVS amplifiers (tolerance {NGSPICE_TOLERANCE_DB} dB, "
              f"{NGSPICE_TOLERANCE_DEG} deg):", file=out)
        print("  tone Hz  z-domain dB  ngspice dB  difference dB  phase difference deg", file=out)
        for row in result["ngspice"]:
            print(f"  {row['tone_hz']:7.0f}  {row['zdomain_db']:11.4f}  {row['ngspice_db']:10.4f}  "
                  f"{row['difference_db']:13.4f}  {row['phase_difference_deg']:20.4f}"
                  f"{'' if row['pass'] else '  miss'}", file=out)

    dropped = result["dropped_unit"]
    low, high = dropped["window_hz"]
    print(f"dropped unit {dropped['unit']} of {dropped['cell']} (branch from {dropped['source']}, half "
          f"{dropped['half']}): edge {dropped['edge_hz']:.3f} Hz ({dropped['shift']:+.2%}), "
          f"{'outside' if dropped['outside_window'] else 'inside'} {low:g} to {high:g} Hz", file=out)

    rows = result["ratios"]
    missed = drawn_ratio_misses(rows)
    worst = max(abs(row["ratio_error"]) / row["ratio_tolerance"] for row in rows if "ratio_error" in row)
    print(f"drawn ratios at {', '.join(CORNERS)}: {len(rows)} capacitors, {len(missed)} misses, largest ratio "
          f"error {worst:.3f} of one {GRID_NM} nm step", file=out)
    if ratios:
        print("  corner integrator capacitor half  drawn ratio  recorded ratio  error/step", file=out)
        for row in rows:
            if "ratio_error" in row:
                print(f"  {row['corner']:<6} {row['integrator']:>10} {row['capacitor']:<9} {row['half']:<4} "
                      f"{row['drawn_ratio']:12.6f}  {row['recorded_ratio']:14.6f}  "
                      f"{row['ratio_error'] / row['ratio_tolerance']:+10.3f}", file=out)
    for row in missed:
        print(f"miss: drawn {row['capacitor']} of {row['cell']} half {row['half']} at {row['corner']}: "
              f"{row['drawn_f'] * 1e15:.4f} fF against {row['recorded_f'] * 1e15:.4f} fF", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplas.extracted_network",
                                     description="z-domain figures of the extracted integrator arrays")
    parser.add_argument("spec", help="design TOML, e.g. designs/lpf5.toml")
    parser.add_argument("--netlists", required=True, help="folder of the extracted arrays, e.g. build/extracted")
    parser.add_argument("--record", help="design record (default build/<name>/design.json)")
    parser.add_argument("--corner", default="typ", choices=CORNERS, help="capacitor corner (default typ)")
    parser.add_argument("--no-ngspice", action="store_true", help="leave out the ideal-switch ngspice run")
    parser.add_argument("--ratios", action="store_true", help="print every drawn ratio")
    arguments = parser.parse_args(argv)
    try:
        spec, record = spec_and_record(arguments.spec, arguments.record)
        result = report(spec, record, arguments.netlists, arguments.corner, not arguments.no_ngspice)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_report(spec, result, arguments.ratios)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
