"""Step 3: z-domain analysis of the switched-capacitor network from its charge equations."""

import argparse
import cmath
import copy
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from scipy.optimize import brentq

from goplas import approximation
from goplas.integrators import check_branch, check_kind, clock_frequency, integrators_stage, other_phase
from goplas.ladder import LadderError, ladder_stage, values_of
from goplas.netlist_reader import (GROUND, PHASES, Capacitor, Input, Network, Ota, Output, Switch,
                                   format_value, read_netlist, write_netlist)
from goplas.spec import load_spec

MODEL = ("charge conservation at every floating node group in both phases, ideal switches, "
         "amplifiers as voltage-controlled sources, solved at each frequency")
CORRECTION_METHOD = "common factor on every integrating capacitor"
HALF_POWER_DB = 10 * math.log10(2)

# Correction
EDGE_TOLERANCE = 5e-4
CORRECTION_TARGET = 1e-7
MAX_CORRECTION = 0.05
CORRECTION_STEPS = 30

# Searches
GRID_POINTS = 400
CHUNK = 256
SENSITIVITY_STEP = 1e-4
BAND_POINTS = 101
SINGULAR_CONDITION = 1e12

# Normalised network: every integrating capacitor is one unit of this value
INTEGRATING = 1e-12

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "templates"

# Frequency of the atten_2k_db row
ATTENUATION_HZ = 2000.0


class ZdomainError(ValueError):
    """A network or record the z-domain analysis can't solve."""


# Node groups
def merged_groups(count, pairs):
    parent = list(range(count))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in pairs:
        parent[root(first)] = root(second)
    roots = sorted({root(node) for node in range(count)})
    number = {value: k for k, value in enumerate(roots)}
    return np.array([number[root(node)] for node in range(count)])


@dataclasses.dataclass
class Phase:
    name: str
    group: np.ndarray
    size: int
    members: list
    drivers: list
    charge: np.ndarray
    previous: np.ndarray
    forced: np.ndarray
    ota_rows: dict
    floating: np.ndarray


