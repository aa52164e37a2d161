"""Bench of the OTA cell at the integrators' real loads, run by signoff once per corner."""

import argparse
import json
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
from goplas.benches.ota_loads import LoadError, heaviest, lightest, real_loads
from goplas.cmim_model import ModelError, kit_model

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "lpf5.limits.toml"
RECORD = ROOT / "build" / "lpf5" / "design.json"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "build" / "spice" / "ota.spice"

VCM = 1.65
BIAS_CELL = "lpf5_bias"
BIAS_SCHEMATIC = ROOT / "build" / "spice" / f"{BIAS_CELL}.spice"
CM_GAIN = 10

# Static state of the common-mode loop: phi2 at 1.9 V closes the bottom-plate switches (channel
# near vbn, 0.8 V) and leaves the top-plate gates (channel at vcm, 1.65 V) open at every corner.
STATIC_PHI2 = 1.9
CM_SERVO = 1e-3
STATIC_CMFB_MV = 1.0
STATIC_CM_MV = 1.0
STATIC_SERVO_A = 0.2e-6

NOISE_START = 10.0
NOISE_STOP = 1e3
NOISE_POINTS = 20

CLOCK_PERIOD = 10e-6
CLOCK_GAP = 250e-9
CLOCK_EDGE = 10e-9
SAMPLE_LEAD = 20e-9
SETTLE_PERIODS = 20
WINDOW_PERIODS = 5
TRAN_STEP = 20e-9
LOOP_STEP = 100e-9

# Swing staircase: differential levels from balance, coarse up to SWING_FINE_FROM, then fine.
# The loop around the OTA has unity feedback, so it settles within the phase before each sample.
SWING_REACH = 2.8
SWING_COARSE_STEP = 0.1
SWING_FINE_FROM = 1.6
SWING_STEP = 0.02
SWING_FLOOR_DB = 70
SWING_CM_MV = 20.0
SWING_LOOP_GAIN = 1e6
STEP_DELAY = 100e-9
STEP_EDGE = 100e-9
IDEAL_SWING_STEP = 0.01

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


def output_swing(sweeps, floor_db, cm_limit_mv=None, vcm=VCM):
    """Single-ended output range over which the amplifier still works, the worse side setting each end.

    Each sweep is (outp, outn, input in uV), starting at balance and walking out
    towards one rail. The range ends at the last point before the incremental
    gain falls below floor_db or, with cm_limit_mv, the output common mode
    leaves vcm by more than that.
    """
    lows, highs = [], []
    for outp, outn, input_uv in sweeps:
        outp, outn, input_uv = (np.asarray(column, dtype=float) for column in (outp, outn, input_uv))
        if len(outp) < 2 or not (len(outp) == len(outn) == len(input_uv)):
            raise BenchError("swing sweep too short or its columns differ in length")
        if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn)) and np.all(np.isfinite(input_uv))):
            raise BenchError("swing sweep not finite")
        differential = outp - outn
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = np.diff(differential) / (np.diff(input_uv) * 1e-6)
        good = gain >= 10 ** (floor_db / 20)
        if not good[0]:
            raise BenchError(f"gain below {floor_db} dB at balance")
        if cm_limit_mv is not None:
            common_mode_mv = np.abs((outp + outn) / 2 - vcm) * 1e3
            if common_mode_mv[0] > cm_limit_mv:
                raise BenchError(f"common mode {common_mode_mv[0]:.1f} mV off vcm at balance")
            good &= common_mode_mv[1:] <= cm_limit_mv
        last = len(good) if good.all() else int(np.argmin(good))
        lows.append(min(outp[last], outn[last]))
        highs.append(max(outp[last], outn[last]))
    return max(lows), min(highs)


def swing_levels(reach=SWING_REACH, coarse=SWING_COARSE_STEP, fine_from=SWING_FINE_FROM, fine=SWING_STEP):
    """Differential output levels of one staircase after balance, coarse steps then fine ones."""
    if not (coarse > 0 and fine > 0 and 0 <= fine_from <= reach):
        raise BenchError("swing staircase steps must be positive and start inside the reach")
    levels = list(np.arange(coarse, fine_from + fine / 2, coarse))
    start = levels[-1] if levels else 0.0
    levels += list(np.arange(start + fine, reach + fine / 2, fine))
    return [round(level, 9) for level in levels]


