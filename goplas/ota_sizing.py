"""OTA sizing stage: the folded-cascode OTA and its common-mode loop sized by gm/ID from the committed tables.

The loads and feedback factors come from the record's capacitors. Currents come from slewing plus
linear settling at the worst locked corner, gate areas from the OTA's share of the noise budget, and
the cascode bias from the VDsat sums of the swing.
"""

import argparse
import functools
import json
import math
import re
import sys
from pathlib import Path

from goplas import gmid, spice, switches
from goplas.integrators import IntegratorError, clock_frequency
from goplas.ladder import values_of
from goplas.layout.rules import MOS_MAX_FINGER_W, MOS_MIN_FINGER_W
from goplas.record import check_row as record_check_row
from goplas.record import entry as record_entry
from goplas.record import held_flags
from goplas.record import positive as record_positive

PHASES = ("phi1", "phi2")
CORNERS = ("tt", "slow_hot", "fast_cold")
CAP_CORNER = {"tt": "typ", "slow_hot": "bcs", "fast_cold": "wcs"}
TEMPERATURE_C = {"tt": 27.0, "slow_hot": 125.0, "fast_cold": -40.0}
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


class OtaSizingError(ValueError):
    """A record or a table that gives no OTA sizing."""


class TableError(OtaSizingError):
    """A gm/ID table that can't be read; no candidate can be judged without it."""


# Targets
# Settling window: the shortest phase at 40% duty less the 200 ns non-overlap gap (design review R11),
# and at most 35% of the period, the plan's 3.5 us at 100 kHz
SHORT_PHASE_DUTY = 0.4
NON_OVERLAP_GAP_S = 200e-9
WINDOW_FRACTION = 0.35
SETTLING_ERROR = 5e-4
NOISE_TARGET_V = 7.5e-6          # input-referred, 10 Hz to 1 kHz at slow_hot (design review R18)
NOISE_CORNER = "slow_hot"
NOISE_BAND_HZ = (10.0, 1000.0)
GAIN_DB = 70.0
PHASE_MARGIN_DEG = 60.0
SWING_LOW_V = 0.6
SWING_HIGH_V = 2.7
VDD_V = 3.3
VCM_V = 1.65
SINK_GM_RATIO = 0.3              # design review R18, sinks and loads against the input pair

# Bias: the bench and the bias generator sink 1 uA out of ibias
REFERENCE_A = 1e-6
BIAS_FINGERS = 2
SIZING_CORNER = "slow_hot"

# Operating points chosen per device (gm/ID at SIZING_CORNER, L in um)
INPUT_GM_ID = 15.0
INPUT_LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)
SINK_GM_ID = 7.0
SINK_LENGTHS_UM = (2.0, 4.0, 8.0)
LOAD_GM_ID = 5.0
LOAD_LENGTH_UM = 8.0
CASCODE_GM_ID = 12.0
CASCODE_LENGTH_UM = 1.0
DIODE_LENGTH_UM = 8.0

# The output branch keeps a quarter of the slew current when the whole tail is steered to one side
OUTPUT_MARGIN = 1.25
TAIL_FINGERS = range(4, 41, 2)

# Headroom kept above each VDsat, and the threshold rise of a cascode whose source sits above its body
# (the tables hold the body on the source)
SATURATION_MARGIN_V = 0.1
BODY_SHIFT_V = 0.08

# The tables hold |VDS| at 1 V; sinks and loads run near 0.35 V, where the first cut's operating point
# gave a fifth of the tables' gm/gds (MNS1, gm/gds 73 at 0.3 V against 365 at 1 V)
LOW_VDS_GAIN_FACTOR = 0.2

# Drain junction and wiring on the folding and cascode nodes, per um of device width
DRAIN_F_PER_UM = 1.0e-15

# Flicker exponents of the models (the gm/ID tables' note)
FLICKER_EXPONENT = {NMOS: 1.0, PMOS: 1.15}

# Array wiring, the largest of each kind in the extracted arrays (capacitor note, Parasitic coupling)
OUT_WIRING_F = 0.35e-12
VG_WIRING_F = 0.10e-12
PLATE_WIRING_F = 0.05e-12

# Common-mode loop: sense and refresh capacitors as the first cut drew them, and each instance of a
# switch that the switch stage sizes
LOOP_CAP_UM = 18.0
LOOP_CAP_F = 0.489e-12
LOOP_SWITCHES = {"cm.cr_tp.vcm": ("MS1",), "cm.cr_bp.vbn": ("MS2",), "cm.cr_tp.outp": ("MS3", "MPS3"),
                 "cm.cr_bp.cmfb": ("MS4",)}
MIRRORED = {"MS1": "MS5", "MS2": "MS6", "MS3": "MS7", "MS4": "MS8", "MPS3": "MPS7"}

GRID_UM = 0.01
FINGER_MAX_UM = MOS_MAX_FINGER_W / 1000
FINGER_MIN_UM = MOS_MIN_FINGER_W / 1000
TABLE_NOTE = ("the tables hold the body on the source and |VDS| at 1 V; the largest gm/ID at slow_hot is "
              "about 20.1 to 20.9 /V for sg13_hv_nmos and 17.8 to 18.7 /V for sg13_hv_pmos")


positive = functools.partial(record_positive, error=OtaSizingError)
entry = functools.partial(record_entry, error=OtaSizingError)


# Loads
# Code 0 hangs every trim bit from the virtual ground and leaves the least integrating capacitor,
# so it gives the least feedback factor and the largest step of every code.
LOAD_CODE = 0