class Analysis:
    """Charge equations of a network. Phase ends are the switch opening instants within a period."""

    def __init__(self, network, clock_period, phase_ends=None):
        if not (isinstance(clock_period, (int, float)) and math.isfinite(clock_period) and clock_period > 0):
            raise ZdomainError(f"clock period: expected a positive number, got {clock_period!r}")
        self.network = network
        self.clock_period = float(clock_period)
        if phase_ends is None:
            phase_ends = (clock_period / 2, clock_period)
        first, second = phase_ends
        if not 0 < first < second <= clock_period:
            raise ZdomainError(f"phase ends: expected 0 < phi1 end < phi2 end <= T, got {phase_ends}")
        self.phase_ends = {"phi1": float(first), "phi2": float(second)}

        self.nodes = network.nodes()
        self.index = {node: k for k, node in enumerate(self.nodes)}
        self.check_elements()
        self.reference = max(item.value for item in network.capacitors)
        if self.reference <= 0:
            raise ZdomainError(f"{network.title}: every capacitor is zero")
        self.capacitance = self.capacitance_matrix()
        self.drivers = self.driven_nodes()
        self.check_islands()
        self.phases = {}
        for name in PHASES:
            self.phases[name] = self.phase_groups(name)
        for name in PHASES:
            self.phase_equations(name)

    # Checks
    def check_elements(self):
        network = self.network
        touched = set()
        for item in network.capacitors:
            if not (math.isfinite(item.value) and item.value >= 0):
                raise ZdomainError(f"capacitor {item.name}: value {item.value!r}")
            touched.update((item.plus, item.minus))
        for item in network.switches:
            if item.phase not in PHASES:
                raise ZdomainError(f"switch {item.name}: phase {item.phase!r}")
            touched.update((item.plus, item.minus))
        for ota in network.otas:
            touched.update(ota.outputs)
        for node in (network.output.plus, network.output.minus):
            if node is not None and node != GROUND and node not in touched:
                raise ZdomainError(f"output node {node} connects to nothing")
        if network.output.phase not in PHASES:
            raise ZdomainError(f"output phase {network.output.phase!r}")
        if not network.inputs:
            raise ZdomainError(f"{network.title}: no input")

    def capacitance_matrix(self):
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for item in self.network.capacitors:
            value = item.value / self.reference
            a, b = self.index[item.plus], self.index[item.minus]
            matrix[a, a] += value
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value
        return matrix

    def driven_nodes(self):
        drivers = {self.index[GROUND]: ("ground",)}

        def claim(node, driver):
            k = self.index[node]
            if k in drivers:
                raise ZdomainError(f"node {node} is driven twice ({drivers[k][0]} and {driver[0]})")
            drivers[k] = driver

        for item in self.network.inputs:
            claim(item.node, ("input", item.weight, item.name))
        for number, ota in enumerate(self.network.otas):
            if ota.differential:
                claim(ota.outputs[0], ("ota", number, "difference", ota.name))
                claim(ota.outputs[1], ("ota", number, "common", ota.name))
            else:
                claim(ota.outputs[0], ("ota", number, "single", ota.name))
        return drivers

    def check_islands(self):
        # a group that never meets a driven node keeps whatever charge it started with
        pairs = [(self.index[item.plus], self.index[item.minus]) for item in self.network.switches]
        group = merged_groups(len(self.nodes), pairs)
        anchored = {group[k] for k in self.drivers}
        for k, node in enumerate(self.nodes):
            if group[k] not in anchored:
                raise ZdomainError(f"node {node} never connects to a driven node in either phase, "
                                   f"so its charge is undefined")

    # Equations
    def phase_groups(self, name):
        pairs = [(self.index[item.plus], self.index[item.minus])
                 for item in self.network.switches if item.phase == name]
        group = merged_groups(len(self.nodes), pairs)
        size = int(group.max()) + 1
        members = [[] for _ in range(size)]
        for k, g in enumerate(group):
            members[g].append(k)
        drivers = [None] * size
        for k, driver in self.drivers.items():
            g = group[k]
            if drivers[g] is not None:
                names = ", ".join(self.nodes[m] for m in members[g] if m in self.drivers)
                raise ZdomainError(f"{name}: driven nodes {names} are shorted together")
            drivers[g] = driver
        return Phase(name, group, size, members, drivers, None, None, None, {}, None)

    def spread(self, phase):
        """Node by group incidence of a phase."""
        matrix = np.zeros((len(self.nodes), phase.size))
        matrix[np.arange(len(self.nodes)), phase.group] = 1.0
        return matrix

    def phase_equations(self, name):
        phase = self.phases[name]
        before = self.phases[other_phase(name)]
        charge = np.zeros((phase.size, phase.size))
        previous = np.zeros((phase.size, before.size))
        forced = np.zeros(phase.size)
        floating = np.zeros(phase.size, dtype=bool)
        here, there = self.spread(phase), self.spread(before)

        for g, driver in enumerate(phase.drivers):
            if driver is None:
                rows = self.capacitance[phase.members[g]].sum(axis=0)
                charge[g] = rows @ here
                previous[g] = rows @ there
                floating[g] = True
                if charge[g, g] <= 0:
                    node = self.nodes[phase.members[g][0]]
                    raise ZdomainError(f"{name}: node {node} floats with no capacitor to another node")
            elif driver[0] in ("ground", "input"):
                charge[g, g] = 1.0
                if driver[0] == "input":
                    forced[g] = driver[1]
            else:
                ota = self.network.otas[driver[1]]
                plus, minus = phase.group[self.index[ota.plus]], phase.group[self.index[ota.minus]]
                outputs = [phase.group[self.index[node]] for node in ota.outputs]
                loss = 0.0 if ota.gain is None else 1.0 / ota.gain
                if driver[2] == "common":
                    charge[g, outputs[0]] += 1.0
                    charge[g, outputs[1]] += 1.0
                    continue
                charge[g, plus] += 1.0
                charge[g, minus] -= 1.0
                charge[g, outputs[0]] -= loss
                if driver[2] == "difference":
                    charge[g, outputs[1]] += loss
                phase.ota_rows[driver[1]] = g
        phase.charge, phase.previous, phase.forced, phase.floating = charge, previous, forced, floating

    # Solution
    def system(self, frequencies):
        """Block matrices of both phases at each frequency, phi1 unknowns first."""
        one, two = self.phases["phi1"], self.phases["phi2"]
        size = one.size + two.size
        delay = np.exp(-2j * np.pi * frequencies * self.clock_period)
        matrix = np.zeros((frequencies.size, size, size), dtype=complex)
        matrix[:, :one.size, :one.size] = one.charge
        matrix[:, :one.size, one.size:] = -delay[:, None, None] * one.previous
        matrix[:, one.size:, :one.size] = -two.previous
        matrix[:, one.size:, one.size:] = two.charge
        return matrix

    def drives(self, frequencies, sources):
        """Right-hand sides: the filter input, then each sampled source (kind, index, phase).

        The filter input is exp(j w t), read where each phase ends. A sampled source holds
        exp(j w n T) during its phase of period n and is zero in the other phase. In series
        with a capacitor it leaves its charge on the plates when the phase ends, so it drives
        the next phase's charge equations too.
        """
        one, two = self.phases["phi1"], self.phases["phi2"]
        omega = 2j * np.pi * frequencies
        delay = np.exp(-omega * self.clock_period)
        offsets = {"phi1": 0, "phi2": one.size}
        columns = np.zeros((frequencies.size, one.size + two.size, 1 + len(sources)), dtype=complex)
        for name in PHASES:
            phase, offset = self.phases[name], offsets[name]
            columns[:, offset:offset + phase.size, 0] = (np.exp(omega * self.phase_ends[name])[:, None]
                                                         * phase.forced)

        for column, (kind, number, name) in enumerate(sources, start=1):
            if name not in PHASES:
                raise ZdomainError(f"source phase {name!r}")
            if kind == "ota":
                row = self.phases[name].ota_rows.get(number)
                if row is None:
                    raise ZdomainError(f"ota {number}: no amplifier row in {name}")
                columns[:, offsets[name] + row, column] = -1.0
                continue
            if kind != "capacitor":
                raise ZdomainError(f"source kind {kind!r}")

            item = self.network.capacitors[number]
            plate = np.zeros(len(self.nodes))
            plate[self.index[item.plus]] -= item.value / self.reference
            plate[self.index[item.minus]] += item.value / self.reference
            following = other_phase(name)
            carry = delay if name == "phi2" else np.ones_like(delay)
            for target, sign, factor in ((name, -1.0, np.ones_like(delay)), (following, 1.0, carry)):
                phase = self.phases[target]
                for g in np.nonzero(phase.floating)[0]:
                    weight = plate[phase.members[g]].sum()
                    if weight:
                        columns[:, offsets[target] + g, column] += sign * weight * factor
        return columns

    def output_row(self):
        output = self.network.output
        phase = self.phases[output.phase]
        offset = 0 if output.phase == "phi1" else self.phases["phi1"].size
        row = np.zeros(self.phases["phi1"].size + self.phases["phi2"].size)
        row[offset + phase.group[self.index[output.plus]]] += 1.0
        if output.minus is not None:
            row[offset + phase.group[self.index[output.minus]]] -= 1.0
        return row

    def solve(self, frequencies_hz, sources=(), reference_time=None):
        """Output over each right-hand side, referred to the input at reference_time in the period.

        reference_time defaults to the end of the output phase, so a pure delay of a whole
        number of periods shows as phase and the Eq. 8.5-59 integrator has no extra term.
        """
        frequencies = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
        if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
            raise ZdomainError("frequencies: expected finite values at or above 0 Hz")
        if reference_time is None:
            reference_time = self.phase_ends[self.network.output.phase]
        row = self.output_row()
        result = np.zeros((frequencies.size, 1 + len(sources)), dtype=complex)
        for start in range(0, frequencies.size, CHUNK):
            part = frequencies[start:start + CHUNK]
            matrix = self.system(part)
            if start == 0 and np.linalg.cond(matrix[0]) > SINGULAR_CONDITION:
                raise ZdomainError(f"{self.network.title}: the charge equations are singular at "
                                   f"{part[0]:g} Hz")
            try:
                values = np.linalg.solve(matrix, self.drives(part, sources))
            except np.linalg.LinAlgError:
                raise ZdomainError(f"{self.network.title}: the charge equations are singular") from None
            result[start:start + CHUNK] = np.einsum("k,fkc->fc", row, values)
        result *= np.exp(-2j * np.pi * frequencies * reference_time)[:, None]
        if not np.all(np.isfinite(result)):
            raise ZdomainError(f"{self.network.title}: response is not finite")
        return result

    def response(self, frequencies_hz, reference_time=None):
        return self.solve(frequencies_hz, reference_time=reference_time)[:, 0]

    def noise_sources(self):
        """(label, source) of a sample in series with each capacitor and at each amplifier's + input,
        one for each phase."""
        sources = []
        for name in PHASES:
            sources += [(f"{name} capacitor {item.name}", ("capacitor", k, name))
                        for k, item in enumerate(self.network.capacitors)]
            sources += [(f"{name} ota {ota.name}", ("ota", k, name))
                        for k, ota in enumerate(self.network.otas)]
        return sources

    def noise_transfers(self, frequencies_hz):
        """Output over each sampled source of noise_sources, by label."""
        labels, sources = zip(*self.noise_sources())
        values = self.solve(frequencies_hz, sources)[:, 1:]
        return {label: values[:, k] for k, label in enumerate(labels)}


