import copy
import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from goplas import approximation
from goplas.cli import main
from goplas.spec import (A_PB_MAX_DB, A_PB_MIN_DB, A_STOP_MAX_DB, NAME_MAX, OMEGA_RATIO_MAX, OMEGA_RATIO_MIN, Spec,
                         SpecError, check_limits, check_spec, load_spec)

LPF5 = Path(__file__).resolve().parent.parent / "designs" / "lpf5.toml"
BASE = tomllib.loads(LPF5.read_text())


def edited(table, key, value):
    data = copy.deepcopy(BASE)
    if table is None:
        data[key] = value
    else:
        data[table][key] = value
    return data


def removed(table, key):
    data = copy.deepcopy(BASE)
    del (data if table is None else data[table])[key]
    return data


def fails(data, key):
    with pytest.raises(SpecError, match=key.replace(".", r"\.")):
        check_spec(data)


# lpf5 as written
def test_lpf5_reads_exactly():
    spec, sha256 = load_spec(LPF5)
    assert spec.name == "lpf5"
    assert spec.response == "butterworth"
    assert spec.omega_pb == 2000 * math.pi
    assert spec.omega_sb == 4000 * math.pi
    assert spec.omega_ratio == 2
    assert spec.a_pb_db == 10 * math.log10(2)
    assert spec.a_stop_db == 30
    assert spec.clock_period == 1e-5
    assert spec.vdd == 3.3
    assert spec.load_capacitance == 2e-12
    assert spec.noise == 100e-6
    assert spec.thd_db == -60
    assert len(sha256) == 64


# Missing, unknown and garbled
KEYS = [(None, "name")] + [(table, key) for table in BASE if isinstance(BASE[table], dict) for key in BASE[table]]


@pytest.mark.parametrize("table, key", KEYS, ids=lambda item: str(item))
def test_missing_key_fails(table, key):
    fails(removed(table, key), key if table is None else f"{table}.{key}")


def test_keys_cover_every_field():
    assert len(KEYS) == len(dataclasses.fields(Spec))


def test_missing_table_fails():
    fails(removed(None, "clock"), "clock")


def test_unknown_key_fails():
    fails(edited("approximation", "a_stopband_db", 30), "approximation.a_stopband_db")


@pytest.mark.parametrize("value", ["30", True, float("nan"), float("inf"), [30]], ids=repr)
def test_value_not_a_number_fails(value):
    fails(edited("approximation", "a_stop_db", value), "approximation.a_stop_db")


def test_bad_name_fails():
    fails(edited(None, "name", "lpf 5"), "name")


def test_name_at_its_length_bound_passes():
    assert check_spec(edited(None, "name", "a" * NAME_MAX)).name == "a" * NAME_MAX


