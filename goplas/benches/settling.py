"""Settling bench of the OTA in a switched-capacitor integrator at the worst integrator's capacitors, run by signoff once per corner."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from goplas import bias_sizing, ota_sizing, switches
from goplas.benches import ota as bench
from goplas.benches.ota import BenchError, read_columns, read_prints, render, run_ngspice, write_spiceinit
from goplas.benches.ota_loads import LoadError, read_json

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "build" / "lpf5" / "design.json"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "build" / "spice"
BIAS_CELL = "lpf5_bias"
BIAS_OUTPUTS = [f"ib{k}" for k in range(1, 6)]

VCM = bench.VCM
PHASES = ("phi1", "phi2")
HALVES = ("p", "n")

# Clock edges and the delayed phases of the clock generator
EDGE_S = 10e-9
DELAY_S = 20e-9
LEVEL_RAMP_S = 100e-9

# Run: the common-mode loop settles for WARMUP_PERIODS before the step period, whose transfer phase
# is then held for HOLD_S so that the same run gives the settled value.
WARMUP_PERIODS = 6
HOLD_S = 30e-6
POINTS_PER_PERIOD = 80
RELTOL = 1e-5

# The settled value must move less than this fraction of the step over the last half of the hold,
# a fiftieth of the row's 0.05%.
SETTLED_FRACTION = 1e-5

# Before the step the differential output must sit at the start of the full-scale step, and after
# it at the end, each within this fraction of the step
LEVEL_FRACTION = 0.05

# The common mode limit does not follow the step. It tells a running common-mode loop from a stuck
# one, and at the start of the transfer phase the refresh capacitors have just moved it by 35 mV.
CM_LIMIT_V = 0.1

# Bias current into the OTA's ibias pin, a wide band that only tells a live bias from a dead one
BIAS_BAND_A = (0.5e-6, 2e-6)

COLUMNS = ["time", "v(outp)", "v(outn)", "i(vibias)"]
TRAN_TIME = "Transient analysis time"
TRAN_POINTS = "Transient timepoints"


# Arithmetic of the figure

def value_at(time, values, instant):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values):
        raise BenchError("transient too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError("NaN in the transient")
    if np.any(np.diff(time) <= 0):
        raise BenchError("transient time is not rising")
    if instant < time[0] or instant > time[-1] * (1 + 1e-12):
        raise BenchError(f"instant {instant:.4g} s lies outside the transient ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(instant, time, values))


def error_figures(time, differential, start, end, stop, step, settled_fraction=SETTLED_FRACTION,
                  level_fraction=LEVEL_FRACTION):
    """Settling error of a step of the differential output, in % of the step.

    start: just before the transfer phase; end: the end of the shortest phase; stop: the end of the
    held phase, where the output has settled. step is the full-scale step the bench asks for, signed.
    """
    if not (start < end < stop):
        raise BenchError(f"instants out of order: start {start:.4g}, end {end:.4g}, stop {stop:.4g} s")
    if not (isinstance(step, (int, float)) and math.isfinite(step) and step != 0):
        raise BenchError(f"step {step!r} is not a nonzero number")
    before = value_at(time, differential, start)
    finish = value_at(time, differential, end)
    settled = value_at(time, differential, stop)
    earlier = value_at(time, differential, (end + stop) / 2)

    moved = settled - before
    if abs(moved - step) > level_fraction * abs(step):
        raise BenchError(f"the output moved {moved:.4f} V, not the full-scale step of {step:.4f} V")
    if abs(before + step / 2) > level_fraction * abs(step):
        raise BenchError(f"the output started at {before:.4f} V, not at {-step / 2:.4f} V")
    drift = abs(settled - earlier)
    if drift > settled_fraction * abs(moved):
        raise BenchError(f"reference not settled: the held output still moved {drift * 1e6:.1f} uV over the "
                         f"last {(stop - end) / 2 * 1e6:.2f} us")
    return {"error_pct": abs(finish - settled) / abs(moved) * 100, "v_start": before, "v_end": finish,
            "v_settled": settled, "step_v": moved, "drift_v": drift}


def settling_time(time, differential, start, settled, band):
    """Time from start after which the output stays within band of settled, the last exit interpolated."""
    time = np.asarray(time, dtype=float)
    distance = np.abs(np.asarray(differential, dtype=float) - settled)
    if not (band > 0 and np.all(np.isfinite(distance))):
        raise BenchError("settling time: band not positive or NaN in the transient")
    outside = np.nonzero((time >= start) & (distance > band))[0]
    if not len(outside):
        raise BenchError("the output never left its band; no step was seen")
    last = int(outside[-1])
    if last == len(time) - 1:
        raise BenchError("the output had not settled when the run ended")
    fraction = (distance[last] - band) / (distance[last] - distance[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


# Hand calculation

def hand_error(c_out, beta, gm_in, tail, travel, time, step):
    """Error (fraction of the step) left after time, slewing then linear settling as the sizing stage's
    settle() takes it. travel is the distance the output covers on one side, step the side's step."""
    for name, value in (("c_out", c_out), ("beta", beta), ("gm_in", gm_in), ("tail", tail), ("travel", travel),
                        ("time", time), ("step", step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"hand calculation: {name} is {value!r}, expected a positive number")
    parts = ota_sizing.settle(c_out, beta, gm_in, tail, travel, travel)
    if time <= parts["slewing_s"]:
        error = travel - parts["slew_rate_v_per_s"] * time
    else:
        error = min(travel, parts["linear_range_v"]) * math.exp(-(time - parts["slewing_s"]) / parts["tau_s"])
    return error / step, parts


def hand_time(parts, travel, error):
    """Time at which the hand calculation's output is within error (V, one side) of its final value."""
    if not 0 < error < travel:
        raise BenchError(f"hand calculation: error {error!r} V is not inside a travel of {travel:g} V")
    if error >= parts["linear_range_v"]:
        return (travel - error) / parts["slew_rate_v_per_s"]
    linear = min(travel, parts["linear_range_v"])
    return parts["slewing_s"] + parts["tau_s"] * math.log(linear / error)


# Record

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"record: {where} is {value!r}, expected a number above 0")
    return float(value)