# Figures of a response
def dc_gain(analysis):
    value = analysis.response([0.0])[0]
    if abs(value.imag) > 1e-9 * max(abs(value.real), 1e-300):
        raise ZdomainError(f"DC gain {value} is not real")
    if value.real == 0:
        raise ZdomainError("DC gain is zero")
    return float(value.real)


def loss_db(analysis, frequencies_hz, dc=None):
    dc = abs(dc_gain(analysis)) if dc is None else abs(dc)
    return 20 * np.log10(dc / np.abs(analysis.response(frequencies_hz)))


def search_grid(clock_period):
    nyquist = 0.5 / clock_period
    linear = np.linspace(0.0, nyquist, GRID_POINTS)
    logarithmic = np.geomspace(nyquist * 1e-4, nyquist, GRID_POINTS)
    return np.unique(np.concatenate([linear, logarithmic]))


def loss_frequency(analysis, loss, near=None):
    """Highest frequency in Hz where the loss below DC rises through loss dB.

    With near given, the search starts from a bracket of +-10% around it and falls back to the
    full grid when the bracket holds no crossing.
    """
    dc = abs(dc_gain(analysis))

    def excess(frequency):
        return float(loss_db(analysis, [frequency], dc)[0]) - loss

    if near is not None:
        low, high = 0.9 * near, min(1.1 * near, 0.5 / analysis.clock_period)
        if excess(low) < 0 < excess(high):
            return brentq(excess, low, high, xtol=1e-12 * near, rtol=1e-13)

    grid = search_grid(analysis.clock_period)
    losses = loss_db(analysis, grid, dc)
    below = np.nonzero(losses < loss)[0]
    if below[-1] == grid.size - 1:
        raise ZdomainError(f"the output never falls {loss:g} dB below DC up to fs/2")
    k = below[-1]
    return brentq(excess, grid[k], grid[k + 1], xtol=1e-12 * grid[k + 1], rtol=1e-13)


