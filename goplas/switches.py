"""Switch sizing stage: every switch of the integrators and of the OTA's common-mode loop."""

import math
import os
import re
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from goplas import cmim_model
from goplas.calibration import NOMINAL_CODE
from goplas.benches.ota import NGSPICE_FATAL, BenchError, read_columns, read_prints, write_spiceinit
from goplas.integrators import other_phase
from goplas.record import check_row, held_flags, miss_text
from goplas.layout.rules import ACTIV_WIDTH, GRID, HV_NMOS_MIN_L, HV_PMOS_MIN_L
from goplas.spice import spice_number

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lpf5.limits.toml"
OTA_SCHEMATIC = ROOT / "cells" / "ota.sch"


class SwitchError(ValueError):
    """A record or a simulation that the switch stage can't size from."""


# Devices
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
LEAST_WIDTH_NM = ACTIV_WIDTH
LENGTH_NM = {NMOS: HV_NMOS_MIN_L, PMOS: HV_PMOS_MIN_L}
LARGEST_WIDTH_NM = 200_000
DEVICES = {"nmos": (NMOS,), "tg": (NMOS, PMOS)}

# Phase time. The 3.5 us settling window of the OTA is shorter than the 3.8 us phase (40% duty less
# the 200 ns gap), so we hold the switches to the window as well.
DUTY = 0.4
GAP_S = 200e-9
WINDOW_S = 3.5e-6
RC_FRACTION = 1 / 20

# Voltages
SIGNAL_RANGE_V = (0.6, 2.7)
SWEEP_STEP_V = 0.01
SENSE_V = 1e-3

# Corners: R_on at slow_hot, injection at every locked corner with its own capacitor corner
SWEEP_CORNER = "slow_hot"
CAPACITOR_CORNER = "wcs"
CORNER_NAMES = ("tt", "slow_hot", "fast_cold")

# Injection and the full-scale reading
INJECTION_FRACTION = 1e-3
INPUT_FULL_SCALE_VPP = 2.0
FULL_SCALE_READING = ("a full-scale input is 2 Vpp differential at the filter input, so 0.5 V peak on each side; "
                      "every integrator output peaks at the output's peak gain (dynamic-range scaling), "
                      "which is 1 Vpp differential or 0.25 V peak a side; a full-scale step of an integrator is "
                      "the change of one output side in one transfer when its largest branch carries its "
                      "source's peak, (C_branch / C_int) * V_peak")

# Injection run: integrator 3's virtual-ground switch opening onto its integrating capacitor
COMPARISON_INTEGRATOR = 3
COMPARISON_EDGE_S = 10e-9
COMPARISON_GAIN = 1e4
COMPARISON_TOLERANCE = 0.3
COMPARISON_CORNER = "slow_hot"

# Keys to change on a miss. The unit capacitor follows the noise target, and a larger unit lowers
# the share that a fixed charge takes of a full-scale step.
RC_KEY = "clock.period"
INJECTION_KEY = "targets.noise"

# Nodes a plate can be tied to. The virtual ground sits at vcm, held there by the OTA, and vbn
# and cmfb of the common-mode loop sit near 0.8 V, below vcm.
SIGNAL, VCM, BIAS, PLATE = "signal", "vcm", "bias", "plate"
VCM_NODES = ("vcm", "vg")
BIAS_NODES = ("vbn", "cmfb")
SIGNAL_NODE = re.compile(r"vin|int\d+|out[pn]")
PLATE_NODE = re.compile(r"a\d+|sh|cr_[tb][pn]")


# Switch kind
def node_class(node):
    if node in VCM_NODES:
        return VCM
    if node in BIAS_NODES:
        return BIAS
    if SIGNAL_NODE.fullmatch(node):
        return SIGNAL
    if PLATE_NODE.fullmatch(node):
        return PLATE
    raise SwitchError(f"switch node {node!r}: neither a plate, a signal, vcm nor a bias")


def switch_kind(first, second):
    """(kind, tied node, its class) of a switch between a plate and the node it ties the plate to."""
    classes = [node_class(first), node_class(second)]
    if classes.count(PLATE) != 1:
        raise SwitchError(f"switch {first}-{second}: expected one plate and one node to tie it to")
    node, tied = (second, classes[1]) if classes[0] == PLATE else (first, classes[0])
    return ("tg" if tied == SIGNAL else "nmos"), node, tied


def voltage_range(kind, vcm):
    # an NMOS switch only ever sees vcm or a bias below it, and conducts worst at the top of that range
    return SIGNAL_RANGE_V if kind == "tg" else (SIGNAL_RANGE_V[0], vcm)


def rc_limit(clock_period):
    phase = DUTY * clock_period - GAP_S
    return {"period_s": clock_period, "duty": DUTY, "gap_s": GAP_S, "phase_s": phase, "window_s": WINDOW_S,
            "used_s": min(phase, WINDOW_S), "fraction": RC_FRACTION, "limit_s": min(phase, WINDOW_S) * RC_FRACTION}


def grid_up(width_nm):
    return GRID * math.ceil(round(width_nm / GRID, 9))