def get(holder, path):
    value = holder
    for key in path.split("."):
        if isinstance(value, list):
            try:
                value = value[int(key)]
            except (ValueError, IndexError):
                raise BenchError(f"record: no {path}") from None
        elif isinstance(value, dict) and key in value:
            value = value[key]
        else:
            raise BenchError(f"record: no {path}")
    return value


def worst_integrator(record, corner):
    """Integrator and phase whose settling the sizing stage predicts worst at the corner."""
    settling = get(record, f"ota.predicted.{corner}.settling")
    if not isinstance(settling, list) or not settling:
        raise BenchError(f"record: ota.predicted.{corner}.settling is not a list of integrators")
    for item in settling:
        if not isinstance(item, dict) or item.get("phase") not in PHASES or not isinstance(item.get("integrator"), int):
            raise BenchError(f"record: ota.predicted.{corner}.settling holds {item!r}")
        number(item.get("total_s"), f"ota.predicted.{corner}.settling total_s")
    worst = max(settling, key=lambda item: item["total_s"])
    return worst["integrator"], worst["phase"]


def switch_devices(record, k, name):
    """Kit devices of one switch of integrator k as the switch stage sized them: [(model, w_um, l_um)]."""
    integrators = get(record, "switches.integrators")
    if not isinstance(integrators, list) or not 1 <= k <= len(integrators):
        raise BenchError(f"record: no switches.integrators entry for integrator {k}")
    found = [item for item in get(record, f"switches.integrators.{k - 1}.switches")
             if isinstance(item, dict) and item.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"record: integrator {k} has {len(found)} switches named {name}")
    devices = []
    for device in found[0].get("devices") or []:
        model = device.get("device") if isinstance(device, dict) else None
        if model not in (ota_sizing.NMOS, ota_sizing.PMOS):
            raise BenchError(f"record: switch {name} device {device!r}")
        devices.append((model, number(device.get("w_nm"), f"{name} w_nm") / 1000,
                        number(device.get("l_nm"), f"{name} l_nm") / 1000))
    kinds = sorted(model for model, _, _ in devices)
    expected = {"tg": [ota_sizing.NMOS, ota_sizing.PMOS], "nmos": [ota_sizing.NMOS]}.get(found[0].get("type"))
    if kinds != expected:
        raise BenchError(f"record: switch {name} of type {found[0].get('type')!r} has devices {kinds}")
    return found[0]["phase"], devices


