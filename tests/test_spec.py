import copy
import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from goplas import approximation
from goplas.cli import main
from goplas.spec import Spec, SpecError, check_spec, load_spec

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


def test_omega_ratio_just_above_1_passes():
    spec = check_spec(edited("approximation", "omega_sb", BASE["approximation"]["omega_pb"] * 1.0001))
    assert spec.omega_ratio == pytest.approx(1.0001)
    assert math.isfinite(approximation.butterworth_order_exact(spec.a_pb_db, spec.a_stop_db, spec.omega_ratio))


@pytest.mark.parametrize("key", ["a_pb_db", "a_stop_db"])
@pytest.mark.parametrize("value", [0, -3])
def test_zero_or_negative_attenuation_fails(key, value):
    fails(edited("approximation", key, value), f"approximation.{key}")


def test_small_positive_a_pb_passes():
    assert check_spec(edited("approximation", "a_pb_db", 1e-6)).a_pb_db == 1e-6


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


# Command line
def test_design_with_bad_spec_exits_nonzero(tmp_path, capsys):
    path = tmp_path / "bad.toml"
    path.write_text(LPF5.read_text().replace("a_stop_db = 30", "a_stop_db = 2"))
    assert main(["design", str(path), "--build", str(tmp_path / "build")]) != 0
    assert "approximation.a_stop_db" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
