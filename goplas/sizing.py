"""Sizing stage: the unit capacitor from kT/C noise and matching, and every capacitor in units."""

import copy
import functools
import math

from goplas import cmim_model
from goplas.calibration import CODES, LSB_RANGE, NOMINAL_CODE
from goplas.charge_equations import Analysis, ZdomainError, dc_gain, loss_db, loss_frequency
from goplas.cmim_model import CORNERS, MISMATCH, TNOM_C
from goplas.integrators import clock_frequency
from goplas.ladder import values_of
from goplas.layout.rules import GRID, MIM_AREA_MAX, MIM_MAX_SIDE, MIM_MIN_SIDE
from goplas.record import check_row, held_flags, miss_text
from goplas.record_network import network_from_integrators, trimmed_network


class SizingError(ValueError):
    """A record the sizing stage can't size."""


# cornerCAP scales cap_carea only. CJSW is a plain 40E-18 in the cmim_core card, which acts per um
# because cap_cmim passes w and l in um, and it is the same at every corner. A short cell's share
# of a unit therefore moves a little between corners.
PERIMETER_NOTE = ("cornerCAP scales the area term (cap_carea) by 0.9 at bcs and 1.1 at wcs; the perimeter "
                  "term CJSW of cmim_core is 40 aF/um at every corner, so the two terms do not scale alike")

# Noise budget at slow_hot (design review R6 and R18)
DESIGN_TARGET_FRACTION = 0.6          # of the noise row
KTC_FRACTION = 52 / 60                # of the design target
NOISE_CORNER = "slow_hot"
NOISE_CAP = "bcs"
NOISE_TEMPERATURE_C = 125.0
TYPICAL_TEMPERATURE_C = 27.0
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PHASES = ("phi1", "phi2")

# The untrimmed edge's 3 sigma from capacitor mismatch within a quarter of its +-2% window
EDGE_WINDOW = 0.02
MATCHING_SHARE = 0.25
MATCHING_SIGMAS = 3
MATCHING_LIMIT = EDGE_WINDOW * MATCHING_SHARE

# Active and dummy units of the whole filter, both halves (design review R5)
UNIT_LIMIT = 600

# Frequency of the atten_2k_db row
ATTENUATION_HZ = 2000.0

# Unit sides in whole micrometres, from the least drawable side to the largest square that MIM.g allows
LEAST_SIDE_UM = math.ceil(MIM_MIN_SIDE / 1000)
LARGEST_SIDE_UM = math.floor(min(MIM_MAX_SIDE / 1000, math.sqrt(MIM_AREA_MAX / 1e6)))

# Scale search
SCALE_STEPS = 100_000
SCALE_LIMIT = 4.0
SCALE_MARGIN = 1e-12

# Trim banks (design review R10): the code step aims at the middle of LSB_RANGE
TRIM_BITS = 4
TRIMMED = 2
TRIM_RANGE = 0.03
LSB_TARGET = sum(LSB_RANGE) / 2
LSB_PASSES = 3
TIE = 1e-6

HALVES = ("p", "n")
COUNT_KEY = "clock.period"
NOISE_KEY = "targets.noise"
DUMMY_RULE = ("estimate: each array holds both halves, its core is the smallest grid of n x n or n x (n + 1) "
              "sites that holds its units and fractional cells, a fractional cell takes a site of its own, "
              "and a ring of one site surrounds the core; empty core sites and the ring are dummies")


# Kit capacitor model
def model(corner="typ"):
    try:
        return cmim_model.nominal(corner)
    except cmim_model.ModelError as error:
        raise SizingError(str(error)) from None


def capacitance(w_um, l_um, corner="typ", temperature_c=TNOM_C):
    """Value of one cap_cmim of MIM sides w and l in um at a capacitor corner, in F."""
    return model(corner).value(w_um, l_um, temperature_c)


def square_side(value_f, corner="typ", temperature_c=TNOM_C):
    """Side in um of the square cap_cmim of value_f, unrounded."""
    chosen = model(corner)
    temperature = chosen.temperature_factor(temperature_c)
    area = chosen.area * temperature
    perimeter = 4 * chosen.perimeter * temperature
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * value_f)) / (2 * area)


def cell_length_nm(fraction, side_um):
    """Length on the grid of the cell of the unit's width that holds fraction of a unit at typ."""
    return GRID * round(model().fraction_length(fraction, side_um, side_um) * 1000 / GRID)


def length_step_capacitance(side_um, corner="typ"):
    """Capacitance of one grid step of a cell's length, in F."""
    return model(corner).length_step(side_um)


# Record inputs
def branch_name(k, m, half):
    return f"c{k}_{m}{half}"


def integrating_name(k, half):
    return f"ci{k}{half}"