# Integrating capacitors
def integrating_capacitors(network):
    """Capacitor indices from each amplifier's inputs to its outputs, one list per amplifier."""
    groups = []
    for ota in network.otas:
        inputs, outputs = {ota.plus, ota.minus}, set(ota.outputs)
        found = [k for k, item in enumerate(network.capacitors)
                 if {item.plus, item.minus} & inputs and {item.plus, item.minus} & outputs]
        if not found:
            raise ZdomainError(f"ota {ota.name}: no capacitor from its inputs to its outputs")
        groups.append(found)
    return groups


def scale_capacitors(network, indices, factor):
    chosen = set(indices)
    return network.with_capacitors(
        dataclasses.replace(item, value=item.value * factor) if k in chosen else item
        for k, item in enumerate(network.capacitors))


def scale_integrating(network, factor):
    return scale_capacitors(network, [k for group in integrating_capacitors(network) for k in group], factor)


def sensitivities(network, clock_period, loss, edge_hz, phase_ends=None):
    """d ln(edge) / d ln(C_int) of each amplifier's integrating capacitors, central differences."""
    result = []
    for group in integrating_capacitors(network):
        edges = []
        for sign in (1, -1):
            changed = scale_capacitors(network, group, math.exp(sign * SENSITIVITY_STEP))
            edges.append(loss_frequency(Analysis(changed, clock_period, phase_ends), loss, edge_hz))
        result.append(math.log(edges[0] / edges[1]) / (2 * SENSITIVITY_STEP))
    return result


# Coefficient correction
def correction_factor(network, clock_period, loss, target_hz, phase_ends=None):
    """Common factor on the integrating capacitors that puts the loss frequency on target.

    Returns (factor, edge before, edge after). The secant runs on ln(edge) against ln(factor),
    which is a line of slope about -1.
    """
    def edge(log_factor, near):
        scaled = scale_integrating(network, math.exp(log_factor))
        return loss_frequency(Analysis(scaled, clock_period, phase_ends), loss, near)

    start = edge(0.0, target_hz)
    points = [(0.0, math.log(start / target_hz))]
    guess = points[0][1]
    for _ in range(CORRECTION_STEPS):
        error = math.log(edge(guess, target_hz) / target_hz)
        points.append((guess, error))
        if abs(error) < CORRECTION_TARGET:
            return math.exp(guess), start, target_hz * math.exp(error)
        (x0, y0), (x1, y1) = points[-2], points[-1]
        slope = (y1 - y0) / (x1 - x0) if x1 != x0 else -1.0
        if not slope < 0:
            slope = -1.0
        guess = x1 - y1 / slope
    raise ZdomainError(f"correction: no factor put the edge within {CORRECTION_TARGET:g} of {target_hz:g} Hz")


# Network of the design record
def natural_sign(branch_type):
    return -1 if branch_type == "delay-free" else 1


def source_nodes(source, order):
    if source == "vin":
        return "vinp", "vinn"
    match = re.fullmatch(r"int(\d+)", source)
    if not match or not 1 <= int(match.group(1)) <= order:
        raise ZdomainError(f"branch source: unknown node {source!r}")
    j = int(match.group(1))
    return f"o{j}p", f"o{j}n"