def integrator_loads(record):
    """Per integrator and phase, at every capacitor corner: output load, feedback factor and the parts."""
    integrators = entry(entry(record, "integrators", "integrators"), "integrators", "integrators.integrators", list)
    sized = entry(entry(record, "sizing", "sizing"), "integrators", "sizing.integrators", list)
    output_load = positive(entry(entry(record, "specification", "specification"), "values",
                                 "specification.values").get("load_capacitance"),
                           "specification.values.load_capacitance")
    if len(sized) != len(integrators) or not integrators:
        raise OtaSizingError(f"record: {len(sized)} sized integrators for {len(integrators)} integrators")

    values = {}
    for k, item in enumerate(sized, start=1):
        capacitors = entry(item, "capacitors", f"sizing.integrators[{k - 1}].capacitors", list)
        integrating = [c for c in capacitors if isinstance(c, dict) and c.get("role") == "integrating"]
        branches = [c for c in capacitors if isinstance(c, dict) and c.get("role") == "branch"]
        trims = [c for c in capacitors if isinstance(c, dict) and c.get("role") == "trim"]
        if len(integrating) != 1 or len(branches) != len(integrators[k - 1].get("branches", [])) \
                or len(integrating) + len(branches) + len(trims) != len(capacitors):
            raise OtaSizingError(f"record: integrator {k} has {len(integrating)} integrating, {len(branches)} "
                                 f"branch and {len(trims)} trim capacitors of {len(capacitors)}, expected 1 and "
                                 f"{len(integrators[k - 1].get('branches', []))}")
        for c in trims:
            if isinstance(c.get("bit"), bool) or not isinstance(c.get("bit"), int) or c["bit"] < 0:
                raise OtaSizingError(f"record: integrator {k} {c.get('name')} bit {c.get('bit')!r}")

        def value(c, corner):
            return positive(entry(c, "value_f", f"integrator {k} {c.get('name')} value_f").get(corner),
                            f"integrator {k} {c.get('name')} value_f.{corner}")

        values[k] = {corner: (value(integrating[0], corner)
                              + sum(value(c, corner) for c in trims if LOAD_CODE >> c["bit"] & 1),
                              [value(b, corner) for b in branches],
                              sum(value(c, corner) for c in trims if not LOAD_CODE >> c["bit"] & 1))
                     for corner in CAP_CORNER.values()}

    steps = full_scale_steps(record, {k: {corner: values[k][corner][0] for corner in values[k]} for k in values})
    loads = []
    for k, integrator in enumerate(integrators, start=1):
        transfer = integrator.get("transfer_phase")
        if transfer not in PHASES:
            raise OtaSizingError(f"record: integrator {k} transfer phase {transfer!r}")
        for phase in PHASES:
            samplers = []
            for j, other in enumerate(integrators, start=1):
                for m, branch in enumerate(other.get("branches", [])):
                    if branch.get("sample_phase") not in PHASES:
                        raise OtaSizingError(f"record: integrator {j} branch {m + 1} sample phase "
                                             f"{branch.get('sample_phase')!r}")
                    if branch.get("source") == f"int{k}" and branch["sample_phase"] == phase:
                        samplers.append((j, m))
            by_corner = {}
            for corner in CAP_CORNER.values():
                integrating, own, clear = values[k][corner]
                sampling = sum(values[j][corner][1][m] + PLATE_WIRING_F for j, m in samplers)
                ground = VG_WIRING_F + clear + (sum(own) + PLATE_WIRING_F if phase == transfer else 0.0)
                by_corner[corner] = {"integrating_f": integrating, "virtual_ground_f": ground,
                                     "sampling_f": sampling, "wiring_f": OUT_WIRING_F,
                                     "output_f": output_load if k == len(integrators) else 0.0,
                                     "step_v": steps[k][corner]}
            loads.append({"integrator": k, "phase": phase, "transfer": phase == transfer,
                          "samplers": [f"integrator {j} branch {m + 1}" for j, m in samplers],
                          "corners": by_corner})
    return loads


def full_scale_steps(record, integrating=None):
    """Per integrator and capacitor corner, the output change of one side in the largest transfer of
    the filter: every branch at its source's full-scale peak, all signs aligned.

    integrating replaces the integrating capacitance of the nominal trim code, by integrator and corner.
    """
    try:
        peaks = switches.source_peaks(record)
        plates = switches.integrator_plates(record)
    except switches.SwitchError as error:
        raise OtaSizingError(str(error)) from None
    steps = {}
    for integrator in plates:
        k = integrator["integrator"]
        for branch in integrator["branches"]:
            if branch["source"] not in peaks:
                raise OtaSizingError(f"record: integrator {k} {branch['name']} source {branch['source']!r} has no "
                                     f"full-scale peak")
        held = integrator["integrating_f"] if integrating is None else integrating[k]
        steps[k] = {corner: sum(branch["value_f"][corner] * peaks[branch["source"]] for branch in integrator["branches"])
                    / held[corner] for corner in CAP_CORNER.values()}
    return steps


def kick(integrating, ground, load):
    """Output change through the integrating capacitor when the plates step, before the OTA answers, as
    a fraction of the final output change and in the other direction. ground is every capacitance on
    the virtual ground but the integrating capacitor, load every one on the output."""
    return integrating ** 2 / ((integrating + load) * ground + integrating * load)


def output_capacitance(part, input_f, loop_f):
    """Output load of one side and the feedback factor, with the OTA's own input capacitance on vg."""
    ground = part["virtual_ground_f"] + input_f
    integrating = part["integrating_f"]
    series = integrating * ground / (integrating + ground)
    load = part["sampling_f"] + part["wiring_f"] + part["output_f"] + loop_f + series
    return load, integrating / (integrating + ground)


# Table access
_TABLES = {}


def table(device, corner):
    if (device, corner) not in _TABLES:
        try:
            _TABLES[device, corner] = gmid.load_table(device, corner)
        except gmid.GmidError as error:
            raise TableError(f"gm/ID table: {error}") from None
    return _TABLES[device, corner]


@functools.lru_cache(maxsize=None)
def look(device, corner, l_um, gm_id, column):
    try:
        return gmid.lookup(table(device, corner), l_um, gm_id, column)
    except gmid.GmidError as error:
        raise OtaSizingError(f"gm/ID table: {error}") from None


def gm_id_range(device, corner, l_um):
    lengths = table(device, corner).lengths_um
    near = [length for length in lengths if abs(math.log(length / l_um)) < math.log(2.0) + 1e-9] or list(lengths)
    low = max(table(device, corner).branches[length].gm_id[0] for length in near)
    high = min(table(device, corner).branches[length].gm_id[-1] for length in near)
    return low, high


@functools.lru_cache(maxsize=None)
def bias_at_density(device, corner, l_um, density):
    """gm/ID of a device of length l_um at current density density (A/um), by bisection on the table."""
    low, high = gm_id_range(device, corner, l_um)
    low, high = low * 1.0001, high * 0.9999
    if not look(device, corner, l_um, high, "id_per_w_a_per_um") <= density <= \
            look(device, corner, l_um, low, "id_per_w_a_per_um"):
        raise OtaSizingError(f"{device} {corner}: {density * 1e6:.4g} uA/um at L = {l_um:g} um lies outside "
                             f"the table's strong-inversion branch")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if look(device, corner, l_um, middle, "id_per_w_a_per_um") > density:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@functools.lru_cache(maxsize=None)
def bias_at_vgs(device, corner, l_um, vgs):
    """gm/ID at which a device of length l_um has |VGS| = vgs."""
    low, high = gm_id_range(device, corner, l_um)
    low, high = low * 1.0001, high * 0.9999
    if not look(device, corner, l_um, high, "vgs_v") <= vgs <= look(device, corner, l_um, low, "vgs_v"):
        raise OtaSizingError(f"{device} {corner}: |VGS| {vgs:.3f} V at L = {l_um:g} um lies outside the table")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if look(device, corner, l_um, middle, "vgs_v") > vgs:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def fingers_for(width_um, even=False):
    count = max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))
    if even and count % 2:
        count += 1
    return count