def worst_common_mode(errors_mv):
    """The signed common-mode error of largest magnitude."""
    errors_mv = list(errors_mv)
    if not errors_mv or not all(math.isfinite(error) for error in errors_mv):
        raise BenchError(f"common-mode errors {errors_mv} are empty or not finite")
    return max(errors_mv, key=abs)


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

    def staircase(self, levels, first):
        """PWL points that hold 0 until period `first` and then step to one level a period.

        Each step starts STEP_DELAY after its period begins, in phi1, so that the loop has
        settled when the period's phi2 ends.
        """
        points = [(0.0, 0.0)]
        previous = 0.0
        for k, level in enumerate(levels):
            start = (first + k) * self.period + STEP_DELAY
            points += [(start, previous), (start + STEP_EDGE, level)]
            previous = level
        return points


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
    cap: str = "typ"
    bias: Path = None


def corner_entry(name):
    """A locked corner of the limits file by name."""
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{LIMITS}: no corners to read ({error})") from None
    if name not in corners:
        raise BenchError(f"no corner {name!r} in {LIMITS}")
    return corners[name]


def setting_from_environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd_text = os.environ["SIGNOFF_VDD"]
        corner = os.environ["SIGNOFF_CORNER"]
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
    return Setting(folder, header, netlist, vdd, corner_entry(corner).get("cap", "typ"), EXTRACTED / f"{BIAS_CELL}.spice")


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


def common_values(setting, cload):
    if setting.bias is None:
        raise BenchError("no netlist of the bias generator to feed the OTA")
    if not Path(setting.bias).is_file():
        raise BenchError(f"{setting.bias}: no such file (signoff extract signoff/lpf5.toml {BIAS_CELL})")
    return {"header": setting.header, "netlist": setting.netlist, "bias": setting.bias, "vdd": setting.vdd,
            "vcm": VCM, "cload": cload, "cm_gain": CM_GAIN,
            "static_phi2": STATIC_PHI2, "cm_servo": CM_SERVO}


def bench_loads(setting):
    """Lightest and heaviest real load at the setting's capacitor corner."""
    try:
        loads = real_loads(RECORD, EXTRACTED, setting.cap)
        return lightest(loads), heaviest(loads)
    except LoadError as error:
        raise BenchError(f"integrator loads: {error}") from None


AC_POINT = ["v(outp)", "v(outn)", "v(xdut.cmfb)", "v(xdut.vbn)", "i(vdd)", "v(srv)"]
NOISE_TOTAL = "inoise_total"


def run_ac(setting, cload, probes=(), ideal_loop=False, noise=True, contributions=False, name="ota_ac"):
    """Operating point, open-loop response and, unless noise is false, integrated input noise (V rms).

    Without ideal_loop the common-mode loop is in its static state and the output common mode is
    held at the ports; with it, an ideal source drives cmfb (comparison only).
    """
    deck = setting.folder / f"{name}.sp"
    render("ota_ac.sp.j2", deck, data=f"{name}.txt", points_per_decade=20, fstart=1e-3, fstop=1e9,
           probes=probes, ideal_loop=ideal_loop, noise_start=NOISE_START, noise_stop=NOISE_STOP if noise else 0,
           noise_points=NOISE_POINTS, contributions=contributions, **common_values(setting, cload))
    log = run_ngspice(setting.folder, deck)
    names = AC_POINT + ([] if ideal_loop else ["servo"]) + list(probes) + ([NOISE_TOTAL] if noise else [])
    point = read_prints(log, names)
    if contributions:
        point["devices"] = noise_contributions(log)
    frequency, real, imaginary = read_columns(setting.folder / f"{name}.txt", ["frequency", "h", "h"])
    return point, frequency, real + 1j * imaginary


