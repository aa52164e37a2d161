"""Ideal-switch ngspice transient of a network, compared with its charge equations."""

import cmath
import dataclasses
import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from goplas.charge_equations import Analysis, ZdomainError
from goplas.netlist_reader import PHASES, format_value
from goplas.spice import ngspice_number

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "templates"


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
        table = np.array([[ngspice_number(field) for field in line.split()] for line in lines[1:] if line.strip()])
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
