"""Step 2: leapfrog equations mapped to stray-insensitive SC integrators."""

import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from goplas import approximation
from goplas.ladder import (LadderError, approximation_of, gain_constants, leapfrog, ladder_stage,
                           prototype_of, values_of)
from goplas.spec import load_spec

# Coupling branches of each integrator kind: sign, branch type, transfer phase
KINDS = {
    "inverting": {"sign": -1, "branch": "delay-free", "transfer_phase": "phi2"},
    "non-inverting": {"sign": 1, "branch": "delayed", "transfer_phase": "phi1"},
}
BRANCHES = ("delay-free", "delayed")
DAMPING = ("split", "delay-free", "delayed")
PHASES = ("phi1", "phi2")
MIN_CLOCK_RATIO = 10
HALF_POWER_DB = 10 * math.log10(2)

# The unit is the least capacitor that noise and matching allow, so a branch holds at least one unit, and
# a ratio below 1/600 would need an integrating capacitor larger than the whole filter's 600 units.
MAX_UNITS = 600

RESPONSE_MODEL = ("z-domain, ideal amplifiers: integrator charge equations at each branch's "
                  "sampling instant, half-period delays kept as z^-1/2")

# Frequency grid of the peak and edge searches
GRID_POINTS = 4001


class IntegratorError(LadderError):
    """An integrator mapping the SC network can't realise."""


# Kinds and phases
def check_kind(kind):
    if kind not in KINDS:
        raise IntegratorError(f"integrator kind: unknown {kind!r}, expected one of {', '.join(KINDS)}")
    return KINDS[kind]


def check_branch(branch):
    if branch not in BRANCHES:
        raise IntegratorError(f"branch type: unknown {branch!r}, expected one of {', '.join(BRANCHES)}")


def other_phase(phase):
    if phase not in PHASES:
        raise IntegratorError(f"phase: unknown {phase!r}, expected one of {', '.join(PHASES)}")
    return PHASES[1 - PHASES.index(phase)]


def default_kinds(order):
    return ["inverting" if k % 2 else "non-inverting" for k in range(1, order + 1)]


def check_kinds(kinds, order):
    if len(kinds) != order:
        raise IntegratorError(f"kinds: {len(kinds)} given for {order} integrators")
    for kind in kinds:
        check_kind(kind)
    for k in range(1, order):
        if kinds[k - 1] == kinds[k]:
            raise IntegratorError(f"kinds: integrators {k} and {k + 1} are both {kinds[k]}; adjacent "
                                  f"integrators must alternate so that each loop is an LDI pair")


def sampling(transfer_phase, branch, source_phase):
    """Sampling phase and delay in clock periods of one branch.

    A delayed branch samples in the phase before the transfer, half a period earlier. A source
    that settles in another phase than the sampling one has held its value for half a period.
    source_phase None is the filter input.
    """
    check_branch(branch)
    sample_phase = transfer_phase if branch == "delay-free" else other_phase(transfer_phase)
    delay = 0.0 if branch == "delay-free" else 0.5
    if source_phase is not None and source_phase != sample_phase:
        delay += 0.5
    return sample_phase, delay


# Mapping
def output_signs(constants, states, kinds):
    """Sign of each integrator output against its ladder state, the last one +1."""
    signs = [0] * len(states)
    signs[-1] = 1
    for k in range(len(states) - 2, -1, -1):
        coupling = constants[states[k]][states[k + 1]]
        signs[k] = KINDS[kinds[k]]["sign"] * signs[k + 1] * (1 if coupling > 0 else -1)
    return signs


def branch(source, role, sign, branch_type, transfer_phase, source_phase, ratio):
    sample_phase, delay = sampling(transfer_phase, branch_type, source_phase)
    return {"source": source, "role": role, "sign": sign, "type": branch_type,
            "sample_phase": sample_phase, "delay_periods": delay, "ratio_unscaled": ratio}


