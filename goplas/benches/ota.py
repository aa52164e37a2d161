"""Open-loop bench of the OTA cell, run by signoff once per corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from goplas import spice

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "lpf5.limits.toml"

VCM = 1.65
IBIAS = 1e-6
CLOAD = 5e-12
CM_GAIN = 10
DESIGN_CURRENT = 10e-6

CLOCK_PERIOD = 10e-6
CLOCK_GAP = 250e-9
CLOCK_EDGE = 10e-9
SAMPLE_LEAD = 20e-9
SETTLE_PERIODS = 20
WINDOW_PERIODS = 5
TRAN_STEP = 20e-9

SWING_REACH = 2.8
SWING_STEP = 0.01
SWING_FLOOR_DB = 70

SETTLED_MV = 1.0
FLAT_DB = 0.1
DC_PHASE_DEG = 10.0

NGSPICE_FATAL = re.compile(
    r"^(Error|ERROR)\b|DC solution failed|simulation\(s\) aborted|Timestep too small|"
    r"doAnalyses:|fatal error|is not available|no such vector",
    re.M,
)


class BenchError(Exception):
    """A simulation or its post-processing could not give a figure."""


# Output files

NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)

TRAN_TIME = "Transient analysis time"


def ngspice_number(text):
    """A value as ngspice prints it (1.650136e+00, -9.99170e-06, 1106); anything else raises."""
    if NOT_FINITE.fullmatch(text):
        raise BenchError(f"NaN or infinite value {text!r}")
    try:
        return spice.ngspice_number(text)
    except ValueError as error:
        raise BenchError(str(error)) from None


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty")

    header = lines[0].split()
    if header != list(names):
        raise BenchError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [ngspice_number(field) for field in line.split()]
        except BenchError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
        if len(row) != len(header):
            raise BenchError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    return np.array(rows).T


def read_prints(text, names):
    """Values that ngspice printed as 'name = value', each name and its value on one line."""
    printed = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            printed.setdefault(name.strip(), []).append(value.strip())

    values = {}
    for name in names:
        found = printed.get(name, [])
        if not found:
            raise BenchError(f"ngspice printed no value for {name}")
        if len(found) > 1:
            raise BenchError(f"ngspice printed {name} {len(found)} times")
        try:
            values[name] = ngspice_number(found[0])
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
    return values


# Open-loop response

def unity_crossings(frequency, response):
    """Frequencies and phases (deg, unwrapped) where the gain passes 0 dB."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or len(frequency) < 2:
        raise BenchError("frequency and response differ in length or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise BenchError("NaN in the AC response")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("frequencies are not positive and rising")
    if np.any(response == 0):
        raise BenchError("zero in the AC response")

    gain_db = 20 * np.log10(np.abs(response))
    phase_deg = np.degrees(np.unwrap(np.angle(response)))
    log_frequency = np.log10(frequency)

    crossings = []
    for k in range(len(frequency) - 1):
        below, above = gain_db[k] < 0, gain_db[k + 1] < 0
        if below == above:
            continue
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        crossing = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
        crossings.append((crossing, phase))
    return crossings


def open_loop_figures(frequency, response):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (deg).

    The UGF is the first 0 dB crossing. The phase margin is the least over all
    crossings, so a response that comes back above 0 dB is judged at its worst.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    crossings = unity_crossings(frequency, response)

    gain_db = 20 * np.log10(np.abs(response))
    if gain_db[0] <= 0:
        raise BenchError(f"gain at {frequency[0]:g} Hz is {gain_db[0]:.2f} dB, no amplifier")
    if abs(gain_db[1] - gain_db[0]) > FLAT_DB:
        raise BenchError(f"gain not flat at the lowest frequencies ({gain_db[0]:.3f}, {gain_db[1]:.3f} dB)")
    dc_phase = math.degrees(np.angle(response[0]))
    if abs(dc_phase) > DC_PHASE_DEG:
        raise BenchError(f"low-frequency phase is {dc_phase:.1f} deg, not 0: inverted or unbalanced")
    if not crossings:
        raise BenchError("gain never crosses 0 dB")

    ugf = crossings[0][0]
    margin = min(180 + phase for _, phase in crossings)
    return {"dc_gain_db": float(gain_db[0]), "ugf_hz": float(ugf), "phase_margin_deg": float(margin)}


def dc_slope_gain(offset, output):
    """Differential gain from a DC sweep: slope where the output passes zero."""
    offset = np.asarray(offset, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(offset) < 3 or not (np.all(np.isfinite(offset)) and np.all(np.isfinite(output))):
        raise BenchError("DC sweep too short or not finite")
    order = np.argsort(offset)
    offset, output = offset[order], output[order]
    if np.any(np.diff(offset) <= 0):
        raise BenchError("DC sweep offsets repeat")
    positive = output >= 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if len(changes) != 1:
        raise BenchError(f"DC sweep output passes zero {len(changes)} times, expected once")
    k = int(changes[0])
    low, high = max(k - 1, 0), min(k + 2, len(offset) - 1)
    return float((output[high] - output[low]) / (offset[high] - offset[low]))


def output_swing(sweeps, floor_db):
    """Single-ended output range over which the incremental DC gain stays at or above floor_db.

    Each sweep is (outp, outn, input in uV), starting at balance and walking out
    towards one rail. The range ends at the first step whose gain falls below the
    floor; the worse side sets each end.
    """
    lows, highs = [], []
    for outp, outn, input_uv in sweeps:
        outp, outn, input_uv = (np.asarray(column, dtype=float) for column in (outp, outn, input_uv))
        if len(outp) < 2 or not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))
                                 and np.all(np.isfinite(input_uv))):
            raise BenchError("swing sweep too short or not finite")
        differential = outp - outn
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = np.diff(differential) / (np.diff(input_uv) * 1e-6)
        good = gain >= 10 ** (floor_db / 20)
        if not good[0]:
            raise BenchError(f"gain below {floor_db} dB at balance")
        last = len(good) if good.all() else int(np.argmin(good))
        lows.append(min(outp[last], outn[last]))
        highs.append(max(outp[last], outn[last]))
    return max(lows), min(highs)