# Record inputs
def number_at(holder, key, path, least=None):
    try:
        value = holder[key]
    except (KeyError, TypeError, IndexError):
        raise SwitchError(f"record: no {path}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SwitchError(f"record: {path} is {value!r}, expected a finite number")
    if least is not None and value <= least:
        raise SwitchError(f"record: {path} is {value!r}, expected more than {least:g}")
    return float(value)


def object_at(holder, key, path, kind=dict):
    try:
        value = holder[key]
    except (KeyError, TypeError, IndexError):
        raise SwitchError(f"record: no {path}") from None
    if not isinstance(value, kind) or not value:
        raise SwitchError(f"record: {path} is {value!r}, expected a non-empty {kind.__name__}")
    return value


def text_at(holder, key, path):
    try:
        value = holder[key]
    except (KeyError, TypeError, IndexError):
        raise SwitchError(f"record: no {path}") from None
    if not isinstance(value, str):
        raise SwitchError(f"record: {path} is {value!r}, expected a name")
    return value


def capacitor_values(entry, path):
    values = object_at(entry, "value_f", f"{path}.value_f")
    return {corner: number_at(values, corner, f"{path}.value_f.{corner}", 0.0) for corner in cmim_model.CORNERS}


def source_peaks(record):
    """Peak of each branch source on one side at a full-scale input, in V."""
    response = object_at(object_at(record, "integrators", "integrators"), "response", "integrators.response")
    gains = object_at(response, "peak_gains_scaled", "integrators.response.peak_gains_scaled", list)
    side = INPUT_FULL_SCALE_VPP / 4
    peaks = {"vin": side}
    for j, gain in enumerate(gains, start=1):
        peaks[f"int{j}"] = side * number_at(gains, j - 1, f"integrators.response.peak_gains_scaled[{j - 1}]", 0.0)
    return peaks


def integrator_plates(record):
    """Each integrator's plates as drawn: the branch capacitors, their sources, phases and values.

    A trimmed integrator's integrating_f is the main capacitor and the bits the nominal code sets,
    and its trim bits are listed apart.
    """
    integrators = object_at(object_at(record, "integrators", "integrators"), "integrators",
                            "integrators.integrators", list)
    sizing = object_at(record, "sizing", "sizing")
    arrays = object_at(sizing, "arrays", "sizing.arrays", list)
    sized = object_at(sizing, "integrators", "sizing.integrators", list)
    if not len(arrays) == len(sized) == len(integrators):
        raise SwitchError(f"record: {len(integrators)} integrators, {len(sized)} sized and {len(arrays)} arrays")

    result = []
    for k, (integrator, array, values) in enumerate(zip(integrators, arrays, sized), start=1):
        where = f"integrators.integrators[{k - 1}]"
        transfer = text_at(integrator, "transfer_phase", f"{where}.transfer_phase")
        if transfer not in ("phi1", "phi2"):
            raise SwitchError(f"record: {where}.transfer_phase is {transfer!r}")
        branches = object_at(integrator, "branches", f"{where}.branches", list)
        drawn = object_at(array, "capacitors", f"sizing.arrays[{k - 1}].capacitors", list)
        valued = object_at(values, "capacitors", f"sizing.integrators[{k - 1}].capacitors", list)
        bits = sum(1 for item in drawn if isinstance(item, dict) and item.get("role") == "trim")
        if not len(drawn) == len(valued) == len(branches) + 1 + bits:
            raise SwitchError(f"record: integrator {k} has {len(branches)} branches, {len(drawn) - 1 - bits} drawn "
                              f"and {len(valued) - 1 - bits} sized branch capacitors")

        plates, trims = [], []
        integrating = None
        for m, (item, entry) in enumerate(zip(drawn, valued)):
            path = f"sizing.arrays[{k - 1}].capacitors[{m}]"
            role = text_at(item, "role", f"{path}.role")
            name = text_at(item, "name", f"{path}.name")
            if name != text_at(entry, "name", f"sizing.integrators[{k - 1}].capacitors[{m}].name"):
                raise SwitchError(f"record: {path} is {name}, and the sized capacitor there is not")
            value = capacitor_values(entry, f"sizing.integrators[{k - 1}].capacitors[{m}]")
            if role == "integrating":
                if m != 0:
                    raise SwitchError(f"record: {path} is an integrating capacitor after a branch")
                integrating = value
                continue
            if role == "trim" and m > len(branches):
                bit = m - len(branches) - 1
                bottom = text_at(item, "bottom", f"{path}.bottom")
                if item.get("bit") != bit or bottom != f"t{bit}" or text_at(item, "top", f"{path}.top") != "vg":
                    raise SwitchError(f"record: {path} is not bit {bit} drawn between 'vg' and 't{bit}'")
                trims.append({"name": name, "bit": bit, "plate": bottom, "value_f": value})
                continue
            if role != "branch" or m == 0 or m > len(branches):
                raise SwitchError(f"record: {path}.role is {role!r} at place {m}")
            top, bottom = text_at(item, "top", f"{path}.top"), text_at(item, "bottom", f"{path}.bottom")
            if top != "sh" or bottom != f"a{m}":
                raise SwitchError(f"record: {path} is drawn between {top!r} and {bottom!r}, expected 'sh' and 'a{m}'")
            branch = branches[m - 1]
            source = text_at(branch, "source", f"{where}.branches[{m - 1}].source")
            if source != text_at(item, "source", f"{path}.source"):
                raise SwitchError(f"record: {path}.source differs from {where}.branches[{m - 1}].source")
            sample = text_at(branch, "sample_phase", f"{where}.branches[{m - 1}].sample_phase")
            if sample not in ("phi1", "phi2"):
                raise SwitchError(f"record: {where}.branches[{m - 1}].sample_phase is {sample!r}")
            plates.append({"name": name, "plate": bottom, "source": source, "sample_phase": sample,
                           "value_f": value})
        if integrating is None:
            raise SwitchError(f"record: sizing.arrays[{k - 1}] has no integrating capacitor")
        nominal = [trim["value_f"] for trim in trims if NOMINAL_CODE >> trim["bit"] & 1]
        integrating = {corner: value + sum(bit[corner] for bit in nominal) for corner, value in integrating.items()}
        result.append({"integrator": k, "cell": text_at(array, "cell", f"sizing.arrays[{k - 1}].cell"),
                       "transfer_phase": transfer, "integrating_f": integrating, "branches": plates,
                       "trim_bits": trims})
    return result


def full_scale(integrator, peaks):
    """Largest branch charge at a full-scale input, and the step it makes, at each capacitor corner."""
    result = {}
    for corner in cmim_model.CORNERS:
        charges = []
        for branch in integrator["branches"]:
            if branch["source"] not in peaks:
                raise SwitchError(f"integrator {integrator['integrator']} {branch['name']}: source "
                                  f"{branch['source']!r} has no full-scale peak")
            charges.append((branch["value_f"][corner] * peaks[branch["source"]], branch))
        charge, branch = max(charges, key=lambda pair: pair[0])
        result[corner] = {"branch": branch["name"], "source": branch["source"],
                          "source_peak_v": peaks[branch["source"]], "charge_c": charge,
                          "step_v": charge / integrator["integrating_f"][corner]}
    return result


def schematic_capacitors(path=None):
    """The common-mode loop's sense (CS) and refresh (CR) capacitors of the OTA schematic."""
    path = Path(path or OTA_SCHEMATIC)
    try:
        text = path.read_text()
    except OSError as error:
        raise SwitchError(f"{path}: can't read the OTA schematic ({error.strerror})") from None
    found = {}
    for block in re.findall(r"^C \{[^}]*cap_cmim\.sym\}[^{\n]*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", block))
        name = fields.get("name", "")
        if re.fullmatch(r"C[SR]\d+", name):
            try:
                w_um, l_um = (spice_number(fields[key], "m") * 1e6 for key in ("w", "l"))
                count = int(fields.get("m", "1"))
            except (KeyError, ValueError):
                raise SwitchError(f"{path}: {name} has no readable w, l and m") from None
            found[name] = {corner: count * cmim_model.nominal(corner).value(w_um, l_um)
                           for corner in cmim_model.CORNERS}
    sense = [value for name, value in found.items() if name.startswith("CS")]
    refresh = [value for name, value in found.items() if name.startswith("CR")]
    if not sense or not refresh:
        raise SwitchError(f"{path}: no sense (CS) and refresh (CR) cap_cmim of the common-mode loop")
    return {"sense_f": max(sense, key=lambda value: value["wcs"]),
            "refresh_f": max(refresh, key=lambda value: value["wcs"])}


