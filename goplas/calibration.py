"""Edge estimate from tone gains, and the trim code that moves the edge onto its target."""

import dataclasses
import math

HALF_POWER_DB = 10 * math.log10(2)
CODES = 16
NOMINAL_CODE = 8
LSB_RANGE = (0.0043, 0.005)
REACH = 0.03

# A tone with less loss than this below the reference carries too little of the shape to fit,
# so we read it as this much loss. Its estimate is then a lower bound on the edge, and it counts
# only when every tone is that close to the reference.
LEAST_LOSS_DB = 0.01

# Width of the weight around the edge loss. Tones far from the edge fit the shape less well.
SPREAD_DB = 6.0

DB_PER_NEPER = 20 / math.log(10)


class CalibrationError(ValueError):
    """Tone gains or trim settings the calibration can't use."""


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise CalibrationError(f"{name}: expected a positive finite number, got {value!r}")
    return float(value)


def check_tones(tones):
    """Tones as (frequency in Hz, gain magnitude), sorted by frequency."""
    try:
        pairs = [(frequency, gain) for frequency, gain in tones]
    except (TypeError, ValueError):
        raise CalibrationError(f"tones: expected (frequency, gain) pairs, got {tones!r}") from None
    if not pairs:
        raise CalibrationError("tones: none given")
    checked = []
    for frequency, gain in pairs:
        frequency = positive(frequency, "tone frequency")
        # a NaN, zero or negative gain means the bench failed, so no logarithm is taken of it
        checked.append((frequency, positive(gain, f"gain at {frequency:g} Hz")))
    checked.sort()
    for (first, _), (second, _) in zip(checked, checked[1:]):
        if first == second:
            raise CalibrationError(f"tones: {first:g} Hz given twice")
    return checked


# Edge estimate
@dataclasses.dataclass(frozen=True)
class EdgeEstimate:
    edge_hz: float
    bracketed: bool
    tone_edges_hz: tuple
    weights: tuple


def butterworth_loss_db(frequency_hz, edge_hz, order, edge_loss_db):
    """Loss below DC of an order-n Butterworth magnitude that loses edge_loss_db at edge_hz."""
    excess = math.expm1(edge_loss_db * math.log(10) / 10) * (frequency_hz / edge_hz) ** (2 * order)
    return 10 * math.log10(1 + excess)


def estimate_edge(tones, reference_gain, order, edge_loss_db):
    """Frequency where the loss below reference_gain is edge_loss_db, from a Butterworth fit.

    Each tone's loss gives its own edge through the Butterworth shape. We average their
    logarithms, each weighted by the square of the loss slope against ln(edge) at that tone
    (a least-squares fit with equal dB errors) and by a Gaussian of SPREAD_DB around the edge
    loss. The result is finite whether or not any two tones bracket the edge.
    """
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise CalibrationError(f"order: expected a positive integer, got {order!r}")
    reference_gain = positive(reference_gain, "reference gain")
    edge_loss_db = positive(edge_loss_db, "edge loss")
    tones = check_tones(tones)
    excess_at_edge = math.expm1(edge_loss_db * math.log(10) / 10)

    measured = [DB_PER_NEPER * math.log(reference_gain / gain) for _, gain in tones]
    losses = [max(loss, LEAST_LOSS_DB) for loss in measured]
    floored_only = all(loss <= LEAST_LOSS_DB for loss in measured)

    edges, log_weights = [], []
    for (frequency, _), loss, reading in zip(tones, losses, measured):
        excess = math.expm1(loss * math.log(10) / 10)
        edges.append(frequency * (excess_at_edge / excess) ** (1 / (2 * order)))
        if reading <= LEAST_LOSS_DB and not floored_only:
            log_weights.append(-math.inf)
            continue
        slope = 2 * order * (10 / math.log(10)) * -math.expm1(-loss * math.log(10) / 10)
        log_weights.append(2 * math.log(slope) - 0.5 * ((loss - edge_loss_db) / SPREAD_DB) ** 2)

    # weights in logarithms, so that tones far down the skirt don't all underflow to zero
    top = max(log_weights)
    weights = [math.exp(value - top) for value in log_weights]
    total = sum(weights)
    weights = [value / total for value in weights]
    edge = math.exp(sum(weight * math.log(value) for weight, value in zip(weights, edges)))

    bracketed = any(low <= edge_loss_db <= high for low, high in zip(losses, losses[1:]))
    return EdgeEstimate(edge, bracketed, tuple(edges), tuple(weights))