# One candidate OTA
class Device:
    def __init__(self, name, model, role, finger_w_um, l_um, ng, current_a):
        if finger_w_um < FINGER_MIN_UM or finger_w_um > FINGER_MAX_UM:
            raise OtaSizingError(f"{name}: finger width {finger_w_um:g} um is outside {FINGER_MIN_UM:g} to "
                                 f"{FINGER_MAX_UM:g} um")
        self.name, self.model, self.role = name, model, role
        self.finger_w_um, self.l_um, self.ng, self.current_a = finger_w_um, l_um, ng, current_a

    @property
    def w_um(self):
        return round(self.finger_w_um * self.ng, 6)

    def point(self, corner, scale=1.0):
        """gm/ID, gm and the table's figures at a corner, with the device's current times scale."""
        current = self.current_a * scale
        density = current / self.w_um
        gm_id = bias_at_density(self.model, corner, self.l_um, density)
        figures = {column: look(self.model, corner, self.l_um, gm_id, column)
                   for column in ("vgs_v", "vdsat_v", "gm_gds", "cgg_f_per_um",
                                  "svg_flicker_1hz_v2_um2_per_hz", "svg_thermal_v2_per_hz_times_gm")}
        figures["gm_id_per_v"] = gm_id
        figures["gm_s"] = gm_id * current
        figures["cgg_f"] = figures["cgg_f_per_um"] * self.w_um
        return figures

    def describe(self):
        return {"model": self.model, "role": self.role, "w_um": self.w_um, "l_um": self.l_um, "ng": self.ng,
                "current_a": self.current_a}


def unit_width(model, l_um, gm_id, current_a):
    density = look(model, SIZING_CORNER, l_um, gm_id, "id_per_w_a_per_um")
    return grid(current_a / density)


def build(tail_fingers, input_length, sink_length):
    """Every device of one candidate, from the tail's fingers and the lengths of the input pair and sinks."""
    unit_current = REFERENCE_A / BIAS_FINGERS
    tail = tail_fingers * unit_current
    load_fingers = math.ceil(OUTPUT_MARGIN * tail_fingers / 2 - 1e-9)
    branch = load_fingers * unit_current
    sink = tail / 2 + branch

    pmos_finger = unit_width(PMOS, LOAD_LENGTH_UM, LOAD_GM_ID, unit_current)
    nmos_finger = unit_width(NMOS, sink_length, SINK_GM_ID, unit_current)
    sink_fingers = round(sink / unit_current)

    input_width = unit_width(PMOS, input_length, INPUT_GM_ID, tail / 2)
    input_fingers = fingers_for(input_width, even=True)
    ncascode_width = unit_width(NMOS, CASCODE_LENGTH_UM, CASCODE_GM_ID, branch)
    pcascode_width = unit_width(PMOS, CASCODE_LENGTH_UM, CASCODE_GM_ID, branch)
    ncascode_fingers, pcascode_fingers = fingers_for(ncascode_width), fingers_for(pcascode_width)

    devices = [
        Device("MPB", PMOS, "ibias diode", pmos_finger, LOAD_LENGTH_UM, BIAS_FINGERS, REFERENCE_A),
        Device("MPT", PMOS, "tail", pmos_finger, LOAD_LENGTH_UM, tail_fingers, tail),
        Device("MP1", PMOS, "input pair", grid(input_width / input_fingers), input_length, input_fingers, tail / 2),
        Device("MP2", PMOS, "input pair", grid(input_width / input_fingers), input_length, input_fingers, tail / 2),
        Device("MPL1", PMOS, "PMOS load", pmos_finger, LOAD_LENGTH_UM, load_fingers, branch),
        Device("MPL2", PMOS, "PMOS load", pmos_finger, LOAD_LENGTH_UM, load_fingers, branch),
        Device("MPC1", PMOS, "PMOS cascode", grid(pcascode_width / pcascode_fingers), CASCODE_LENGTH_UM,
               pcascode_fingers, branch),
        Device("MPC2", PMOS, "PMOS cascode", grid(pcascode_width / pcascode_fingers), CASCODE_LENGTH_UM,
               pcascode_fingers, branch),
        Device("MNC1", NMOS, "NMOS cascode", grid(ncascode_width / ncascode_fingers), CASCODE_LENGTH_UM,
               ncascode_fingers, branch),
        Device("MNC2", NMOS, "NMOS cascode", grid(ncascode_width / ncascode_fingers), CASCODE_LENGTH_UM,
               ncascode_fingers, branch),
        Device("MNS1", NMOS, "folding sink", nmos_finger, sink_length, sink_fingers, sink),
        Device("MNS2", NMOS, "folding sink", nmos_finger, sink_length, sink_fingers, sink),
        Device("MPBN", PMOS, "vbn branch", pmos_finger, LOAD_LENGTH_UM, BIAS_FINGERS, REFERENCE_A),
        Device("MNBN", NMOS, "vbn diode", nmos_finger, sink_length, BIAS_FINGERS, REFERENCE_A),
        Device("MPBN2", PMOS, "vbn2 branch", pmos_finger, LOAD_LENGTH_UM, BIAS_FINGERS, REFERENCE_A),
        Device("MNBP2", NMOS, "vbp2 branch", nmos_finger, sink_length, BIAS_FINGERS, REFERENCE_A),
    ]
    named = {device.name: device for device in devices}

    # cascode bias diodes: vbn2 puts the folding node a margin above the sink's VDsat, vbp2 likewise
    # for the load, both sized at tt
    sink_point, ncascode_point = named["MNS1"].point("tt"), named["MNC1"].point("tt")
    load_point, pcascode_point = named["MPL1"].point("tt"), named["MPC1"].point("tt")
    folding_v = sink_point["vdsat_v"] + SATURATION_MARGIN_V
    vbn2 = folding_v + ncascode_point["vgs_v"] + BODY_SHIFT_V
    source_v = load_point["vdsat_v"] + SATURATION_MARGIN_V
    vsg_p2 = source_v + pcascode_point["vgs_v"] + BODY_SHIFT_V
    for name, model, role, vgs in (("MNBN2", NMOS, "vbn2 diode", vbn2), ("MPBP2", PMOS, "vbp2 diode", vsg_p2)):
        gm_id = bias_at_vgs(model, "tt", DIODE_LENGTH_UM, vgs)
        width = grid(REFERENCE_A / look(model, "tt", DIODE_LENGTH_UM, gm_id, "id_per_w_a_per_um"))
        devices.append(Device(name, model, role, width, DIODE_LENGTH_UM, 1, REFERENCE_A))
    bias = {"folding_node_v": folding_v, "vbn2_v": vbn2, "load_vsd_v": source_v, "vbp2_v": VDD_V - vsg_p2}
    return devices, bias


