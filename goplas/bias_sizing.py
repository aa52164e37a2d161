"""Bias stage: the beta-multiplier reference, its start-up and the five OTA bias outputs, sized by gm/ID.

A PMOS pair with a K:1 width ratio and an rppd resistor in the source of the wide device sets the
current, an NMOS mirror closes the loop, and five copies of the mirror sink each OTA's reference
current out of its ibias diode. The loop is solved at every locked corner from the committed tables.
"""

import argparse
import functools
import json
import math
import re
import sys
from pathlib import Path

from goplas import ota_sizing
from goplas.ota_sizing import NMOS, PMOS, OtaSizingError, bias_at_density, bias_at_vgs, grid, look
from goplas.record import check_row, held_flags, miss_text
from goplas.record import entry as record_entry
from goplas.record import positive as record_positive

CORNERS = ("tt", "slow_hot", "fast_cold")
DESIGN_CORNER = "tt"
TEMPERATURE_C = {"tt": 27.0, "slow_hot": 125.0, "fast_cold": -40.0}
RES_CORNER = {"tt": "typ", "slow_hot": "wcs", "fast_cold": "wcs"}
VDD_V = ota_sizing.VDD_V
OUTPUTS = ("ib1", "ib2", "ib3", "ib4", "ib5")

# Reference pair: moderate inversion at tt, long enough that the wide device's larger VSD hardly counts
REFERENCE_GM_ID = 12.0
REFERENCE_LENGTH_UM = 4.0
REFERENCE_FINGERS = 2
MULTIPLIER_K = 4

# NMOS mirror and outputs: one finger size, long L against the 1.5 V of VDS between the diode and an output
MIRROR_GM_ID = 8.0
MIRROR_LENGTH_UM = 8.0
MIRROR_FINGERS = 4

# Start-up: a stack of PMOS diodes pulls the injector's gate up, one mirror finger pulls it down
PULLUP_COUNT = 4
PULLUP_W_UM = 0.3
PULLUP_L_UM = 8.0
SENSE_FINGERS = 1
INJECTOR_W_UM = 0.5
INJECTOR_L_UM = 2.0
SENSE_LIMIT = 0.10
RELEASE_LIMIT = 0.25
STARTUP_LIMIT_S = 100e-6

# rppd as the kit's model has it: sheet resistance by corner, a head resistance of rzspec/w at each
# end, and a width that the model widens by twice 6 nm
SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
HEAD_OHM_UM = 35.0
HEAD_TC1 = -950e-6
RPPD_WIDENING_UM = 0.012
RPPD_NOMINAL_C = 27.0
RPPD_W_UM = 0.5
SEGMENT_MAX_UM = 20.0

# The loop solution is held to the design current at tt, and the band keeps this much room on both
# sides for the difference between the tables and the simulator
DESIGN_TOLERANCE = 0.005
PREDICTION_MARGIN_PCT = 5.0
BAND_STEP_PCT = 5.0

TOPOLOGY = ("beta multiplier: PMOS pair 1:K with the rppd in the source of the wide device, which sits in "
            "its own n-well tied to its source; NMOS mirror below; five NMOS copies of the mirror as outputs")
REASON = ("The PMOS core puts the resistor at vdd, so the wide device can have its own n-well at its "
          "source and the gm/ID tables (body on source) hold for it without a body-effect correction. "
          "The NMOS copies then sink current out of each OTA's PMOS ibias diode, which is what the OTA "
          "needs. The mirror device in the diode branch (MNA) has its drain near vdd minus one PMOS VSG, "
          "as the outputs have at an OTA's diode, so the outputs copy MNA rather than the NMOS diode, and "
          "L = 8 um keeps the remaining VDS difference under 1%. The reference pair is in moderate "
          "inversion: in strong inversion the current follows 1/(mu R^2) and falls further at fast_cold, "
          "and in weak inversion the drop across R is only a few tens of mV, so that threshold mismatch "
          "moves the current more.")


