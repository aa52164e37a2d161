"""z-domain stage: the record's network solved, its edge corrected, and its figures."""

import argparse
import copy
import math
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import simpson

from goplas import approximation
from goplas.charge_equations import (SENSITIVITY_STEP, Analysis, ZdomainError, dc_gain, loss_db, loss_frequency,
                                     scale_capacitors, scale_integrating, sensitivities)
from goplas.ideal_switch import ideal_switch_comparison
from goplas.integrators import HALF_POWER_DB, clock_frequency, integrators_stage
from goplas.ladder import ladder_stage, values_of
from goplas.netlist_reader import read_netlist, write_netlist
from goplas.record import check_row as record_check_row
from goplas.record import held_flags, miss_text
from goplas.record_network import network_from_integrators
from goplas.spec import load_spec

MODEL = ("charge conservation at every floating node group in both phases, ideal switches, "
         "amplifiers as voltage-controlled sources, solved at each frequency")
CORRECTION_METHOD = "common factor on every integrating capacitor"

# Correction
EDGE_TOLERANCE = 5e-4
CORRECTION_TARGET = 1e-7
MAX_CORRECTION = 0.05
CORRECTION_STEPS = 30

# Noise band
BAND_POINTS = 101

# Band of the noise row, from 10 Hz to the passband edge. Below a 100 Hz edge the band
# starts at a tenth of the edge, so it never closes.
NOISE_LOW_HZ = 10.0
NOISE_BAND_POINTS = 1001

# Frequency of the atten_2k_db row
ATTENUATION_HZ = 2000.0

# Every miss of the stage names the clock, because the order is chosen from the analog response
CLOCK_KEY = "clock.period"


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


def stopband_of(record, spec):
    """A_Omega in dB and the stopband edge in Hz."""
    values = values_of(spec)
    approximation_record = record.get("approximation", {})
    result = []
    for name in ("a_stop_db", "omega_sb"):
        value = approximation_record.get(name, values.get(name))
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ZdomainError(f"approximation.{name}: expected a positive number, got {value!r}")
        result.append(value)
    return result[0], result[1] / (2 * math.pi)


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

    # integral of |H|^2 over the noise row's band, Simpson's rule on a linear grid
    low, high = noise_band(target_hz)
    band = np.linspace(low, high, NOISE_BAND_POINTS)
    figures["noise_band"] = {"low_hz": low, "high_hz": high, "points": NOISE_BAND_POINTS}
    for label, values in analysis.noise_transfers(band).items():
        figures["noise_transfer"][label]["noise_band_integral"] = float(simpson(np.abs(values) ** 2, x=band))
    return figures


def noise_band(target_hz):
    low = NOISE_LOW_HZ if target_hz >= 10 * NOISE_LOW_HZ else target_hz / 10
    return low, target_hz


def capacitor_sensitivities(network, clock_period, loss, edge_hz, phase_ends=None):
    """d ln(edge) / d ln(C) of every capacitor of the network by name, central differences."""
    result = {}
    for k, item in enumerate(network.capacitors):
        edges = []
        for sign in (1, -1):
            changed = scale_capacitors(network, [k], math.exp(sign * SENSITIVITY_STEP))
            edges.append(loss_frequency(Analysis(changed, clock_period, phase_ends), loss, edge_hz))
        result[item.name] = math.log(edges[0] / edges[1]) / (2 * SENSITIVITY_STEP)
    return result


def zdomain_stage(record, spec):
    """Corrected integrators and the zdomain object of the design record."""
    try:
        integrators_record = record["integrators"]
        integrators = integrators_record["integrators"]
    except (KeyError, TypeError):
        raise ZdomainError("record: no integrators object; the integrator stage runs first") from None
    clock_period = 1 / clock_frequency(values_of(spec))
    loss, target_hz, _ = target_of(record, spec)
    a_stop_db, stopband_hz = stopband_of(record, spec)

    # a correction beyond the limit is not applied, and its check row is the clock miss
    network = network_from_integrators(integrators, "ratio_scaled", title="design record")
    needed, before, _ = correction_factor(network, clock_period, loss, target_hz)
    applied = correction_check(needed)["pass"]
    factor = needed if applied else 1.0

    integrators_corrected = copy.deepcopy(integrators_record)
    integrators_corrected["integrators"] = corrected_integrators(integrators, factor)
    integrators_corrected["correction_factor"] = factor

    final = network_from_integrators(integrators_corrected["integrators"], "ratio_corrected",
                                     title="corrected record")
    figures = analyse(final, clock_period, loss, target_hz, stopband_hz)
    figures["capacitor_sensitivities"] = capacitor_sensitivities(final, clock_period, loss, figures["edge_hz"])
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
        "warnings": [],
    }
    zdomain.update(figures)
    zdomain["checks"] = specification_checks(zdomain, a_stop_db, target_hz)
    return integrators_corrected, zdomain