# Switched-capacitor common-mode loop

@dataclass
class Clock:
    period: float = CLOCK_PERIOD
    gap: float = CLOCK_GAP
    edge: float = CLOCK_EDGE

    def deck_values(self):
        half = self.period / 2
        return {
            "period": self.period,
            "edge": self.edge,
            "phi1_fall": half - self.gap,
            "phi1_low": self.period - (half - self.gap) - self.edge,
            "phi2_rise": half,
            "phi2_high": half - self.gap - self.edge,
        }

    def phi2_end(self, index):
        """Sample time just before phi2 of clock period `index` starts to fall."""
        return index * self.period + self.period - self.gap - SAMPLE_LEAD


def sample(time, values, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise BenchError("transient time is not rising")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BenchError("sample instant outside the transient")
    return np.interp(instants, time, values)


def settled_mean(samples, window, tolerance):
    """Mean of the last `window` samples, if it agrees with the window before."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2 * window:
        raise BenchError(f"{len(samples)} samples, need {2 * window}")
    if not np.all(np.isfinite(samples)):
        raise BenchError("NaN among the samples")
    last = samples[-window:].mean()
    before = samples[-2 * window:-window].mean()
    if abs(last - before) > tolerance:
        raise BenchError(f"not settled: window means {before:.4g} and {last:.4g}")
    return float(last)


def common_mode_error_mv(time, outp, outn, clock, periods, vcm=VCM):
    """Output common mode minus vcm at the end of phi2, settled (mV, signed)."""
    instants = [clock.phi2_end(k) for k in range(periods - 2 * WINDOW_PERIODS, periods)]
    middle = (sample(time, outp, instants) + sample(time, outn, instants)) / 2
    return settled_mean((middle - vcm) * 1e3, WINDOW_PERIODS, SETTLED_MV)


def window_average(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise BenchError("averaging window outside the transient")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.trapezoid(levels, points) / (stop - start))


def tone_response(time, stimulus, output, frequency, start, stop):
    """Complex output/stimulus ratio at `frequency`, by a least-squares sine fit.

    Offset and drift terms take up the slow start of the open-loop output.
    """
    time = np.asarray(time, dtype=float)
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 20:
        raise BenchError("too few points in the tone window")
    t = time[chosen]
    grid = np.linspace(start, stop, 20 * int(round((stop - start) * frequency)) + 1)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid), grid - start])

    def phasor(values):
        fit, *_ = np.linalg.lstsq(basis, np.interp(grid, t, np.asarray(values, dtype=float)[chosen]), rcond=None)
        return complex(fit[0], -fit[1])

    reference = phasor(stimulus)
    if abs(reference) == 0:
        raise BenchError("no tone in the stimulus")
    return phasor(output) / reference


# Decks and runs

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def setting_from_environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd_text = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None
    try:
        vdd = ngspice_number(vdd_text)
    except BenchError as error:
        raise BenchError(f"SIGNOFF_VDD: {error}") from None
    if vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd_text}, not a positive supply")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return Setting(folder, header, netlist, vdd)


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{osdi / (name + '.osdi')}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def render(template, deck, **values):
    environment = Environment(loader=FileSystemLoader(TEMPLATES), undefined=StrictUndefined,
                              keep_trailing_newline=True)
    deck.write_text(environment.get_template(template).render(**values))


def run_ngspice(folder, deck):
    """Run one deck in `folder`; its output goes to DECK.log and is returned."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck.name} exited with {result.returncode}")
    fatal = NGSPICE_FATAL.search(log)
    if fatal:
        line = log[fatal.start():].splitlines()[0]
        raise BenchError(f"ngspice {deck.name}: {line}")
    return log