def network_from_integrators(integrators, ratio_key="ratio_scaled", integrating=INTEGRATING, gain=None,
                             parasitics=None, title="integrators"):
    """Fully differential network of the integrator list, each integrating capacitor one unit.

    parasitics: capacitance to ground at every OTA input and output ("ota_input", "ota_output",
    in F) and at every branch plate ("plate", a fraction of the branch capacitor).
    """
    parasitics = parasitics or {}
    order = len(integrators)
    if order == 0:
        raise ZdomainError("integrators: the list is empty")
    capacitors, switches, otas = [], [], []
    inputs = [Input("vinp", "vinp", 0.5), Input("vinn", "vinn", -0.5)]

    def to_ground(name, node, value):
        if value:
            capacitors.append(Capacitor(name, node, GROUND, value))

    for k, integrator in enumerate(integrators, start=1):
        try:
            check_kind(integrator["kind"])
            transfer = integrator["transfer_phase"]
            hold = other_phase(transfer)
            branches = integrator["branches"]
        except KeyError as error:
            raise ZdomainError(f"integrator {k}: {error.args[0]} missing") from None
        except LadderError as error:
            raise ZdomainError(f"integrator {k}: {error}") from None
        plus, minus, out_plus, out_minus = f"i{k}p", f"i{k}n", f"o{k}p", f"o{k}n"
        otas.append(Ota(f"x{k}", plus, minus, (out_plus, out_minus), gain))
        capacitors.append(Capacitor(f"ci{k}p", minus, out_plus, integrating))
        capacitors.append(Capacitor(f"ci{k}n", plus, out_minus, integrating))
        for node in (plus, minus):
            to_ground(f"cp{node}", node, parasitics.get("ota_input", 0.0))
        for node in (out_plus, out_minus):
            to_ground(f"cp{node}", node, parasitics.get("ota_output", 0.0))

        for m, item in enumerate(branches, start=1):
            try:
                branch_type, sign, ratio = item["type"], item["sign"], item[ratio_key]
                sample_phase, source = item["sample_phase"], item["source"]
            except KeyError as error:
                raise ZdomainError(f"integrator {k} branch {m}: {error.args[0]} missing") from None
            try:
                check_branch(branch_type)
            except LadderError as error:
                raise ZdomainError(f"integrator {k} branch {m}: {error}") from None
            if sign not in (1, -1):
                raise ZdomainError(f"integrator {k} branch {m}: sign {sign!r}")
            if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
                raise ZdomainError(f"integrator {k} branch {m}: {ratio_key} {ratio!r}")
            expected = transfer if branch_type == "delay-free" else hold
            if sample_phase != expected:
                raise ZdomainError(f"integrator {k} branch {m}: a {branch_type} branch of a {transfer} "
                                   f"integrator samples in {expected}, record says {sample_phase}")

            feeds = source_nodes(source, order)
            if sign != natural_sign(branch_type):
                feeds = feeds[::-1]
            for half, feed, summing in (("p", feeds[0], minus), ("n", feeds[1], plus)):
                name = f"{k}_{m}{half}"
                left, right = f"a{name}", f"b{name}"
                capacitors.append(Capacitor(f"c{name}", left, right, ratio * integrating))
                switches += [Switch(f"s{name}_a1", left, feed, sample_phase),
                             Switch(f"s{name}_a0", left, GROUND, other_phase(sample_phase)),
                             Switch(f"s{name}_b1", right, summing, transfer),
                             Switch(f"s{name}_b0", right, GROUND, hold)]
                for node in (left, right):
                    to_ground(f"cp{node}", node, parasitics.get("plate", 0.0) * ratio * integrating)

    output = Output(f"o{order}p", f"o{order}n", other_phase(integrators[-1]["transfer_phase"]))
    return Network(title, tuple(capacitors), tuple(switches), tuple(otas), tuple(inputs), output)


def corrected_integrators(integrators, factor):
    result = copy.deepcopy(integrators)
    for integrator in result:
        for item in integrator["branches"]:
            item["ratio_corrected"] = item["ratio_scaled"] / factor
    return result


