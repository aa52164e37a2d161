"""Calibration of perturbed lpf5 designs on the z-domain model and on ideal-switch ngspice runs."""

import argparse
import dataclasses
import math
import sys

import numpy as np

from goplas.calibration import NOMINAL_CODE, CalibrationError, calibrate, trim_setting
from goplas.charge_equations import Analysis, dc_gain, loss_frequency
from goplas.ideal_switch import ideal_switch_run
from goplas.record import read_record
from goplas.record_network import capacitor_values, network_at_code

GRID = (500.0, 1000.0, 1500.0, 2000.0)
PERTURBED = 3
FACTOR = 1.02
DROPPED_SOURCE = "int2"
PERTURBATIONS = ("integrator 3 at +2%", "integrating capacitor of integrator 3 at +2%", "cap bcs", "cap wcs",
                 "dropped unit")

# ngspice run from rest: 800 periods are 15 time constants of the slowest pole pair (515 us),
# and 200 periods make the tones bench's coherent 2 ms window
SETTLE_PERIODS = 800
WINDOW_PERIODS = 200


def clock_period(record):
    try:
        return record["specification"]["values"]["clock_period"]
    except (KeyError, TypeError):
        raise CalibrationError("record: no specification.values.clock_period") from None


def reference_gain(setting, code=NOMINAL_CODE):
    # the tones bench has no tone below 500 Hz, so it reads its losses against the record's DC gain
    return setting.dc_gains[code]


def scaled(values, k, factor, names):
    changed = [dict(item) for item in values]
    for name in names:
        changed[k - 1][name] *= factor
    return changed


def dropped_unit(record, network):
    """One unit out of the p half of integrator 3's branch from V2, the dropped_unit fault's capacitor."""
    try:
        sized = record["sizing"]["integrators"][PERTURBED - 1]["capacitors"]
        branches = [entry for entry in sized if entry["role"] == "branch"]
        m, entry = next((m, entry) for m, entry in enumerate(branches, start=1)
                        if entry["source"] == DROPPED_SOURCE)
        value, unit = entry["value_f"]["typ"], record["sizing"]["unit"]["value_f"]["typ"]
    except (KeyError, IndexError, TypeError, StopIteration):
        raise CalibrationError(f"record: no sizing of integrator {PERTURBED}'s branch from "
                               f"{DROPPED_SOURCE}") from None
    if entry["units"] < 1:
        raise CalibrationError(f"integrator {PERTURBED} c{m} holds no whole unit to drop")
    name = f"c{PERTURBED}_{m}p"
    return network.with_capacitors(dataclasses.replace(item, value=item.value * (value - unit) / value)
                                   if item.name == name else item for item in network.capacitors)


def perturbed_network(record, name, code):
    typical = capacitor_values(record)
    bank = [key for key in typical[PERTURBED - 1] if key.startswith("ct")]
    if name == "integrator 3 at +2%":
        return network_at_code(record, code, values=scaled(typical, PERTURBED, FACTOR, typical[PERTURBED - 1]))
    if name == "integrating capacitor of integrator 3 at +2%":
        return network_at_code(record, code, values=scaled(typical, PERTURBED, FACTOR, ["ci", *bank]))
    if name in ("cap bcs", "cap wcs"):
        return network_at_code(record, code, name.split()[1])
    if name == "dropped unit":
        return dropped_unit(record, network_at_code(record, code))
    raise CalibrationError(f"perturbation {name!r}: expected one of {', '.join(PERTURBATIONS)}")


def z_domain_tones(network, period):
    return list(zip(GRID, (float(gain) for gain in np.abs(Analysis(network, period).response(GRID)))))


def true_edge(network, period, setting):
    return loss_frequency(Analysis(network, period), setting.edge_loss_db, setting.target_hz)


def z_domain_row(record, name):
    """Edge at code 8, the routine's code from the z-domain tones, and the edge at that code."""
    setting, period = trim_setting(record), clock_period(record)
    untrimmed = perturbed_network(record, name, NOMINAL_CODE)
    result = calibrate(record, z_domain_tones(untrimmed, period), reference_gain(setting))
    gain = abs(dc_gain(Analysis(untrimmed, period)))
    edge = true_edge(perturbed_network(record, name, result.code), period, setting)
    error = edge / setting.target_hz - 1
    return {"perturbation": name, "dc_gain_db": 20 * math.log10(gain),
            "edge_untrimmed_hz": true_edge(untrimmed, period, setting), "estimate_hz": result.estimate.edge_hz,
            "code": result.code, "clamped": result.choice.clamped, "edge_hz": edge, "error_lsb": error / setting.lsb,
            "within_half_lsb": abs(error) <= setting.lsb / 2}


def ngspice_row(record, name, folder=None, ngspice="ngspice"):
    """The routine's code from ngspice tones of the network at code 8 against the one from its z-domain tones."""
    setting, period = trim_setting(record), clock_period(record)
    network = perturbed_network(record, name, NOMINAL_CODE)
    gains, _ = ideal_switch_run(network, GRID, SETTLE_PERIODS, WINDOW_PERIODS, folder=folder, ngspice=ngspice)
    simulated = calibrate(record, list(zip(GRID, (float(gain) for gain in np.abs(gains)))), reference_gain(setting))
    computed = calibrate(record, z_domain_tones(network, period), reference_gain(setting))
    return {"perturbation": name, "ngspice_estimate_hz": simulated.estimate.edge_hz, "ngspice_code": simulated.code,
            "zdomain_estimate_hz": computed.estimate.edge_hz, "zdomain_code": computed.code,
            "equal": simulated.code == computed.code}


# Command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplas.calibration_comparison",
                                     description="trim codes of perturbed designs on the z-domain and ngspice paths")
    parser.add_argument("record", help="design record, e.g. build/lpf5/design.json")
    parser.add_argument("--ngspice", action="append", default=[], metavar="PERTURBATION",
                        help="also run this perturbation in ngspice with ideal switches (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        record = read_record(arguments.record)
        rows = [z_domain_row(record, name) for name in PERTURBATIONS]
        simulated = [ngspice_row(record, name) for name in arguments.ngspice]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'perturbation':46s} {'DC dB':>7s} {'code 8 Hz':>10s} {'estimate':>10s} {'code':>5s} "
          f"{'trimmed Hz':>11s} {'LSB':>7s}")
    for row in rows:
        code = f"{row['code']}{'*' if row['clamped'] else ''}"
        print(f"{row['perturbation']:46s} {row['dc_gain_db']:7.3f} {row['edge_untrimmed_hz']:10.2f} "
              f"{row['estimate_hz']:10.2f} {code:>5s} {row['edge_hz']:11.2f} {row['error_lsb']:+7.2f}")
    print("* clamped at an end code")
    for row in simulated:
        print(f"ngspice, {row['perturbation']}: estimate {row['ngspice_estimate_hz']:.3f} Hz, code "
              f"{row['ngspice_code']}; z-domain {row['zdomain_estimate_hz']:.3f} Hz, code {row['zdomain_code']}")
    missed = [row["perturbation"] for row in rows if not row["within_half_lsb"]]
    missed += [f"ngspice {row['perturbation']}" for row in simulated if not row["equal"]]
    if missed:
        print(f"miss: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