def map_integrators(constants, states, omega_n, clock_period, kinds=None, damping="split"):
    """Integrators with unscaled ratios C_branch/C_int; the last integrator's output is Vout."""
    order = len(states)
    kinds = default_kinds(order) if kinds is None else list(kinds)
    check_kinds(kinds, order)
    if damping not in DAMPING:
        raise IntegratorError(f"damping: unknown {damping!r}, expected one of {', '.join(DAMPING)}")
    step = omega_n * clock_period
    signs = output_signs(constants, states, kinds)
    phases = [KINDS[kind]["transfer_phase"] for kind in kinds]

    integrators = []
    for k, (state, kind) in enumerate(zip(states, kinds)):
        transfer_phase = phases[k]
        branches = []
        for source, constant in constants[state].items():
            ratio = abs(constant) * step
            if source == "Vin":
                sign = signs[k] * (1 if constant > 0 else -1)
                branch_type = "delayed" if sign > 0 else "delay-free"
                branches.append(branch("vin", "input", sign, branch_type, transfer_phase, None, ratio))
                continue

            j = states.index(source)
            sign = signs[k] * signs[j] * (1 if constant > 0 else -1)
            if j == k:
                if damping == "split":
                    for branch_type in BRANCHES:
                        branches.append(branch(f"int{k + 1}", "damping", sign, branch_type,
                                               transfer_phase, transfer_phase, ratio / 2))
                else:
                    branches.append(branch(f"int{k + 1}", "damping", sign, damping,
                                           transfer_phase, transfer_phase, ratio))
                continue

            if sign != KINDS[kind]["sign"]:
                raise IntegratorError(f"integrator {k + 1}: input from {source} has sign {sign:+d}, "
                                      f"a {kind} integrator takes {KINDS[kind]['sign']:+d}")
            branches.append(branch(f"int{j + 1}", "coupling", sign, KINDS[kind]["branch"],
                                   transfer_phase, phases[j], ratio))

        integrators.append({
            "index": k + 1,
            "state": state,
            "output_sign": signs[k],
            "kind": kind,
            "transfer_phase": transfer_phase,
            "samples_on": transfer_phase if kind == "inverting" else other_phase(transfer_phase),
            "branches": branches,
        })
    return integrators


# z-domain response
def source_index(source, order):
    if source == "vin":
        return None
    if source.startswith("int") and source[3:].isdigit() and 1 <= int(source[3:]) <= order:
        return int(source[3:]) - 1
    raise IntegratorError(f"branch source: unknown node {source!r}")


def node_responses(integrators, clock_period, frequencies_hz, ratio_key="ratio_unscaled"):
    """Y_k / Vin of every integrator output, shape (order, len(frequencies))."""
    frequencies = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    order = len(integrators)
    phase = 2j * np.pi * frequencies * clock_period
    matrix = np.zeros((frequencies.size, order, order), dtype=complex)
    drive = np.zeros((frequencies.size, order), dtype=complex)
    for k, integrator in enumerate(integrators):
        check_kind(integrator["kind"])
        matrix[:, k, k] += 1 - np.exp(-phase)
        for item in integrator["branches"]:
            check_branch(item["type"])
            weight = item["sign"] * item[ratio_key] * np.exp(-phase * item["delay_periods"])
            j = source_index(item["source"], order)
            if j is None:
                drive[:, k] += weight
            else:
                matrix[:, k, j] -= weight
    return np.linalg.solve(matrix, drive[..., None])[..., 0].T


def output_response(integrators, clock_period, frequencies_hz, ratio_key="ratio_unscaled"):
    return node_responses(integrators, clock_period, frequencies_hz, ratio_key)[-1]


def search_grid(clock_period):
    nyquist = 0.5 / clock_period
    linear = np.linspace(0.0, nyquist, GRID_POINTS)
    logarithmic = np.geomspace(nyquist * 1e-5, nyquist, GRID_POINTS)
    return np.unique(np.concatenate([linear, logarithmic]))


def peak_gains(integrators, clock_period, ratio_key="ratio_unscaled"):
    """Peak |Y_k / Vin| from 0 to fs/2 of every integrator, with its frequency in Hz."""
    grid = search_grid(clock_period)
    magnitudes = np.abs(node_responses(integrators, clock_period, grid, ratio_key))
    peaks = []
    for k, row in enumerate(magnitudes):
        if not np.all(np.isfinite(row)):
            raise IntegratorError(f"integrator {k + 1}: response is not finite")
        best = int(np.argmax(row))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
        peak, frequency = row[best], grid[best]
        if high > low:
            found = minimize_scalar(
                lambda f: -abs(node_responses(integrators, clock_period, [f], ratio_key)[k, 0]),
                bounds=(low, high), method="bounded", options={"xatol": 1e-9 * (high - low) + 1e-12})
            if -found.fun > peak:
                peak, frequency = -found.fun, float(found.x)
        peaks.append((float(peak), float(frequency)))
    return peaks


