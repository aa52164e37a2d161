import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from goplas import approximation, integrators
from goplas.cli import main
from goplas.integrators import MAX_UNITS, IntegratorError, check_ratios
from goplas.ladder import gain_constants, leapfrog, normalising_frequency, prototype
from goplas.record import RecordError, write_record
from goplas.spec import A_PB_MAX_DB, A_PB_MIN_DB, A_STOP_MAX_DB, OMEGA_RATIO_MAX, OMEGA_RATIO_MIN, RESPONSES

ROOT = Path(__file__).resolve().parent.parent
LPF5 = ROOT / "designs" / "lpf5.toml"


def one_line_error(capsys, key):
    """The captured run printed nothing on stdout and one error line naming key."""
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and err.startswith("goplas: error: "), err
    assert key in err, err
    return err


def lpf5_with(tmp_path, **values):
    """lpf5.toml with some keys given new values, as TOML text."""
    text = LPF5.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)
        assert count == 1, key
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def design(tmp_path, spec, build=None):
    return main(["design", str(spec), "--build", str(build or tmp_path / "build")])


# goplas orders, the failing cases of issue 9 item 2
@pytest.mark.parametrize("arguments, key", [
    (["--apb", "3", "--astop", "nan", "--omega", "2"], "--astop: expected a finite number"),
    (["--apb", "nan", "--astop", "30", "--omega", "2"], "--apb: expected a finite number"),
    (["--apb", "3", "--astop", "30", "--omega", "nan"], "--omega: expected a finite number"),
    (["--apb", "3", "--astop", "inf", "--omega", "2"], "--astop: expected a finite number"),
    (["--apb", "3", "--astop", "30", "--omega", "inf"], "--omega: expected a finite number"),
    (["--apb", "3", "--astop", "1e6", "--omega", "2"], "--astop: stopband attenuation must be at most 150 dB"),
    (["--apb", "3", "--astop", "30", "--omega", "1e308"], "--omega: stopband edge over passband edge must be"),
    (["--apb", "-inf", "--astop", "30", "--omega", "2"], "--apb: expected a finite number"),
], ids=lambda item: " ".join(item) if isinstance(item, list) else None)
def test_orders_refuses_with_one_line(arguments, key, capsys):
    # -inf must be joined to its option, or argparse takes it for an option
    arguments = [f"{option}={value}" for option, value in zip(arguments[::2], arguments[1::2])]
    assert main(["orders", *arguments]) == 1
    one_line_error(capsys, key)


@pytest.mark.parametrize("apb, astop, omega", [
    (A_PB_MIN_DB, A_STOP_MAX_DB, OMEGA_RATIO_MIN), (A_PB_MAX_DB, A_STOP_MAX_DB, OMEGA_RATIO_MAX),
    (A_PB_MIN_DB, math.nextafter(A_PB_MIN_DB, math.inf), OMEGA_RATIO_MAX),
    (A_PB_MAX_DB, math.nextafter(A_PB_MAX_DB, math.inf), OMEGA_RATIO_MIN)])