class BiasSizingError(ValueError):
    """A record or a table that gives no bias sizing."""


positive = functools.partial(record_positive, error=BiasSizingError)
entry = functools.partial(record_entry, error=BiasSizingError)


# Resistor
def segment_ohm(length_um, width_um, res_corner, temperature_c):
    """One rppd segment at a resistor corner and temperature, as the kit's model computes it."""
    delta = temperature_c - RPPD_NOMINAL_C
    body = SHEET_OHM[res_corner] * length_um / (width_um + RPPD_WIDENING_UM)
    heads = 2 * HEAD_OHM_UM / width_um
    return body * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2) + heads * (1 + HEAD_TC1 * delta)


def resistor_for(value_ohm, width_um=RPPD_W_UM, segment_max_um=SEGMENT_MAX_UM):
    """Segments, segment length and value by corner of a series rppd of value_ohm at tt."""
    heads = 2 * HEAD_OHM_UM / width_um
    squares = value_ohm / SHEET_OHM["typ"]
    total_um = squares * (width_um + RPPD_WIDENING_UM)
    segments = max(1, math.ceil(total_um / segment_max_um))
    # each segment brings its own two heads
    for _ in range(4):
        length = (value_ohm / segments - heads) * (width_um + RPPD_WIDENING_UM) / SHEET_OHM["typ"]
        if length <= segment_max_um:
            break
        segments += 1
    if length <= 0:
        raise BiasSizingError(f"rppd of {value_ohm:g} ohm is shorter than its heads at w = {width_um:g} um")
    length = grid(length)
    values = {corner: segments * segment_ohm(length, width_um, RES_CORNER[corner], TEMPERATURE_C[corner])
              for corner in CORNERS}
    return {"model": "rppd", "w_um": width_um, "l_um": length, "segments": segments, "value_ohm": values,
            "squares": segments * length / (width_um + RPPD_WIDENING_UM), "target_ohm": value_ohm}


# Devices
def table_call(function, *arguments):
    try:
        return function(*arguments)
    except OtaSizingError as error:
        raise BiasSizingError(str(error)) from None


def density_at(model, corner, l_um, density):
    """gm/ID, |VGS| and gds/ID of a device at a current density, as the tables give them at |VDS| 1 V."""
    gm_id = table_call(bias_at_density, model, corner, l_um, density)
    vgs = table_call(look, model, corner, l_um, gm_id, "vgs_v")
    gm_gds = table_call(look, model, corner, l_um, gm_id, "gm_gds")
    return gm_id, vgs, gm_id / gm_gds


def at_vds(model, corner, l_um, current_a, width_um, vds):
    """gm/ID, |VGS| and gds/ID of a device at its own |VDS|, by the table's output conductance."""
    density = current_a / width_um
    scale = 1.0
    for _ in range(6):
        gm_id, vgs, gds_id = density_at(model, corner, l_um, density / scale)
        scale = 1 + (vds(vgs) - ota_sizing.gmid.VDS_V) * gds_id
    return gm_id, vgs, gds_id, scale