def capacitor(record, k, name):
    """Sized capacitor of integrator k by name."""
    found = [item for item in get(record, f"sizing.integrators.{k - 1}.capacitors")
             if isinstance(item, dict) and item.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"record: integrator {k} has {len(found)} capacitors named {name}")
    return found[0]


@dataclass
class Plan:
    """What one corner's deck holds, from the record."""
    corner: str
    cap: str
    integrator: int
    transfer: str
    array_cell: str
    integrating_f: float
    branches_f: list
    plates: list
    step_v: float
    window_s: float
    period_s: float
    gap_s: float
    output_load_f: float
    cmfb_start: float
    switches: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    samplers: list = field(default_factory=list)

    @property
    def other(self):
        return PHASES[1 - PHASES.index(self.transfer)]


def gate_of(phase, model):
    """Clock net that closes a device on phase (phi1, phi1d, ...): the phase for NMOS, its complement for PMOS."""
    return phase if model == ota_sizing.NMOS else f"{phase}b"


def switch(name, first, second, phase, devices):
    return [{"name": f"{name}_{'n' if model == ota_sizing.NMOS else 'p'}", "drain": first,
             "gate": gate_of(phase, model), "source": second,
             "body": "vss" if model == ota_sizing.NMOS else "vdd", "model": model,
             "w": f"{w_um:g}u", "l": f"{l_um:g}u"} for model, w_um, l_um in devices]


def unit_cells(record, item, name, top, bottom):
    """cap_cmim instances of a sized capacitor: whole units and its fractional cell, as the arrays draw it."""
    side = number(get(record, "sizing.unit.side_um"), "sizing.unit.side_um")
    units = item.get("units")
    fraction = item.get("fraction_l_nm", 0)
    if not isinstance(units, int) or units < 0 or not isinstance(fraction, int) or fraction < 0 or units + fraction == 0:
        raise BenchError(f"record: capacitor {name} has units {units!r} and fraction {fraction!r}")
    cells = [{"name": f"{name}_{u}", "top": top, "bottom": bottom, "w": f"{side:g}u", "l": f"{side:g}u"}
             for u in range(1, units + 1)]
    if fraction:
        cells.append({"name": f"{name}_f", "top": top, "bottom": bottom, "w": f"{side:g}u", "l": f"{fraction / 1000:g}u"})
    return cells