def settle(c_out, beta, gm_in, tail, travel, band):
    """Slewing until the error is within the pair's linear range, then linear settling into band."""
    slew_rate = tail / 2 / c_out
    tau = c_out / (beta * gm_in)
    linear_v = slew_rate * tau
    if travel > linear_v:
        slewing, linear = (travel - linear_v) / slew_rate, tau * math.log(linear_v / band)
    else:
        slewing, linear = 0.0, tau * math.log(travel / band)
    return {"c_out_f": c_out, "beta": beta, "slew_rate_v_per_s": slew_rate, "tau_s": tau,
            "linear_range_v": linear_v, "slewing_s": slewing, "linear_s": linear, "total_s": slewing + linear}


def transfer_settling(part, input_f, gm_in, tail, loop_f=2 * LOOP_CAP_F):
    """Settling of one integrator's full-scale transfer: the OTA slews back over the kick as well as the
    step, into a band of 0.05% of the step."""
    c_out, beta = output_capacitance(part, input_f, loop_f)
    load = part["sampling_f"] + part["wiring_f"] + part["output_f"] + loop_f
    fraction = kick(part["integrating_f"], part["virtual_ground_f"] + input_f, load)
    step = part["step_v"]
    return {"step_v": step, "kick": fraction,
            **settle(c_out, beta, gm_in, tail, step * (1 + fraction), SETTLING_ERROR * step)}


def predict(devices, loads, corner, bias_ratio=1.0):
    """The predicted figures of one candidate at one corner, with the parts of each hand calculation.

    Every device current is the sized one times bias_ratio, the bias generator's output at this corner
    over its design current.
    """
    named = {device.name: device for device in devices}
    point = {device.name: device.point(corner, bias_ratio) for device in devices}
    cap = CAP_CORNER[corner]
    gm_in = point["MP1"]["gm_s"]
    tail = named["MPT"].current_a * bias_ratio
    input_f = point["MP1"]["cgg_f"]

    # full-scale transfer of every integrator, loop capacitors on the output as on phi2
    settling = []
    for load in loads:
        if not load["transfer"]:
            continue
        settling.append({"integrator": load["integrator"], "phase": load["phase"],
                         **transfer_settling(load["corners"][cap], input_f, gm_in, tail)})
    worst = max(settling, key=lambda item: item["total_s"])

    # open loop at the lightest load (phi1: sense capacitor only)
    lightest = min((output_capacitance(load["corners"][cap], input_f, LOOP_CAP_F)[0], load["integrator"],
                    load["phase"]) for load in loads)
    ugf = gm_in / (2 * math.pi * lightest[0])
    folding_f = (point["MNC1"]["cgg_f"] + DRAIN_F_PER_UM * (named["MNS1"].w_um + named["MP1"].w_um
                                                           + named["MNC1"].w_um))
    cascode_f = point["MPC1"]["cgg_f"] + DRAIN_F_PER_UM * (named["MPL1"].w_um + named["MPC1"].w_um)
    pole_folding = point["MNC1"]["gm_s"] / (2 * math.pi * folding_f)
    pole_cascode = point["MPC1"]["gm_s"] / (2 * math.pi * cascode_f)
    margin = 90 - math.degrees(math.atan(ugf / pole_folding) + math.atan(ugf / pole_cascode))

    # DC gain: cascoded resistances on both sides
    def gds(name, factor=1.0):
        return point[name]["gm_s"] / (point[name]["gm_gds"] * factor)

    folding_r = 1 / (gds("MNS1", LOW_VDS_GAIN_FACTOR) + gds("MP1"))
    r_n = point["MNC1"]["gm_gds"] * folding_r
    r_p = point["MPC1"]["gm_gds"] / gds("MPL1", LOW_VDS_GAIN_FACTOR)
    r_out = r_n * r_p / (r_n + r_p)
    gain_db = 20 * math.log10(gm_in * r_out)

    # swing from the VDsat sums with the bias margins
    swing_low = point["MNS1"]["vdsat_v"] + SATURATION_MARGIN_V + point["MNC1"]["vdsat_v"]
    swing_high = VDD_V - (point["MPL1"]["vdsat_v"] + SATURATION_MARGIN_V + point["MPC1"]["vdsat_v"])

    # input-referred noise of both halves, each device through (gm / gm_in)^2
    low, high = NOISE_BAND_HZ
    parts = {}
    for name in ("MP1", "MNS1", "MPL1"):
        device, figures = named[name], point[name]
        exponent = FLICKER_EXPONENT[device.model]
        band = math.log(high / low) if exponent == 1 else (low ** (1 - exponent) - high ** (1 - exponent)) / (exponent - 1)
        ratio = (figures["gm_s"] / gm_in) ** 2
        flicker = figures["svg_flicker_1hz_v2_um2_per_hz"] / (device.w_um * device.l_um) * band * ratio
        thermal = figures["svg_thermal_v2_per_hz_times_gm"] / figures["gm_s"] * (high - low) * ratio
        parts[name] = {"gm_ratio": figures["gm_s"] / gm_in, "flicker_v2": 2 * flicker, "thermal_v2": 2 * thermal}
    noise = math.sqrt(sum(part["flicker_v2"] + part["thermal_v2"] for part in parts.values()))

    supply = (sum(named[name].current_a for name in ("MPB", "MPT", "MPL1", "MPL2", "MPBN", "MPBN2"))
              + REFERENCE_A) * bias_ratio
    return {
        "corner": corner, "cap": cap, "temperature_c": TEMPERATURE_C[corner],
        "bias_ratio": bias_ratio, "tail_a": tail,
        "gm_in_s": gm_in, "input_capacitance_f": input_f,
        "settling": settling, "settling_s": worst["total_s"], "settling_worst": f"integrator {worst['integrator']}",
        "lightest_load_f": lightest[0], "lightest_load": f"integrator {lightest[1]} on {lightest[2]}",
        "ugf_hz": ugf, "folding_pole_hz": pole_folding, "cascode_pole_hz": pole_cascode,
        "folding_node_f": folding_f, "cascode_node_f": cascode_f, "phase_margin_deg": margin,
        "r_n_ohm": r_n, "r_p_ohm": r_p, "dc_gain_db": gain_db,
        "swing_low_v": swing_low, "swing_high_v": swing_high,
        "noise_v": noise, "noise_parts": parts,
        "supply_a": supply,
        "points": {name: {key: value for key, value in figures.items() if key != "cgg_f_per_um"}
                   for name, figures in point.items()},
    }


def judge(predictions):
    """Worst figure of every target over the corners, and whether it holds."""
    worst = {
        "settling_s": max(p["settling_s"] for p in predictions.values()),
        "noise_v": predictions[NOISE_CORNER]["noise_v"],
        "dc_gain_db": min(p["dc_gain_db"] for p in predictions.values()),
        "phase_margin_deg": min(p["phase_margin_deg"] for p in predictions.values()),
        "swing_low_v": max(p["swing_low_v"] for p in predictions.values()),
        "swing_high_v": min(p["swing_high_v"] for p in predictions.values()),
    }
    return worst