def sizes():
    """Device sizes from the operating points at tt; widths on the layout grid."""
    unit = ota_sizing.REFERENCE_A
    reference_density = table_call(look, PMOS, DESIGN_CORNER, REFERENCE_LENGTH_UM, REFERENCE_GM_ID,
                                   "id_per_w_a_per_um")
    reference_finger = grid(unit / reference_density / REFERENCE_FINGERS)
    mirror_density = table_call(look, NMOS, DESIGN_CORNER, MIRROR_LENGTH_UM, MIRROR_GM_ID, "id_per_w_a_per_um")
    mirror_finger = grid(unit / mirror_density / MIRROR_FINGERS)
    for name, width in (("reference", reference_finger), ("mirror", mirror_finger)):
        if not ota_sizing.FINGER_MIN_UM <= width <= ota_sizing.FINGER_MAX_UM:
            raise BiasSizingError(f"{name} finger of {width:g} um is outside {ota_sizing.FINGER_MIN_UM:g} to "
                                  f"{ota_sizing.FINGER_MAX_UM:g} um")

    devices = {
        "MPA": (PMOS, "reference diode", reference_finger, REFERENCE_LENGTH_UM, REFERENCE_FINGERS),
        "MPR": (PMOS, f"degenerated device, K = {MULTIPLIER_K}, own n-well at its source", reference_finger,
                REFERENCE_LENGTH_UM, MULTIPLIER_K * REFERENCE_FINGERS),
        "MNA": (NMOS, "mirror, diode branch", mirror_finger, MIRROR_LENGTH_UM, MIRROR_FINGERS),
        "MNB": (NMOS, "mirror diode", mirror_finger, MIRROR_LENGTH_UM, MIRROR_FINGERS),
    }
    for k, net in enumerate(OUTPUTS, start=1):
        devices[f"MNO{k}"] = (NMOS, f"output {net}", mirror_finger, MIRROR_LENGTH_UM, MIRROR_FINGERS)
    devices["MNI"] = (NMOS, "start-up injector", INJECTOR_W_UM, INJECTOR_L_UM, 1)
    devices["MNK"] = (NMOS, "start-up sense", mirror_finger, MIRROR_LENGTH_UM, SENSE_FINGERS)
    for k in range(1, PULLUP_COUNT + 1):
        devices[f"MPU{k}"] = (PMOS, "start-up pull-up diode, own n-well at its source", PULLUP_W_UM,
                              PULLUP_L_UM, 1)
    return {name: {"model": model, "role": role, "w_um": grid(finger * fingers), "l_um": length, "ng": fingers}
            for name, (model, role, finger, length, fingers) in devices.items()}


def ota_diode_width():
    """Width of the OTA's ibias diode, which the outputs drive; the OTA stage sizes it the same way."""
    finger = ota_sizing.unit_width(PMOS, ota_sizing.LOAD_LENGTH_UM, ota_sizing.LOAD_GM_ID,
                                   ota_sizing.REFERENCE_A / ota_sizing.BIAS_FINGERS)
    return grid(finger * ota_sizing.BIAS_FINGERS)


# Loop
def branches(devices, corner, resistor_ohm, loop_a):
    """Both branches at a loop current loop_a (MNB's), and what the loop's equation leaves over."""
    mpa, mpr, mna, mnb = (devices[name] for name in ("MPA", "MPR", "MNA", "MNB"))
    _, vbn, mirror_gds, mnb_scale = at_vds(NMOS, corner, MIRROR_LENGTH_UM, loop_a, mnb["w_um"], lambda v: v)

    # MNA copies MNB at the drain voltage vbp, which the diode branch's own current sets
    diode_a, vsg_a = loop_a, 0.0
    for _ in range(8):
        vbp = VDD_V - vsg_a
        diode_a = loop_a * mna["w_um"] / mnb["w_um"] * (1 + (vbp - 1) * mirror_gds) / mnb_scale
        reference_gm_id, vsg_a, _, _ = at_vds(PMOS, corner, REFERENCE_LENGTH_UM, diode_a, mpa["w_um"], lambda v: v)
    vbp = VDD_V - vsg_a

    drop = loop_a * resistor_ohm
    _, vsg_r, _, _ = at_vds(PMOS, corner, REFERENCE_LENGTH_UM, loop_a, mpr["w_um"],
                            lambda v: VDD_V - drop - vbn)
    return {"loop_a": loop_a, "diode_a": diode_a, "vbn_v": vbn, "vbp_v": vbp, "vsg_a_v": vsg_a,
            "vsg_r_v": vsg_r, "drop_v": drop, "mirror_gds_per_v": mirror_gds, "mnb_scale": mnb_scale,
            "reference_gm_id_per_v": reference_gm_id, "residual_v": drop - (vsg_a - vsg_r)}