# Record stage
def target_of(record, spec):
    values = values_of(spec)
    try:
        approximation_record = record["approximation"]
    except (KeyError, TypeError):
        raise ZdomainError("record: no approximation object") from None
    a_pb_db = approximation_record.get("a_pb_db", values.get("a_pb_db"))
    omega_pb = approximation_record.get("omega_pb", values.get("omega_pb"))
    omega_sb = approximation_record.get("omega_sb", values.get("omega_sb"))
    for name, value in (("a_pb_db", a_pb_db), ("omega_pb", omega_pb)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ZdomainError(f"{name}: expected a positive number, got {value!r}")
    return a_pb_db, omega_pb / (2 * math.pi), None if omega_sb is None else omega_sb / (2 * math.pi)


def analyse(network, clock_period, loss, target_hz, stopband_hz=None, phase_ends=None):
    """Figures of one network: DC gain with its sign, edges, losses, sensitivities and noise."""
    analysis = Analysis(network, clock_period, phase_ends)
    dc = dc_gain(analysis)
    edge = loss_frequency(analysis, loss, target_hz)
    figures = {
        "dc_gain": dc,
        "dc_gain_db": 20 * math.log10(abs(dc)),
        "dc_gain_sign": 1 if dc > 0 else -1,
        "edge_hz": edge,
        "edge_3db_hz": loss_frequency(analysis, HALF_POWER_DB, edge),
        "atten_2k_db": float(loss_db(analysis, [ATTENUATION_HZ], dc)[0]),
        "sensitivities": sensitivities(network, clock_period, loss, edge, phase_ends),
    }
    if stopband_hz is not None:
        figures["stopband_hz"] = stopband_hz
        figures["atten_stopband_db"] = float(loss_db(analysis, [stopband_hz], dc)[0])

    # noise transfers at DC and their rms over the passband
    band = np.linspace(0.0, edge, BAND_POINTS)
    transfers = analysis.noise_transfers(band)
    figures["noise_transfer"] = {
        label: {"dc": float(abs(values[0])), "band_rms": float(np.sqrt(np.mean(np.abs(values) ** 2)))}
        for label, values in transfers.items()}
    return figures


def zdomain_stage(record, spec):
    """Corrected integrators and the zdomain object of the design record."""
    try:
        integrators_record = record["integrators"]
        integrators = integrators_record["integrators"]
    except (KeyError, TypeError):
        raise ZdomainError("record: no integrators object; the integrator stage runs first") from None
    clock_period = 1 / clock_frequency(values_of(spec))
    loss, target_hz, stopband_hz = target_of(record, spec)

    network = network_from_integrators(integrators, "ratio_scaled", title="design record")
    needed, before, _ = correction_factor(network, clock_period, loss, target_hz)
    warnings = []
    applied = abs(math.log(needed)) <= math.log1p(MAX_CORRECTION)
    factor = needed if applied else 1.0
    if not applied:
        warnings.append(f"the edge needs a factor of {needed:.4f} on the integrating capacitors, beyond "
                        f"the {MAX_CORRECTION:.0%} a correction may apply, so none is applied")

    integrators_corrected = copy.deepcopy(integrators_record)
    integrators_corrected["integrators"] = corrected_integrators(integrators, factor)
    integrators_corrected["correction_factor"] = factor

    final = network_from_integrators(integrators_corrected["integrators"], "ratio_corrected",
                                     title="corrected record")
    figures = analyse(final, clock_period, loss, target_hz, stopband_hz)
    zdomain = {
        "model": MODEL,
        "target": {"loss_db": loss, "frequency_hz": target_hz, "tolerance": EDGE_TOLERANCE},
        "correction": {
            "method": CORRECTION_METHOD,
            "factor": factor,
            "needed_factor": needed,
            "applied": applied,
            "limit": MAX_CORRECTION,
            "edge_before_hz": before,
        },
        "warnings": warnings,
    }
    zdomain.update(figures)
    return integrators_corrected, zdomain


# Ideal-switch transient in ngspice
@dataclasses.dataclass(frozen=True)
class Clock:
    period: float = 1e-5
    gap: float = 200e-9
    edge: float = 10e-9
    lead: float = 50e-9

    @property
    def width(self):
        return self.period / 2 - self.gap - 2 * self.edge

    def phase_ends(self):
        """Switch opening instants: the falling clock crosses half its swing."""
        first = self.edge + self.width + self.edge / 2
        return first, first + self.period / 2


def render_ideal_deck(network, clock, tones, periods, data, gain=1e6, ron=1e3, roff=1e12, reltol=1e-3,
                      vntol=1e-6):
    for node in network.nodes():
        if node in ("phi1", "phi2", "sig") or node.startswith("tone"):
            raise ZdomainError(f"node {node}: the bench uses this name")
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["number"] = format_value
    otas = [{"name": ota.name, "plus": ota.plus, "minus": ota.minus, "outputs": ota.outputs,
             "gain": ota.gain if ota.gain is not None else gain} for ota in network.otas]
    output = network.output
    return environment.get_template("ideal_sc.sp.j2").render(
        title=network.title, clock=clock, tones=tones, periods=periods, data=data,
        capacitors=network.capacitors, switches=network.switches, otas=otas, inputs=network.inputs,
        outputs=[node for node in (output.plus, output.minus) if node is not None],
        step=clock.edge, max_step=clock.period / 40, ron=ron, roff=roff, reltol=reltol, vntol=vntol)


def read_waveform(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ZdomainError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", *columns]:
        raise ZdomainError(f"{path}: header {lines[:1]}, expected time {' '.join(columns)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ZdomainError(f"{path}: unparsed line") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(columns) + 1:
        raise ZdomainError(f"{path}: expected {len(columns) + 1} columns and at least two rows")
    if not np.all(np.isfinite(table)):
        raise ZdomainError(f"{path}: NaN in the waveform")
    return table.T


def tone_gains(times, values, sample_times, tones, amplitude):
    """Complex gain at each tone from samples over a whole number of periods of every tone."""
    samples = np.interp(sample_times, times, values)
    count = sample_times.size
    gains = []
    for frequency in tones:
        cycles = frequency * (sample_times[-1] - sample_times[0] + (sample_times[1] - sample_times[0]))
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise ZdomainError(f"{frequency:g} Hz: the window holds {cycles:g} cycles, not a whole number")
        projection = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * sample_times))
        # sin(wt) = Im exp(jwt), so the input itself projects to -j
        gains.append(1j * projection / amplitude)
    return np.array(gains)


def ideal_switch_run(network, tones, settle_periods, window_periods, clock=Clock(), amplitude=1.0,
                     folder=None, ngspice="ngspice"):
    """Complex gains at the tones from an ngspice transient of the network with sw and E elements."""
    program = shutil.which(ngspice)
    if program is None:
        raise ZdomainError(f"{ngspice}: not found on PATH; the ideal-switch comparison needs ngspice")
    periods = settle_periods + window_periods + 1
    with tempfile.TemporaryDirectory(prefix="zdomain-", dir=folder) as run:
        run = Path(run)
        data = run / "output.txt"
        deck = render_ideal_deck(network, clock, [(frequency, amplitude) for frequency in tones],
                                 periods, data.name)
        (run / "ideal_sc.sp").write_text(deck)
        done = subprocess.run([program, "-b", "ideal_sc.sp"], cwd=run, capture_output=True, text=True)
        log = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"^(Error|ERROR)\b|Timestep too small|aborted", log, re.M):
            raise ZdomainError(f"ngspice failed (exit {done.returncode}):\n{log[-2000:]}")
        columns = [f"v({node})" for node in (network.output.plus, network.output.minus) if node is not None]
        table = read_waveform(data, columns)

    times, values = table[0], table[1] - (table[2] if len(columns) == 2 else 0.0)
    end = clock.phase_ends()[PHASES.index(network.output.phase)] - clock.lead
    first = settle_periods
    sample_times = (np.arange(first, first + window_periods) * clock.period) + end
    if sample_times[-1] > times[-1]:
        raise ZdomainError("ngspice stopped before the last sample")
    return tone_gains(times, values, sample_times, tones, amplitude), end