def common_values(setting):
    return {"header": setting.header, "netlist": setting.netlist, "vdd": setting.vdd,
            "ibias": IBIAS, "vcm": VCM, "cload": CLOAD, "cm_gain": CM_GAIN}


def run_ac(setting, probes=()):
    deck = setting.folder / "ota_ac.sp"
    render("ota_ac.sp.j2", deck, data="ota_ac.txt", points_per_decade=20, fstart=1e-3, fstop=1e9,
           probes=probes, **common_values(setting))
    log = run_ngspice(setting.folder, deck)
    point = read_prints(log, ["v(outp)", "v(outn)", "v(xdut.cmfb)", "v(xdut.vbn)", "i(vdd)", "v(srv)", *probes])
    frequency, real, imaginary = read_columns(setting.folder / "ota_ac.txt", ["frequency", "h", "h"])
    return point, frequency, real + 1j * imaginary


TRAN_COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.cmfb)", "i(vdd)", "v(ind)"]


def run_tran(setting, cmfb_start, periods, name="ota_tran", vcm_cell=VCM, tone_amplitude=0.0,
             tone_frequency=0.0, clock=None):
    clock = clock or Clock()
    deck = setting.folder / f"{name}.sp"
    values = common_values(setting)
    values.update(clock.deck_values())
    render("ota_tran.sp.j2", deck, data=f"{name}.txt", vcm_cell=vcm_cell, cmfb_start=cmfb_start,
           step=TRAN_STEP, stop=periods * clock.period, tone_amplitude=tone_amplitude,
           tone_frequency=tone_frequency, **values)
    log = run_ngspice(setting.folder, deck)
    columns = read_columns(setting.folder / f"{name}.txt", TRAN_COLUMNS)
    cpu_seconds = read_prints(log, [TRAN_TIME])[TRAN_TIME]
    return dict(zip(TRAN_COLUMNS, columns)), cpu_seconds


SWING_COLUMNS = ["v-sweep", "v(outp)", "v(outn)", "v(err)"]


def run_swing(setting):
    deck = setting.folder / "ota_swing.sp"
    render("ota_swing.sp.j2", deck, data_up="ota_swing_up.txt", data_down="ota_swing_down.txt",
           loop_gain=1e3, reach=SWING_REACH, step=SWING_STEP, **common_values(setting))
    run_ngspice(setting.folder, deck)
    sweeps = []
    for name in ("ota_swing_up.txt", "ota_swing_down.txt"):
        _, outp, outn, input_uv = read_columns(setting.folder / name, SWING_COLUMNS)
        sweeps.append((outp, outn, input_uv))
    return output_swing(sweeps, SWING_FLOOR_DB)


def run_bench(setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)

    point, frequency, response = run_ac(setting)
    figures = open_loop_figures(frequency, response)
    figures["swing_low_v"], figures["swing_high_v"] = run_swing(setting)

    clock = Clock()
    periods = SETTLE_PERIODS + 2 * WINDOW_PERIODS
    wave, cpu_seconds = run_tran(setting, point["v(xdut.cmfb)"], periods, clock=clock)
    cm_error = common_mode_error_mv(wave["time"], wave["v(outp)"], wave["v(outn)"], clock, periods)
    stop = periods * clock.period
    start = stop - 2 * WINDOW_PERIODS * clock.period
    idd = -window_average(wave["time"], wave["i(vdd)"], start, stop) * 1e6
    cmfb = window_average(wave["time"], wave["v(xdut.cmfb)"], start, stop)

    figures["cm_error_mv"] = abs(cm_error)
    figures["idd_ua"] = idd
    notes = {
        "cm error signed (mV)": cm_error,
        "cmfb settled (V)": cmfb,
        "cmfb ideal loop (V)": point["v(xdut.cmfb)"],
        "vbn (V)": point["v(xdut.vbn)"],
        "transient periods": periods,
        "transient analysis time (s)": cpu_seconds,
    }
    return figures, notes, point