def plan(record, corner):
    """The deck's circuit at one locked corner: integrator, capacitors, switches, loads and step."""
    if corner not in ota_sizing.CAP_CORNER:
        raise BenchError(f"corner {corner!r}: the record predicts only {', '.join(ota_sizing.CAP_CORNER)}")
    cap = ota_sizing.CAP_CORNER[corner]
    k, transfer = worst_integrator(record, corner)
    integrators = get(record, "integrators.integrators")
    if not isinstance(integrators, list) or not 1 <= k <= len(integrators):
        raise BenchError(f"record: no integrator {k}")
    if get(record, f"integrators.integrators.{k - 1}.transfer_phase") != transfer:
        raise BenchError(f"record: integrator {k} does not transfer on {transfer}")

    # every branch at its source's full-scale peak, as the sizing stage steps it
    try:
        peaks = switches.source_peaks(record)
        drawn = switches.integrator_plates(record)[k - 1]
    except switches.SwitchError as error:
        raise BenchError(str(error)) from None
    # the trim switches are not in this deck, so an integrator with a bank has no plan yet
    if drawn["trim_bits"]:
        raise BenchError(f"integrator {k} has a trim bank, and the settling deck has no trim switches to hold its "
                         f"plates")
    branches = drawn["branches"]
    integrating_f = drawn["integrating_f"][cap]
    branches_f = [branch["value_f"][cap] for branch in branches]
    plates = []
    for m, branch in enumerate(branches, start=1):
        if branch["source"] not in peaks:
            raise BenchError(f"record: integrator {k} {branch['name']} source {branch['source']!r} has no full-scale peak")
        plates.append({"branch": m, "source": branch["source"], "peak_v": peaks[branch["source"]],
                       "sample_phase": branch["sample_phase"]})
    step_side = sum(c * plate["peak_v"] for c, plate in zip(branches_f, plates)) / integrating_f

    loads = [item for item in get(record, "ota.loads")
             if isinstance(item, dict) and item.get("integrator") == k and item.get("phase") == transfer]
    if len(loads) != 1:
        raise BenchError(f"record: {len(loads)} ota.loads entries for integrator {k} on {transfer}")
    recorded = number(get(loads[0], f"corners.{cap}.step_v"), f"ota.loads step_v of integrator {k} at {cap}")
    if abs(recorded - step_side) > 1e-6 * step_side:
        raise BenchError(f"record: ota.loads step_v of integrator {k} at {cap} is {recorded:.6g} V, but its branches "
                         f"at their full-scale peaks move the output {step_side:.6g} V")
    output_load = get(loads[0], f"corners.{cap}.output_f")
    if isinstance(output_load, bool) or not isinstance(output_load, (int, float)) or output_load < 0:
        raise BenchError(f"record: output load {output_load!r}")

    window = number(get(record, "ota.targets").get("settling_window_s"), "ota.targets.settling_window_s")
    clock = get(record, "switches.clock")
    period = number(clock.get("period_s"), "switches.clock.period_s")
    gap = number(clock.get("gap_s"), "switches.clock.gap_s")
    if window + 2 * (gap + EDGE_S + DELAY_S) >= period:
        raise BenchError(f"a {window * 1e6:g} us transfer phase and {gap * 1e9:g} ns gaps leave no other phase "
                         f"in a {period * 1e6:g} us period")

    result = Plan(corner=corner, cap=cap, integrator=k, transfer=transfer,
                  array_cell=get(record, f"switches.integrators.{k - 1}.cell"),
                  integrating_f=integrating_f, branches_f=branches_f, plates=plates, step_v=2 * step_side,
                  window_s=window, period_s=period, gap_s=gap, output_load_f=float(output_load),
                  cmfb_start=number(get(record, f"ota.devices.MNBN.vgs_v.{corner}"), "ota.devices.MNBN.vgs_v"))

    # virtual-ground side: shared top plates to vcm on the other phase, to the virtual ground on transfer
    for target, node in (("vcm", "vcm"), ("vg", "vg")):
        phase, devices = switch_devices(record, k, f"i{k}.sh.{target}")
        if phase != (transfer if target == "vg" else result.other):
            raise BenchError(f"record: switch i{k}.sh.{target} closes on {phase}")
        for half in HALVES:
            result.switches += switch(f"sh_{target}_{half}", f"sh{half}", node if node == "vcm" else f"vg{half}",
                                      phase, devices)

    # input side: every plate to its source on its sampling phase and to vcm on the other, as in the filter
    for plate in plates:
        m = plate["branch"]
        other = PHASES[1 - PHASES.index(plate["sample_phase"])]
        for target, level, expected in (("source", "src", plate["sample_phase"]), ("vcm", "vcm", other)):
            phase, devices = switch_devices(record, k, f"i{k}.a{m}.{target}")
            if phase != f"{expected}d":
                raise BenchError(f"record: switch i{k}.a{m}.{target} closes on {phase}, not {expected}d")
            for half in HALVES:
                result.switches += switch(f"a{m}_{target}_{half}", f"a{m}{half}",
                                          f"src{m}{half}" if level == "src" else "vcm", phase, devices)

    # output side: every branch of the filter that samples this output, on its own phase
    for j, other in enumerate(integrators, start=1):
        for m, branch in enumerate(other.get("branches") or [], start=1):
            if not isinstance(branch, dict) or branch.get("source") != f"int{k}":
                continue
            source_phase, source_devices = switch_devices(record, j, f"i{j}.a{m}.source")
            reset_phase, reset_devices = switch_devices(record, j, f"i{j}.a{m}.vcm")
            item = capacitor(record, j, f"c{m}")
            result.samplers.append(f"integrator {j} branch {m} on {source_phase}")
            for half in HALVES:
                node = f"s{j}_{m}{half}"
                result.switches += switch(f"s{j}_{m}_source_{half}", f"out{half}", node, source_phase, source_devices)
                result.switches += switch(f"s{j}_{m}_vcm_{half}", node, "vcm", reset_phase, reset_devices)
                result.capacitors += unit_cells(record, item, f"c{j}_{m}{half}", "vcm", node)
    return result