def solve(devices, corner, resistor_ohm, design_a=ota_sizing.REFERENCE_A):
    """The loop's operating point at a corner: the current at which I R equals the VSG difference."""
    low, high = design_a / 4, design_a * 4
    for _ in range(60):
        middle = math.sqrt(low * high)
        if branches(devices, corner, resistor_ohm, middle)["residual_v"] < 0:
            low = middle
        else:
            high = middle
    point = branches(devices, corner, resistor_ohm, math.sqrt(low * high))
    if abs(point["residual_v"]) > 1e-6:
        raise BiasSizingError(f"{corner}: the loop has no solution between {design_a / 4:g} and {design_a * 4:g} A")

    # outputs copy MNA at the OTA diode's drain voltage
    output_a, diode_width = point["diode_a"], ota_diode_width()
    for _ in range(8):
        _, vsg_ota, _, _ = at_vds(PMOS, corner, ota_sizing.LOAD_LENGTH_UM, output_a, diode_width, lambda v: v)
        output_v = VDD_V - vsg_ota
        output_a = (point["diode_a"] * devices["MNO1"]["w_um"] / devices["MNA"]["w_um"]
                    * (1 + (output_v - 1) * point["mirror_gds_per_v"]) / (1 + (point["vbp_v"] - 1)
                                                                          * point["mirror_gds_per_v"]))
    point["output_a"], point["output_v"] = output_a, output_v
    return point


def design_resistor(devices, design_a):
    """Resistor value that makes the outputs' current design_a at tt: the hand value, then refined."""
    mpa, mpr = devices["MPA"], devices["MPR"]
    _, vsg_a, _ = density_at(PMOS, DESIGN_CORNER, REFERENCE_LENGTH_UM, design_a / mpa["w_um"])
    _, vsg_r, _ = density_at(PMOS, DESIGN_CORNER, REFERENCE_LENGTH_UM, design_a / mpr["w_um"])
    hand = {"vsg_a_v": vsg_a, "vsg_r_v": vsg_r, "ohm": (vsg_a - vsg_r) / design_a}
    value = hand["ohm"]
    for _ in range(20):
        output = solve(devices, DESIGN_CORNER, value, design_a)["output_a"]
        if abs(output / design_a - 1) < 1e-5:
            break
        # I R stays near the VSG difference, so R scales about as the current
        value *= output / design_a
    return hand, value


# Start-up
def startup(devices, corner):
    """Static current of the pull-up stack with the injector's gate pulled low, and the release point."""
    stack = devices["MPU1"]
    per_diode = VDD_V / PULLUP_COUNT
    gm_id = table_call(bias_at_vgs, PMOS, corner, PULLUP_L_UM, per_diode)
    density = table_call(look, PMOS, corner, PULLUP_L_UM, gm_id, "id_per_w_a_per_um")
    sense_a = density * stack["w_um"]
    ratio = devices["MNB"]["w_um"] / devices["MNK"]["w_um"]
    return {"sense_a": sense_a, "per_diode_v": per_diode, "release_loop_a": sense_a * ratio,
            "sense_ratio": ratio}


def band(ratios, margin_pct=PREDICTION_MARGIN_PCT, step_pct=BAND_STEP_PCT):
    """Band in percent around the design current that holds every predicted corner with margin_pct to spare."""
    low = (min(ratios) - 1) * 100 - margin_pct
    high = (max(ratios) - 1) * 100 + margin_pct
    return {"low_pct": min(0.0, math.floor(low / step_pct) * step_pct),
            "high_pct": max(0.0, math.ceil(high / step_pct) * step_pct)}