def ideal_switch_comparison(network, tones=(500.0, 1000.0, 2000.0), settle_periods=800, window_periods=400,
                            gain=1e6, clock=Clock(), folder=None, ngspice="ngspice"):
    """z-domain and ngspice gains at each tone, both with amplifiers of the same finite gain."""
    otas = tuple(dataclasses.replace(ota, gain=gain) for ota in network.otas)
    network = dataclasses.replace(network, otas=otas)
    measured, sample_time = ideal_switch_run(network, tones, settle_periods, window_periods, clock,
                                             folder=folder, ngspice=ngspice)
    expected = Analysis(network, clock.period, clock.phase_ends()).response(tones, reference_time=sample_time)
    rows = []
    for tone, simulated, computed in zip(tones, measured, expected):
        rows.append({"tone_hz": tone, "zdomain_db": 20 * math.log10(abs(computed)),
                     "ngspice_db": 20 * math.log10(abs(simulated)),
                     "difference_db": 20 * math.log10(abs(simulated) / abs(computed)),
                     "phase_difference_deg": math.degrees(cmath.phase(simulated / computed))})
    return rows


def butterworth_difference(network, clock_period, order, edge_3db_hz, stopband_hz, points=200):
    """Largest |loss - Butterworth loss| up to the edge, and the signed difference at stopband_hz, in dB."""
    analysis = Analysis(network, clock_period)
    frequencies = np.linspace(edge_3db_hz / points, edge_3db_hz, points)
    ideal = 10 * np.log10(1 + (frequencies / edge_3db_hz) ** (2 * order))
    passband = float(np.max(np.abs(loss_db(analysis, frequencies) - ideal)))
    at_stopband = float(loss_db(analysis, [stopband_hz])[0]) - 10 * math.log10(
        1 + (stopband_hz / edge_3db_hz) ** (2 * order))
    return passband, at_stopband