DEVICE_NOISE = re.compile(rf"{NOISE_TOTAL}_n\.(\S+)\.nsg13_hv_[np]mos")


def noise_contributions(log):
    """Integrated input-referred noise (V rms) of each MOS device, by its instance path (xdut.xmmp1).

    ngspice also lists each device's noise sources, but for the kit's OSDI models those parts
    do not add up to the device's total, so only the totals are read.
    """
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        match = DEVICE_NOISE.fullmatch(name.strip())
        if equals and match:
            if match.group(1) in found:
                raise BenchError(f"ngspice printed the noise of {match.group(1)} twice")
            try:
                found[match.group(1)] = ngspice_number(value.strip())
            except BenchError as error:
                raise BenchError(f"noise of {match.group(1)}: {error}") from None
    if not found:
        raise BenchError("ngspice printed no noise contribution of any device")
    return found


def check_static_state(point, vcm=VCM):
    """The static common-mode loop must hold cmfb at vbn and the output common mode at vcm, with a
    servo current small beside the bias current, or the figures are not those of the cell's loop."""
    cmfb_mv = (point["v(xdut.cmfb)"] - point["v(xdut.vbn)"]) * 1e3
    if abs(cmfb_mv) > STATIC_CMFB_MV:
        raise BenchError(f"static state: cmfb is {cmfb_mv:.2f} mV off vbn, the bottom-plate switches are open")
    common_mode_mv = ((point["v(outp)"] + point["v(outn)"]) / 2 - vcm) * 1e3
    if abs(common_mode_mv) > STATIC_CM_MV:
        raise BenchError(f"static state: output common mode {common_mode_mv:.2f} mV off vcm")
    if abs(point["servo"]) > STATIC_SERVO_A:
        raise BenchError(f"static state: the port servo carries {point['servo'] * 1e9:.1f} nA a side, "
                         f"over {STATIC_SERVO_A * 1e9:.0f} nA")


TRAN_COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.cmfb)", "i(vdd)", "v(ind)"]


def run_tran(setting, cload, cmfb_start, periods, name="ota_tran", vcm_cell=VCM, tone_amplitude=0.0,
             tone_frequency=0.0, levels=(), step=TRAN_STEP, clock=None):
    """Transient with the clocks running; with levels (PWL points), the staircase loop sets the input."""
    clock = clock or Clock()
    deck = setting.folder / f"{name}.sp"
    values = common_values(setting, cload)
    values.update(clock.deck_values())
    render("ota_tran.sp.j2", deck, data=f"{name}.txt", vcm_cell=vcm_cell, cmfb_start=cmfb_start,
           step=step, stop=periods * clock.period, tone_amplitude=tone_amplitude,
           tone_frequency=tone_frequency, levels=list(levels), loop_gain=SWING_LOOP_GAIN, **values)
    log = run_ngspice(setting.folder, deck)
    columns = read_columns(setting.folder / f"{name}.txt", TRAN_COLUMNS)
    cpu_seconds = read_prints(log, [TRAN_TIME])[TRAN_TIME]
    return dict(zip(TRAN_COLUMNS, columns)), cpu_seconds


def run_loop_swing(setting, cload, cmfb_start, clock=None):
    """Swing ends and the settled common-mode error before the walk, from two staircases
    (towards +reach and -reach) with the switched-capacitor loop running."""
    clock = clock or Clock()
    balance = SETTLE_PERIODS + 2 * WINDOW_PERIODS
    levels = swing_levels()
    periods = balance + len(levels)
    sweeps, errors, seconds = [], [], 0.0
    for sign, name in ((1, "ota_swing_up"), (-1, "ota_swing_down")):
        points = clock.staircase([sign * level for level in levels], balance)
        wave, cpu_seconds = run_tran(setting, cload, cmfb_start, periods, name=name, levels=points,
                                     step=LOOP_STEP, clock=clock)
        seconds += cpu_seconds
        errors.append(common_mode_error_mv(wave["time"], wave["v(outp)"], wave["v(outn)"], clock, balance))
        instants = [clock.phi2_end(index) for index in range(balance - 1, periods)]
        sweeps.append(tuple(sample(wave["time"], wave[column], instants)
                            for column in ("v(outp)", "v(outn)", "v(ind)")))
    low, high = output_swing(sweeps, SWING_FLOOR_DB, cm_limit_mv=SWING_CM_MV)
    return {"swing_low_v": low, "swing_high_v": high, "errors_mv": errors, "sweeps": sweeps,
            "periods": 2 * periods, "seconds": seconds}


