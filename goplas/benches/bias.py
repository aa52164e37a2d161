"""Bench of the bias generator from a supply ramp, run by signoff once per corner."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from goplas.bias_sizing import BiasSizingError, simulation_netlist
from goplas.benches.ota import (VCM, BenchError, Setting, corner_entry, read_columns, read_prints, render,
                                run_ngspice, setting_from_environment, window_average, write_spiceinit)

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "build" / "lpf5" / "design.json"
SPICE = ROOT / "build" / "spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

OUTPUTS = ("ib1", "ib2", "ib3", "ib4", "ib5")
RAMP_S = 1e-6
RUN_LIMITS = 3
STEP_S = 0.1e-6
FINAL_WINDOW_S = 10e-6
TRAN_TIME = "Transient analysis time"



# Record

@dataclass
class Contract:
    output_a: float
    outputs: tuple
    low_pct: float
    high_pct: float
    startup_limit_s: float

    @property
    def run_s(self):
        """Length of the run past the end of the ramp."""
        return RUN_LIMITS * self.startup_limit_s


def band_end(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"record: {where} is {value!r}, expected a number")
    return float(value)


def positive_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"record: {where} is {value!r}, expected a positive number")
    return float(value)


def contract(path):
    """The design current, outputs, band and start-up limit that the sizing stage wrote into the record.

    The band's ends are signed percentages of the design current, low_pct at or below 0 and
    high_pct at or above it.
    """
    try:
        bias = json.loads(Path(path).read_text())["bias"]
        band = bias["band"]
        found = Contract(positive_number(bias["output_a"], "bias.output_a"), tuple(bias["outputs"]),
                         band_end(band["low_pct"], "bias.band.low_pct"),
                         band_end(band["high_pct"], "bias.band.high_pct"),
                         positive_number(bias["startup_limit_s"], "bias.startup_limit_s"))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no bias contract ({type(error).__name__}: {error})") from None
    if found.outputs != OUTPUTS:
        raise BenchError(f"record: bias.outputs is {list(found.outputs)}, expected {list(OUTPUTS)}")
    if not -100 < found.low_pct <= 0 <= found.high_pct:
        raise BenchError(f"record: bias.band is {found.low_pct:+g}% to {found.high_pct:+g}%, expected a low end "
                         f"above -100% (a dead output) and at most 0, and a high end of at least 0")
    return found


# Figures

def errors_pct(current, design_a):
    return (np.asarray(current, dtype=float) / design_a - 1) * 100


def farthest(errors):
    """The (output, signed error) whose error is largest in magnitude."""
    errors = dict(errors)
    if not errors or not all(math.isfinite(value) for value in errors.values()):
        raise BenchError(f"output errors {errors} are empty or not finite")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def final_errors(time, currents, design_a, window=FINAL_WINDOW_S):
    """Signed error (%) of each output's current, averaged over the last `window` of the run."""
    stop = float(time[-1])
    return {name: float(errors_pct(window_average(time, current, stop - window, stop), design_a))
            for name, current in currents.items()}


def entry_time(time, errors, low_pct, high_pct, k):
    """When an error outside the band at sample k comes inside it by sample k + 1, by interpolation."""
    before, after = errors[k], errors[k + 1]
    edge = high_pct if before > high_pct else low_pct
    fraction = (before - edge) / (before - after)
    return time[k] + fraction * (time[k + 1] - time[k])


def startup_time(time, currents, design_a, low_pct, high_pct, ramp_end):
    """Time from ramp_end until every current is within the band and stays there to the end of the run.

    A current that is outside the band at the end of the run gives the whole run past the ramp,
    so that a dead or wandering bias fails the limit.
    """
    time = np.asarray(time, dtype=float)
    if not currents:
        raise BenchError("no output currents")
    if np.any(np.diff(time) <= 0):
        raise BenchError("transient time is not rising")
    if not time[0] <= ramp_end < time[-1]:
        raise BenchError(f"the ramp ends at {ramp_end:g} s, outside the run ({time[0]:g} to {time[-1]:g} s)")
    after = time >= ramp_end
    time = time[after]
    errors = {name: errors_pct(np.asarray(current, dtype=float)[after], design_a) for name, current in currents.items()}
    if not all(np.all(np.isfinite(values)) for values in errors.values()):
        raise BenchError("output current not finite")

    inside = {name: (values >= low_pct) & (values <= high_pct) for name, values in errors.items()}
    every = np.logical_and.reduce(list(inside.values()))
    if not every[-1]:
        return float(time[-1] - ramp_end)
    outside = np.nonzero(~every)[0]
    if len(outside) == 0:
        return 0.0
    k = int(outside[-1])
    entered = max(entry_time(time, errors[name], low_pct, high_pct, k)
                  for name in errors if not inside[name][k])
    return float(entered - ramp_end)