def stage_checks(worst, window, branch_a, tail_a, sink_ratio, load_ratio):
    return [
        check_row("settling_s", worst["settling_s"], "s", "slewing over the kick and the step, then linear "
                  "settling to 0.05% of the step, in each integrator's full-scale transfer, worst integrator and "
                  "corner", high=window),
        check_row("noise_v", worst["noise_v"], "V", f"input-referred noise, 10 Hz to 1 kHz at {NOISE_CORNER}",
                  high=NOISE_TARGET_V),
        check_row("dc_gain_db", worst["dc_gain_db"], "dB", "differential DC gain, least corner", low=GAIN_DB),
        check_row("phase_margin_deg", worst["phase_margin_deg"], "deg", "phase margin at the lightest real load",
                  low=PHASE_MARGIN_DEG),
        check_row("swing_low_v", worst["swing_low_v"], "V", "lowest output per side, VDsat sum", high=SWING_LOW_V),
        check_row("swing_high_v", worst["swing_high_v"], "V", "highest output per side, VDsat sum",
                  low=SWING_HIGH_V),
        check_row("output_branch_a", branch_a, "A", "output branch current against half the tail, so that it "
                  "both sources and sinks the slew current", low=OUTPUT_MARGIN * tail_a / 2 * (1 - 1e-9)),
    ] + [check_row(f"{name}_gm_ratio", ratio, "", f"{name} gm against the input pair's at {NOISE_CORNER} "
                   f"(design review R18), informative", high=SINK_GM_RATIO, informative=True)
         for name, ratio in (("sink", sink_ratio), ("load", load_ratio))]


def check_row(figure, value, unit, about, low=None, high=None, informative=False):
    row = record_check_row(figure, value, unit, about, low=low, high=high)
    if informative:
        row["informative"] = True
    return row


def candidate(tail_fingers, input_length, sink_length, loads, window, bias_ratios):
    devices, bias = build(tail_fingers, input_length, sink_length)
    predictions = {corner: predict(devices, loads, corner, bias_ratios[corner]) for corner in CORNERS}
    worst = judge(predictions)
    named = {device.name: device for device in devices}
    noise_point = predictions[NOISE_CORNER]["noise_parts"]
    checks = stage_checks(worst, window, named["MPL1"].current_a, named["MPT"].current_a,
                          noise_point["MNS1"]["gm_ratio"], noise_point["MPL1"]["gm_ratio"])
    return {"devices": devices, "bias": bias, "predictions": predictions, "worst": worst, "checks": checks,
            "supply_a": predictions["tt"]["supply_a"],
            "gate_area_um2": sum(d.w_um * d.l_um for d in devices)}


def search(loads, window, bias_ratios):
    """The candidate of least supply current (then least gate area) that meets every target, else the nearest."""
    best, nearest = None, None
    for tail_fingers in TAIL_FINGERS:
        for input_length in INPUT_LENGTHS_UM:
            for sink_length in SINK_LENGTHS_UM:
                try:
                    found = candidate(tail_fingers, input_length, sink_length, loads, window, bias_ratios)
                except TableError:
                    raise
                except OtaSizingError:
                    continue
                missed = sum(not row["pass"] for row in found["checks"] if not row.get("informative"))
                key = (found["supply_a"], found["gate_area_um2"])
                if missed == 0 and (best is None or key < (best["supply_a"], best["gate_area_um2"])):
                    best = found
                rank = (missed, found["worst"]["settling_s"] / max(window, 1e-12)
                        + found["worst"]["noise_v"] / NOISE_TARGET_V)
                if nearest is None or rank < nearest[0]:
                    nearest = (rank, found)
        if best is not None:
            return best
    if nearest is None:
        raise OtaSizingError("no candidate OTA lies inside the gm/ID tables")
    return nearest[1]


# Record
def loop_switches(switches):
    """The common-mode loop's switches as the switch stage sized them, each at least one contacted finger wide.

    The switch stage allows the kit's least active width, and the OTA layout draws a contact on every
    finger, so a narrower switch is drawn at the least contacted width.
    """
    sized = {}
    common_mode = entry(switches, "common_mode", "switches.common_mode")
    for item in entry(common_mode, "switches", "switches.common_mode.switches", list):
        if isinstance(item, dict) and isinstance(item.get("name"), str):
            sized[item["name"]] = item
    entries = {}
    for switch, names in LOOP_SWITCHES.items():
        if switch not in sized:
            raise OtaSizingError(f"record: no switches.common_mode switch {switch}")
        devices = sized[switch].get("devices")
        if not isinstance(devices, list) or len(devices) != len(names):
            raise OtaSizingError(f"record: switch {switch} has {devices!r}, expected {len(names)} devices")
        for name, device in zip(names, devices):
            model = device.get("device") if isinstance(device, dict) else None
            if model not in (NMOS, PMOS) or (model == PMOS) != name.startswith("MP"):
                raise OtaSizingError(f"record: switch {switch} device {device!r} does not fit {name}")
            width = positive(device.get("w_nm"), f"switch {switch} w_nm") / 1000
            length = positive(device.get("l_nm"), f"switch {switch} l_nm") / 1000
            entries[name] = entries[MIRRORED[name]] = {
                "model": model, "role": f"common-mode loop switch {switch}", "w_um": max(width, FINGER_MIN_UM),
                "l_um": length, "ng": 1, "current_a": 0.0, "sized_w_um": width}
    return dict(sorted(entries.items()))


def device_entries(found, switches):
    points = {corner: found["predictions"][corner]["points"] for corner in CORNERS}
    entries = {}
    for device in found["devices"]:
        item = device.describe()
        item["gm_id_per_v"] = {corner: points[corner][device.name]["gm_id_per_v"] for corner in CORNERS}
        item["gm_s"] = {corner: points[corner][device.name]["gm_s"] for corner in CORNERS}
        item["vdsat_v"] = {corner: points[corner][device.name]["vdsat_v"] for corner in CORNERS}
        item["vgs_v"] = {corner: points[corner][device.name]["vgs_v"] for corner in CORNERS}
        entries[device.name] = item
    for name, item in loop_switches(switches).items():
        entries[name] = item
    return entries