def stage_checks(design_a, band_pct, predicted, startup_figures, margin_pct=PREDICTION_MARGIN_PCT):
    """Checks of the bias: the design current at tt, the band over the corners, the start-up's currents."""
    percent = {corner: (predicted[corner] / design_a - 1) * 100 for corner in CORNERS}
    lowest = min(CORNERS, key=lambda corner: percent[corner])
    highest = max(CORNERS, key=lambda corner: percent[corner])
    release = max(startup_figures[corner]["release_loop_a"] for corner in CORNERS)
    sense = max(startup_figures[corner]["sense_a"] for corner in CORNERS)
    return [
        check_row("design_error_pct", percent[DESIGN_CORNER], "%", "output current at tt against the OTA's "
                  "reference current", low=-DESIGN_TOLERANCE * 100, high=DESIGN_TOLERANCE * 100),
        check_row("lowest_corner_pct", percent[lowest], "%", f"least predicted output current ({lowest}) against "
                  f"the band's low end with {margin_pct:g} points to spare", key="bias.band.low_pct",
                  low=band_pct["low_pct"] + margin_pct),
        check_row("highest_corner_pct", percent[highest], "%", f"largest predicted output current ({highest}) "
                  f"against the band's high end with {margin_pct:g} points to spare", key="bias.band.high_pct",
                  high=band_pct["high_pct"] - margin_pct),
        check_row("sense_fraction", sense / design_a, "", "static current of the start-up's sense branch "
                  "against one output's current, largest corner", high=SENSE_LIMIT),
        check_row("release_fraction", release / design_a, "", "loop current at which the injector releases "
                  "against the design current, largest corner", high=RELEASE_LIMIT),
    ]


def judged(bias):
    return list(bias["checks"])


def misses(bias):
    return [row for row in bias["checks"] if not row["pass"]]


def miss_line(row):
    return miss_text("bias", {"key": "bias", **row}, lambda value: f"{value:.4g} {row['unit']}".rstrip())


def hand_calculations(devices, hand, resistor, predicted, startup_figures, band_pct):
    tt = predicted[DESIGN_CORNER]
    mpa, mpr = devices["MPA"], devices["MPR"]
    slow, fast = predicted["slow_hot"], predicted["fast_cold"]
    figures = startup_figures[DESIGN_CORNER]
    return {
        "reference": (f"MPA at gm/ID {REFERENCE_GM_ID:g} /V and L = {REFERENCE_LENGTH_UM:g} um carries "
                      f"{ota_sizing.REFERENCE_A * 1e6:g} uA in {mpa['w_um']:g} um; MPR is {MULTIPLIER_K} times "
                      f"as wide ({mpr['w_um']:g} um). By the table at |VDS| 1 V, VSG_A = {hand['vsg_a_v']:.4f} V "
                      f"and VSG_R = {hand['vsg_r_v']:.4f} V at 1 uA, so R = (VSG_A - VSG_R)/I = "
                      f"{hand['ohm'] / 1e3:.2f} kOhm; with each device's own VDS and the mirror's gds the loop "
                      f"gives the design current at {resistor['target_ohm'] / 1e3:.2f} kOhm"),
        "resistor": (f"{resistor['target_ohm'] / 1e3:.2f} kOhm / {SHEET_OHM['typ']:g} ohm/sq is "
                     f"{resistor['target_ohm'] / SHEET_OHM['typ']:.1f} squares of rppd; at w = "
                     f"{resistor['w_um']:g} um (drawn {RPPD_WIDENING_UM:g} um wider by the model) and "
                     f"{2 * HEAD_OHM_UM / resistor['w_um']:g} ohm of heads a segment, {resistor['segments']} "
                     f"segments of {resistor['l_um']:g} um"),
        "corners": (f"the loop solved with each corner's tables and R: slow_hot "
                    f"R = {slow['resistor_ohm'] / 1e3:.2f} kOhm, MPA at gm/ID {slow['reference_gm_id_per_v']:.2f} /V, "
                    f"{slow['output_a'] * 1e6:.3f} uA; fast_cold R = {fast['resistor_ohm'] / 1e3:.2f} kOhm, "
                    f"gm/ID {fast['reference_gm_id_per_v']:.2f} /V, {fast['output_a'] * 1e6:.3f} uA; band "
                    f"{band_pct['low_pct']:+g}% to {band_pct['high_pct']:+g}% with {PREDICTION_MARGIN_PCT:g} "
                    f"points kept for the prediction's error"),
        "startup": (f"{PULLUP_COUNT} PMOS diodes of {PULLUP_W_UM:g}/{PULLUP_L_UM:g} um share 3.3 V, "
                    f"{figures['per_diode_v']:.3f} V each, {figures['sense_a'] * 1e9:.1f} nA at tt; MNK is "
                    f"{SENSE_FINGERS} of MNB's {MIRROR_FINGERS} fingers, so it takes that current when the loop "
                    f"carries {figures['sense_ratio']:g} times as much, {figures['release_loop_a'] * 1e9:.0f} nA"),
    }