# Run

def deck_values(setting, terms):
    return {"header": setting.header, "netlist": setting.netlist, "vdd": setting.vdd, "vcm": VCM,
            "outputs": list(terms.outputs), "ramp": RAMP_S, "step": STEP_S, "stop": RAMP_S + terms.run_s}


def run_bench(setting, terms):
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    deck = setting.folder / "bias_tran.sp"
    values = deck_values(setting, terms)
    render("bias_tran.sp.j2", deck, data="bias_tran.txt", **values)
    log = run_ngspice(setting.folder, deck)

    columns = ["time", "v(vdd)", *(f"i(v{name})" for name in terms.outputs)]
    time, supply, *currents = read_columns(setting.folder / "bias_tran.txt", columns)
    if time[-1] < values["stop"] * (1 - 1e-9):
        raise BenchError(f"the transient ended at {time[-1]:g} s, before {values['stop']:g} s")
    currents = dict(zip(terms.outputs, currents))

    finals = final_errors(time, currents, terms.output_a)
    name, error = farthest(finals)
    startup = startup_time(time, currents, terms.output_a, terms.low_pct, terms.high_pct, RAMP_S)

    figures = {"current_error_pct": error, "startup_us": startup * 1e6}
    notes = {f"{output} current at the end (uA)": terms.output_a * (1 + value / 100) * 1e6
             for output, value in finals.items()}
    notes.update({
        "farthest output": name,
        "design current (uA)": terms.output_a * 1e6,
        "band (%)": f"{terms.low_pct:+g} to {terms.high_pct:+g}",
        "supply ramp (us)": RAMP_S * 1e6,
        "run past the ramp (us)": terms.run_s * 1e6,
        "supply at the end (V)": float(supply[-1]),
        "transient analysis time (s)": read_prints(log, [TRAN_TIME])[TRAN_TIME],
    })
    return figures, notes


# Runs outside signoff

def header_text(mos, res, cap, temp):
    return (f"* mos {mos}, res {res}, cap {cap}, {temp:g} C\n"
            f".lib {MODELS / 'cornerMOShv.lib'} mos_{mos}\n"
            f".lib {MODELS / 'cornerRES.lib'} res_{res}\n"
            f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}\n"
            f".temp {temp}\n")


def schematic_cells(folder, spice=SPICE):
    """The schematic netlists of the bias generator and the OTA as one file, devices as subcircuit calls."""
    text = []
    for cell in ("lpf5_bias", "ota"):
        path = spice / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path}: no such file (make {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path})")
        try:
            text.append(simulation_netlist(path.read_text()))
        except BiasSizingError as error:
            raise BenchError(f"{path}: {error}") from None
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(text))
    return netlist


def standalone_setting(folder, mos="tt", res="typ", cap="typ", temp=27.0, vdd=3.3, spice=SPICE):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(mos, res, cap, temp))
    return Setting(folder, header, schematic_cells(folder, spice), vdd, cap)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", metavar="FOLDER",
                        help="run on the schematic netlists of build/spice in FOLDER, outside signoff")
    parser.add_argument("--corner", default="tt", help="locked corner of --schematic")
    arguments = parser.parse_args(argv)

    try:
        terms = contract(RECORD)
        if arguments.schematic:
            entry = corner_entry(arguments.corner)
            setting = standalone_setting(Path(arguments.schematic).resolve(), entry["process"],
                                         entry.get("res", "typ"), entry.get("cap", "typ"), float(entry["temp"]),
                                         float(entry["vdd"]))
        else:
            setting = setting_from_environment()
        figures, notes = run_bench(setting, terms)
    except BenchError as error:
        print(f"bias bench: {error}", file=sys.stderr)
        return 1

    for name, value in notes.items():
        print(f"{name}: {value:.6g}" if isinstance(value, float) else f"{name}: {value}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