# Comparison runs

def standalone_setting(folder, corner="tt"):
    """Header and netlist for runs outside signoff, from the locked corners and the schematic."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise BenchError(f"no corner {corner} in {LIMITS}")
    entry = corners[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    cap = entry.get("cap", "typ")
    res = entry.get("res", "typ")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f"* {corner}\n"
        f".lib {models / 'cornerMOShv.lib'} mos_{entry['process']}\n"
        f".lib {models / 'cornerCAP.lib'} cap_{cap}\n"
        f".lib {models / 'cornerRES.lib'} res_{res}\n"
        f".temp {entry['temp']}\n"
    )

    schematic = ROOT / "build" / "spice" / "ota.spice"
    if not schematic.is_file():
        raise BenchError(f"{schematic}: no such file (make build/spice/ota.spice)")
    cells = re.sub(r"^([MC])", r"X\1", schematic.read_text(), flags=re.M)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return Setting(folder, header, netlist, float(entry["vdd"]))


def device(name, quantity):
    """Operating-point probe of a schematic device (instance names of cells/ota.sch)."""
    kind = "pmos" if name.startswith("MP") else "nmos"
    return f"@n.xdut.xm{name.lower()}.nsg13_hv_{kind}[{quantity}]"


HAND_PROBES = [device(name, quantity)
               for name in ("MP1", "MNS1", "MNC1", "MPC1", "MPL1")
               for quantity in ("gm", "gds", "vdss")] + ["v(xdut.x1)", "v(xdut.y1)"]


def hand_estimates(point):
    """DC gain and swing ends from operating-point gm, gds and saturation voltages."""
    def get(name, quantity):
        return point[device(name, quantity)]

    folding = 1 / (get("MNS1", "gds") + get("MP1", "gds"))
    lower = 1 / get("MNC1", "gds") + folding * (1 + get("MNC1", "gm") / get("MNC1", "gds"))
    upper = 1 / get("MPC1", "gds") + (1 / get("MPL1", "gds")) * (1 + get("MPC1", "gm") / get("MPC1", "gds"))
    output = lower * upper / (lower + upper)
    return {
        "dc_gain_db": 20 * math.log10(get("MP1", "gm") * output),
        "swing_low_v": point["v(xdut.x1)"] + get("MNC1", "vdss"),
        "swing_high_v": point["v(xdut.y1)"] - get("MPC1", "vdss"),
    }


def compare(setting):
    """Second simulations for each figure of the bench, at one corner."""
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    figures, notes, point = run_bench(setting)
    point, _, _ = run_ac(setting, probes=HAND_PROBES)
    hand = hand_estimates(point)

    # DC gain from the slope of a DC sweep
    deck = setting.folder / "ota_dc.sp"
    span = 1.0 / 10 ** (figures["dc_gain_db"] / 20)
    render("ota_dc.sp.j2", deck, data_up="ota_dc_up.txt", data_down="ota_dc_down.txt", span=span,
           step=span / 100, **common_values(setting))
    run_ngspice(setting.folder, deck)
    up = read_columns(setting.folder / "ota_dc_up.txt", ["v-sweep", "d"])
    down = read_columns(setting.folder / "ota_dc_down.txt", ["v-sweep", "d"])
    slope = dc_slope_gain(np.concatenate((up[0], down[0][1:])), np.concatenate((up[1], down[1][1:])))

    # UGF and phase margin from a tone with the switched-capacitor loop running
    clock = Clock()
    periods = 4
    wave, _ = run_tran(setting, point["v(xdut.cmfb)"], periods, name="ota_tone",
                       tone_amplitude=1e-3, tone_frequency=figures["ugf_hz"], clock=clock)
    ratio = tone_response(wave["time"], wave["v(ind)"], wave["v(outp)"] - wave["v(outn)"],
                          figures["ugf_hz"], clock.period, periods * clock.period)

    # common-mode error against a known shift of the cell's vcm
    shift = 10e-3
    periods = SETTLE_PERIODS + 2 * WINDOW_PERIODS
    wave, _ = run_tran(setting, point["v(xdut.cmfb)"] + shift, periods, name="ota_shift", vcm_cell=VCM + shift)
    shifted = common_mode_error_mv(wave["time"], wave["v(outp)"], wave["v(outn)"], clock, periods)

    return {
        "dc_gain_db": (figures["dc_gain_db"], 20 * math.log10(abs(slope))),
        "dc_gain_hand_db": (figures["dc_gain_db"], hand["dc_gain_db"]),
        "dc_gain_sign": (1.0, math.copysign(1.0, slope)),
        "ugf_gain_db": (0.0, 20 * math.log10(abs(ratio))),
        "phase_margin_deg": (figures["phase_margin_deg"], 180 + math.degrees(np.angle(ratio))),
        "cm_shift_mv": (notes["cm error signed (mV)"] + shift * 1e3, shifted),
        "cm_prediction_mv": (notes["cm error signed (mV)"], (point["v(xdut.cmfb)"] - point["v(xdut.vbn)"]) * 1e3),
        "swing_low_v": (figures["swing_low_v"], hand["swing_low_v"]),
        "swing_high_v": (figures["swing_high_v"], hand["swing_high_v"]),
        "idd_ua": (figures["idd_ua"], DESIGN_CURRENT * 1e6),
    }, figures, notes


# Unit devices for the hand calculation

@dataclass
class DeviceRow:
    name: str
    kind: str
    w: str
    l: str
    ng: int
    current: float = 0.0
    vds: float = 0.0
    level: float = 0.0


DEVICE_ROWS = [
    DeviceRow("MP1", "pmos", "20u", "1u", 4, 2e-6, 2.3),
    DeviceRow("MPB", "pmos", "2u", "2u", 1, 1e-6, 0.9),
    DeviceRow("MPL1", "pmos", "2u", "2u", 1, 1e-6, 0.25),
    DeviceRow("MPC1", "pmos", "4u", "1u", 1, 1e-6, 1.4),
    DeviceRow("MNS1", "nmos", "6u", "4u", 3, 3e-6, 0.3),
    DeviceRow("MNC1", "nmos", "8u", "4u", 2, 1e-6, 1.35),
    DeviceRow("MNBN", "nmos", "2u", "4u", 1, 1e-6, 0.79),
    DeviceRow("MS1", "switch", "0.5u", "0.45u", 1, level=1.65),
    DeviceRow("MS2", "switch", "0.5u", "0.45u", 1, level=0.79),
]


def run_devices(setting):
    """Operating points of the unit devices, one dict a row."""
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    deck = setting.folder / "ota_devices.sp"
    render("ota_devices.sp.j2", deck, header=setting.header, vdd=setting.vdd, rows=DEVICE_ROWS)
    log = run_ngspice(setting.folder, deck)
    table = []
    for row in DEVICE_ROWS:
        model = "pmos" if row.kind == "pmos" else "nmos"
        prefix = f"@n.x{row.name.lower()}.nsg13_hv_{model}"
        names = [f"{prefix}[{quantity}]" for quantity in ("ids", "gm", "gds", "vth", "vdss", "cgg")]
        values = read_prints(log, [f"v(g_{row.name.lower()})", *names])
        current, gm, gds, vth, vdss, cgg = (values[name] for name in names)
        gate = values[f"v(g_{row.name.lower()})"]
        if row.kind == "switch":
            gate_source, drain_source = gate - row.level, 1e-3
        else:
            gate_source, drain_source = (gate if model == "nmos" else setting.vdd - gate), row.vds
        table.append({
            "name": row.name, "size": f"{row.w}/{row.l} ng={row.ng}", "id_ua": abs(current) * 1e6,
            "vgs": gate_source, "vds": drain_source,
            "gm_us": gm * 1e6, "gds_ns": gds * 1e9, "gm_id": gm / abs(current) if current else math.nan,
            "gm_gds": gm / gds, "vth": abs(vth), "vdsat": abs(vdss), "cgg_ff": cgg * 1e15,
            "ron_kohm": 1e-3 / gds if row.kind == "switch" else math.nan,
        })
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--compare", metavar="FOLDER",
                        help="run the second simulations on the schematic netlist in FOLDER")
    parser.add_argument("--devices", metavar="FOLDER", help="print the unit-device table, run in FOLDER")
    parser.add_argument("--corner", default="tt", help="corner of --compare and --devices")
    arguments = parser.parse_args(argv)

    try:
        if arguments.devices:
            setting = standalone_setting(Path(arguments.devices).resolve(), arguments.corner)
            for row in run_devices(setting):
                print("  ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                                for key, value in row.items()))
            return 0
        if arguments.compare:
            setting = standalone_setting(Path(arguments.compare).resolve(), arguments.corner)
            pairs, figures, notes = compare(setting)
            for name, (bench, second) in pairs.items():
                print(f"{name}: bench {bench:.4g}, second {second:.4g}")
        else:
            figures, notes, _ = run_bench(setting_from_environment())
    except BenchError as error:
        print(f"ota bench: {error}", file=sys.stderr)
        return 1

    for name, value in notes.items():
        print(f"{name}: {value:.6g}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