def bias_stage(record, spec):
    """The bias object of the design record; it reads nothing but the OTA's reference current."""
    design_a = ota_sizing.REFERENCE_A
    devices = sizes()
    hand, value_ohm = design_resistor(devices, design_a)
    resistor = resistor_for(value_ohm)
    points = {corner: solve(devices, corner, resistor["value_ohm"][corner], design_a) for corner in CORNERS}
    predicted = {corner: {"output_a": point["output_a"],
                          "resistor_ohm": resistor["value_ohm"][corner],
                          "reference_gm_id_per_v": point["reference_gm_id_per_v"],
                          "loop_a": point["loop_a"], "diode_branch_a": point["diode_a"],
                          "vbn_v": point["vbn_v"], "vbp_v": point["vbp_v"], "vsg_a_v": point["vsg_a_v"],
                          "vsg_r_v": point["vsg_r_v"], "output_v": point["output_v"],
                          "temperature_c": TEMPERATURE_C[corner], "res": RES_CORNER[corner]}
                 for corner, point in points.items()}
    startup_figures = {corner: startup(devices, corner) for corner in CORNERS}
    band_pct = band([predicted[corner]["output_a"] / design_a for corner in CORNERS])
    checks = stage_checks(design_a, band_pct, {c: predicted[c]["output_a"] for c in CORNERS}, startup_figures)
    return {
        "topology": TOPOLOGY,
        "reason": REASON,
        "output_a": design_a,
        "outputs": list(OUTPUTS),
        "band": band_pct,
        "prediction_margin_pct": PREDICTION_MARGIN_PCT,
        "predicted": predicted,
        "startup_limit_s": STARTUP_LIMIT_S,
        "choices": {"reference_gm_id": REFERENCE_GM_ID, "reference_length_um": REFERENCE_LENGTH_UM,
                    "multiplier_k": MULTIPLIER_K, "mirror_gm_id": MIRROR_GM_ID,
                    "mirror_length_um": MIRROR_LENGTH_UM, "design_corner": DESIGN_CORNER,
                    "ota_diode_w_um": ota_diode_width(), "ota_diode_l_um": ota_sizing.LOAD_LENGTH_UM},
        "devices": devices,
        "resistor": {**resistor, "hand_ohm": hand["ohm"]},
        "startup": {
            "injector": "MNI pulls the PMOS gates (vbp) to vss while its gate (su) is high",
            "sense": (f"{PULLUP_COUNT} PMOS diodes from vdd pull su up; MNK, a copy of the mirror at "
                      f"{SENSE_FINGERS} of {MIRROR_FINGERS} fingers, pulls it down once the loop conducts"),
            "sense_current_a": {corner: startup_figures[corner]["sense_a"] for corner in CORNERS},
            "release_loop_a": {corner: startup_figures[corner]["release_loop_a"] for corner in CORNERS},
            "release_point": ("the loop current at which MNK sinks the whole pull-up current, MNB's width over "
                              "MNK's times the stack's current; above it su falls to a few mV and MNI is off"),
            "table_note": ("the tables are drawn at W = 10 um; the 0.3 um diodes of the stack carry 1.4 to 1.7 "
                           "times the table's current in ngspice, which the limit of a tenth leaves room for"),
            "release_choice": (f"one finger of the mirror's {MIRROR_FINGERS} puts the release near a tenth of "
                               f"the design current, where the loop already drives its own current up, and leaves "
                               f"su pulled low by several times the stack's current at the operating point"),
        },
        "hand": hand_calculations(devices, hand, resistor, predicted, startup_figures, band_pct),
        "checks": checks,
    }


