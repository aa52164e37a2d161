"""The goplas command."""

import argparse
import math
import sys
from pathlib import Path

import goplas
from goplas import (approximation, bias_sizing, devices, integrators, ladder, ota_sizing, sizing, switches, tables,
                    zdomain)
from goplas.record import RecordError, new_record, read_record, run_stages, write_record
from goplas.spec import RESPONSES, SpecError, check_limits, load_spec

# The z-domain stage also corrects the integrating capacitors, so it renews the integrators object
def zdomain_stage(record, spec):
    corrected, result = zdomain.zdomain_stage(record, spec)
    record["integrators"] = corrected
    return result


# Stages of goplas design, in order. Each adds one object to the record.
STAGES = [
    ("approximation", approximation.stage),
    ("ladder", ladder.ladder_stage),
    ("integrators", integrators.integrators_stage),
    ("zdomain", zdomain_stage),
    ("sizing", sizing.sizing_stage),
    ("switches", switches.stage),
    ("bias", bias_sizing.bias_stage),
    ("ota", ota_sizing.ota_stage),
]


def hertz(omega):
    return omega / (2 * math.pi)


# goplas design
def design(arguments):
    spec, sha256 = load_spec(arguments.spec)
    record = run_stages(new_record(spec, arguments.spec, sha256), spec, STAGES)
    path = write_record(record, Path(arguments.build) / spec.name / "design.json")

    result = record["approximation"]
    print(f"{spec.name}: {result['response']}, order {result['order']} ({result['order_exact']:.3f}), "
          f"{result['stopband_attenuation_db']:.2f} dB at omega_sb (need {result['a_stop_db']:g} dB)")
    print(f"omega_n = {result['omega_n']:.6g} rad/s ({hertz(result['omega_n']):.2f} Hz), "
          f"epsilon = {result['epsilon']:.6f}")
    print(f"ladder g = {', '.join(f'{g:.4f}' for g in record['ladder']['g'])}")
    result = record["zdomain"]
    print(f"z-domain edge {result['edge_hz']:.3f} Hz, {result['atten_stopband_db']:.2f} dB at omega_sb "
          f"({result['stopband_hz']:.6g} Hz), DC gain {result['dc_gain_db']:+.3f} dB "
          f"(sign {result['dc_gain_sign']:+d})")
    for warning in result["warnings"]:
        print(f"goplas: warning: {warning}", file=sys.stderr)
    sized = record["sizing"]
    unit, count, quantised = sized["unit"], sized["unit_count"], sized["quantised"]
    bounds = unit["bounds"]
    print(f"unit cap_cmim {unit['side_um']} x {unit['side_um']} um, {unit['value_f']['typ'] * 1e15:.1f} fF at typ, "
          f"set by {unit['set_by']} (kT/C {bounds['kT/C']['side_um']:.2f} um, "
          f"matching {bounds['matching']['side_um']:.2f} um)")
    print(f"{count['total']} units ({count['active']} active, {count['dummy_estimate']} dummies estimated), "
          f"kT/C noise {sized['noise']['ktc_v'] * 1e6:.1f} uVrms at {sized['noise']['corner']}")
    print(f"quantised edge {quantised['edge_hz']:.3f} Hz, {quantised['atten_stopband_db']:.2f} dB at omega_sb, "
          f"DC gain {quantised['dc_gain_db']:+.3f} dB (sign {quantised['dc_gain_sign']:+d})")
    trim = sized["trim"]
    print(f"trim on integrators {' and '.join(str(k) for k in trim['integrators'])}, {trim['bits']} bits, code "
          f"{trim['nominal_code']} nominal, {trim['lsb_edge_pct']:.3f}% a code ({trim['least_step_pct']:.3f} to "
          f"{trim['greatest_step_pct']:.3f}%), edge {trim['table'][0]['edge_hz']:.1f} Hz at code 0 to "
          f"{trim['table'][-1]['edge_hz']:.1f} Hz at code {trim['codes'] - 1}")

    sized_switches = record["switches"]
    comparison = sized_switches["injection_comparison"]
    print(f"switches: {sized_switches['mos_count']} MOS, worst R_on*C {switches.worst_rc(sized_switches)}, "
          f"worst injection {switches.worst_injection(sized_switches)}, injection step "
          f"{comparison['ratio']:.3f} times the formula's in ngspice")

    bias = record["bias"]
    print(f"bias: {bias['output_a'] * 1e6:g} uA into each of {len(bias['outputs'])} outputs, rppd "
          f"{bias['resistor']['value_ohm']['tt'] * 1e-3:.1f} kOhm in {bias['resistor']['segments']} segments, "
          + ", ".join(f"{corner} {item['output_a'] * 1e6:.3f} uA" for corner, item in bias["predicted"].items())
          + f", band {bias['band']['low_pct']:+g}% to {bias['band']['high_pct']:+g}%")

    # the record is written with its misses, and goplas check is the gate
    ota = record["ota"]
    devices = ota["devices"]
    print(f"ota: tail {devices['MPT']['current_a'] * 1e6:g} uA, {ota['supply_a'] * 1e6:g} uA each, settling "
          f"{ota['worst']['settling_s'] * 1e6:.2f} us, noise {ota['worst']['noise_v'] * 1e6:.2f} uVrms at "
          f"{ota['targets']['noise_corner']}, {ota['worst']['dc_gain_db']:.1f} dB, "
          f"{ota['worst']['phase_margin_deg']:.1f} deg, swing {ota['worst']['swing_low_v']:.2f} to "
          f"{ota['worst']['swing_high_v']:.2f} V")

    lines = [zdomain.miss_line(row) for row in zdomain.misses(result)]
    lines += [sizing.miss_line(row) for row in sizing.misses(sized)]
    lines += [switches.miss_line(row) for row in switches.misses(sized_switches)]
    lines += [bias_sizing.miss_line(row) for row in bias_sizing.misses(bias)]
    lines += [ota_sizing.miss_line(row) for row in ota_sizing.misses(ota)]
    for line in lines:
        print(f"goplas: miss: {line}", file=sys.stderr)
    print(f"wrote {path}")
    if lines:
        total = (len(result["checks"]) + len(sized["checks"]) + len(sized["trim"]["checks"])
                 + len(sized_switches["checks"])
                 + len(bias_sizing.judged(bias)) + len(ota_sizing.judged(ota)))
        print(f"goplas: {len(lines)} of {total} checks missed; "
              f"goplas check {path} fails on this record", file=sys.stderr)
    return 0