# Checks against the specification
def check_row(figure, value, unit, about, low=None, high=None):
    return record_check_row(figure, value, unit, about, CLOCK_KEY, low, high)


def correction_check(needed):
    return check_row("correction.needed_factor", needed, "",
                     f"edge correction on every integrating capacitor, at most {MAX_CORRECTION:.0%} either way",
                     low=1 / (1 + MAX_CORRECTION), high=1 + MAX_CORRECTION)


def specification_checks(zdomain, a_stop_db, target_hz):
    """Loss at omega_sb against A_Omega, the corrected edge against its tolerance, and the
    needed correction against its limit."""
    stopband_hz, loss = zdomain["stopband_hz"], zdomain["target"]["loss_db"]
    return [
        check_row("atten_stopband_db", zdomain["atten_stopband_db"], "dB",
                  f"z-domain loss at omega_sb, {stopband_hz:.6g} Hz", low=a_stop_db),
        check_row("edge_hz", zdomain["edge_hz"], "Hz", f"z-domain edge, {loss:.4g} dB below DC",
                  low=target_hz * (1 - EDGE_TOLERANCE), high=target_hz * (1 + EDGE_TOLERANCE)),
        correction_check(zdomain["correction"]["needed_factor"]),
    ]


def misses(zdomain):
    return [row for row in zdomain["checks"] if not row["pass"]]


def miss_line(row):
    def number(value):
        return f"{value:.4f}" if not row["unit"] else f"{value:.3f} {row['unit']}"

    return miss_text("zdomain", row, number)


def record_value(record, path, number=None):
    """The value at a dotted path of the record; number "finite" or "positive" checks it."""
    value = record
    for name in path.split("."):
        if not isinstance(value, dict) or name not in value:
            raise ZdomainError(f"record: no {path}")
        value = value[name]
    if number is None:
        return value
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or (number == "positive" and value <= 0)):
        raise ZdomainError(f"record: {path} is {value!r}, expected a {number} number")
    return value


def record_checks(record):
    """The checks of a design record, judged again from its figures and its specification.

    Raises ZdomainError when a figure is missing or garbled, or when a flag the stage wrote
    disagrees with the figure it flags.
    """
    a_stop_db = record_value(record, "specification.values.a_stop_db", "positive")
    omega_pb = record_value(record, "specification.values.omega_pb", "positive")
    omega_sb = record_value(record, "specification.values.omega_sb", "positive")
    zdomain = record_value(record, "zdomain")
    record_value(record, "zdomain.atten_stopband_db", "finite")
    for path in ("edge_hz", "stopband_hz", "target.loss_db", "correction.needed_factor"):
        record_value(record, f"zdomain.{path}", "positive")
    stopband_hz = omega_sb / (2 * math.pi)
    if abs(zdomain["stopband_hz"] / stopband_hz - 1) > 1e-9:
        raise ZdomainError(f"record: zdomain.stopband_hz is {zdomain['stopband_hz']:g} Hz, not the "
                           f"specification's omega_sb ({stopband_hz:g} Hz)")
    rows = specification_checks(zdomain, a_stop_db, omega_pb / (2 * math.pi))

    return held_flags(record_value(record, "zdomain.checks"), rows, "zdomain", ZdomainError)


# Comparisons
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
        text = write_netlist(network, [f"{spec.name}: corrected network, generated by python -m goplas.zdomain",
                                       "integrating capacitors 1 pF before the correction factor"])
        try:
            Path(arguments.write_netlist).write_text(text)
        except OSError as error:
            print(f"error: --write-netlist: can't write {arguments.write_netlist} ({error.strerror})",
                  file=sys.stderr)
            return 1
    if "correction" in result:
        print(f"correction factor {result['correction']['factor']:.6f} "
              f"(edge before {result['correction']['edge_before_hz']:.3f} Hz)")
    print(f"edge {result['edge_hz']:.3f} Hz, -3 dB {result['edge_3db_hz']:.3f} Hz, "
          f"{result['atten_2k_db']:.3f} dB at 2 kHz, DC gain {result['dc_gain_db']:.3f} dB "
          f"sign {result['dc_gain_sign']:+d}")
    print("sensitivities " + " ".join(f"{value:+.4f}" for value in result["sensitivities"]))
    for row in misses(result) if "checks" in result else []:
        print(f"miss: {miss_line(row)}", file=sys.stderr)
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