# ngspice
def corner_setting(name):
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
        entry = corners[name]
        return {"name": name, "process": entry["process"], "temp": float(entry["temp"]),
                "cap": entry.get("cap", "typ")}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError):
        raise SwitchError(f"{LIMITS}: no readable corner {name}") from None


def models_file():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = path / "cornerMOShv.lib"
    if not path.is_file():
        raise SwitchError(f"{path}: no such file; PDK_ROOT must hold ihp-sg13g2")
    return path


def header(corner):
    setting = corner_setting(corner)
    return f".lib {models_file()} mos_{setting['process']}\n.temp {setting['temp']:g}\n"


def instance(name, device, drain, gate, source, width_nm):
    body = "vdd" if device == PMOS else "0"
    return (f"X{name} {drain} {gate} {source} {body} {device} w={width_nm / 1000:g}u "
            f"l={LENGTH_NM[device] / 1000:g}u ng=1")


@lru_cache(maxsize=64)
def run_deck(text, outputs=()):
    """ngspice on one deck; the log and the named output files, cached by the deck's text."""
    with tempfile.TemporaryDirectory(prefix="goplas_switches_") as folder:
        folder = Path(folder)
        write_spiceinit(folder)
        (folder / "deck.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=600)
        except FileNotFoundError:
            raise SwitchError("ngspice: not found, so the switches can't be sized") from None
        except subprocess.TimeoutExpired:
            raise SwitchError(f"ngspice: {text.splitlines()[0]} ran past 600 s") from None
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise SwitchError(f"ngspice: {text.splitlines()[0]} exited with {result.returncode}")
        fatal = NGSPICE_FATAL.search(log)
        if fatal:
            raise SwitchError(f"ngspice: {text.splitlines()[0]}: {log[fatal.start():].splitlines()[0]}")
        files = {}
        for name in outputs:
            path = folder / name
            files[name] = path.read_text() if path.is_file() else None
        return log, files


def sweep_deck(kind, width_nm, vdd):
    lines = [f"* switch on-resistance, {kind} at W {width_nm} nm, {SWEEP_CORNER}", header(SWEEP_CORNER),
             f"Vdd vdd 0 {vdd:g}", "Vin in 0 0", "Efar far 0 in 0 1", f"Vsense d far {SENSE_V:g}",
             instance("n", NMOS, "d", "vdd", "in", width_nm)]
    if kind == "tg":
        lines.append(instance("p", PMOS, "d", "0", "in", width_nm))
    low, high = SIGNAL_RANGE_V
    lines += [".control", f"dc Vin {low:g} {high:g} {SWEEP_STEP_V:g}", "set wr_vecnames", "set wr_singlescale",
              "wrdata sweep.txt i(vsense)", ".endc", ".end", ""]
    return "\n".join(lines)


def on_resistance(kind, width_nm, vdd):
    """Input voltages and R_on of a switch (NMOS, or a TG of equal widths) at slow_hot."""
    log, files = run_deck(sweep_deck(kind, width_nm, vdd), ("sweep.txt",))
    if files["sweep.txt"] is None:
        raise SwitchError(f"ngspice: the {kind} sweep wrote no sweep.txt")
    with tempfile.NamedTemporaryFile("w", suffix=".txt") as handle:
        handle.write(files["sweep.txt"])
        handle.flush()
        try:
            voltage, current = read_columns(handle.name, ["v-sweep", "i(vsense)"])
        except BenchError as error:
            raise SwitchError(f"ngspice: the {kind} sweep: {error}") from None
    if any(abs(value) <= 0 for value in current):
        raise SwitchError(f"ngspice: the {kind} sweep carries no current somewhere in its range")
    return tuple(float(v) for v in voltage), tuple(SENSE_V / abs(float(i)) for i in current)


def worst_resistance(kind, width_nm, vdd, vcm):
    low, high = voltage_range(kind, vcm)
    voltage, resistance = on_resistance(kind, width_nm, vdd)
    inside = [(r, v) for v, r in zip(voltage, resistance) if low - 1e-9 <= v <= high + 1e-9]
    if not inside or abs(min(v for _, v in inside) - low) > 1e-6 or abs(max(v for _, v in inside) - high) > 1e-6:
        raise SwitchError(f"ngspice: the {kind} sweep does not cover {low:g} to {high:g} V")
    return max(inside)


PROBES = ("cgg", "cgsol", "cgdol", "vth")


def device_deck(corner, widths, vdd, vcm):
    lines = [f"* virtual-ground switch at vcm, {corner}", header(corner), f"Vg g 0 {vdd:g}", f"Vn n 0 {vcm:g}"]
    lines += [instance(f"w{width}", NMOS, "n", "g", "n", width) for width in widths]
    lines += [".control", "op"]
    lines += [f"print @n.xw{width}.n{NMOS}[{probe}]" for width in widths for probe in PROBES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_figures(corner, widths, vdd, vcm):
    """cgg, overlaps and vth of each NMOS width at vcm with its gate high, at a corner."""
    widths = tuple(sorted(set(widths)))
    log, _ = run_deck(device_deck(corner, widths, vdd, vcm))
    names = [f"@n.xw{width}.n{NMOS}[{probe}]" for width in widths for probe in PROBES]
    try:
        printed = read_prints(log, names)
    except BenchError as error:
        raise SwitchError(f"ngspice: {corner} device figures: {error}") from None
    return {width: {probe: printed[f"@n.xw{width}.n{NMOS}[{probe}]"] for probe in PROBES} for width in widths}


def injection_charge(figures, vdd, vcm):
    """Charge on the virtual-ground side when the switch opens: half the channel charge and the overlap's share."""
    channel_capacitance = figures["cgg"] - figures["cgsol"] - figures["cgdol"]
    overdrive = vdd - vcm - figures["vth"]
    if channel_capacitance <= 0 or overdrive <= 0:
        raise SwitchError(f"device figures {figures}: no channel at vcm with the gate at {vdd:g} V")
    channel = channel_capacitance * overdrive
    overlap = figures["cgdol"] * vdd
    return {"cgg_f": figures["cgg"], "cgso_f": figures["cgsol"], "cgdo_f": figures["cgdol"], "vth_v": figures["vth"],
            "cox_wl_f": channel_capacitance, "vgs_v": vdd - vcm, "channel_charge_c": channel,
            "overlap_charge_c": overlap, "dv_v": vdd, "charge_c": channel / 2 + overlap}


def transient_deck(width_nm, branches_f, integrating_f, vdd, vcm):
    start = 100e-9
    lines = [f"* virtual-ground switch opening onto its integrating capacitor, {COMPARISON_CORNER}",
             header(COMPARISON_CORNER), f"Vvcm vcm 0 {vcm:g}",
             f"Vg g 0 pwl(0 {vdd:g} {start:g} {vdd:g} {start + COMPARISON_EDGE_S:g} 0)"]
    lines += [f"Cb{m} sh vcm {value:.6e}" for m, value in enumerate(branches_f, start=1)]
    lines += [instance("s", NMOS, "sh", "g", "vg", width_nm),
              f"Ci vg out {integrating_f:.6e}",
              f"Eamp out vcm vcm vg {COMPARISON_GAIN:g}",
              # a DC path for the operating point, 0.3 s on the integrating capacitor
              "Rdc vg out 1e10",
              "Eout step 0 out vcm 1",
              ".options reltol=1e-4 vntol=1e-10 abstol=1e-17 chgtol=1e-21",
              ".control", "tran 0.1n 400n",
              f"meas tran before find v(step) at={start - 10e-9:g}",
              f"meas tran after find v(step) at={start + COMPARISON_EDGE_S + 190e-9:g}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def injection_comparison(integrator, width_nm, vdd, vcm):
    """Output step of an ideal-amplifier integrator when its virtual-ground switch opens, against the formula."""
    corner = corner_setting(COMPARISON_CORNER)["cap"]
    branches = [branch["value_f"][corner] for branch in integrator["branches"]]
    integrating = integrator["integrating_f"][corner]
    log, _ = run_deck(transient_deck(width_nm, tuple(branches), integrating, vdd, vcm))
    try:
        printed = read_prints(log, ["before", "after"])
    except BenchError as error:
        raise SwitchError(f"ngspice: injection run: {error}") from None
    simulated = printed["after"] - printed["before"]
    formula = injection_charge(device_figures(COMPARISON_CORNER, (width_nm,), vdd, vcm)[width_nm], vdd, vcm)
    # electrons leave the channel, so the inverting integrator's output rises
    predicted = formula["charge_c"] / integrating
    return {"integrator": integrator["integrator"], "corner": COMPARISON_CORNER, "capacitor_corner": corner,
            "w_nm": width_nm, "edge_s": COMPARISON_EDGE_S, "amplifier_gain": COMPARISON_GAIN,
            "branches_f": branches, "integrating_f": integrating,
            "simulated_step_v": simulated, "formula_step_v": predicted, "ratio": simulated / predicted,
            "tolerance": COMPARISON_TOLERANCE}


# Sizing
def least_width(kind, capacitance, limit_s, resistance):
    """Least width on the grid whose worst R_on * capacitance is within limit_s.

    resistance(kind, width_nm) gives (R_on, voltage) at the worst voltage. None when even the
    largest width misses.
    """
    width = LEAST_WIDTH_NM
    while resistance(kind, width)[0] * capacitance > limit_s:
        grown = grid_up(width * resistance(kind, width)[0] * capacitance / limit_s)
        width = max(grown, width + GRID)
        if width > LARGEST_WIDTH_NM:
            return None
    while width > LEAST_WIDTH_NM and resistance(kind, width - GRID)[0] * capacitance <= limit_s:
        width -= GRID
    return width


def switch_entry(name, plate, node, phase, capacitance_f, capacitance_about, count, resistance, limit, vcm):
    kind, tied, tied_class = switch_kind(plate, node)
    width = least_width(kind, capacitance_f, limit["limit_s"], resistance)
    sized = width or LEAST_WIDTH_NM
    r_on, voltage = resistance(kind, sized)
    return {"name": name, "plate": plate, "node": tied, "node_class": tied_class, "phase": phase, "type": kind,
            "devices": [{"device": device, "w_nm": sized, "l_nm": LENGTH_NM[device]} for device in DEVICES[kind]],
            "sized": width is not None, "count": count, "voltage_range_v": list(voltage_range(kind, vcm)),
            "r_on_ohm": r_on, "r_on_v": voltage, "capacitance_f": capacitance_f,
            "capacitance": capacitance_about, "rc_s": r_on * capacitance_f, "rc_limit_s": limit["limit_s"],
            "injection": None}


def integrator_switches(integrator, resistance, limit, vcm):
    k = integrator["integrator"]
    transfer = integrator["transfer_phase"]
    hold = other_phase(transfer)
    switches = []
    for branch in integrator["branches"]:
        plate, value = branch["plate"], branch["value_f"][CAPACITOR_CORNER]
        about = f"{branch['name']} at {CAPACITOR_CORNER}"
        sample = branch["sample_phase"]
        switches.append(switch_entry(f"i{k}.{plate}.source", plate, branch["source"], sample + "d", value, about, 2,
                                     resistance, limit, vcm))
        switches.append(switch_entry(f"i{k}.{plate}.vcm", plate, "vcm", other_phase(sample) + "d", value, about, 2,
                                     resistance, limit, vcm))
    total = sum(branch["value_f"][CAPACITOR_CORNER] for branch in integrator["branches"])
    about = f"every branch capacitor of one half at {CAPACITOR_CORNER}"
    switches.append(switch_entry(f"i{k}.sh.vg", "sh", "vg", transfer, total, about, 2, resistance, limit, vcm))
    switches.append(switch_entry(f"i{k}.sh.vcm", "sh", "vcm", hold, total, about, 2, resistance, limit, vcm))
    return switches


def common_mode_switches(capacitors, resistance, limit, vcm, otas):
    refresh = capacitors["refresh_f"][CAPACITOR_CORNER]
    about = f"refresh capacitor at {CAPACITOR_CORNER}"
    rows = [("cm.cr_tp.vcm", "cr_tp", "vcm", "phi1"), ("cm.cr_bp.vbn", "cr_bp", "vbn", "phi1"),
            ("cm.cr_tp.outp", "cr_tp", "outp", "phi2"), ("cm.cr_bp.cmfb", "cr_bp", "cmfb", "phi2")]
    return [switch_entry(name, plate, node, phase, refresh, about, 2 * otas, resistance, limit, vcm)
            for name, plate, node, phase in rows]


def judge_injection(charges, scales):
    """Worst corner of a virtual-ground-side switch's charge against 0.1% of the full-scale charge."""
    corners = {}
    for corner, charge in charges.items():
        scale = scales[corner]
        corners[corner] = dict(charge, capacitor_corner=scale["capacitor_corner"],
                               full_scale_c=scale["charge_c"], limit_c=INJECTION_FRACTION * scale["charge_c"],
                               ratio=charge["charge_c"] / scale["charge_c"])
    worst = max(corners, key=lambda corner: corners[corner]["ratio"])
    return {"corner": worst, "charge_c": corners[worst]["charge_c"], "limit_c": corners[worst]["limit_c"],
            "ratio": corners[worst]["ratio"], "limit_ratio": INJECTION_FRACTION, "corners": corners}


# Checks
def all_switches(switches):
    for integrator in switches["integrators"]:
        yield from integrator["switches"]
    yield from switches["common_mode"]["switches"]


def stage_checks(switches):
    rows = []
    for switch in all_switches(switches):
        rows.append(check_row(f"{switch['name']}.rc_s", switch["rc_s"], "s",
                              f"R_on at {switch['r_on_v']:.2f} V times {switch['capacitance']}, a {switch['type']}",
                              RC_KEY, high=switch["rc_limit_s"]))
        if switch["injection"] is not None:
            injection = switch["injection"]
            rows.append(check_row(f"{switch['name']}.injection_c", injection["charge_c"], "C",
                                  f"charge into the virtual ground at {injection['corner']}, 0.1% of a full-scale step",
                                  INJECTION_KEY, high=injection["limit_c"]))
    comparison = switches["injection_comparison"]
    tolerance = comparison["tolerance"]
    rows.append(check_row("injection_comparison.ratio", comparison["ratio"], "ratio",
                          f"simulated output step of integrator {comparison['integrator']}'s virtual-ground switch "
                          f"over the formula's", INJECTION_KEY, low=1 - tolerance, high=1 + tolerance))
    return rows


def worst_rc(switches):
    switch = max(all_switches(switches), key=lambda item: item["rc_s"] / item["rc_limit_s"])
    return f"{switch['rc_s'] * 1e9:.1f} ns of {switch['rc_limit_s'] * 1e9:.1f} ns ({switch['name']})"


def worst_injection(switches):
    switch = max((item for item in all_switches(switches) if item["injection"] is not None),
                 key=lambda item: item["injection"]["ratio"])
    injection = switch["injection"]
    return f"{injection['ratio']:.3%} of a full-scale step ({switch['name']} at {injection['corner']})"


def misses(switches):
    return [row for row in switches["checks"] if not row["pass"]]


def miss_line(row):
    def number(value):
        if row["unit"] == "s":
            return f"{value * 1e9:.2f} ns"
        if row["unit"] == "C":
            return f"{value * 1e15:.4f} fC"
        return f"{value:.4f}"

    return miss_text("switches", row, number)


# Stage
def stage(record, spec):
    """The switches object of the design record, after the sizing stage."""
    values = object_at(object_at(record, "specification", "specification"), "values", "specification.values")
    clock_period = number_at(values, "clock_period", "specification.values.clock_period", 0.0)
    vdd = number_at(values, "vdd", "specification.values.vdd", 0.0)
    vcm = vdd / 2
    limit = rc_limit(clock_period)
    if limit["limit_s"] <= 0:
        raise SwitchError(f"clock period {clock_period:g} s leaves no phase after the {GAP_S * 1e9:g} ns gap")
    integrators = integrator_plates(record)
    peaks = source_peaks(record)
    capacitors = schematic_capacitors()

    # sweeps at the least width first, side by side
    with ThreadPoolExecutor(max_workers=4) as pool:
        list(pool.map(lambda kind: on_resistance(kind, LEAST_WIDTH_NM, vdd), DEVICES))

    def resistance(kind, width):
        return worst_resistance(kind, width, vdd, vcm)

    sized = []
    for integrator in integrators:
        sized.append({"integrator": integrator["integrator"], "cell": integrator["cell"],
                      "transfer_phase": integrator["transfer_phase"],
                      "full_scale": full_scale(integrator, peaks),
                      "switches": integrator_switches(integrator, resistance, limit, vcm)})
    common_mode = {"schematic": "cells/ota.sch", "sense_f": capacitors["sense_f"],
                   "refresh_f": capacitors["refresh_f"], "otas": len(integrators),
                   "switches": common_mode_switches(capacitors, resistance, limit, vcm, len(integrators))}

    # injection of the virtual-ground-side switches at every corner
    widths = sorted({switch["devices"][0]["w_nm"] for integrator in sized for switch in integrator["switches"]
                     if switch["plate"] == "sh"})
    with ThreadPoolExecutor(max_workers=4) as pool:
        figures = dict(zip(CORNER_NAMES, pool.map(lambda corner: device_figures(corner, widths, vdd, vcm),
                                                  CORNER_NAMES)))
    for integrator in sized:
        scales = {corner: dict(integrator["full_scale"][corner_setting(corner)["cap"]],
                               capacitor_corner=corner_setting(corner)["cap"]) for corner in CORNER_NAMES}
        for switch in integrator["switches"]:
            if switch["plate"] == "sh":
                width = switch["devices"][0]["w_nm"]
                charges = {corner: injection_charge(figures[corner][width], vdd, vcm) for corner in CORNER_NAMES}
                switch["injection"] = judge_injection(charges, scales)

    chosen = next((item for item in integrators if item["integrator"] == COMPARISON_INTEGRATOR), integrators[-1])
    vg_switch = next(switch for switch in sized[chosen["integrator"] - 1]["switches"]
                     if switch["name"].endswith(".sh.vg"))
    comparison = injection_comparison(chosen, vg_switch["devices"][0]["w_nm"], vdd, vcm)

    switches = {
        "devices": {"nmos": NMOS, "pmos": PMOS, "least_w_nm": LEAST_WIDTH_NM, "grid_nm": GRID,
                    "l_nm": {NMOS: LENGTH_NM[NMOS], PMOS: LENGTH_NM[PMOS]}},
        "rules": {
            "kind": "a transmission gate where the switch ties its plate to a signal (a branch source or an OTA "
                    "output), a single NMOS where it ties the plate to vcm, the virtual ground or a bias below vcm",
            "r_on": f"ngspice DC sweep at {SWEEP_CORNER}, gates at {vdd:g} V and 0 V, {SENSE_V * 1e3:g} mV across "
                    f"the switch, {SIGNAL_RANGE_V[0]:g} to {SIGNAL_RANGE_V[1]:g} V in {SWEEP_STEP_V * 1e3:g} mV "
                    f"steps; a transmission gate is judged over that range and an NMOS from "
                    f"{SIGNAL_RANGE_V[0]:g} V to vcm",
            "capacitance": f"cap_cmim at {CAPACITOR_CORNER}, the largest of the capacitor corners",
            "injection": "half of (cgg - cgso - cgdo) * (VGS - vth) plus cgdo times the gate swing, from an "
                         "ngspice operating point of the NMOS at vcm with its gate high, at every locked corner "
                         "against that corner's capacitors; applies to the two switches of each sh node, whose "
                         "charge reaches the integrating capacitor",
            "full_scale": FULL_SCALE_READING,
        },
        "voltages": {"vdd_v": vdd, "vcm_v": vcm, "signal_range_v": list(SIGNAL_RANGE_V)},
        "clock": limit,
        "source_peaks_v": peaks,
        "integrators": sized,
        "common_mode": common_mode,
        "injection_comparison": comparison,
    }
    used = sorted({(switch["type"], switch["devices"][0]["w_nm"]) for switch in all_switches(switches)})
    switches["sweeps"] = []
    for kind, width in used:
        voltage, resistance = on_resistance(kind, width, vdd)
        switches["sweeps"].append({"type": kind, "w_nm": width, "corner": SWEEP_CORNER, "input_v": list(voltage),
                                   "r_on_ohm": list(resistance)})
    switches["mos_count"] = sum(switch["count"] * len(switch["devices"]) for switch in all_switches(switches))
    switches["checks"] = stage_checks(switches)
    return switches


# goplas check
def same(stored, expected, path, tolerance=1e-9):
    if abs(stored - expected) > tolerance * max(abs(expected), 1e-300):
        raise SwitchError(f"record: {path} is {stored:g}, and the record's own figures give {expected:g}")


def expected_capacitances(integrators, common_mode):
    result = {}
    for integrator in integrators:
        k = integrator["integrator"]
        for branch in integrator["branches"]:
            for end in ("source", "vcm"):
                result[f"i{k}.{branch['plate']}.{end}"] = branch["value_f"][CAPACITOR_CORNER]
        total = sum(branch["value_f"][CAPACITOR_CORNER] for branch in integrator["branches"])
        result[f"i{k}.sh.vg"] = result[f"i{k}.sh.vcm"] = total
    refresh = number_at(object_at(common_mode, "refresh_f", "switches.common_mode.refresh_f"), CAPACITOR_CORNER,
                        f"switches.common_mode.refresh_f.{CAPACITOR_CORNER}", 0.0)
    for name in ("cm.cr_tp.vcm", "cm.cr_bp.vbn", "cm.cr_tp.outp", "cm.cr_bp.cmfb"):
        result[name] = refresh
    return result


def rejudged_injection(stored, scales, path):
    """The injection object again from its corner charges and the record's full-scale charges."""
    corners = object_at(stored, "corners", f"{path}.corners")
    if set(corners) != set(scales):
        raise SwitchError(f"record: {path}.corners holds {sorted(corners)}, expected {sorted(scales)}")
    charges = {corner: {"charge_c": number_at(corners[corner], "charge_c", f"{path}.corners.{corner}.charge_c", 0.0)}
               for corner in corners}
    result = judge_injection(charges, scales)
    for corner in corners:
        same(number_at(corners[corner], "limit_c", f"{path}.corners.{corner}.limit_c"),
             result["corners"][corner]["limit_c"], f"{path}.corners.{corner}.limit_c")
    for key in ("charge_c", "limit_c"):
        same(number_at(stored, key, f"{path}.{key}"), result[key], f"{path}.{key}")
    return result


def record_checks(record):
    """The switch checks of a design record, judged again from its figures.

    Raises SwitchError when a figure is missing or garbled, when a limit or a capacitance disagrees
    with the record's specification and capacitors, or when a flag disagrees with its figure.
    """
    switches = object_at(record, "switches", "switches")
    values = object_at(object_at(record, "specification", "specification"), "values", "specification.values")
    limit = rc_limit(number_at(values, "clock_period", "specification.values.clock_period", 0.0))
    same(number_at(object_at(switches, "clock", "switches.clock"), "limit_s", "switches.clock.limit_s"),
         limit["limit_s"], "switches.clock.limit_s")
    integrators = integrator_plates(record)
    peaks = source_peaks(record)
    common_mode = object_at(switches, "common_mode", "switches.common_mode")
    capacitances = expected_capacitances(integrators, common_mode)

    judged = {"integrators": [], "common_mode": {"switches": []}}
    stored_integrators = object_at(switches, "integrators", "switches.integrators", list)
    if len(stored_integrators) != len(integrators):
        raise SwitchError(f"record: switches.integrators holds {len(stored_integrators)} integrators, "
                          f"expected {len(integrators)}")
    groups = [(f"switches.integrators[{k}]", object_at(item, "switches", f"switches.integrators[{k}].switches", list),
               judged["integrators"], integrators[k]) for k, item in enumerate(stored_integrators)]
    groups.append(("switches.common_mode", object_at(common_mode, "switches", "switches.common_mode.switches", list),
                   None, None))

    seen = set()
    for where, stored, target, integrator in groups:
        rows = []
        if integrator is not None:
            scales = {corner: dict(full_scale(integrator, peaks)[corner_setting(corner)["cap"]],
                                   capacitor_corner=corner_setting(corner)["cap"]) for corner in CORNER_NAMES}
        for m, switch in enumerate(stored):
            path = f"{where}.switches[{m}]"
            name = text_at(switch, "name", f"{path}.name")
            if name not in capacitances or name in seen:
                raise SwitchError(f"record: {path} is {name!r}, which the record's capacitors do not call for "
                                  f"or which comes twice")
            seen.add(name)
            kind = text_at(switch, "type", f"{path}.type")
            expected_kind, _, _ = switch_kind(text_at(switch, "plate", f"{path}.plate"),
                                              text_at(switch, "node", f"{path}.node"))
            if kind != expected_kind:
                raise SwitchError(f"record: {path} is a {kind}, and its node calls for a {expected_kind}")
            resistance = number_at(switch, "r_on_ohm", f"{path}.r_on_ohm", 0.0)
            capacitance = capacitances[name]
            same(number_at(switch, "capacitance_f", f"{path}.capacitance_f"), capacitance, f"{path}.capacitance_f")
            same(number_at(switch, "rc_s", f"{path}.rc_s"), resistance * capacitance, f"{path}.rc_s")
            same(number_at(switch, "rc_limit_s", f"{path}.rc_limit_s"), limit["limit_s"], f"{path}.rc_limit_s")
            row = {"name": name, "type": kind, "capacitance": switch.get("capacitance", ""), "rc_s": resistance * capacitance,
                   "rc_limit_s": limit["limit_s"], "r_on_v": number_at(switch, "r_on_v", f"{path}.r_on_v"),
                   "injection": None}
            if name.endswith((".sh.vg", ".sh.vcm")):
                row["injection"] = rejudged_injection(object_at(switch, "injection", f"{path}.injection"), scales,
                                                      f"{path}.injection")
            elif switch.get("injection") is not None:
                raise SwitchError(f"record: {path}.injection is set on a switch that meets no virtual ground")
            rows.append(row)
        if target is None:
            judged["common_mode"]["switches"] = rows
        else:
            target.append({"switches": rows})
    missing = sorted(set(capacitances) - seen)
    if missing:
        raise SwitchError(f"record: switches has no {', '.join(missing)}")

    comparison = object_at(switches, "injection_comparison", "switches.injection_comparison")
    simulated = number_at(comparison, "simulated_step_v", "switches.injection_comparison.simulated_step_v")
    formula = number_at(comparison, "formula_step_v", "switches.injection_comparison.formula_step_v", 0.0)
    same(number_at(comparison, "ratio", "switches.injection_comparison.ratio"), simulated / formula,
         "switches.injection_comparison.ratio")
    judged["injection_comparison"] = {"integrator": comparison.get("integrator"), "ratio": simulated / formula,
                                      "tolerance": COMPARISON_TOLERANCE}
    rows = stage_checks(judged)

    return held_flags(object_at(switches, "checks", "switches.checks", list), rows, "switches", SwitchError)