def dropped_unit_shifts(integrators, clock_period, loss, edge_hz, fraction=0.25, ratio_key="ratio_corrected"):
    """Relative edge shift when one branch loses a fraction of its capacitor, for every branch."""
    rows = []
    for k, integrator in enumerate(integrators):
        for m, item in enumerate(integrator["branches"]):
            changed = copy.deepcopy(integrators)
            changed[k]["branches"][m][ratio_key] *= 1 - fraction
            network = network_from_integrators(changed, ratio_key)
            edge = loss_frequency(Analysis(network, clock_period), loss, edge_hz)
            rows.append({"integrator": k + 1, "source": item["source"], "role": item["role"],
                         "type": item["type"], "shift": edge / edge_hz - 1})
    return rows


# Command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplas.zdomain",
                                     description="z-domain figures of a specification or a netlist")
    parser.add_argument("spec", help="design TOML, e.g. designs/lpf5.toml")
    parser.add_argument("--netlist", help="analyse this netlist instead of the record's network")
    parser.add_argument("--write-netlist", help="write the corrected record network to this file")
    parser.add_argument("--ngspice", action="store_true",
                        help="compare with an ngspice transient of ideal switches and amplifiers")
    parser.add_argument("--dropped-unit", action="store_true",
                        help="edge shift when each branch loses a quarter of its capacitor")
    arguments = parser.parse_args(argv)

    try:
        spec, _ = load_spec(arguments.spec)
        record = {"approximation": approximation.stage({}, spec)}
        record["ladder"] = ladder_stage(record, spec)
        record["integrators"] = integrators_stage(record, spec)
        corrected, result = zdomain_stage(record, spec)
        if arguments.netlist:
            loss, target_hz, stopband_hz = target_of(record, spec)
            result = analyse(read_netlist(arguments.netlist), spec.clock_period, loss, target_hz, stopband_hz)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if arguments.write_netlist:
        network = network_from_integrators(corrected["integrators"], "ratio_corrected", title=spec.name)
        Path(arguments.write_netlist).write_text(write_netlist(
            network, [f"{spec.name}: corrected network, generated by python -m goplas.zdomain",
                      "integrating capacitors 1 pF before the correction factor"]))
    if "correction" in result:
        print(f"correction factor {result['correction']['factor']:.6f} "
              f"(edge before {result['correction']['edge_before_hz']:.3f} Hz)")
    print(f"edge {result['edge_hz']:.3f} Hz, -3 dB {result['edge_3db_hz']:.3f} Hz, "
          f"{result['atten_2k_db']:.3f} dB at 2 kHz, DC gain {result['dc_gain_db']:.3f} dB "
          f"sign {result['dc_gain_sign']:+d}")
    print("sensitivities " + " ".join(f"{value:+.4f}" for value in result["sensitivities"]))
    if arguments.netlist is None:
        print("corrected ratios")
        for integrator in corrected["integrators"]:
            print(f"  {integrator['index']} " + " ".join(
                f"{item['source']}:{item['ratio_corrected']:.5f}" for item in integrator["branches"]))
    network = network_from_integrators(corrected["integrators"], "ratio_corrected", title=spec.name)
    if arguments.netlist is None and spec.response == "butterworth":
        order = len(corrected["integrators"])
        passband, at_stopband = butterworth_difference(network, spec.clock_period, order, result["edge_3db_hz"],
                                                       spec.omega_sb / (2 * math.pi))
        print(f"against Butterworth: {passband:.4f} dB at most up to the edge, {at_stopband:+.4f} dB "
              f"at {spec.omega_sb / (2 * math.pi):.0f} Hz")

    if arguments.dropped_unit:
        print("quarter of one branch dropped: integrator, source, role, type, edge shift")
        loss = result["target"]["loss_db"]
        for row in dropped_unit_shifts(corrected["integrators"], spec.clock_period, loss, result["edge_hz"]):
            print(f"  {row['integrator']} {row['source']:<5} {row['role']:<9} {row['type']:<11} "
                  f"{row['shift']:+.2%}")

    if arguments.ngspice:
        try:
            rows = ideal_switch_comparison(network)
        except ZdomainError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("tone Hz  z-domain dB  ngspice dB  difference dB  phase difference deg")
        for row in rows:
            print(f"{row['tone_hz']:7.0f}  {row['zdomain_db']:11.4f}  {row['ngspice_db']:10.4f}  "
                  f"{row['difference_db']:13.4f}  {row['phase_difference_deg']:20.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
