"""Charge equations of a two-phase switched-capacitor network, solved on the unit circle."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from goplas.integrators import other_phase
from goplas.netlist_reader import GROUND, PHASES

# Searches
GRID_POINTS = 400
CHUNK = 256
SENSITIVITY_STEP = 1e-4
SINGULAR_CONDITION = 1e12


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