# Trim codes
def uniform_table(lsb, codes=CODES, nominal=NOMINAL_CODE):
    """Edge at each code over the edge at the nominal code, one lsb a step."""
    lsb = positive(lsb, "lsb")
    return [1 + lsb * (code - nominal) for code in range(codes)]


def sensitivity_table(sensitivity, trim_step, codes=CODES, nominal=NOMINAL_CODE):
    """Edge ratios when each code takes trim_step of every integrating capacitor away.

    sensitivity is d ln(edge) / d ln(C_int) summed over the integrators, about -1.
    """
    if not (isinstance(sensitivity, (int, float)) and math.isfinite(sensitivity) and sensitivity < 0):
        raise CalibrationError(f"sensitivity: expected a negative number, got {sensitivity!r}")
    trim_step = positive(trim_step, "trim step")
    table = []
    for code in range(codes):
        capacitance = 1 - trim_step * (code - nominal)
        if capacitance <= 0:
            raise CalibrationError(f"code {code}: the trim takes away all of the integrating capacitor")
        table.append(capacitance ** sensitivity)
    return table


def check_table(table, nominal=NOMINAL_CODE):
    """Edge ratios of the 16 codes, strictly rising or strictly falling, 1 at the nominal code."""
    try:
        values = [float(value) for value in table]
    except (TypeError, ValueError):
        raise CalibrationError(f"code table: expected numbers, got {table!r}") from None
    if len(values) != CODES:
        raise CalibrationError(f"code table: {len(values)} entries, expected {CODES}")
    for code, value in enumerate(values):
        positive(value, f"code table entry {code}")
    steps = [second - first for first, second in zip(values, values[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise CalibrationError("code table: the edge must move the same way at every code step")
    if abs(values[nominal] - 1) > 1e-9:
        raise CalibrationError(f"code table: entry {nominal} is {values[nominal]:g}, expected 1")
    return values


def table_lsb(table):
    """Least and greatest step of the table, as a fraction of the lower of its two edges."""
    values = check_table(table)
    steps = [max(first, second) / min(first, second) - 1 for first, second in zip(values, values[1:])]
    return min(steps), max(steps)


def check_lsb(table, lsb_range=LSB_RANGE):
    least, greatest = table_lsb(table)
    low, high = lsb_range
    if least < low or greatest > high:
        raise CalibrationError(f"code table: steps of {least:.3%} to {greatest:.3%}, outside "
                               f"{low:.2%} to {high:.2%}")
    return least, greatest


def check_reach(table, reach=REACH):
    """Edge change from the nominal code down to the lowest edge and up to the highest, each at least reach."""
    values = check_table(table)
    down, up = 1 - min(values), max(values) - 1
    for name, value, code in (("down", down, values.index(min(values))), ("up", up, values.index(max(values)))):
        if value < reach:
            raise CalibrationError(f"code table: code {code} moves the edge {name} by {value:.3%}, "
                                   f"less than {reach:.0%}")
    return down, up


@dataclasses.dataclass(frozen=True)
class CodeChoice:
    code: int
    clamped: bool
    predicted_hz: float
    error: float


def pick_code(edge_hz, target_hz, table, current_code=NOMINAL_CODE):
    """Code whose predicted edge is nearest the target, clamped to 0..15.

    edge_hz was measured at current_code. clamped is true when the target lies beyond the end
    code, so the chip stays off target by the returned error.
    """
    edge_hz = positive(edge_hz, "measured edge")
    target_hz = positive(target_hz, "target edge")
    values = check_table(table)
    if isinstance(current_code, bool) or not isinstance(current_code, int) \
            or not 0 <= current_code < CODES:
        raise CalibrationError(f"current code: expected 0 to {CODES - 1}, got {current_code!r}")

    wanted = target_hz / edge_hz * values[current_code]
    distances = [abs(math.log(value / wanted)) for value in values]
    code = min(range(CODES), key=lambda c: (distances[c], abs(c - NOMINAL_CODE)))
    predicted = edge_hz * values[code] / values[current_code]
    clamped = wanted < min(values) or wanted > max(values)
    return CodeChoice(code, clamped, predicted, predicted / target_hz - 1)


# Calibration from the design record
@dataclasses.dataclass(frozen=True)
class TrimSetting:
    order: int
    edge_loss_db: float
    target_hz: float
    edges_hz: tuple
    dc_gains: tuple
    table: tuple
    lsb: float


def record_part(holder, key, path, kind=dict):
    value = holder.get(key) if isinstance(holder, dict) else None
    if not isinstance(value, kind) or isinstance(value, bool):
        raise CalibrationError(f"record: {path} is {value!r}, expected a {kind.__name__}")
    return value


def trim_setting(record):
    """Order, passband loss, target edge and code table of a design record."""
    approximation = record_part(record, "approximation", "approximation")
    if approximation.get("response") != "butterworth":
        # the edge estimate fits the Butterworth magnitude, so another response would read a wrong edge
        raise CalibrationError(f"record: approximation.response is {approximation.get('response')!r}; "
                               f"the edge estimate fits a Butterworth magnitude only")
    order = record_part(approximation, "order", "approximation.order", int)
    if order < 1:
        raise CalibrationError(f"record: approximation.order is {order}, expected a positive integer")
    edge_loss_db = positive(approximation.get("a_pb_db"), "record: approximation.a_pb_db")
    target_hz = positive(approximation.get("omega_pb"), "record: approximation.omega_pb") / (2 * math.pi)

    trim = record_part(record_part(record, "sizing", "sizing"), "trim", "sizing.trim")
    for key, expected in (("codes", CODES), ("nominal_code", NOMINAL_CODE)):
        if trim.get(key) != expected or isinstance(trim.get(key), bool):
            raise CalibrationError(f"record: sizing.trim.{key} is {trim.get(key)!r}, expected {expected}")
    lsb = positive(trim.get("lsb_edge_pct"), "record: sizing.trim.lsb_edge_pct") / 100
    rows = record_part(trim, "table", "sizing.trim.table", list)
    if len(rows) != CODES:
        raise CalibrationError(f"record: sizing.trim.table has {len(rows)} rows, expected {CODES}")
    edges, gains = [], []
    for code, row in enumerate(rows):
        if not isinstance(row, dict) or row.get("code") != code or isinstance(row.get("code"), bool):
            raise CalibrationError(f"record: sizing.trim.table row {code} is {row!r}, expected code {code}")
        edges.append(positive(row.get("edge_hz"), f"record: sizing.trim.table code {code} edge_hz"))
        gain_db = row.get("dc_gain_db")
        if isinstance(gain_db, bool) or not isinstance(gain_db, (int, float)) or not math.isfinite(gain_db):
            raise CalibrationError(f"record: sizing.trim.table code {code} dc_gain_db is {gain_db!r}, "
                                   f"expected a number")
        gains.append(10 ** (gain_db / 20))
    table = check_table([edge / edges[NOMINAL_CODE] for edge in edges])
    return TrimSetting(order, edge_loss_db, target_hz, tuple(edges), tuple(gains), tuple(table), lsb)


@dataclasses.dataclass(frozen=True)
class Calibration:
    estimate: EdgeEstimate
    choice: CodeChoice

    @property
    def code(self):
        return self.choice.code


def calibrate(record, tones, reference_gain, current_code=NOMINAL_CODE):
    """Trim code of a filter from its gains at the tones, measured at current_code.

    tones are (frequency in Hz, gain magnitude) pairs and reference_gain is the passband gain that
    the losses are read against. The tones bench calls this with its grid tones at code 8.
    """
    setting = trim_setting(record)
    estimate = estimate_edge(tones, reference_gain, setting.order, setting.edge_loss_db)
    choice = pick_code(estimate.edge_hz, setting.target_hz, setting.table, current_code)
    return Calibration(estimate, choice)