def record_checks(record):
    """The bias checks, judged again from the record's figures; a missing or garbled figure raises."""
    bias = entry(record, "bias", "bias")
    design_a = positive(bias.get("output_a"), "bias.output_a")
    if bias.get("outputs") != list(OUTPUTS):
        raise BiasSizingError(f"record: bias.outputs is {bias.get('outputs')!r}, expected {list(OUTPUTS)}")
    band_pct = entry(bias, "band", "bias.band")
    for key in ("low_pct", "high_pct"):
        value = band_pct.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BiasSizingError(f"record: bias.band.{key} is {value!r}, expected a number")
    if not band_pct["low_pct"] <= 0 <= band_pct["high_pct"]:
        raise BiasSizingError(f"record: bias.band {band_pct!r} does not hold the design current")
    predicted = entry(bias, "predicted", "bias.predicted")
    currents = {corner: positive(entry(predicted, corner, f"bias.predicted.{corner}").get("output_a"),
                                 f"bias.predicted.{corner}.output_a") for corner in CORNERS}
    figures = entry(bias, "startup", "bias.startup")
    startup_figures = {}
    for corner in CORNERS:
        startup_figures[corner] = {
            "sense_a": positive(entry(figures, "sense_current_a", "bias.startup.sense_current_a").get(corner),
                                f"bias.startup.sense_current_a.{corner}"),
            "release_loop_a": positive(entry(figures, "release_loop_a", "bias.startup.release_loop_a").get(corner),
                                       f"bias.startup.release_loop_a.{corner}")}
    margin = positive(bias.get("prediction_margin_pct"), "bias.prediction_margin_pct")
    rows = stage_checks(design_a, band_pct, currents, startup_figures, margin)
    held_flags(entry(bias, "checks", "bias.checks", list), rows, "bias", BiasSizingError)
    return rows


# Comparison with simulation
PROBES = ("vbn", "vbp", "su", "vr")

DECK = """\
* bias sizing comparison: operating point of lpf5_bias with each output into an OTA's ibias diode
.include {header}
.include {netlist}
Xdut vdd vss {drains} lpf5_bias
Vdd vdd 0 {vdd}
Vss vss 0 0
{loads}
.control
op
print {prints}
.endc
.end
"""


def header_text(corner, models):
    process = {"tt": "tt", "slow_hot": "ss", "fast_cold": "ff"}[corner]
    return (f"* {corner}\n.lib {models / 'cornerMOShv.lib'} mos_{process}\n"
            f".lib {models / 'cornerRES.lib'} res_{RES_CORNER[corner]}\n.temp {TEMPERATURE_C[corner]:g}\n")