def run_ideal_swing(setting, cload):
    """Swing of a DC sweep with an ideal common-mode source on cmfb, a comparison only."""
    deck = setting.folder / "ota_swing_ideal.sp"
    render("ota_swing.sp.j2", deck, data_up="ota_swing_ideal_up.txt", data_down="ota_swing_ideal_down.txt",
           loop_gain=1e3, reach=SWING_REACH, step=IDEAL_SWING_STEP, **common_values(setting, cload))
    run_ngspice(setting.folder, deck)
    sweeps = []
    for name in ("ota_swing_ideal_up.txt", "ota_swing_ideal_down.txt"):
        _, outp, outn, input_uv = read_columns(setting.folder / name, ["v-sweep", "v(outp)", "v(outn)", "v(err)"])
        sweeps.append((outp, outn, input_uv))
    return output_swing(sweeps, SWING_FLOOR_DB)


def run_bench(setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    light, heavy = bench_loads(setting)

    # open loop and noise, common-mode loop static, lightest load
    point, frequency, response = run_ac(setting, light.value)
    check_static_state(point)
    figures = open_loop_figures(frequency, response)
    figures["noise_uvrms"] = point[NOISE_TOTAL] * 1e6

    # switched-capacitor loop running: swing and common mode at the heaviest load
    clock = Clock()
    swing = run_loop_swing(setting, heavy.value, point["v(xdut.cmfb)"], clock)
    figures["swing_low_v"], figures["swing_high_v"] = swing["swing_low_v"], swing["swing_high_v"]

    # and common mode and supply current at the lightest
    periods = SETTLE_PERIODS + 2 * WINDOW_PERIODS
    wave, cpu_seconds = run_tran(setting, light.value, point["v(xdut.cmfb)"], periods, step=LOOP_STEP, clock=clock)
    light_error = common_mode_error_mv(wave["time"], wave["v(outp)"], wave["v(outn)"], clock, periods)
    stop = periods * clock.period
    start = stop - 2 * WINDOW_PERIODS * clock.period
    idd = -window_average(wave["time"], wave["i(vdd)"], start, stop) * 1e6
    cmfb = window_average(wave["time"], wave["v(xdut.cmfb)"], start, stop)
    cm_error = worst_common_mode([light_error, *swing["errors_mv"]])

    figures["cm_error_mv"] = abs(cm_error)
    figures["idd_ua"] = idd
    figures["load_light_pf"] = light.value * 1e12
    figures["load_heavy_pf"] = heavy.value * 1e12
    notes = {
        "lightest load": light.describe(),
        "heaviest load": heavy.describe(),
        "cm error signed, lightest load (mV)": light_error,
        "cm error signed, heaviest load (mV)": swing["errors_mv"][0],
        "cm error signed (mV)": cm_error,
        "cmfb settled (V)": cmfb,
        "cmfb static state (V)": point["v(xdut.cmfb)"],
        "vbn (V)": point["v(xdut.vbn)"],
        "port servo current (nA)": point["servo"] * 1e9,
        "swing transient periods": swing["periods"],
        "swing transient analysis time (s)": swing["seconds"],
        "transient analysis time (s)": cpu_seconds,
    }
    return figures, notes, point


# Comparison runs

def standalone_setting(folder, corner="tt"):
    """Header and netlist for runs outside signoff, from the locked corners and the schematic."""
    entry = corner_entry(corner)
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

    if not SCHEMATIC.is_file():
        raise BenchError(f"{SCHEMATIC}: no such file (make build/spice/ota.spice)")
    cells = re.sub(r"^([MC])", r"X\1", SCHEMATIC.read_text(), flags=re.M)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    # imported here because the bias stage reaches this module through the gm/ID tables
    from goplas.bias_sizing import BiasSizingError, simulation_netlist

    if not BIAS_SCHEMATIC.is_file():
        raise BenchError(f"{BIAS_SCHEMATIC}: no such file (make {BIAS_SCHEMATIC.relative_to(ROOT)})")
    bias = folder / f"{BIAS_CELL}.spice"
    try:
        bias.write_text(simulation_netlist(BIAS_SCHEMATIC.read_text()))
    except BiasSizingError as error:
        raise BenchError(f"{BIAS_SCHEMATIC}: {error}") from None
    return Setting(folder, header, netlist, float(entry["vdd"]), cap, bias)


def device(name, quantity):
    """Operating-point probe of a schematic device (instance names of cells/ota.sch)."""
    kind = "pmos" if name.startswith("MP") else "nmos"
    return f"@n.xdut.xm{name.lower()}.nsg13_hv_{kind}[{quantity}]"


NOISE_DEVICES = ("MP1", "MNS1", "MPL1")
HAND_NODES = ["v(inp)", "v(xdut.tail)", "v(xdut.x1)", "v(xdut.y1)", "v(ibias)"]
HAND_PROBES = [device(name, quantity)
               for name in ("MP1", "MNS1", "MNC1", "MPC1", "MPL1")
               for quantity in ("gm", "gds", "vdss")] + HAND_NODES


def design_current(path):
    """Supply current of one OTA as the sizing stage wrote it into the record."""
    try:
        value = json.loads(Path(path).read_text())["ota"]["supply_a"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no ota.supply_a ({error})") from None
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise BenchError(f"{path}: ota.supply_a is {value!r}, expected a positive number")
    return float(value)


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


def tone_gain_db(cload, cap_corner):
    """Gain expected of a tone at the AC unity-gain frequency with the clocks running.

    On phi2 a refresh capacitor joins each output (cmfb is a virtual ground for the
    differential signal), and near the UGF the gain goes as one over the capacitance, so
    the tone, half its time in each phase, reads the mean of the two gains.
    """
    sizes = schematic_sizes(["CS1", "CR1"])
    try:
        model = kit_model(cap_corner)
    except ModelError as error:
        raise BenchError(str(error)) from None
    sense, refresh = (model.value(sizes[name].params["w"] * 1e6, sizes[name].params["l"] * 1e6)
                      for name in ("CS1", "CR1"))
    phi1 = cload + sense
    return 20 * math.log10((1 + phi1 / (phi1 + refresh)) / 2)


def noise_terminals(point, vdd):
    """Terminal voltages (drain, gate, source, bulk) of the noise devices at the cell's operating point."""
    return {
        "MP1": (point["v(xdut.x1)"], point["v(inp)"], point["v(xdut.tail)"], vdd),
        "MNS1": (point["v(xdut.x1)"], point["v(xdut.cmfb)"], 0.0, 0.0),
        "MPL1": (point["v(xdut.y1)"], point["v(ibias)"], vdd, vdd),
    }


def hand_noise_uvrms(gate_noise, gm):
    """Input-referred noise (uV rms) of the folded cascode from each device's own gate-referred noise.

    The input pair, the sinks and the PMOS loads carry the signal current, so each adds its
    gate noise scaled by its gm over the input pair's; the two halves add in power. The
    cascodes, the tail and the bias gates are left out (degenerated or common mode).
    """
    for name in NOISE_DEVICES:
        if not (gate_noise.get(name, 0) > 0 and gm.get(name, 0) > 0):
            raise BenchError(f"hand noise: no positive gate noise and gm for {name}")
    power = sum((gm[name] / gm["MP1"]) ** 2 * gate_noise[name] ** 2 for name in NOISE_DEVICES)
    return math.sqrt(2 * power) * 1e6


def schematic_sizes(names):
    """w, l, ng and model of schematic devices, read from the netlist that xschem writes."""
    # Imported here because the layout module loads klayout, which goplas design must not need.
    from goplas.layout.ota import plain_name, read_subckt

    try:
        devices = {plain_name(item.name): item for item in read_subckt(SCHEMATIC).devices}
    except ValueError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in devices]
    if missing:
        raise BenchError(f"{SCHEMATIC}: no device {', '.join(missing)}")
    return {name: devices[name] for name in names}


def run_device_noise(setting, point):
    """Gate-referred noise (V rms, NOISE_START to NOISE_STOP) of each noise device alone at its
    operating point in the cell."""
    rows = []
    for name, (drain, gate, source, bulk) in noise_terminals(point, setting.vdd).items():
        item = schematic_sizes([name])[name]
        rows.append({"name": name, "model": item.model, "drain": drain, "gate": gate, "source": source,
                     "bulk": bulk, "w": item.params["w"], "l": item.params["l"], "ng": int(item.params["ng"])})
    deck = setting.folder / "ota_noise_devices.sp"
    render("ota_noise_devices.sp.j2", deck, header=setting.header, devices=rows, points=NOISE_POINTS,
           start=NOISE_START, stop=NOISE_STOP)
    log = run_ngspice(setting.folder, deck)
    names = {row["name"]: f"gate_noise_{row['name'].lower()}" for row in rows}
    values = read_prints(log, list(names.values()))
    return {name: values[printed] for name, printed in names.items()}


def compare(setting):
    """Second simulations and hand calculations for each figure of the bench, at one corner."""
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    figures, notes, point = run_bench(setting)
    light, heavy = bench_loads(setting)
    point, _, _ = run_ac(setting, light.value, probes=HAND_PROBES, contributions=True, name="ota_ac_probes")
    hand = hand_estimates(point)

    # DC gain from the slope of a DC sweep
    deck = setting.folder / "ota_dc.sp"
    span = 1.0 / 10 ** (figures["dc_gain_db"] / 20)
    render("ota_dc.sp.j2", deck, data_up="ota_dc_up.txt", data_down="ota_dc_down.txt", span=span,
           step=span / 100, ideal_loop=False, **common_values(setting, light.value))
    run_ngspice(setting.folder, deck)
    up = read_columns(setting.folder / "ota_dc_up.txt", ["v-sweep", "d"])
    down = read_columns(setting.folder / "ota_dc_down.txt", ["v-sweep", "d"])
    slope = dc_slope_gain(np.concatenate((up[0], down[0][1:])), np.concatenate((up[1], down[1][1:])))

    # UGF and phase margin from a tone with the switched-capacitor loop running
    clock = Clock()
    periods = 4
    wave, _ = run_tran(setting, light.value, point["v(xdut.cmfb)"], periods, name="ota_tone",
                       tone_amplitude=1e-3, tone_frequency=figures["ugf_hz"], clock=clock)
    ratio = tone_response(wave["time"], wave["v(ind)"], wave["v(outp)"] - wave["v(outn)"],
                          figures["ugf_hz"], clock.period, periods * clock.period)
    expected_tone_db = tone_gain_db(light.value, setting.cap)

    # common-mode error against a known shift of the cell's vcm
    shift = 10e-3
    periods = SETTLE_PERIODS + 2 * WINDOW_PERIODS
    wave, _ = run_tran(setting, light.value, point["v(xdut.cmfb)"] + shift, periods, name="ota_shift",
                       vcm_cell=VCM + shift, step=LOOP_STEP)
    shifted = common_mode_error_mv(wave["time"], wave["v(outp)"], wave["v(outn)"], clock, periods)

    # noise from each device's own gate noise
    gate_noise = run_device_noise(setting, point)
    gm = {name: point[device(name, "gm")] for name in NOISE_DEVICES}

    # labelled comparisons with an ideal common-mode source on cmfb
    ideal, ideal_frequency, ideal_response = run_ac(setting, light.value, ideal_loop=True, noise=False,
                                                    name="ota_ac_ideal")
    ideal_figures = open_loop_figures(ideal_frequency, ideal_response)
    ideal_low, ideal_high = run_ideal_swing(setting, heavy.value)

    pairs = {
        "dc_gain_db": (figures["dc_gain_db"], 20 * math.log10(abs(slope))),
        "dc_gain_hand_db": (figures["dc_gain_db"], hand["dc_gain_db"]),
        "dc_gain_sign": (1.0, math.copysign(1.0, slope)),
        "ugf_gain_db": (expected_tone_db, 20 * math.log10(abs(ratio))),
        "phase_margin_deg": (figures["phase_margin_deg"], 180 + math.degrees(np.angle(ratio))),
        "cm_shift_mv": (notes["cm error signed, lightest load (mV)"] + shift * 1e3, shifted),
        "swing_low_v": (figures["swing_low_v"], hand["swing_low_v"]),
        "swing_high_v": (figures["swing_high_v"], hand["swing_high_v"]),
        "noise_uvrms": (figures["noise_uvrms"], hand_noise_uvrms(gate_noise, gm)),
        "idd_ua": (figures["idd_ua"], design_current(RECORD) * 1e6),
        "dc_gain_ideal_loop_db": (figures["dc_gain_db"], ideal_figures["dc_gain_db"]),
        "phase_margin_ideal_loop_deg": (figures["phase_margin_deg"], ideal_figures["phase_margin_deg"]),
        "swing_low_ideal_loop_v": (figures["swing_low_v"], ideal_low),
        "swing_high_ideal_loop_v": (figures["swing_high_v"], ideal_high),
    }
    for name in NOISE_DEVICES:
        notes[f"gate noise of {name} alone (uV rms)"] = gate_noise[name] * 1e6
        notes[f"gm of {name} (uS)"] = gm[name] * 1e6
    for key, value in sorted(point["devices"].items(), key=lambda item: -item[1])[:10]:
        notes[f"input noise of {key} (uV rms)"] = value * 1e6
    return pairs, figures, notes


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
    DeviceRow("MPS3", "pswitch", "0.3u", "0.4u", 1, level=2.7),
]
SWITCHES = ("switch", "pswitch")