def test_orders_at_the_bounds_prints_the_table(apb, astop, omega, capsys):
    assert main(["orders", f"--apb={apb!r}", f"--astop={astop!r}", f"--omega={omega!r}"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.split(" ")[0] in RESPONSES]
    assert len(rows) == 3
    for row in rows:
        assert all(math.isfinite(float(word)) for word in row.split()[1:4])


@pytest.mark.parametrize("option, value", [
    ("--apb", math.nextafter(A_PB_MIN_DB, 0)), ("--apb", math.nextafter(A_PB_MAX_DB, math.inf)),
    ("--astop", math.nextafter(A_STOP_MAX_DB, math.inf)), ("--omega", math.nextafter(OMEGA_RATIO_MIN, 0)),
    ("--omega", math.nextafter(OMEGA_RATIO_MAX, math.inf))])
def test_orders_just_past_a_bound_fails(option, value, capsys):
    given = {"--apb": 3.0, "--astop": 30.0, "--omega": 2.0, option: value}
    assert main(["orders", *(f"{name}={number!r}" for name, number in given.items())]) == 1
    one_line_error(capsys, option)


def test_orders_inside_the_bounds_stay_finite():
    # random specifications across the whole bounded range, fixed seed
    generator = random.Random(9)
    for _ in range(300):
        a_pb_db = 10 ** generator.uniform(math.log10(A_PB_MIN_DB), math.log10(A_PB_MAX_DB))
        a_stop_db = generator.uniform(a_pb_db, A_STOP_MAX_DB)
        omega_ratio = 10 ** generator.uniform(math.log10(OMEGA_RATIO_MIN), math.log10(OMEGA_RATIO_MAX))
        result = approximation.orders(a_pb_db, a_stop_db, omega_ratio)
        for response in RESPONSES:
            reached = approximation.stopband_attenuation(response, result[response]["order"], a_pb_db,
                                                         omega_ratio)
            assert math.isfinite(reached) and reached >= a_stop_db - 1e-6


def test_orders_garbled_number_fails():
    with pytest.raises(SystemExit) as caught:
        main(["orders", "--apb", "3", "--astop", "thirty", "--omega", "2"])
    assert caught.value.code == 2


def test_orders_command_exits_without_traceback():
    command = [sys.executable, "-m", "goplas", "orders", "--apb", "3", "--astop", "30", "--omega", "inf"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == "goplas: error: --omega: expected a finite number, got inf\n"


# goplas design, the failing cases of issue 9 items 2 and 3
@pytest.mark.parametrize("values, key, not_key", [
    ({"a_stop_db": "4000"}, "approximation.a_stop_db: stopband attenuation must be at most 150 dB", None),
    ({"a_pb_db": "1e-300"}, "approximation.a_pb_db: passband attenuation must be at least", "a_stop_db"),
    ({"omega_sb": "6283.185307179587"}, "approximation.omega_sb: ", "a_stop_db"),
    ({"omega_sb": "6283.2"}, "approximation.omega_sb: ", "a_stop_db"),
    ({"omega_pb": "1e-300"}, "approximation.omega_pb: ", "singular"),
    ({"omega_pb": "1e-300", "omega_sb": "2e-300"}, "approximation.omega_pb: ", "singular"),
    ({"period": "1e-100"}, "clock.period: ", None),
    ({"period": "1e-15"}, "clock.period: ", "singular"),
    ({"period": "1e-12"}, "clock.period: ", None),
    ({"period": "5e-324"}, "clock.period: ", None),
    ({"period": "1e300"}, "clock.period: ", None),
    ({"name": '"' + "a" * 300 + '"'}, "name: at most 32 characters", None),
    ({"a_stop_db": "nan"}, "approximation.a_stop_db: expected a finite number", None),
    ({"a_stop_db": '"30 dB"'}, "approximation.a_stop_db: expected a number", None),
], ids=lambda item: ",".join(f"{key}={value[:12]}" for key, value in item.items())
   if isinstance(item, dict) else None)
def test_design_refuses_with_one_line(values, key, not_key, tmp_path, capsys):
    assert design(tmp_path, lpf5_with(tmp_path, **values)) == 1
    err = one_line_error(capsys, key)
    assert not_key is None or not_key not in err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("module", ["goplas.zdomain", "goplas.integrators"])
def test_stage_commands_refuse_with_one_line(module, tmp_path):
    spec = lpf5_with(tmp_path, a_stop_db="4000")
    done = subprocess.run([sys.executable, "-m", module, str(spec)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "approximation.a_stop_db: " in done.stderr, done.stderr


def test_integrator_command_refuses_a_fast_clock(tmp_path, capsys):
    assert integrators.main([str(lpf5_with(tmp_path, period="1e-100"))]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and err.startswith("error: clock.period: 1e-100 s"), err


def test_design_of_undecodable_spec_fails(tmp_path, capsys):
    path = tmp_path / "spec.toml"
    path.write_bytes(LPF5.read_bytes().replace(b"lpf5", b"lpf\xff5"))
    assert design(tmp_path, path) == 1
    one_line_error(capsys, "not a TOML file")


# Clock from above: the smallest capacitor ratio against the 600-unit filter
def branches(*ratios, key="ratio_scaled"):
    return [{"branches": [{key: ratio} for ratio in ratios]}]


@pytest.mark.parametrize("key", ["ratio_unscaled", "ratio_scaled"])
def test_ratio_at_one_unit_in_600_passes(key):
    check_ratios(branches(0.1, 1 / MAX_UNITS, 0.05, key=key), 1e5, key)
    check_ratios(branches(1 / MAX_UNITS, 0.1, key=key), 1e5, key)


@pytest.mark.parametrize("key", ["ratio_unscaled", "ratio_scaled"])
def test_ratio_just_under_one_unit_in_600_fails(key):
    low = math.nextafter(1 / MAX_UNITS, 0)
    for ratios in ((0.1, low), (low, 0.1)):
        with pytest.raises(IntegratorError, match=r"^clock\.period: .* below 1/600"):
            check_ratios(branches(*ratios, key=key), 1e5, key)


@pytest.mark.parametrize("integrators_list", [[], [{"branches": []}], branches(0.1, math.nan),
                                              [{"branches": [{"ratio_unscaled": 0.1}]}], [{"index": 1}]])
def test_ratio_check_of_garbled_integrators_fails(integrators_list):
    with pytest.raises(IntegratorError, match="^integrators: "):
        check_ratios(integrators_list, 1e5, "ratio_scaled")


def test_lpf5_clock_at_the_ratio_bound(tmp_path, capsys):
    # the scaled ratios of lpf5 reach 1/600 near 1.579 MHz
    assert design(tmp_path, lpf5_with(tmp_path, period=f"{1 / 1.571e6!r}")) == 0
    capsys.readouterr()
    assert design(tmp_path, lpf5_with(tmp_path, period=f"{1 / 1.587e6!r}"), tmp_path / "fast") == 1
    err = one_line_error(capsys, "clock.period: ")
    assert "scaled capacitor ratio" in err
    fastest = float(re.search(r"at most about (\S+) Hz", err).group(1))
    assert 1.571e6 < fastest < 1.587e6


def test_lpf5_terahertz_clock_fails(tmp_path, capsys):
    assert design(tmp_path, lpf5_with(tmp_path, period="1e-12")) == 1
    err = one_line_error(capsys, "clock.period: 1e-12 s")
    assert "unscaled capacitor ratio of 3.14e-09, below 1/600" in err


@pytest.mark.parametrize("order", range(1, 11))
def test_every_order_has_a_clock_window(order):
    """At the slowest clock, 10 times the edge, every ratio is well above 1/600.

    Scaling never raises the smallest ratio, so the unscaled check refuses no clock that the scaled one allows.
    """
    system = leapfrog(order)
    states = [str(state) for state in system.states]
    for a_pb_db in (A_PB_MIN_DB, 10 * math.log10(2), A_PB_MAX_DB):
        constants = gain_constants(system, prototype("butterworth", order, a_pb_db))
        omega_pb = 2 * math.pi * 1000
        omega_n = normalising_frequency("butterworth", order, a_pb_db, omega_pb)
        clock_period = 2 * math.pi / (integrators.MIN_CLOCK_RATIO * max(omega_n, omega_pb))
        mapped = integrators.map_integrators(constants, states, omega_n, clock_period)
        integrators.scale_dynamic_range(mapped, clock_period)
        unscaled, scaled = (min(item[key] for integrator in mapped for item in integrator["branches"])
                            for key in ("ratio_unscaled", "ratio_scaled"))
        assert scaled * MAX_UNITS > 50
        assert scaled <= unscaled * (1 + 1e-9)


# Build folder
def test_build_on_a_plain_file_fails(tmp_path, capsys):
    plain = tmp_path / "plain"
    plain.write_text("not a folder\n")
    for build in (plain, plain / "sub"):
        assert design(tmp_path, LPF5, build) == 1
        one_line_error(capsys, f"--build: can't make the folder {build / 'lpf5'} (Not a directory)")
    assert plain.read_text() == "not a folder\n"


def test_build_through_a_dangling_link_fails(tmp_path, capsys):
    (tmp_path / "dangling").symlink_to(tmp_path / "nowhere")
    assert design(tmp_path, LPF5, tmp_path / "dangling" / "sub") == 1
    one_line_error(capsys, "--build: can't make the folder")


def test_build_under_a_missing_path_is_made(tmp_path):
    assert design(tmp_path, LPF5, tmp_path / "missing" / "deeper") == 0
    assert (tmp_path / "missing" / "deeper" / "lpf5" / "design.json").is_file()


def test_record_path_that_is_a_folder_fails_and_leaves_nothing(tmp_path, capsys):
    (tmp_path / "build" / "lpf5" / "design.json").mkdir(parents=True)
    assert design(tmp_path, LPF5) == 1
    one_line_error(capsys, "--build: ")
    assert sorted(path.name for path in (tmp_path / "build" / "lpf5").iterdir()) == ["design.json"]
    assert (tmp_path / "build" / "lpf5" / "design.json").is_dir()


def test_failed_replace_removes_the_partial_file(tmp_path, monkeypatch):
    path = tmp_path / "lpf5" / "design.json"
    write_record({"design": "lpf5", "run": 1}, path)
    before = path.read_bytes()

    def refuse(source, target):
        raise IsADirectoryError(21, "Is a directory")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(RecordError, match=r"^--build: can't write .*design\.json \(Is a directory\)$"):
        write_record({"design": "lpf5", "run": 2}, path)
    assert sorted(item.name for item in path.parent.iterdir()) == ["design.json"]
    assert path.read_bytes() == before


def test_partial_path_that_is_a_folder_is_kept(tmp_path):
    partial = tmp_path / "lpf5" / "design.json.partial"
    partial.mkdir(parents=True)
    with pytest.raises(RecordError, match=r"^--build: can't write .*design\.json\.partial"):
        write_record({"design": "lpf5"}, tmp_path / "lpf5" / "design.json")
    assert partial.is_dir()


@pytest.mark.parametrize("values", [{"a_stop_db": "4000"}, {"period": "1e-100"}, {"a_stop_db": "60.3"}])
def test_good_record_survives_a_failed_run(values, tmp_path, capsys):
    assert design(tmp_path, LPF5) == 0
    record = tmp_path / "build" / "lpf5" / "design.json"
    before = record.read_bytes()
    assert design(tmp_path, lpf5_with(tmp_path, **values)) == 1
    assert record.read_bytes() == before
    assert sorted(path.name for path in record.parent.iterdir()) == ["design.json"]


# Stopband edge against half the clock
def test_stopband_at_half_the_clock_is_refused(tmp_path, capsys):
    spec = lpf5_with(tmp_path, omega_sb=2 * math.pi * 50000)
    assert main(["design", str(spec), "--build", str(tmp_path / "build")]) == 1
    one_line_error(capsys, "clock.period")


def test_stopband_just_below_half_the_clock_builds(tmp_path, capsys):
    spec = lpf5_with(tmp_path, omega_sb=2 * math.pi * 49000)
    assert main(["design", str(spec), "--build", str(tmp_path / "build")]) == 0


# Names
@pytest.mark.parametrize("name", ['"-rf"', '"_lpf"', '"5lpf"'])
def test_name_must_start_with_a_letter(tmp_path, capsys, name):
    spec = lpf5_with(tmp_path, name=name)
    assert main(["design", str(spec), "--build", str(tmp_path / "build")]) == 1
    one_line_error(capsys, "name")


def test_name_with_digits_dash_and_underscore_builds(tmp_path):
    spec = lpf5_with(tmp_path, name='"lpf5_b-2"')
    assert main(["design", str(spec), "--build", str(tmp_path / "build")]) == 0


# Arguments argparse can't read
@pytest.mark.parametrize("arguments", [["orders", "--apb", "3", "--astop", "thirty", "--omega", "2"],
                                       ["nokit"], []])
def test_unreadable_arguments_give_one_line(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and err.startswith("goplas"), err