def loss_frequency(integrators, clock_period, loss_db, ratio_key="ratio_unscaled"):
    """Highest frequency in Hz where the output falls through loss_db below its DC gain.

    Chebyshev ripple touches A_PB inside the passband, so we take the last crossing, not the first.
    """
    dc = abs(output_response(integrators, clock_period, [0.0], ratio_key)[0])
    target = dc * 10 ** (-loss_db / 20)
    grid = search_grid(clock_period)
    magnitudes = np.abs(output_response(integrators, clock_period, grid, ratio_key))
    above = np.nonzero(magnitudes > target)[0]
    if above[-1] == grid.size - 1:
        raise IntegratorError(f"response: the output never falls {loss_db:g} dB below DC up to fs/2")
    index = above[-1]
    return brentq(lambda f: abs(output_response(integrators, clock_period, [f], ratio_key)[0]) - target,
                  grid[index], grid[index + 1], xtol=1e-9)


# Dynamic-range scaling
def scale_dynamic_range(integrators, clock_period):
    """Set ratio_scaled so every integrator peaks at the output's peak gain."""
    peaks = peak_gains(integrators, clock_period)
    target = peaks[-1][0]
    factors = [target / peak for peak, _ in peaks]
    order = len(integrators)
    for k, integrator in enumerate(integrators):
        integrator["peak_unscaled"] = peaks[k][0]
        integrator["peak_frequency_hz"] = peaks[k][1]
        integrator["scale"] = factors[k]
        for item in integrator["branches"]:
            j = source_index(item["source"], order)
            source_factor = 1.0 if j is None else factors[j]
            item["ratio_scaled"] = item["ratio_unscaled"] * factors[k] / source_factor
    return integrators


# Record stage
def clock_frequency(values):
    if values.get("clock_hz") is not None:
        clock = values["clock_hz"]
    elif values.get("clock_period") is not None:
        period = values["clock_period"]
        if isinstance(period, bool) or not isinstance(period, (int, float)) or not period > 0:
            raise IntegratorError(f"clock.period: expected a positive number, got {period!r}")
        clock = 1 / period
    else:
        raise IntegratorError("spec: no clock_period or clock_hz")
    if isinstance(clock, bool) or not (isinstance(clock, (int, float)) and math.isfinite(clock) and clock > 0):
        raise IntegratorError(f"clock.period: expected a positive frequency, got {clock!r} Hz")
    return float(clock)


def check_clock(clock_hz, edge_hz, stopband_hz=None):
    if clock_hz < MIN_CLOCK_RATIO * edge_hz:
        raise IntegratorError(f"clock.period: the clock {clock_hz:g} Hz is below {MIN_CLOCK_RATIO} times the "
                              f"filter edge {edge_hz:g} Hz")

    # A sampled response repeats about half the clock, so a stopband edge there reads an alias.
    if stopband_hz is not None and stopband_hz >= clock_hz / 2:
        raise IntegratorError(f"clock.period: the stopband edge {stopband_hz:g} Hz is at or above half the "
                              f"clock ({clock_hz / 2:g} Hz), where the sampled response repeats")


def check_ratios(integrators, clock_hz, ratio_key):
    """Refuse a clock so fast that a capacitor ratio falls below one unit in MAX_UNITS."""
    try:
        ratios = [item[ratio_key] for integrator in integrators for item in integrator["branches"]]
    except (KeyError, TypeError):
        raise IntegratorError(f"integrators: a branch without {ratio_key}") from None
    if not ratios or not all(isinstance(ratio, (int, float)) and math.isfinite(ratio) for ratio in ratios):
        raise IntegratorError(f"integrators: expected finite {ratio_key} values, got {ratios!r}")
    smallest = min(ratios)
    if smallest * MAX_UNITS >= 1:
        return

    # every ratio goes as the clock period, the scaled ones nearly so
    fastest = clock_hz * smallest * MAX_UNITS
    if ratio_key == "ratio_unscaled":
        kind, limit = "an unscaled", f"at most {fastest:.4g} Hz before dynamic-range scaling moves that limit"
    else:
        kind, limit = "a scaled", f"at most about {fastest:.4g} Hz"
    raise IntegratorError(f"clock.period: {1 / clock_hz:g} s ({clock_hz:g} Hz) gives {kind} capacitor ratio "
                          f"of {smallest:.3g}, below 1/{MAX_UNITS}, which needs more than the whole filter's "
                          f"{MAX_UNITS} units; the clock must be {limit}")