# Clocks and levels

def clock_waves(circuit, vdd, periods=WARMUP_PERIODS, hold=HOLD_S):
    """PWL points of every clock and complement, and the instants of the step period.

    In each period the other phase closes first and the transfer phase lasts the settling window;
    the delayed phases follow each by DELAY_S. The other phase is closed at t = 0. The step
    period's transfer phase (period number `periods`) stays closed until the run ends.
    """
    period, window, gap = circuit.period_s, circuit.window_s, circuit.gap_s
    other_length = period - window - 2 * (gap + EDGE_S)
    waves = {}
    for phase, delay in ((circuit.other, 0.0), (f"{circuit.other}d", DELAY_S),
                         (circuit.transfer, 0.0), (f"{circuit.transfer}d", DELAY_S)):
        points = []
        for i in range(periods + 1):
            start = i * period + delay
            if phase.startswith(circuit.other):
                rise, fall = start, start + other_length
                if i == 0:
                    points.append((0.0, 1))
                else:
                    points += [(rise, 0), (rise + EDGE_S, 1)]
                points += [(fall, 1), (fall + EDGE_S, 0)]
            else:
                rise = start + other_length + EDGE_S + gap
                points += [(rise, 0), (rise + EDGE_S, 1)]
                if i < periods:
                    points += [(rise + window, 1), (rise + window + EDGE_S, 0)]
        if points[0][0] > 0:
            points.insert(0, (0.0, points[0][1]))
        waves[phase] = points

    start = periods * period + other_length + EDGE_S + gap
    instants = {"start": start, "end": start + window, "stop": start + window + hold,
                "other_middle": periods * period + other_length / 2,
                "previous_transfer_middle": start - period + window / 2}
    clocks = []
    for phase in sorted(waves):
        points = waves[phase]
        clocks.append((phase, [(round(t, 12), level * vdd) for t, level in points]))
        clocks.append((f"{phase}b", [(round(t, 12), (1 - level) * vdd) for t, level in points]))
    return clocks, instants


def plate_levels(circuit, instants, vcm=VCM):
    """Each branch's source level of each half: vcm until the step period, then vcm plus or minus the
    source's peak.

    A branch sampled on the transfer phase gets its level during the step period's other phase, and
    one sampled on the other phase during the transfer phase of the period ahead, each while its own
    source switch is open. The signs make every p plate give charge that raises outp.
    """
    levels = []
    for plate in circuit.plates:
        sampled_on_transfer = plate["sample_phase"] == circuit.transfer
        moment = instants["other_middle" if sampled_on_transfer else "previous_transfer_middle"]
        for half, sign in (("p", -1), ("n", 1)):
            level = vcm + (sign if sampled_on_transfer else -sign) * plate["peak_v"]
            levels.append((f"src{plate['branch']}{half}", [(0.0, vcm), (round(moment, 12), vcm),
                                                            (round(moment + LEVEL_RAMP_S, 12), level)]))
    return levels


# Netlists

@dataclass
class Device:
    name: str
    nodes: list
    model: str