@pytest.mark.parametrize("length", [NAME_MAX + 1, 300])
def test_long_name_fails(length):
    with pytest.raises(SpecError, match=f"^name: at most {NAME_MAX} characters"):
        check_spec(edited(None, "name", "a" * length))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="can't read"):
        load_spec(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(LPF5.read_text().replace("a_stop_db = 30", "a_stop_db = = 30"))
    with pytest.raises(SpecError, match="not a TOML file"):
        load_spec(path)


# Limits, each with a case just inside
def test_a_stop_at_a_pb_fails():
    fails(edited("approximation", "a_stop_db", BASE["approximation"]["a_pb_db"]), "approximation.a_stop_db")


def test_a_stop_just_above_a_pb_passes():
    spec = check_spec(edited("approximation", "a_stop_db", BASE["approximation"]["a_pb_db"] + 1e-6))
    assert spec.a_stop_db > spec.a_pb_db


@pytest.mark.parametrize("ratio", [1.0, 0.5])
def test_omega_ratio_not_above_1_fails(ratio):
    fails(edited("approximation", "omega_sb", BASE["approximation"]["omega_pb"] * ratio),
          "approximation.omega_sb")


def with_edges(omega_pb, omega_sb):
    data = edited("approximation", "omega_pb", omega_pb)
    data["approximation"]["omega_sb"] = omega_sb
    return data


# 10100 / 10000 rounds to the same double as 1.01, and 10^7 / 10^4 is exact
@pytest.mark.parametrize("omega_sb", [10100.0, 1e7])
def test_omega_ratio_at_its_bounds_passes(omega_sb):
    spec = check_spec(with_edges(1e4, omega_sb))
    assert spec.omega_ratio in (OMEGA_RATIO_MIN, OMEGA_RATIO_MAX)


@pytest.mark.parametrize("omega_sb", [math.nextafter(10100.0, 0), math.nextafter(1e7, math.inf),
                                      math.nextafter(1e4, math.inf), 10000.5])
def test_omega_ratio_past_its_bounds_fails(omega_sb):
    with pytest.raises(SpecError, match=r"approximation\.omega_sb: .* from 1\.01 to 1000") as caught:
        check_spec(with_edges(1e4, omega_sb))
    assert "a_stop_db" not in str(caught.value)


def test_passband_edge_at_its_bounds_passes():
    assert check_spec(with_edges(2 * math.pi, 4 * math.pi)).omega_pb == 2 * math.pi
    assert check_spec(with_edges(2e6 * math.pi, 4e6 * math.pi)).omega_pb == 2e6 * math.pi


@pytest.mark.parametrize("omega_pb", [math.nextafter(2 * math.pi, 0), math.nextafter(2e6 * math.pi, math.inf),
                                      1e-300, 1e300])
def test_passband_edge_past_its_bounds_fails(omega_pb):
    # omega_sb keeps a good ratio, so only the edge itself can be blamed
    with pytest.raises(SpecError, match=r"approximation\.omega_pb: passband edge must be from") as caught:
        check_spec(with_edges(omega_pb, 2 * omega_pb))
    assert "omega_sb" not in str(caught.value)


@pytest.mark.parametrize("key", ["a_pb_db", "a_stop_db"])
@pytest.mark.parametrize("value", [0, -3])
def test_zero_or_negative_attenuation_fails(key, value):
    fails(edited("approximation", key, value), f"approximation.{key}")


@pytest.mark.parametrize("key, value", [("a_pb_db", A_PB_MIN_DB), ("a_pb_db", A_PB_MAX_DB),
                                        ("a_stop_db", A_STOP_MAX_DB)])
def test_attenuation_at_its_bounds_passes(key, value):
    assert getattr(check_spec(edited("approximation", key, value)), key) == value


@pytest.mark.parametrize("key, value", [
    ("a_pb_db", math.nextafter(A_PB_MIN_DB, 0)), ("a_pb_db", math.nextafter(A_PB_MAX_DB, math.inf)),
    ("a_pb_db", 1e-300), ("a_stop_db", math.nextafter(A_STOP_MAX_DB, math.inf)), ("a_stop_db", 4000)])
def test_attenuation_past_its_bounds_fails(key, value):
    with pytest.raises(SpecError) as caught:
        check_spec(edited("approximation", key, value))
    assert str(caught.value).startswith(f"approximation.{key}: ")


@pytest.mark.parametrize("values, key", [
    ((math.nan, 30, 2), "apb"), ((3, math.nan, 2), "astop"), ((3, 30, math.nan), "omega"),
    ((3, math.inf, 2), "astop"), ((3, 30, math.inf), "omega"), ((-math.inf, 30, 2), "apb")])
def test_check_limits_refuses_non_finite_first(values, key):
    with pytest.raises(SpecError, match=f"^{key}: expected a finite number"):
        check_limits(*values, keys=("apb", "astop", "omega"))


@pytest.mark.parametrize("table, key, value", [
    ("clock", "period", 0), ("supply", "vdd", -3.3), ("load", "capacitance", 0),
    ("targets", "noise", 0), ("targets", "thd_db", 0), ("approximation", "omega_pb", -1)])
def test_wrong_sign_fails(table, key, value):
    fails(edited(table, key, value), f"{table}.{key}")


def test_unknown_response_fails():
    fails(edited("approximation", "response", "bessel"), "approximation.response")


def test_response_without_tables_fails_at_approximation():
    spec = check_spec(edited("approximation", "response", "chebyshev"))
    with pytest.raises(SpecError, match="approximation.response"):
        approximation.approximate(spec)


def test_order_10_passes():
    # 10 log10(1 + 2^20) = 60.206 dB puts order 10 exactly at Omega = 2
    spec = check_spec(edited("approximation", "a_stop_db", 60.2))
    assert approximation.approximate(spec)["order"] == 10


def test_order_past_tables_fails():
    spec = check_spec(edited("approximation", "a_stop_db", 60.3))
    with pytest.raises(SpecError, match="approximation.a_stop_db: order 11"):
        approximation.approximate(spec)


def test_order_past_tables_names_the_stopband_edge_that_fits():
    data = edited("approximation", "omega_sb", 6400.0)
    with pytest.raises(SpecError, match=r"order 10 reaches 3\.88 dB at omega_sb") as caught:
        approximation.approximate(check_spec(data))
    needed = float(re.search(r"approximation\.omega_sb of at least (\S+) rad/s", str(caught.value)).group(1))

    # the printed edge, rounded to six digits, lands within a millionth of order 10
    data["approximation"]["omega_sb"] = needed * (1 + 1e-6)
    assert approximation.approximate(check_spec(data))["order"] == 10
    data["approximation"]["omega_sb"] = needed * (1 - 1e-6)
    with pytest.raises(SpecError, match="order 11"):
        approximation.approximate(check_spec(data))


# Command line
def test_design_with_bad_spec_exits_nonzero(tmp_path, capsys):
    path = tmp_path / "bad.toml"
    path.write_text(LPF5.read_text().replace("a_stop_db = 30", "a_stop_db = 2"))
    assert main(["design", str(path), "--build", str(tmp_path / "build")]) != 0
    assert "approximation.a_stop_db" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