def hand_calculations(found):
    p = found["predictions"]
    worst_corner = max(CORNERS, key=lambda corner: p[corner]["settling_s"])
    s = max(p[worst_corner]["settling"], key=lambda item: item["total_s"])
    n = p[NOISE_CORNER]
    tt = p["tt"]
    named = {device.name: device for device in found["devices"]}
    return {
        "settling": (f"{worst_corner}, {s['phase']} of integrator {s['integrator']}: C_out {s['c_out_f'] * 1e12:.3f} pF, "
                     f"beta {s['beta']:.3f}, gm_in {p[worst_corner]['gm_in_s'] * 1e6:.2f} uS; "
                     f"SR = (I_tail/2)/C_out = {s['slew_rate_v_per_s'] * 1e-6:.3f} V/us, "
                     f"tau = C_out/(beta gm_in) = {s['tau_s'] * 1e9:.1f} ns, linear range SR tau = "
                     f"{s['linear_range_v'] * 1e3:.1f} mV; step {s['step_v'] * 1e3:.2f} mV a side and kick "
                     f"{s['kick']:.3f} of it, so the output travels {s['step_v'] * (1 + s['kick']) * 1e3:.2f} mV; "
                     f"slewing (travel - SR tau)/SR = {s['slewing_s'] * 1e6:.3f} us, linear "
                     f"tau ln(min(travel, SR tau)/({SETTLING_ERROR:g} x step)) = {s['linear_s'] * 1e6:.3f} us, "
                     f"total {s['total_s'] * 1e6:.3f} us"),
        "noise": (f"{NOISE_CORNER}: " + ", ".join(
            f"{name} (gm ratio {part['gm_ratio']:.3f}) flicker {math.sqrt(part['flicker_v2']) * 1e6:.2f} uV, "
            f"thermal {math.sqrt(part['thermal_v2']) * 1e6:.2f} uV" for name, part in n["noise_parts"].items())
            + f"; both halves, root sum of squares {n['noise_v'] * 1e6:.2f} uVrms"),
        "gain": (f"tt: gm_in {tt['gm_in_s'] * 1e6:.2f} uS, R_n = (gm/gds)_MNC1 / (gds_MNS1 + gds_MP1) = "
                 f"{tt['r_n_ohm'] * 1e-6:.0f} MOhm, R_p = (gm/gds)_MPC1 / gds_MPL1 = {tt['r_p_ohm'] * 1e-6:.0f} MOhm, "
                 f"sink and load gds at {1 / LOW_VDS_GAIN_FACTOR:g} times the table's for their low VDS; "
                 f"A0 = gm_in (R_n || R_p) = {tt['dc_gain_db']:.1f} dB"),
        "phase_margin": (f"tt at the lightest load ({tt['lightest_load']}, {tt['lightest_load_f'] * 1e12:.3f} pF): "
                         f"UGF = gm_in/(2 pi C) = {tt['ugf_hz'] * 1e-6:.3f} MHz, folding pole gm_MNC1/(2 pi "
                         f"{tt['folding_node_f'] * 1e15:.0f} fF) = {tt['folding_pole_hz'] * 1e-6:.1f} MHz, cascode pole "
                         f"gm_MPC1/(2 pi {tt['cascode_node_f'] * 1e15:.0f} fF) = {tt['cascode_pole_hz'] * 1e-6:.1f} MHz; "
                         f"PM = 90 - atan(UGF/p2) - atan(UGF/p3) = {tt['phase_margin_deg']:.1f} deg"),
        "swing": ("VDsat sums with the bias margin of " + f"{SATURATION_MARGIN_V:g} V: " + ", ".join(
            f"{corner} {p[corner]['swing_low_v']:.3f} to {p[corner]['swing_high_v']:.3f} V" for corner in CORNERS)),
        "supply": (f"MPB {named['MPB'].current_a * 1e6:g} uA + tail {named['MPT'].current_a * 1e6:g} uA + loads "
                   f"2 x {named['MPL1'].current_a * 1e6:g} uA + bias branches 3 x {REFERENCE_A * 1e6:g} uA = "
                   f"{found['supply_a'] * 1e6:g} uA"),
    }


def bias_ratios(record):
    """The bias stage's predicted output current at each corner over its design current."""
    bias = entry(record, "bias", "bias")
    design = positive(bias.get("output_a"), "bias.output_a")
    predicted = entry(bias, "predicted", "bias.predicted")
    return {corner: positive(entry(predicted, corner, f"bias.predicted.{corner}").get("output_a"),
                             f"bias.predicted.{corner}.output_a") / design for corner in CORNERS}


def settling_window(values):
    try:
        period = 1 / clock_frequency(values)
    except IntegratorError as error:
        raise OtaSizingError(str(error)) from None
    return min(SHORT_PHASE_DUTY * period - NON_OVERLAP_GAP_S, WINDOW_FRACTION * period)


def ota_stage(record, spec, window=None):
    """The ota object of the design record, after the sizing stage."""
    window = settling_window(values_of(spec)) if window is None else window
    loads = integrator_loads(record)
    ratios = bias_ratios(record)
    shared = search(loads, window, ratios)
    own = [search([load for load in loads if load["integrator"] == k], window, ratios)
           for k in sorted({load["integrator"] for load in loads})]

    worst = shared["worst"]
    return {
        "topology": "folded cascode, PMOS input pair, switched-capacitor common-mode loop on the folding sinks, "
                    "transmission gates from the outputs to the refresh capacitors",
        "tables": {f"{device}_{corner}": table(device, corner).first_line for device in (NMOS, PMOS)
                   for corner in CORNERS},
        "table_limits": TABLE_NOTE,
        "settling_corner": ("worst of the three locked corners, each with its own capacitor corner and with every "
                            "device current scaled by the bias generator's predicted output at that corner"),
        "bias_ratio": ratios,
        "targets": {"settling_window_s": window, "settling_error": SETTLING_ERROR,
                    "step": ("every branch at its source's full-scale peak with the signs aligned, "
                             "sum of C_branch V_peak over C_int, at each corner's capacitors (ota.loads step_v)"),
                    "noise_v": NOISE_TARGET_V, "noise_corner": NOISE_CORNER, "noise_band_hz": list(NOISE_BAND_HZ),
                    "dc_gain_db": GAIN_DB, "phase_margin_deg": PHASE_MARGIN_DEG,
                    "swing_low_v": SWING_LOW_V, "swing_high_v": SWING_HIGH_V, "sink_gm_ratio": SINK_GM_RATIO},
        "choices": {"input_gm_id": INPUT_GM_ID, "sink_gm_id": SINK_GM_ID, "load_gm_id": LOAD_GM_ID,
                    "cascode_gm_id": CASCODE_GM_ID, "sizing_corner": SIZING_CORNER,
                    "output_margin": OUTPUT_MARGIN, "saturation_margin_v": SATURATION_MARGIN_V,
                    "body_shift_v": BODY_SHIFT_V, "low_vds_gain_factor": LOW_VDS_GAIN_FACTOR,
                    "drain_f_per_um": DRAIN_F_PER_UM,
                    "wiring_f": {"out": OUT_WIRING_F, "vg": VG_WIRING_F, "plate": PLATE_WIRING_F}},
        "loads": loads,
        "options": {
            "shared": {"count": 1, "supply_a_each": shared["supply_a"], "supply_a": 5 * shared["supply_a"]},
            "per_integrator": {"supply_a_each": [found["supply_a"] for found in own],
                               "supply_a": sum(found["supply_a"] for found in own)},
            "chosen": "shared",
            "reason": "one cell for all five integrators, so that one layout and one sign-off cover every OTA",
        },
        "devices": device_entries(shared, entry(record, "switches", "switches")),
        "capacitors": {name: {"model": "cap_cmim", "w_um": LOOP_CAP_UM, "l_um": LOOP_CAP_UM, "value_f": LOOP_CAP_F}
                       for name in ("CS1", "CS2", "CR1", "CR2")},
        "bias": shared["bias"],
        "predicted": {corner: {key: value for key, value in shared["predictions"][corner].items() if key != "points"}
                      for corner in CORNERS},
        "worst": worst,
        "hand": hand_calculations(shared),
        "supply_a": shared["supply_a"],
        "checks": shared["checks"],
    }