def simulation_netlist(text):
    """The xschem netlist for ngspice: MOS, cap_cmim and rppd instances as calls of the kit's subcircuits."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("M", "C")):
            line = "X" + line
        elif line.startswith("R"):
            found = re.fullmatch(r"R(\S+) (\S+) (\S+) \S+ \$SUB=(\S+) \$\[rppd\] (w=\S+ l=\S+)(?: b=(\S+))?((?: m=\S+)?)\s*",
                                 line)
            if not found:
                raise BiasSizingError(f"netlist line {line!r} is not an rppd instance")
            name, first, second, body, size, bends, multiplier = found.groups()
            line = f"XR{name} {first} {second} {body} rppd {size} b={bends or 0}{multiplier}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def compare(record, folder, corner, netlist="build/spice/lpf5_bias.spice"):
    """Operating point of the schematic at a corner, with each output into a PMOS diode of the OTA's MPB size."""
    import os
    import subprocess
    from goplas.benches import ota as bench

    bias = entry(record, "bias", "bias")
    diode = entry(entry(entry(record, "ota", "ota"), "devices", "ota.devices"), "MPB", "ota.devices.MPB")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (folder / "header.spice").write_text(header_text(corner, models))
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BiasSizingError(f"{netlist}: can't read the netlist ({error.strerror})") from None
    (folder / "cells.spice").write_text(simulation_netlist(text))
    loads = []
    for net in OUTPUTS:
        loads.append(f"V{net} d{net} {net} 0")
        loads.append(f"X{net} d{net} d{net} vdd vdd sg13_hv_pmos w={diode['w_um']:g}u l={diode['l_um']:g}u "
                     f"ng={diode['ng']}")
    prints = [f"i(v{net})" for net in OUTPUTS] + [f"v(xdut.{node})" for node in PROBES] + [f"v({net})" for net in OUTPUTS]
    prints += [bench.device(name, "ids").replace("xdut.x", "xdut.x") for name in ("MNI", "MNK", "MNA", "MNB")]
    deck = folder / "bias.sp"
    deck.write_text(DECK.format(header=folder / "header.spice", netlist=folder / "cells.spice",
                                drains=" ".join(OUTPUTS), vdd=VDD_V, loads="\n".join(loads),
                                prints=" ".join(prints)))
    bench.write_spiceinit(folder)
    try:
        log = bench.run_ngspice(folder, deck)
    except bench.BenchError as error:
        raise BiasSizingError(str(error)) from None
    result = {"corner": corner, "predicted": bias["predicted"][corner]["output_a"],
              "outputs": {net: ota_sizing_printed(log, f"i(v{net})") for net in OUTPUTS},
              "nodes": {node: ota_sizing_printed(log, f"v(xdut.{node})") for node in PROBES},
              "drains": {net: ota_sizing_printed(log, f"v({net})") for net in OUTPUTS},
              "devices": {name: abs(ota_sizing_printed(log, bench.device(name, "ids")))
                          for name in ("MNI", "MNK", "MNA", "MNB")}}
    return result


def ota_sizing_printed(log, name):
    try:
        return ota_sizing.printed(log, name)
    except OtaSizingError as error:
        raise BiasSizingError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplas.bias_sizing",
                                     description="the sized bias generator in ngspice against the stage's figures")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("compare", help="operating point at one corner")
    run.add_argument("record", help="design record, e.g. build/lpf5/design.json")
    run.add_argument("--corner", choices=CORNERS, default="tt")
    run.add_argument("--out", default="build/bias_sizing", help="folder of the deck and results")
    run.add_argument("--netlist", default="build/spice/lpf5_bias.spice")
    arguments = parser.parse_args(argv)
    try:
        record = json.loads(Path(arguments.record).read_text())
        result = compare(record, Path(arguments.out) / arguments.corner, arguments.corner, arguments.netlist)
    except (OSError, ValueError) as error:
        print(f"bias_sizing: error: {error}", file=sys.stderr)
        return 1
    (Path(arguments.out) / arguments.corner / "compare.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"corner {arguments.corner}: predicted {result['predicted'] * 1e6:.4f} uA; simulated "
          + ", ".join(f"{net} {value * 1e6:.4f} uA" for net, value in result["outputs"].items()))
    print("nodes: " + ", ".join(f"{node} {value:.4f} V" for node, value in result["nodes"].items()))
    print("devices: " + ", ".join(f"{name} {value * 1e9:.3f} nA" for name, value in result["devices"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