def integrators_stage(record, spec, kinds=None, damping="split"):
    """The integrators object of the design record."""
    if "ladder" not in record:
        raise IntegratorError("record: no ladder object; the ladder stage runs first")
    ladder = record["ladder"]
    values = values_of(spec)
    approximation = approximation_of(record)
    omega_n = ladder["omega_n"]
    omega_pb = approximation.get("omega_pb", values.get("omega_pb"))
    omega_sb = approximation.get("omega_sb", values.get("omega_sb"))
    clock_hz = clock_frequency(values)
    edge_hz = max(omega_n, omega_pb or 0.0) / (2 * math.pi)
    check_clock(clock_hz, edge_hz, None if omega_sb is None else omega_sb / (2 * math.pi))
    clock_period = 1 / clock_hz

    proto = prototype_of(ladder)
    system = leapfrog(proto.order)
    states = [str(state) for state in system.states]
    constants = gain_constants(system, proto)
    integrators = map_integrators(constants, states, omega_n, clock_period, kinds, damping)
    check_ratios(integrators, clock_hz, "ratio_unscaled")
    scale_dynamic_range(integrators, clock_period)
    check_ratios(integrators, clock_hz, "ratio_scaled")

    # response of the scaled network
    dc = output_response(integrators, clock_period, [0.0], "ratio_scaled")[0].real
    peaks_scaled = peak_gains(integrators, clock_period, "ratio_scaled")
    response = {
        "model": RESPONSE_MODEL,
        "dc_gain": dc,
        "dc_gain_db": 20 * math.log10(abs(dc)),
        "gain_sign": 1 if dc > 0 else -1,
        "edge_3db_hz": loss_frequency(integrators, clock_period, HALF_POWER_DB, "ratio_scaled"),
        "passband_edge_hz": loss_frequency(integrators, clock_period, ladder["a_pb_db"], "ratio_scaled"),
        "peak_gains_scaled": [peak for peak, _ in peaks_scaled],
    }
    if omega_sb is not None:
        stop_hz = omega_sb / (2 * math.pi)
        gain = abs(output_response(integrators, clock_period, [stop_hz], "ratio_scaled")[0])
        response["stopband_hz"] = stop_hz
        response["loss_at_stopband_db"] = 20 * math.log10(abs(dc) / gain)

    return {
        "clock_hz": clock_hz,
        "omega_n_t": omega_n * clock_period,
        "damping": damping,
        "integrators": integrators,
        "response": response,
    }


# Summary
def summary(ladder, result):
    lines = [f"{ladder['response']} order {ladder['order']}, A_PB {ladder['a_pb_db']:g} dB, "
             f"omega_n {ladder['omega_n']:.6g} rad/s ({ladder['omega_n'] / (2 * math.pi):.2f} Hz), "
             f"clock {result['clock_hz']:g} Hz",
             "g " + " ".join(f"{value:.4f}" for value in ladder["g"]),
             "integrator  state  kind           transfer  source  role      sign  type        "
             "delay  unscaled  scaled"]
    for integrator in result["integrators"]:
        for item in integrator["branches"]:
            lines.append(f"{integrator['index']:<11d} {integrator['state']:<6} {integrator['kind']:<14} "
                         f"{integrator['transfer_phase']:<9} {item['source']:<7} {item['role']:<9} "
                         f"{item['sign']:+d}    {item['type']:<11} {item['delay_periods']:<6.1f} "
                         f"{item['ratio_unscaled']:<9.5f} {item['ratio_scaled']:.5f}")
    response = result["response"]
    lines.append(f"DC gain {response['dc_gain']:+.5f} ({response['dc_gain_db']:.3f} dB), "
                 f"-3 dB edge {response['edge_3db_hz']:.2f} Hz, "
                 f"A_PB edge {response['passband_edge_hz']:.2f} Hz")
    if "loss_at_stopband_db" in response:
        lines.append(f"loss at {response['stopband_hz']:.1f} Hz {response['loss_at_stopband_db']:.2f} dB")
    lines.append("peak gains unscaled " + " ".join(f"{item['peak_unscaled']:.4f}"
                                                   for item in result["integrators"]))
    lines.append("peak gains scaled   " + " ".join(f"{peak:.4f}" for peak in response["peak_gains_scaled"]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplas.integrators",
                                     description="Print the ladder and integrators of a specification")
    parser.add_argument("spec", help="design TOML, e.g. designs/lpf5.toml")
    parser.add_argument("--damping", default="split", choices=DAMPING)
    arguments = parser.parse_args(argv)

    # SpecError and LadderError are both ValueErrors
    try:
        spec, _ = load_spec(arguments.spec)
        record = {"approximation": approximation.stage({}, spec)}
        record["ladder"] = ladder_stage(record, spec)
        result = integrators_stage(record, spec, damping=arguments.damping)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(summary(record["ladder"], result))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