# goplas check
def check(arguments):
    path = arguments.record
    try:
        record = read_record(path)
        rows = [(row, zdomain.miss_line) for row in zdomain.record_checks(record)]
        rows += [(row, sizing.miss_line) for row in sizing.record_checks(record)]
        rows += [(row, switches.miss_line) for row in switches.record_checks(record)]
        rows += [(row, bias_sizing.miss_line) for row in bias_sizing.record_checks(record)]
        rows += [(row, ota_sizing.miss_line) for row in ota_sizing.record_checks(record)]
    except OSError as error:
        print(f"goplas: error: {path}: can't read the record ({error.strerror})", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"goplas: error: {path}: {error}", file=sys.stderr)
        return 1

    missed = [(row, line) for row, line in rows if not row["pass"]]
    for row, line in missed:
        print(f"goplas: miss: {line(row)}", file=sys.stderr)
    if missed:
        print(f"goplas: {path}: {len(missed)} of {len(rows)} checks missed", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} checks passed")
    return 0


# goplas devices
def device_count(arguments):
    folder = Path(arguments.netlists)
    cells = sorted(path.stem for path in folder.glob("*.spice"))
    if not cells:
        print(f"goplas: error: {folder}: no schematic netlists", file=sys.stderr)
        return 1
    try:
        text, _ = devices.report(arguments.record, folder, cells)
    except devices.DeviceCountError as error:
        print(f"goplas: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


# goplas table
def table(arguments):
    print(tables.integrator_error_table())
    return 0


# goplas orders
def order_arguments(arguments):
    given = [arguments.apb, arguments.astop, arguments.omega]
    if arguments.example:
        if any(value is not None for value in given):
            raise SpecError("--example: give either --example or --apb, --astop and --omega")
        example = approximation.EXAMPLES[arguments.example]
        return example["a_pb_db"], example["a_stop_db"], example["omega_ratio"], example
    for option, value in zip(("--apb", "--astop", "--omega"), given):
        if value is None:
            raise SpecError(f"{option}: missing (or use --example)")
    return *given, None


def comparison_sentence(response, order, reading, figure, a_pb_db, a_stop_db, omega_ratio, exact):
    if reading == order:
        return f"{response}: the closed form and {figure} agree on order {order}."
    reached = approximation.stopband_attenuation(response, reading, a_pb_db, omega_ratio)
    margin = reached - a_stop_db
    sense = f"{margin:.2f} dB above" if margin >= 0 else f"{-margin:.2f} dB short of"
    gap = abs(exact - reading)
    if gap < 0.1:
        judgement = (f"We expect this difference. The closed form is {gap:.3f} of an order from the reading, "
                     f"which a nomograph can't resolve.")
    else:
        judgement = f"The closed form is {gap:.3f} of an order from the reading, more than a nomograph misreads."
    return (f"{response}: the closed form gives {exact:.3f}, so order {order}, and {figure} reads {reading}. "
            f"Order {reading} gives {reached:.2f} dB at Omega = {omega_ratio:g}, {sense} {a_stop_db:g} dB. "
            + judgement)


def orders(arguments):
    a_pb_db, a_stop_db, omega_ratio, example = order_arguments(arguments)
    check_limits(a_pb_db, a_stop_db, omega_ratio, keys=("--apb", "--astop", "--omega"))
    result = approximation.orders(a_pb_db, a_stop_db, omega_ratio)

    # Rows are computed before any line is printed, to avoid a half table on a failure
    title = f"A_PB {a_pb_db:g} dB, A_Omega {a_stop_db:g} dB, Omega {omega_ratio:g}"
    if example:
        title += f", the filter reference text, Example {arguments.example}"
    header = f"{'response':<12}  {'closed form':>11}  {'order':>5}  {'A at Omega':>10}"
    if example:
        header += f"  {'nomograph':>9}  {'A at Omega':>10}"
    lines = []
    sentences = []
    for response in RESPONSES:
        exact, order = result[response]["exact"], result[response]["order"]
        reached = approximation.stopband_attenuation(response, order, a_pb_db, omega_ratio)
        line = f"{response:<12}  {exact:>11.3f}  {order:>5d}  {reached:>7.2f} dB"
        if example and response in example["readings"]:
            reading = example["readings"][response]
            at_reading = approximation.stopband_attenuation(response, reading, a_pb_db, omega_ratio)
            line += f"  {reading:>9d}  {at_reading:>7.2f} dB"
            sentences.append(comparison_sentence(response, order, reading, example["figures"][response],
                                                 a_pb_db, a_stop_db, omega_ratio, exact))
        elif example:
            line += f"  {'-':>9}"
        lines.append(line)

    print(title)
    print()
    print(header)
    for line in lines:
        print(line)
    if sentences:
        print()
        for sentence in sentences:
            print(sentence)
    return 0


class OneLineParser(argparse.ArgumentParser):
    """argparse's usage errors as one line, like every other refused input."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def parser():
    top = OneLineParser(prog="goplas", description="Switched-capacitor ladder low-pass filters")
    top.add_argument("--version", action="version", version=f"goplas {goplas.__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    design_command = commands.add_parser("design", help="run the design stages and write the record")
    design_command.add_argument("spec", help="specification TOML, e.g. designs/lpf5.toml")
    design_command.add_argument("--build", default="build", help="build folder (default build)")
    design_command.set_defaults(function=design)

    check_command = commands.add_parser("check", help="exit non-zero on any miss in a design record")
    check_command.add_argument("record", help="design record, e.g. build/lpf5/design.json")
    check_command.set_defaults(function=check)

    orders_command = commands.add_parser("orders", help="orders of the three approximations")
    orders_command.add_argument("--apb", type=float, help="attenuation at the passband edge, dB")
    orders_command.add_argument("--astop", type=float, help="least attenuation at the stopband edge, dB")
    orders_command.add_argument("--omega", type=float, help="stopband edge over passband edge")
    orders_command.add_argument("--example", choices=sorted(approximation.EXAMPLES),
                                help="use the arguments of a reference text example and show its readings")
    orders_command.set_defaults(function=orders)

    devices_command = commands.add_parser("devices", help="MOS count of every cell and the filter's estimate")
    devices_command.add_argument("record", help="design record, e.g. build/lpf5/design.json")
    devices_command.add_argument("netlists", help="folder of the cells' schematic netlists, e.g. build/spice")
    devices_command.set_defaults(function=device_count)

    table_command = commands.add_parser("table", help="recomputed tables of the reference text")
    table_command.add_argument("name", choices=["integrator-errors"], help="integrator-errors: Table 8.5-1")
    table_command.set_defaults(function=table)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.function(arguments)
    except (SpecError, ladder.LadderError, zdomain.ZdomainError, sizing.SizingError, switches.SwitchError,
            bias_sizing.BiasSizingError, ota_sizing.OtaSizingError, RecordError) as error:
        print(f"goplas: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