def number_at(holder, key, path, least=None):
    try:
        value = holder[key]
    except (KeyError, TypeError, IndexError):
        raise SizingError(f"record: no {path}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"record: {path} is {value!r}, expected a finite number")
    if least is not None and value < least:
        raise SizingError(f"record: {path} is {value!r}, expected at least {least:g}")
    return float(value)


def object_at(holder, key, path, kind=dict):
    try:
        value = holder[key]
    except (KeyError, TypeError, IndexError):
        raise SizingError(f"record: no {path}") from None
    if not isinstance(value, kind) or not value:
        raise SizingError(f"record: {path} is {value!r}, expected a non-empty {kind.__name__}")
    return value


def filter_capacitors(record):
    """Each integrator's capacitors: the integrating capacitor, then its branches in record order."""
    integrators = object_at(object_at(record, "integrators", "integrators"), "integrators",
                            "integrators.integrators", list)
    result = []
    for k, integrator in enumerate(integrators, start=1):
        where = f"integrators.integrators[{k - 1}]"
        branches = object_at(integrator, "branches", f"{where}.branches", list)
        capacitors = [{"name": "ci", "role": "integrating", "multiplier": 1.0,
                       "network": [integrating_name(k, half) for half in HALVES]}]
        for m, branch in enumerate(branches, start=1):
            path = f"{where}.branches[{m - 1}]"
            ratio = number_at(branch, "ratio_corrected", f"{path}.ratio_corrected")
            if ratio <= 0:
                raise SizingError(f"record: {path}.ratio_corrected is {ratio!r}, expected a positive number")
            source = branch.get("source") if isinstance(branch, dict) else None
            if not isinstance(source, str):
                raise SizingError(f"record: {path}.source is {source!r}, expected a node name")
            capacitors.append({"name": f"c{m}", "role": "branch", "source": source, "multiplier": ratio,
                               "network": [branch_name(k, m, half) for half in HALVES]})
        least = max(1.0, 1 / min(item["multiplier"] for item in capacitors[1:]))
        result.append({"integrator": k, "least_scale": least, "capacitors": capacitors})
    return integrators, result


def noise_integrals(zdomain, capacitors):
    """noise_band_integral of every branch capacitor's transfer in both phases, by network name."""
    transfers = object_at(zdomain, "noise_transfer", "zdomain.noise_transfer")
    result = {}
    for integrator in capacitors:
        for item in integrator["capacitors"]:
            if item["role"] != "branch":
                continue
            for name in item["network"]:
                for phase in PHASES:
                    label = f"{phase} capacitor {name}"
                    path = f"zdomain.noise_transfer[{label!r}]"
                    entry = object_at(transfers, label, path)
                    result[phase, name] = number_at(entry, "noise_band_integral", f"{path}.noise_band_integral",
                                                    0.0)
    return result


def capacitor_sensitivities(zdomain, capacitors):
    table = object_at(zdomain, "capacitor_sensitivities", "zdomain.capacitor_sensitivities")
    return {name: number_at(table, name, f"zdomain.capacitor_sensitivities[{name!r}]")
            for integrator in capacitors for item in integrator["capacitors"] for name in item["network"]}


# Noise split
def noise_split(row_limit_v):
    target = DESIGN_TARGET_FRACTION * row_limit_v
    ktc = KTC_FRACTION * target
    return {"row_limit_v": row_limit_v, "design_target_v": target, "ktc_v": ktc,
            "ota_v": math.sqrt(target ** 2 - ktc ** 2)}


def thermal_energy(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN)


# Bounds
def ktc_bound(capacitors, integrals, clock_period, ktc_share_v):
    """Least unit value at slow_hot, in F, with each integrator at its least scale.

    Every branch capacitor takes kT/C on its plates when each phase ends, so each half of a
    branch gives two samples of kT/C a period. A sample sequence of variance s2 is white with
    a one-sided density of 2 s2 T, which the noise transfer carries to the output.
    """
    energy = thermal_energy(NOISE_TEMPERATURE_C)
    power_farad = 0.0
    for integrator in capacitors:
        for item in integrator["capacitors"]:
            if item["role"] != "branch":
                continue
            units = item["multiplier"] * integrator["least_scale"]
            for name in item["network"]:
                for phase in PHASES:
                    power_farad += 2 * energy * clock_period * integrals[phase, name] / units
    return power_farad / ktc_share_v ** 2


def matching_bound(capacitors, sensitivities):
    """Least unit area in um2 that keeps the edge's 3 sigma within MATCHING_LIMIT."""
    total = 0.0
    for integrator in capacitors:
        for item in integrator["capacitors"]:
            units = item["multiplier"] * integrator["least_scale"]
            total += sum(sensitivities[name] ** 2 for name in item["network"]) / units
    sigma = MATCHING_LIMIT / MATCHING_SIGMAS
    return MISMATCH ** 2 * total / sigma ** 2


def choose_unit(ktc_value_f, matching_area_um2):
    """Square unit of whole-um side that meets both bounds: the larger bound sets it."""
    for name, value in (("kT/C bound", ktc_value_f), ("matching bound", matching_area_um2)):
        if not (math.isfinite(value) and value >= 0):
            raise SizingError(f"{name}: {value!r}")
    sides = {"kT/C": square_side(ktc_value_f, NOISE_CAP, NOISE_TEMPERATURE_C),
             "matching": math.sqrt(matching_area_um2)}
    larger = max(sides, key=lambda name: sides[name])
    needed = sides[larger]
    side = max(LEAST_SIDE_UM, math.ceil(needed - 1e-9))
    set_by = larger if needed > LEAST_SIDE_UM else "least side"
    if side > LARGEST_SIDE_UM:
        side, set_by = LARGEST_SIDE_UM, "largest side"
    return {"side_um": side, "larger_bound": larger, "set_by": set_by,
            "bounds": {"kT/C": {"value_f": ktc_value_f, "corner": NOISE_CORNER, "side_um": sides["kT/C"]},
                       "matching": {"area_um2": matching_area_um2, "side_um": sides["matching"],
                                    "value_f": capacitance(sides["matching"], sides["matching"])}}}


# Decomposition
def fraction_limits(side_um):
    """Largest fraction that rounds to no cell, and least fraction whose cell is drawable."""
    unit = capacitance(side_um, side_um)
    return (0.5 * length_step_capacitance(side_um) / unit,
            capacitance(side_um, MIM_MIN_SIDE / 1000) / unit)


def least_scale(multipliers, start, side_um):
    """Smallest integrating capacitor in units, from start up, at which every fraction is zero or drawable."""
    zero, drawable = fraction_limits(side_um)
    scale = start
    for _ in range(SCALE_STEPS):
        moved = False
        for multiplier in multipliers:
            value = scale * multiplier
            whole = math.floor(value)
            if zero < value - whole < drawable:
                scale = (whole + drawable) / multiplier * (1 + SCALE_MARGIN)
                moved = True
        if not moved:
            return scale
        if scale > SCALE_LIMIT * start:
            break
    raise SizingError(f"no integrator scale from {start:.4f} to {SCALE_LIMIT:g} times it leaves every "
                      f"fraction zero or drawable with a {side_um} um unit")


def decompose(value, side_um):
    """Whole units and the length in nm of the fractional cell (0 for none) of value units."""
    zero, _ = fraction_limits(side_um)
    whole = math.floor(value)
    fraction = value - whole
    if fraction <= zero:
        return whole, 0
    if fraction >= 1 - zero:
        return whole + 1, 0
    length = cell_length_nm(fraction, side_um)
    if length < MIM_MIN_SIDE:
        raise SizingError(f"a fraction of {fraction:.5f} needs a cell {length} nm long, below {MIM_MIN_SIDE} nm")
    return whole, length


def capacitor_value(units, length_nm, side_um, corner="typ", temperature_c=TNOM_C):
    value = units * capacitance(side_um, side_um, corner, temperature_c)
    if length_nm:
        value += capacitance(side_um, length_nm / 1000, corner, temperature_c)
    return value


def relative_variance(units, length_nm, side_um):
    """Variance of a capacitor's value over its square from instance mismatch, at typ."""
    unit = capacitance(side_um, side_um)
    total = capacitor_value(units, length_nm, side_um)
    variance = units * unit ** 2 * MISMATCH ** 2 / side_um ** 2
    if length_nm:
        cell = capacitance(side_um, length_nm / 1000)
        variance += cell ** 2 * MISMATCH ** 2 / (side_um * length_nm / 1000)
    return variance / total ** 2


def core_grid(sites):
    size = math.ceil(math.sqrt(sites))
    return (size - 1, size) if (size - 1) * size >= sites else (size, size)


def trim_name(k, bit, half):
    return f"ct{k}_{bit}{half}"


def sets_bit(code, bit):
    return bool(code >> bit & 1)


def with_bank(integrator, lsb):
    """Capacitors of an integrator with a trim bank of TRIM_BITS bits, lsb a fraction of the integrating capacitor.

    The main integrating capacitor gives up NOMINAL_CODE LSB, so at the nominal code the
    integrator holds its untrimmed value.
    """
    k = integrator["integrator"]
    main, *branches = integrator["capacitors"]
    main = dict(main, multiplier=1 - NOMINAL_CODE * lsb)
    bits = [{"name": f"ct{bit}", "role": "trim", "bit": bit, "multiplier": 2 ** bit * lsb,
             "network": [trim_name(k, bit, half) for half in HALVES]} for bit in range(TRIM_BITS)]
    return dict(integrator, capacitors=[main, *branches, *bits])


def at_nominal(entry):
    return entry["role"] == "integrating" or (entry["role"] == "trim" and sets_bit(NOMINAL_CODE, entry["bit"]))


def size_integrator(integrator, side_um):
    multipliers = [item["multiplier"] for item in integrator["capacitors"]]
    scale = least_scale(multipliers, integrator["least_scale"], side_um)
    unit = capacitance(side_um, side_um)
    capacitors = []
    for item in integrator["capacitors"]:
        units, length = decompose(scale * item["multiplier"], side_um)
        if not (units or length):
            raise SizingError(f"integrator {integrator['integrator']} {item['name']}: "
                              f"{scale * item['multiplier']:.5f} units round to no capacitor")
        values = {corner: capacitor_value(units, length, side_um, corner) for corner in CORNERS}
        fraction = capacitance(side_um, length / 1000) / unit if length else 0.0
        entry = {"name": item["name"], "role": item["role"], "network": item["network"],
                 "units_exact": scale * item["multiplier"], "units": units,
                 "fraction": fraction, "fraction_l_nm": length, "value_f": values}
        if item["role"] == "branch":
            entry["source"] = item["source"]
            entry["ratio_corrected"] = item["multiplier"]
        if item["role"] == "trim":
            entry["bit"] = item["bit"]
        capacitors.append(entry)

    # branch ratios against the integrating capacitor at the nominal code
    integrating = {corner: sum(entry["value_f"][corner] for entry in capacitors if at_nominal(entry))
                   for corner in CORNERS}
    for entry in capacitors:
        if entry["role"] == "branch":
            entry["ratio_quantised"] = {corner: entry["value_f"][corner] / integrating[corner] for corner in CORNERS}

    units = 2 * sum(entry["units"] for entry in capacitors)
    cells = 2 * sum(1 for entry in capacitors if entry["fraction_l_nm"])
    rows, columns = core_grid(units + cells)
    array = {"rows": rows, "columns": columns, "units": units, "fractional_cells": cells,
             "dummy_estimate": rows * columns - units - cells + 2 * (rows + columns) + 4}
    return {"integrator": integrator["integrator"], "least_scale": integrator["least_scale"],
            "integrating_units": scale, "scale": scale / integrator["least_scale"],
            "capacitors": capacitors, "array": array}


# Figures of the sized filter
def ktc_noise(sized, integrals, clock_period, corner, temperature_c, side_um):
    """kT/C noise at the output in V rms: the whole filter and each integrator."""
    energy = thermal_energy(temperature_c)
    parts = []
    for integrator in sized:
        power = 0.0
        for entry in integrator["capacitors"]:
            if entry["role"] != "branch":
                continue
            value = capacitor_value(entry["units"], entry["fraction_l_nm"], side_um, corner, temperature_c)
            for name in entry["network"]:
                for phase in PHASES:
                    power += 2 * energy / value * clock_period * integrals[phase, name]
        parts.append(power)
    return math.sqrt(sum(parts)), [math.sqrt(part) for part in parts]


def edge_spread(sized, sensitivities, side_um):
    """3 sigma of the edge at the nominal code; the integrating capacitor there is the main one and its set bits."""
    variance = 0.0
    for integrator in sized:
        capacitors = integrator["capacitors"]
        for entry in capacitors:
            if entry["role"] == "branch":
                variance += sum(sensitivities[name] ** 2 for name in entry["network"]) * relative_variance(
                    entry["units"], entry["fraction_l_nm"], side_um)
        nominal = [entry for entry in capacitors if at_nominal(entry)]
        values = [capacitor_value(entry["units"], entry["fraction_l_nm"], side_um) for entry in nominal]
        absolute = sum(value ** 2 * relative_variance(entry["units"], entry["fraction_l_nm"], side_um)
                       for entry, value in zip(nominal, values))
        names = capacitors[0]["network"]
        variance += sum(sensitivities[name] ** 2 for name in names) * absolute / sum(values) ** 2
    return MATCHING_SIGMAS * math.sqrt(variance)


def quantised_figures(integrators, sized, clock_period, loss, near_hz, stopband_hz):
    """z-domain figures of the network of the quantised ratios."""
    def analysis(corner):
        changed = copy.deepcopy(integrators)
        for integrator, result in zip(changed, sized):
            for branch, entry in zip(integrator["branches"], result["capacitors"][1:]):
                branch["ratio_quantised"] = entry["ratio_quantised"][corner]
        network = network_from_integrators(changed, "ratio_quantised", title=f"quantised record, cap {corner}")
        return Analysis(network, clock_period)

    try:
        typical = analysis("typ")
        dc = dc_gain(typical)
        edges = {corner: loss_frequency(typical if corner == "typ" else analysis(corner), loss, near_hz)
                 for corner in CORNERS}
        attenuation, at_stopband = (float(value) for value in loss_db(typical, [ATTENUATION_HZ, stopband_hz], dc))
    except ZdomainError as error:
        raise SizingError(f"quantised network: {error}") from None
    return {"edge_hz": edges["typ"], "edge_hz_corners": edges, "atten_2k_db": attenuation,
            "stopband_hz": stopband_hz, "atten_stopband_db": at_stopband,
            "dc_gain": dc, "dc_gain_db": 20 * math.log10(abs(dc)), "dc_gain_sign": 1 if dc > 0 else -1}


def arrays_of(design, sized, side_um):
    """The array layout's input: one object per integrator, capacitors of one half."""
    side_nm = side_um * 1000
    arrays = []
    for integrator in sized:
        capacitors = []
        for m, entry in enumerate(integrator["capacitors"]):
            if entry["role"] == "integrating":
                item = {"name": "ci", "role": "integrating", "top": "vg", "bottom": "out"}
            elif entry["role"] == "trim":
                item = {"name": entry["name"], "role": "trim", "top": "vg", "bottom": f"t{entry['bit']}",
                        "bit": entry["bit"]}
            else:
                item = {"name": entry["name"], "role": "branch", "source": entry["source"], "top": "sh",
                        "bottom": f"a{m}"}
            item.update(units=entry["units"], fraction_l_nm=entry["fraction_l_nm"])
            capacitors.append(item)
        arrays.append({"integrator": integrator["integrator"], "cell": f"{design}_caps{integrator['integrator']}",
                       "unit": {"w_nm": side_nm, "l_nm": side_nm}, "capacitors": capacitors})
    return arrays


# Trim banks
def rank_integrators(sensitivities, count):
    """Integrator numbers by the magnitude of the edge's sensitivity, largest first; a tie takes the lower number.

    Integrators 2 and 4 of a symmetric ladder differ only by rounding (about 1e-11), so magnitudes
    within TIE of each other count as equal.
    """
    if not isinstance(sensitivities, list) or len(sensitivities) != count:
        raise SizingError(f"record: zdomain.sensitivities is {sensitivities!r}, expected {count} numbers")
    magnitudes = [abs(number_at(sensitivities, k, f"zdomain.sensitivities[{k}]")) for k in range(count)]

    def order(a, b):
        first, second = magnitudes[a - 1], magnitudes[b - 1]
        if abs(first - second) <= TIE * max(first, second):
            return a - b
        return -1 if first > second else 1

    return sorted(range(1, count + 1), key=functools.cmp_to_key(order))


def values_at(sized, corner="typ"):
    return [{entry["name"]: entry["value_f"][corner] for entry in integrator["capacitors"]} for integrator in sized]


def trim_table(integrators, sized, clock_period, loss, near_hz):
    """Edge, 2 kHz loss and DC gain of the quantised network at every code."""
    values = values_at(sized)
    table = []
    try:
        for code in range(CODES):
            analysis = Analysis(trimmed_network(integrators, values, code), clock_period)
            dc = dc_gain(analysis)
            table.append({"code": code, "edge_hz": loss_frequency(analysis, loss, near_hz),
                          "atten_2k_db": float(loss_db(analysis, [ATTENUATION_HZ], dc)[0]),
                          "dc_gain_db": 20 * math.log10(abs(dc))})
    except ZdomainError as error:
        raise SizingError(f"trim table: {error}") from None
    return table


def table_edges(table):
    """Edges of a trim table, code 0 upwards; a missing, garbled or misnumbered row raises."""
    if not isinstance(table, list) or len(table) != CODES:
        raise SizingError(f"record: sizing.trim.table is {table!r:.80}, expected {CODES} rows")
    edges = []
    for code, row in enumerate(table):
        if not isinstance(row, dict) or row.get("code") != code:
            raise SizingError(f"record: sizing.trim.table[{code}] is {row!r}, expected the row of code {code}")
        edges.append(number_at(row, "edge_hz", f"sizing.trim.table[{code}].edge_hz", 0.0))
        for key in ("atten_2k_db", "dc_gain_db"):
            number_at(row, key, f"sizing.trim.table[{code}].{key}")
    if min(edges) <= 0:
        raise SizingError(f"record: sizing.trim.table holds an edge of {min(edges)!r} Hz")
    return edges


def trim_figures(edges):
    """Code steps as fractions of the lower edge, and the range at the end codes against the nominal one."""
    steps = [first / second - 1 for first, second in zip(edges, edges[1:])]
    return {"steps": steps, "least_step": min(steps), "greatest_step": max(steps),
            "mean_step": (edges[0] / edges[-1]) ** (1 / (len(edges) - 1)) - 1,
            "rising_steps": sum(1 for step in steps if step <= 0),
            "range_low": edges[0] / edges[NOMINAL_CODE] - 1, "range_high": edges[-1] / edges[NOMINAL_CODE] - 1}


def trim_checks(figures):
    low, high = LSB_RANGE
    return [
        check_row("trim.least_step", figures["least_step"], "fraction",
                  "least edge change of a code step, of the lower edge", COUNT_KEY, low=low),
        check_row("trim.greatest_step", figures["greatest_step"], "fraction",
                  "greatest edge change of a code step, of the lower edge", COUNT_KEY, high=high),
        check_row("trim.range_low", figures["range_low"], "fraction",
                  f"edge at code 0 against code {NOMINAL_CODE}", COUNT_KEY, low=TRIM_RANGE),
        check_row("trim.range_high", figures["range_high"], "fraction",
                  f"edge at code {CODES - 1} against code {NOMINAL_CODE}", COUNT_KEY, high=-TRIM_RANGE),
        check_row("trim.rising_steps", figures["rising_steps"], "steps",
                  "code steps that do not lower the edge", COUNT_KEY, high=0),
    ]


def bank_entry(integrator):
    capacitors = integrator["capacitors"]
    main = capacitors[0]
    bits = [entry for entry in capacitors if entry["role"] == "trim"]
    return {"integrator": integrator["integrator"],
            "lsb_units": bits[0]["units_exact"],
            "main": {"units": main["units"], "fraction_l_nm": main["fraction_l_nm"], "value_f": main["value_f"]},
            "bits": [{"bit": entry["bit"], "name": entry["name"], "units": entry["units"],
                      "fraction_l_nm": entry["fraction_l_nm"], "value_f": entry["value_f"]} for entry in bits]}


def size_trim(integrators, capacitors, sensitivities, side_um, clock_period, loss, near_hz):
    """Sized integrators with the two banks, the trim object, and the untrimmed sizing beside them.

    The first LSB comes from the summed sensitivities, and each later pass scales it by the
    target step over the mean step of the quantised table.
    """
    ranking = rank_integrators(sensitivities, len(capacitors))
    trimmed = ranking[:TRIMMED]
    lsb = LSB_TARGET / sum(abs(sensitivities[k - 1]) for k in trimmed)
    for index in range(LSB_PASSES):
        if index:
            lsb *= LSB_TARGET / figures["mean_step"]
        sized = [size_integrator(with_bank(item, lsb) if item["integrator"] in trimmed else item, side_um)
                 for item in capacitors]
        table = trim_table(integrators, sized, clock_period, loss, near_hz)
        figures = trim_figures([row["edge_hz"] for row in table])

    untrimmed = [size_integrator(item, side_um) for item in capacitors]
    trim = {
        "integrators": trimmed, "ranking": ranking,
        "sensitivities": {str(k): value for k, value in enumerate(sensitivities, start=1)},
        "bits": TRIM_BITS, "codes": CODES, "nominal_code": NOMINAL_CODE,
        "lsb_fraction": lsb, "lsb_edge_pct": 100 * figures["mean_step"],
        "least_step_pct": 100 * figures["least_step"], "greatest_step_pct": 100 * figures["greatest_step"],
        "range_pct": [100 * figures["range_low"], 100 * figures["range_high"]],
        "banks": [bank_entry(sized[k - 1]) for k in trimmed],
        "table": table,
        "checks": trim_checks(figures),
    }
    return sized, untrimmed, trim


# Checks
def stage_checks(total, ktc_v, ktc_share_v, spread, shift, tolerance):
    excess = max(0, total - UNIT_LIMIT)
    return [
        check_row("unit_count.total", total, "units",
                  f"active and dummy units of the whole filter, dummies estimated, {excess} over the limit",
                  COUNT_KEY, high=UNIT_LIMIT),
        check_row("noise.ktc_v", ktc_v, "V", f"kT/C noise at the output at {NOISE_CORNER}, "
                  f"its share of the design target", NOISE_KEY, high=ktc_share_v),
        check_row("matching.edge_spread_3sigma", spread, "fraction",
                  "3 sigma of the untrimmed edge from capacitor mismatch", COUNT_KEY, high=MATCHING_LIMIT),
        check_row("quantised.edge_shift", shift, "fraction",
                  "edge of the quantised capacitors against the z-domain edge", COUNT_KEY,
                  low=-tolerance, high=tolerance),
    ]


def misses(sizing):
    return [row for row in sizing["checks"] + sizing["trim"]["checks"] if not row["pass"]]


def miss_line(row):
    def number(value):
        if row["unit"] == "units":
            return f"{value:.0f} units"
        if row["unit"] == "V":
            return f"{value * 1e6:.2f} uV"
        if row["unit"] == "steps":
            return f"{value:.0f} steps"
        return f"{value:.4%}"

    return miss_text("sizing", row, number)


# Stage
def sizing_stage(record, spec):
    """The sizing object of the design record, after the z-domain stage."""
    values = values_of(spec)
    clock_period = 1 / clock_frequency(values)
    row_limit = number_at(values, "noise", "spec noise")
    zdomain = object_at(record, "zdomain", "zdomain")
    target = object_at(zdomain, "target", "zdomain.target")
    loss = number_at(target, "loss_db", "zdomain.target.loss_db")
    tolerance = number_at(target, "tolerance", "zdomain.target.tolerance", 0.0)
    edge = number_at(zdomain, "edge_hz", "zdomain.edge_hz", 0.0)
    stopband = number_at(zdomain, "stopband_hz", "zdomain.stopband_hz", 0.0)
    band = object_at(zdomain, "noise_band", "zdomain.noise_band")
    band_hz = [number_at(band, key, f"zdomain.noise_band.{key}", 0.0) for key in ("low_hz", "high_hz")]

    integrators, capacitors = filter_capacitors(record)
    integrals = noise_integrals(zdomain, capacitors)
    sensitivities = capacitor_sensitivities(zdomain, capacitors)

    # unit from the larger bound
    split = noise_split(row_limit)
    unit = choose_unit(ktc_bound(capacitors, integrals, clock_period, split["ktc_v"]),
                       matching_bound(capacitors, sensitivities))
    side = unit["side_um"]
    unit.update(w_nm=side * 1000, l_nm=side * 1000,
                value_f={corner: capacitance(side, side, corner) for corner in CORNERS})

    # every capacitor in units, with the trim banks
    integrator_sensitivities = zdomain.get("sensitivities")
    sized, untrimmed, trim = size_trim(integrators, capacitors, integrator_sensitivities, side, clock_period, loss, edge)
    ktc_v, parts = ktc_noise(sized, integrals, clock_period, NOISE_CAP, NOISE_TEMPERATURE_C, side)
    ktc_tt_v, _ = ktc_noise(sized, integrals, clock_period, "typ", TYPICAL_TEMPERATURE_C, side)
    spread = edge_spread(sized, sensitivities, side)
    quantised = quantised_figures(integrators, sized, clock_period, loss, edge, stopband)
    quantised["edge_shift"] = quantised["edge_hz"] / edge - 1
    trim["untrimmed_edge_hz"] = quantised_figures(integrators, untrimmed, clock_period, loss, edge, stopband)["edge_hz"]

    units = sum(item["array"]["units"] for item in sized)
    cells = sum(item["array"]["fractional_cells"] for item in sized)
    dummies = sum(item["array"]["dummy_estimate"] for item in sized)
    total = units + cells + dummies
    sizing = {
        "model": {
            "device": "cap_cmim",
            "area_f_per_um2": {corner: model(corner).area for corner in CORNERS},
            "perimeter_f_per_um": model().perimeter,
            "perimeter_scales_with_corner": False,
            "note": PERIMETER_NOTE,
            "tc1": model().tc1, "tc2": model().tc2, "tnom_c": model().tnom_c,
            "mismatch": MISMATCH,
            "grid_nm": GRID, "least_length_nm": MIM_MIN_SIDE,
            "sides_um": [LEAST_SIDE_UM, LARGEST_SIDE_UM],
        },
        "noise": {
            "corner": NOISE_CORNER, "cap": NOISE_CAP, "temperature_c": NOISE_TEMPERATURE_C,
            "band_hz": band_hz, "split": split,
            "density": "two samples of kT/C a period on every branch capacitor, one-sided density 2 kT/C T",
            "ktc_v": ktc_v, "integrators_v": parts, "ktc_tt_v": ktc_tt_v,
        },
        "matching": {"window": EDGE_WINDOW, "share": MATCHING_SHARE, "sigmas": MATCHING_SIGMAS,
                     "limit": MATCHING_LIMIT, "edge_spread_3sigma": spread},
        "unit": unit,
        "integrators": sized,
        "unit_count": {"units": units, "fractional_cells": cells, "dummy_estimate": dummies,
                       "active": units + cells, "total": total, "limit": UNIT_LIMIT,
                       "excess": max(0, total - UNIT_LIMIT), "dummy_rule": DUMMY_RULE},
        "quantised": quantised,
        "arrays": arrays_of(record.get("design", "filter"), sized, side),
        "trim": trim,
    }
    sizing["checks"] = stage_checks(total, ktc_v, split["ktc_v"], spread, quantised["edge_shift"], tolerance)
    return sizing


# goplas check
def record_checks(record):
    """The sizing checks of a design record, judged again from its figures.

    Raises SizingError when a figure is missing or garbled, or when a flag the stage wrote
    disagrees with the figure it flags.
    """
    row_limit = number_at(object_at(object_at(record, "specification", "specification"), "values",
                                    "specification.values"), "noise", "specification.values.noise", 0.0)
    zdomain = object_at(record, "zdomain", "zdomain")
    edge = number_at(zdomain, "edge_hz", "zdomain.edge_hz", 0.0)
    tolerance = number_at(object_at(zdomain, "target", "zdomain.target"), "tolerance",
                          "zdomain.target.tolerance", 0.0)
    sizing = object_at(record, "sizing", "sizing")

    count = object_at(sizing, "unit_count", "sizing.unit_count")
    parts = [number_at(count, key, f"sizing.unit_count.{key}", 0.0) for key in ("units", "fractional_cells",
                                                                                "dummy_estimate", "total")]
    if any(value != int(value) for value in parts) or sum(parts[:3]) != parts[3]:
        raise SizingError(f"record: sizing.unit_count is {parts}, expected whole units, cells and dummies "
                          f"that add up to the total")
    drawn = [0, 0]
    for k, array in enumerate(object_at(sizing, "arrays", "sizing.arrays", list)):
        for m, item in enumerate(object_at(array, "capacitors", f"sizing.arrays[{k}].capacitors", list)):
            path = f"sizing.arrays[{k}].capacitors[{m}]"
            drawn[0] += 2 * number_at(item, "units", f"{path}.units", 0.0)
            drawn[1] += 2 * (number_at(item, "fraction_l_nm", f"{path}.fraction_l_nm", 0.0) > 0)
    if drawn != parts[:2]:
        raise SizingError(f"record: sizing.arrays hold {drawn[0]:.0f} units and {drawn[1]} fractional cells, "
                          f"and sizing.unit_count counts {parts[0]:.0f} and {parts[1]:.0f}")
    noise = object_at(sizing, "noise", "sizing.noise")
    ktc_v = number_at(noise, "ktc_v", "sizing.noise.ktc_v", 0.0)
    share = noise_split(row_limit)["ktc_v"]
    recorded = number_at(object_at(noise, "split", "sizing.noise.split"), "ktc_v", "sizing.noise.split.ktc_v")
    if abs(recorded / share - 1) > 1e-9:
        raise SizingError(f"record: sizing.noise.split.ktc_v is {recorded:g} V, not the share of the "
                          f"specification's noise row ({share:g} V)")
    spread = number_at(object_at(sizing, "matching", "sizing.matching"), "edge_spread_3sigma",
                       "sizing.matching.edge_spread_3sigma", 0.0)
    quantised = object_at(sizing, "quantised", "sizing.quantised")
    shift = number_at(quantised, "edge_hz", "sizing.quantised.edge_hz", 0.0) / edge - 1
    rows = stage_checks(int(parts[3]), ktc_v, share, spread, shift, tolerance)

    stored = object_at(sizing, "checks", "sizing.checks", list)
    return held_flags(stored, rows, "sizing", SizingError) + trim_record_checks(record)


def whole(holder, key, path, least=0):
    value = holder.get(key) if isinstance(holder, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingError(f"record: {path} is {value!r}, expected a whole number of at least {least}")
    return value


def trim_record_checks(record):
    """The trim checks, judged again from the trim table; the banks must match the ranking and the arrays."""
    sizing = object_at(record, "sizing", "sizing")
    trim = object_at(sizing, "trim", "sizing.trim")
    arrays = object_at(sizing, "arrays", "sizing.arrays", list)
    sensitivities = object_at(object_at(record, "zdomain", "zdomain"), "sensitivities", "zdomain.sensitivities", list)
    expected = {"bits": TRIM_BITS, "codes": CODES, "nominal_code": NOMINAL_CODE,
                "integrators": rank_integrators(sensitivities, len(arrays))[:TRIMMED]}
    for key, value in expected.items():
        if trim.get(key) != value:
            raise SizingError(f"record: sizing.trim.{key} is {trim.get(key)!r}, expected {value!r}")
    recorded = object_at(trim, "sensitivities", "sizing.trim.sensitivities")
    for k, value in enumerate(sensitivities, start=1):
        if number_at(recorded, str(k), f"sizing.trim.sensitivities[{str(k)!r}]") != value:
            raise SizingError(f"record: sizing.trim.sensitivities[{str(k)!r}] differs from zdomain.sensitivities")

    # banks against the arrays
    banks = object_at(trim, "banks", "sizing.trim.banks", list)
    if [bank.get("integrator") if isinstance(bank, dict) else None for bank in banks] != expected["integrators"]:
        raise SizingError(f"record: sizing.trim.banks are of integrators {banks!r:.80}, expected "
                          f"{expected['integrators']}")
    for k, array in enumerate(arrays, start=1):
        drawn = [item for item in object_at(array, "capacitors", f"sizing.arrays[{k - 1}].capacitors", list)
                 if isinstance(item, dict) and item.get("role") == "trim"]
        bits = []
        if k in expected["integrators"]:
            bank = banks[expected["integrators"].index(k)]
            bits = object_at(bank, "bits", f"sizing.trim.banks[{expected['integrators'].index(k)}].bits", list)
        if len(drawn) != len(bits) or (bits and len(bits) != TRIM_BITS):
            raise SizingError(f"record: sizing.arrays[{k - 1}] draws {len(drawn)} trim bits, and sizing.trim "
                              f"holds {len(bits)}")
        for bit, (item, entry) in enumerate(zip(drawn, bits)):
            path = f"sizing.trim.banks[{expected['integrators'].index(k)}].bits[{bit}]"
            shape = {"bit": bit, "name": f"ct{bit}", "units": whole(entry, "units", f"{path}.units"),
                     "fraction_l_nm": whole(entry, "fraction_l_nm", f"{path}.fraction_l_nm")}
            if any(entry.get(key) != value for key, value in shape.items()) \
                    or any(item.get(key) != value for key, value in shape.items()) \
                    or (item.get("top"), item.get("bottom")) != ("vg", f"t{bit}"):
                raise SizingError(f"record: {path} and its entry in sizing.arrays[{k - 1}] are not bit {bit} "
                                  f"of one size, drawn from vg to t{bit}")
            if not (shape["units"] or shape["fraction_l_nm"]):
                raise SizingError(f"record: {path} holds no capacitor")
            values = object_at(entry, "value_f", f"{path}.value_f")
            for corner in CORNERS:
                number_at(values, corner, f"{path}.value_f.{corner}", 0.0)

    # the table's figures
    figures = trim_figures(table_edges(trim.get("table")))
    recorded_lsb = number_at(trim, "lsb_edge_pct", "sizing.trim.lsb_edge_pct")
    if abs(recorded_lsb - 100 * figures["mean_step"]) > 1e-9:
        raise SizingError(f"record: sizing.trim.lsb_edge_pct is {recorded_lsb!r}, and the table's mean step is "
                          f"{100 * figures['mean_step']!r}")
    stored = object_at(trim, "checks", "sizing.trim.checks", list)
    return held_flags(stored, trim_checks(figures), "sizing.trim", SizingError)