def run_devices(setting):
    """Operating points of the unit devices, one dict a row."""
    setting.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(setting.folder)
    deck = setting.folder / "ota_devices.sp"
    render("ota_devices.sp.j2", deck, header=setting.header, vdd=setting.vdd, rows=DEVICE_ROWS)
    log = run_ngspice(setting.folder, deck)
    table = []
    for row in DEVICE_ROWS:
        model = "pmos" if row.kind in ("pmos", "pswitch") else "nmos"
        prefix = f"@n.x{row.name.lower()}.nsg13_hv_{model}"
        names = [f"{prefix}[{quantity}]" for quantity in ("ids", "gm", "gds", "vth", "vdss", "cgg")]
        values = read_prints(log, [f"v(g_{row.name.lower()})", *names])
        current, gm, gds, vth, vdss, cgg = (values[name] for name in names)
        gate = values[f"v(g_{row.name.lower()})"]
        if row.kind == "switch":
            gate_source, drain_source = gate - row.level, 1e-3
        elif row.kind == "pswitch":
            gate_source, drain_source = row.level - gate, 1e-3
        else:
            gate_source, drain_source = (gate if model == "nmos" else setting.vdd - gate), row.vds
        table.append({
            "name": row.name, "size": f"{row.w}/{row.l} ng={row.ng}", "id_ua": abs(current) * 1e6,
            "vgs": gate_source, "vds": drain_source,
            "gm_us": gm * 1e6, "gds_ns": gds * 1e9, "gm_id": gm / abs(current) if current else math.nan,
            "gm_gds": gm / gds, "vth": abs(vth), "vdsat": abs(vdss), "cgg_ff": cgg * 1e15,
            "ron_kohm": 1e-3 / gds if row.kind in SWITCHES else math.nan,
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
        print(f"{name}: {value:.6g}" if isinstance(value, (int, float)) else f"{name}: {value}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