def read_subckt(path, name):
    """Devices of subcircuit `name` in a SPICE file: instance name, four nodes and model of each MOS line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines, inside, ports = [], False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            lines.append(words)
    if ports is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    devices = []
    for words in lines:
        models = [word for word in words if word in (ota_sizing.NMOS, ota_sizing.PMOS)]
        if words[0][0] in "XxMm" and models and len(words) > 5:
            devices.append(Device(words[0], words[1:5], models[0]))
    return ports, devices


def instance_path(name):
    """ngspice path of a kit MOS inside Xdut: signoff and the standalone runs make M lines X lines."""
    return f"xdut.{name.lower()}" if name[0] in "Xx" else f"xdut.x{name.lower()}"


def probe(device, quantity):
    kind = "pmos" if device.model == ota_sizing.PMOS else "nmos"
    return f"@n.{instance_path(device.name)}.nsg13_hv_{kind}[{quantity}]"


def pair_and_tail(netlist):
    """Input-pair devices of each input and the tail devices of the ota cell, by their nets."""
    _, devices = read_subckt(netlist, "ota")
    pair = {port: [d for d in devices if d.model == ota_sizing.PMOS and d.nodes[1] == port and "tail" in
                   (d.nodes[0], d.nodes[2])] for port in ("inp", "inn")}
    tail = [d for d in devices if d.model == ota_sizing.PMOS and d.nodes[1] == "ibias" and "tail" in
            (d.nodes[0], d.nodes[2])]
    if not pair["inp"] or len(pair["inp"]) != len(pair["inn"]) or not tail:
        raise BenchError(f"{netlist}: input pair ({len(pair['inp'])} and {len(pair['inn'])} devices) or tail "
                         f"({len(tail)}) not found")
    return pair, tail


def device_counts(paths):
    """MOS, capacitor and resistor instances of the listed netlists, each counted once per instance
    line (a kit cap_cmim is one capacitor)."""
    counts = {"mos": 0, "capacitors": 0, "resistors": 0}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0][0] in "*.+":
                continue
            if any(word in (ota_sizing.NMOS, ota_sizing.PMOS) for word in words):
                counts["mos"] += 1
            elif "cap_cmim" in words or words[0][0] in "Cc":
                counts["capacitors"] += 1
            elif words[0][0] in "Rr" or any(word.startswith("rppd") for word in words):
                counts["resistors"] += 1
    return counts


# Run

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    bias: Path
    arrays: Path
    vdd: float
    corner: str


def setting_from_environment():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None
    base = bench.setting_from_environment()
    return Setting(base.folder, base.header, base.netlist, EXTRACTED / f"{BIAS_CELL}.spice", EXTRACTED, base.vdd, corner)


def run_bench(setting, record_path=RECORD, points_per_period=POINTS_PER_PERIOD, reltol=RELTOL, name="settling"):
    try:
        record = read_json(record_path)
    except LoadError as error:
        raise BenchError(str(error)) from None
    circuit = plan(record, setting.corner)
    array = setting.arrays / f"{circuit.array_cell}.spice"
    array_ports, _ = read_subckt(array, circuit.array_cell)
    bias_ports, _ = read_subckt(setting.bias, BIAS_CELL)
    if bias_ports != ["vdd", "vss"] + BIAS_OUTPUTS:
        raise BenchError(f"{setting.bias}: ports {bias_ports}, expected vdd vss {' '.join(BIAS_OUTPUTS)}")
    pair, tail = pair_and_tail(setting.netlist)

    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    clocks, instants = clock_waves(circuit, setting.vdd)
    bias_output = f"ib{circuit.integrator}"
    bias_nets = [net if net == bias_output else "vdd" for net in BIAS_OUTPUTS]
    probes = [probe(d, "gm") for d in pair["inp"] + pair["inn"]] + [probe(d, "ids") for d in tail] + \
             [probe(d, "cgg") for d in pair["inn"]]
    deck = setting.folder / f"{name}.sp"
    step = circuit.period_s / points_per_period
    render("settling.sp.j2", deck, header=setting.header, netlist=setting.netlist, bias=setting.bias, array=array,
           integrator=circuit.integrator, bias_nets=bias_nets, bias_output=bias_output, vdd=setting.vdd, vcm=VCM,
           array_ports=array_ports, array_cell=circuit.array_cell, switches=circuit.switches,
           capacitors=circuit.capacitors, output_load=circuit.output_load_f, clocks=clocks,
           levels=plate_levels(circuit, instants), start_p=VCM - circuit.step_v / 4, start_n=VCM + circuit.step_v / 4,
           cmfb_start=circuit.cmfb_start, reltol=reltol, step=step, stop=instants["stop"], data=f"{name}.txt",
           probes=probes)
    log = run_ngspice(setting.folder, deck)
    time, outp, outn, ibias = read_columns(setting.folder / f"{name}.txt", COLUMNS)
    printed = read_prints(log, [TRAN_TIME, TRAN_POINTS] + probes)

    # state before the step
    middle = value_at(time, (outp + outn) / 2, instants["start"])
    if abs(middle - VCM) > CM_LIMIT_V:
        raise BenchError(f"output common mode {middle:.4f} V before the step, more than {CM_LIMIT_V * 1e3:g} mV off vcm")
    current = value_at(time, ibias, instants["start"])
    if not BIAS_BAND_A[0] <= current <= BIAS_BAND_A[1]:
        raise BenchError(f"ibias carries {current * 1e6:.3f} uA, outside {BIAS_BAND_A[0] * 1e6:g} to "
                         f"{BIAS_BAND_A[1] * 1e6:g} uA: the bias generator is not running")

    figures = error_figures(time, outp - outn, instants["start"], instants["end"], instants["stop"], circuit.step_v)
    band = ota_sizing.SETTLING_ERROR * abs(figures["step_v"])
    figures["settling_time_s"] = settling_time(time, outp - outn, instants["start"], figures["v_settled"], band)

    gm = {port: sum(printed[probe(d, "gm")] for d in pair[port]) for port in ("inp", "inn")}
    periods = instants["stop"] / circuit.period_s
    result = {
        "plan": circuit, "instants": instants, "figures": figures, "ibias_a": current,
        "gm_in_s": (gm["inp"] + gm["inn"]) / 2, "gm_inp_s": gm["inp"], "gm_inn_s": gm["inn"],
        "tail_a": abs(sum(printed[probe(d, "ids")] for d in tail)),
        "input_f": sum(printed[probe(d, "cgg")] for d in pair["inn"]),
        "cpu_s": printed[TRAN_TIME], "points": printed[TRAN_POINTS], "periods": periods,
        "step_s": step, "deck": deck,
    }
    return result


def hand(result, record):
    """The figure by hand from the bench's gm and tail current, the record's load and feedback factor."""
    circuit = result["plan"]
    load = [item for item in get(record, "ota.loads")
            if item.get("integrator") == circuit.integrator and item.get("phase") == circuit.transfer][0]
    part = get(load, f"corners.{circuit.cap}")
    parts = ota_sizing.transfer_settling(part, result["input_f"], result["gm_in_s"], result["tail_a"])
    side = parts["step_v"]
    travel = side * (1 + parts["kick"])
    time = circuit.window_s - DELAY_S
    error, _ = hand_error(parts["c_out_f"], parts["beta"], result["gm_in_s"], result["tail_a"], travel, time, side)
    return {"error_pct": error * 100, "time_s": time,
            "settling_time_s": hand_time(parts, travel, ota_sizing.SETTLING_ERROR * side),
            "time_to_bench_error_s": hand_time(parts, travel, result["figures"]["error_pct"] / 100 * side), **parts}


def standalone_setting(folder, corner, extracted=False):
    """Header and netlists for runs outside signoff: the schematic netlists that make writes, or with
    extracted, those that signoff extracts."""
    base = bench.standalone_setting(Path(folder).resolve(), corner)
    if not extracted:
        bias = SCHEMATICS / f"{BIAS_CELL}.spice"
        if not bias.is_file():
            raise BenchError(f"{bias}: no such file (make build/spice/{BIAS_CELL}.spice)")
        cells = base.folder / "schematics"
        cells.mkdir(exist_ok=True)
        try:
            (cells / bias.name).write_text(bias_sizing.simulation_netlist(bias.read_text()))
        except bias_sizing.BiasSizingError as error:
            raise BenchError(f"{bias}: {error}") from None
        for path in sorted(SCHEMATICS.glob("lpf5_caps*.spice")):
            (cells / path.name).write_text(re.sub(r"^C", "XC", path.read_text(), flags=re.M))
        return Setting(base.folder, base.header, base.netlist, cells / bias.name, cells, base.vdd, corner)
    netlist = base.folder / "ota_extracted.spice"
    source = EXTRACTED / "ota.spice"
    if not source.is_file():
        raise BenchError(f"{source}: no such file (signoff extract signoff/lpf5.toml ota)")
    netlist.write_text(source.read_text())
    return Setting(base.folder, base.header, netlist, EXTRACTED / f"{BIAS_CELL}.spice", EXTRACTED, base.vdd, corner)


def report(setting, result, by_hand):
    """Notes for the log: the circuit, the figure's parts, the hand calculation and the cost."""
    figures = result["figures"]
    circuit = result["plan"]
    counts = device_counts([setting.netlist, setting.bias, setting.arrays / f"{circuit.array_cell}.spice"])
    counts["mos"] += len(circuit.switches)
    counts["capacitors"] += len(circuit.capacitors) + (2 if circuit.output_load_f else 0)
    cost = result["cpu_s"] / result["periods"]
    return {
        "integrator": f"{circuit.integrator} on {circuit.transfer}, array {circuit.array_cell}, cap {circuit.cap}",
        "samplers": ", ".join(circuit.samplers) or "none",
        "plates": ", ".join(f"a{plate['branch']} from {plate['source']} on {plate['sample_phase']}, "
                            f"{plate['peak_v']:.4g} V" for plate in circuit.plates),
        "full-scale step a side (mV)": circuit.step_v / 2 * 1e3,
        "v_start (V)": figures["v_start"], "v_end (V)": figures["v_end"], "v_settled (V)": figures["v_settled"],
        "held drift (uV)": figures["drift_v"] * 1e6,
        "settling time to 0.05% (us)": figures["settling_time_s"] * 1e6,
        "ibias (uA)": result["ibias_a"] * 1e6,
        "gm_in (uS)": result["gm_in_s"] * 1e6, "tail (uA)": result["tail_a"] * 1e6,
        "input pair cgg (fF)": result["input_f"] * 1e15,
        "hand error (%)": by_hand["error_pct"], "hand settling time (us)": by_hand["settling_time_s"] * 1e6,
        "hand kick": by_hand["kick"], "hand tau (ns)": by_hand["tau_s"] * 1e9,
        "hand slew rate (V/us)": by_hand["slew_rate_v_per_s"] * 1e-6,
        "hand slewing (us)": by_hand["slewing_s"] * 1e6,
        "hand time to the bench's error (us)": by_hand["time_to_bench_error_s"] * 1e6,
        "phase less the delay (us)": by_hand["time_s"] * 1e6,
        "deck MOS": counts["mos"], "deck capacitors": counts["capacitors"], "deck resistors": counts["resistors"],
        "clock periods": result["periods"], "time step (ns)": result["step_s"] * 1e9,
        "transient analysis time (s)": result["cpu_s"], "time points": result["points"],
        "time points a period": result["points"] / result["periods"],
        "ms per deck MOS and period": cost / counts["mos"] * 1e3,
        "ms per deck device and period": cost / sum(counts.values()) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--compare", metavar="FOLDER",
                        help="run outside signoff in FOLDER, on the schematic netlists unless --extracted")
    parser.add_argument("--corner", default="tt", help="locked corner of --compare")
    parser.add_argument("--extracted", action="store_true", help="with --compare, the netlists in build/extracted")
    parser.add_argument("--points", type=int, default=POINTS_PER_PERIOD, help="time step as points a clock period")
    arguments = parser.parse_args(argv)
    try:
        if arguments.compare:
            setting = standalone_setting(arguments.compare, arguments.corner, arguments.extracted)
        else:
            setting = setting_from_environment()
        result = run_bench(setting, points_per_period=arguments.points)
        notes = report(setting, result, hand(result, read_json(RECORD)))
    except (BenchError, LoadError) as error:
        print(f"settling bench: {error}", file=sys.stderr)
        return 1

    for name, value in notes.items():
        print(f"{name}: {value:.6g}" if isinstance(value, (int, float)) else f"{name}: {value}", file=sys.stderr)
    print(f"error_pct = {result['figures']['error_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