def judged(ota):
    return [row for row in ota["checks"] if not row.get("informative")]


def misses(ota):
    return [row for row in judged(ota) if not row["pass"]]


def miss_line(row):
    limit = " and ".join(f"{'at least' if key == 'min' else 'at most'} {row[key]:.4g} {row['unit']}"
                         for key in ("min", "max") if key in row)
    return f"ota.{row['figure']} = {row['value']:.4g} {row['unit']} ({row['about']}), limit {limit}"


def record_checks(record):
    """The OTA checks, judged again from the record's figures; a missing or garbled figure raises."""
    ota = entry(record, "ota", "ota")
    targets = entry(ota, "targets", "ota.targets")
    worst = entry(ota, "worst", "ota.worst")
    devices = entry(ota, "devices", "ota.devices")
    values = {key: positive(worst.get(key), f"ota.worst.{key}") for key in
              ("settling_s", "noise_v", "dc_gain_db", "phase_margin_deg", "swing_low_v", "swing_high_v")}
    window = settling_window(entry(entry(record, "specification", "specification"), "values",
                                   "specification.values"))
    recorded = positive(targets.get("settling_window_s"), "ota.targets.settling_window_s")
    if recorded > window * (1 + 1e-9):
        raise OtaSizingError(f"record: ota.targets.settling_window_s is {recorded:g} s, longer than the "
                             f"{window:g} s that the clock allows")
    currents = {name: positive(entry(devices, name, f"ota.devices.{name}").get("current_a"),
                               f"ota.devices.{name}.current_a") for name in ("MPL1", "MPT")}
    stored = entry(ota, "checks", "ota.checks", list)
    ratios = {row.get("figure"): row.get("value") for row in stored if isinstance(row, dict)}
    rows = stage_checks(values, window, currents["MPL1"], currents["MPT"],
                        positive(ratios.get("sink_gm_ratio"), "ota.checks sink_gm_ratio"),
                        positive(ratios.get("load_gm_ratio"), "ota.checks load_gm_ratio"))
    held_flags(stored, rows, "ota", OtaSizingError)
    return [row for row in rows if not row.get("informative")]


# Comparison with simulation
COMPARE_DEVICES = ("MP1", "MPT", "MPL1", "MPC1", "MNC1", "MNS1")
COMPARE_NODES = ("x1", "y1", "tail", "vbn2", "vbp2", "cmfb", "vbn")
STEP_AT_S = 1e-6
SETTLE_SPAN_S = 8e-6
TRAN_STEP_S = 2e-9
FEEDBACK_OHM = 1e12

DUT = """\
Xdut vdd vss inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b ota
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ibias 0 {reference}
Vcm vcm 0 {vcm}
* phi1 held closed, an ideal common-mode loop of gain 1 on cmfb (at gain 10 it oscillates in a transient
* of the extracted cell, which the sense capacitors' divider never asks of the sinks)
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vphi1b phi1b 0 0
Vphi2b phi2b 0 {vdd}
Bcmfb xdut.cmfb 0 v = v(xdut.vbn) + (0.5*(v(outp)+v(outn)) - v(vcm))
.nodeset v(outp)={vcm} v(outn)={vcm}
"""

NOISE_DECK = """\
* OTA sizing comparison: operating point and input-referred noise, open loop
.include {header}
.include {netlist}
{dut}
Cloadp outp 0 {load}
Cloadn outn 0 {load}
* differential input; the servo closes the loop at DC only
Vin ind 0 dc 0 ac 1
Einp inp vcm ind srv 0.5
Einn inn vcm srv ind 0.5
Esense sense 0 outp outn 1
Rservo sense srv 1e12
Cservo srv 0 1
.control
op
print {probes}
noise v(outp,outn) vin dec 50 {low} {high}
print noise2.inoise_total
.endc
.end
"""

SETTLING_DECK = """\
* OTA sizing comparison: full-scale step of one integrator, switched-capacitor charge transfer as a
* capacitive amplifier. The megaohm resistors only set the DC points and follow the capacitor ratio.
.include {header}
.include {netlist}
{dut}
Cip outp inn {integrating}
Cin outn inp {integrating}
Rip outp inn {feedback_r}
Rin outn inp {feedback_r}
Csp srcp inn {input_c}
Csn srcn inp {input_c}
Rsp srcp inn {input_r}
Rsn srcn inp {input_r}
Clp outp 0 {load}
Cln outn 0 {load}
Vsp srcp 0 pulse({high_v} {low_v} {at} 1n 1n 1 2)
Vsn srcn 0 pulse({low_v} {high_v} {at} 1n 1n 1 2)
.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {data} v(outp) v(outn)
.endc
.end
"""


def compare_setting(folder, corner, netlist=None, header=None):
    from goplas.benches import ota as bench
    try:
        setting = bench.standalone_setting(Path(folder).resolve(), corner)
    except bench.BenchError as error:
        raise OtaSizingError(str(error)) from None
    if netlist is not None:
        text = Path(netlist).read_text()
        copied = Path(folder).resolve() / "cells.spice"
        copied.write_text(text)
        setting = bench.Setting(setting.folder, Path(header).resolve() if header else setting.header, copied,
                                setting.vdd)
    return setting


def simulate(setting, deck_name, text):
    from goplas.benches import ota as bench
    deck = setting.folder / deck_name
    deck.write_text(text)
    bench.write_spiceinit(setting.folder)
    try:
        return bench.run_ngspice(setting.folder, deck)
    except bench.BenchError as error:
        raise OtaSizingError(str(error)) from None


def printed(log, name):
    found = re.search(r"^" + re.escape(name) + r"\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise OtaSizingError(f"ngspice printed no {name}")
    try:
        value = spice.ngspice_number(found.group(1))
    except ValueError as error:
        raise OtaSizingError(f"{name}: {error}") from None
    if not math.isfinite(value):
        raise OtaSizingError(f"{name} is {found.group(1)}")
    return value


def settling_time(time, differential, start, final, error):
    """Time from start after which the differential output stays within error of final."""
    outside = [t for t, value in zip(time, differential) if t >= start and abs(value - final) > error]
    if not outside:
        raise OtaSizingError("the output never left its band around the final value; no step was seen")
    if outside[-1] >= time[-1]:
        raise OtaSizingError("the output had not settled when the run ended")
    return outside[-1] - start


def worst_transfer(ota, corner):
    predicted = ota["predicted"][corner]
    worst = max(predicted["settling"], key=lambda item: item["total_s"])
    load = next(item for item in ota["loads"]
                if item["integrator"] == worst["integrator"] and item["phase"] == worst["phase"])
    return worst, load["corners"][CAP_CORNER[corner]]


def compare(record, folder, corner, netlist=None, header=None):
    """Operating point, input-referred noise and the worst integrator's settling in ngspice, with the stage's figures."""
    from goplas.benches import ota as bench
    ota = entry(record, "ota", "ota")
    setting = compare_setting(folder, corner, netlist, header)
    ratio = ota["predicted"][corner].get("bias_ratio", 1.0)
    dut = DUT.format(vdd=setting.vdd, reference=REFERENCE_A * ratio, vcm=VCM_V)
    schematic = netlist is None
    probes = [f"v(xdut.{node})" for node in COMPARE_NODES]
    if schematic:
        probes += [bench.device(name, quantity) for name in COMPARE_DEVICES for quantity in ("ids", "gm", "vdss")]
    predicted = ota["predicted"][corner]
    log = simulate(setting, "ota_sizing_noise.sp", NOISE_DECK.format(
        header=setting.header, netlist=setting.netlist, dut=dut, load=predicted["lightest_load_f"],
        probes=" ".join(probes), low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1]))
    result = {"corner": corner, "netlist": str(netlist or "schematic"),
              "noise_v": {"predicted": predicted["noise_v"], "simulated": printed(log, "noise2.inoise_total")},
              "nodes": {node: printed(log, f"v(xdut.{node})") for node in COMPARE_NODES}}
    if schematic:
        result["devices"] = {}
        for name in COMPARE_DEVICES:
            ids = abs(printed(log, bench.device(name, "ids")))
            gm = printed(log, bench.device(name, "gm"))
            result["devices"][name] = {
                "gm_id_per_v": {"predicted": ota["devices"][name]["gm_id_per_v"][corner], "simulated": gm / ids},
                "vdsat_v": {"predicted": ota["devices"][name]["vdsat_v"][corner],
                            "simulated": abs(printed(log, bench.device(name, "vdss")))},
                "current_a": {"predicted": ota["devices"][name]["current_a"] * ratio, "simulated": ids}}

    worst, part = worst_transfer(ota, corner)
    result["settling_s"] = {"integrator": worst["integrator"], "phase": worst["phase"],
                            "predicted": worst["total_s"]}
    result["full_scale_step"] = step_run(setting, dut, part, predicted["input_capacitance_f"], predicted["gm_in_s"],
                                         ota["devices"]["MPT"]["current_a"] * ratio, "full_scale_step")
    return result


def step_run(setting, dut, part, input_f, gm_in, tail, name):
    """One integrator's full-scale transfer, simulated and by hand.

    The deck has no loop capacitor on the output and an ideal common-mode loop, so the hand figure
    counts the cell's sense capacitor only.
    """
    from goplas.benches import ota as bench
    integrating, ground = part["integrating_f"], part["virtual_ground_f"]
    load = part["sampling_f"] + part["wiring_f"] + part["output_f"]
    output = part["step_v"]
    plate = output * integrating / ground
    data = f"ota_sizing_{name}.txt"
    simulate(setting, f"ota_sizing_{name}.sp", SETTLING_DECK.format(
        header=setting.header, netlist=setting.netlist, dut=dut, integrating=integrating,
        feedback_r=FEEDBACK_OHM, input_c=ground, input_r=FEEDBACK_OHM * integrating / ground, load=load,
        high_v=VCM_V + plate / 2, low_v=VCM_V - plate / 2, at=STEP_AT_S, step=TRAN_STEP_S,
        stop=STEP_AT_S + SETTLE_SPAN_S, data=data))
    try:
        columns = bench.read_columns(setting.folder / data, ["time", "v(outp)", "v(outn)"])
    except bench.BenchError as error:
        raise OtaSizingError(str(error)) from None
    time = list(columns[0])
    differential = list(columns[1] - columns[2])
    final = differential[-1]

    hand = transfer_settling(part, input_f, gm_in, tail, LOOP_CAP_F)
    return {"plate_step_v": plate, "output_step_v": output, "kick": hand["kick"], "predicted": hand["total_s"],
            "simulated": settling_time(time, differential, STEP_AT_S, final, SETTLING_ERROR * 2 * output),
            "step_v": final - differential[0]}


def compare_lines(result):
    lines = [f"corner {result['corner']}, {result['netlist']}"]
    item = result["noise_v"]
    lines.append(f"noise: predicted {item['predicted'] * 1e6:.3f} uVrms, simulated {item['simulated'] * 1e6:.3f} uVrms")
    item = result["settling_s"]
    lines.append(f"settling of integrator {item['integrator']} on {item['phase']}: stage {item['predicted'] * 1e6:.3f} us "
                 f"for its full-scale transfer with the kick")
    item = result["full_scale_step"]
    lines.append(f"full-scale step: plate {item['plate_step_v'] * 1e3:.2f} mV a side, output "
                 f"{item['output_step_v'] * 1e3:.2f} mV a side, kick {item['kick']:.3f} of it; hand "
                 f"{item['predicted'] * 1e6:.3f} us, simulated {item['simulated'] * 1e6:.3f} us "
                 f"({item['step_v'] * 1e3:.3f} mV differential)")
    lines.append("nodes: " + ", ".join(f"{node} {value:.4f} V" for node, value in result["nodes"].items()))
    for name, item in result.get("devices", {}).items():
        lines.append(f"{name}: gm/ID {item['gm_id_per_v']['predicted']:.2f} / {item['gm_id_per_v']['simulated']:.2f} /V, "
                     f"VDsat {item['vdsat_v']['predicted']:.3f} / {item['vdsat_v']['simulated']:.3f} V, "
                     f"ID {item['current_a']['predicted'] * 1e6:.3f} / {item['current_a']['simulated'] * 1e6:.3f} uA")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplas.ota_sizing",
                                     description="the sized OTA in ngspice against the stage's figures")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("compare", help="operating point, noise and settling at one corner")
    run.add_argument("record", help="design record, e.g. build/lpf5/design.json")
    run.add_argument("--corner", choices=CORNERS, default="tt")
    run.add_argument("--out", default="build/ota_sizing", help="folder of the decks and results")
    run.add_argument("--netlist", help="netlist of the ota cell (default build/spice/ota.spice)")
    run.add_argument("--header", help="model header for --netlist (default the locked corner's)")
    arguments = parser.parse_args(argv)
    try:
        record = json.loads(Path(arguments.record).read_text())
        folder = Path(arguments.out) / arguments.corner
        result = compare(record, folder, arguments.corner, arguments.netlist, arguments.header)
    except (OSError, ValueError) as error:
        print(f"ota_sizing: error: {error}", file=sys.stderr)
        return 1
    (folder / "compare.json").write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    for line in compare_lines(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
