import json
import math

from goplas import cli


def run_design(tmp_path):
    assert cli.main(["design", "designs/lpf5.toml", "--build", str(tmp_path)]) == 0
    return json.loads((tmp_path / "lpf5" / "design.json").read_text())


def test_record_holds_every_stage(tmp_path):
    record = run_design(tmp_path)
    assert record["approximation"]["order"] == 5
    assert [round(g, 3) for g in record["ladder"]["g"]] == [0.618, 1.618, 2.0, 1.618, 0.618]
    assert len(record["integrators"]["integrators"]) == 5


def test_scaled_ratios_are_written(tmp_path):
    record = run_design(tmp_path)
    for integrator in record["integrators"]["integrators"]:
        for branch in integrator["branches"]:
            assert math.isfinite(branch["ratio_scaled"]) and branch["ratio_scaled"] > 0
    first = record["integrators"]["integrators"][0]["branches"][0]
    assert abs(first["ratio_unscaled"] - 0.1017) / 0.1017 < 1e-3


def test_table_command_prints_table(capsys):
    assert cli.main(["table", "integrator-errors"]) == 0
    assert "Table 8.5-1" in capsys.readouterr().out


def test_design_of_missing_spec_fails(tmp_path):
    assert cli.main(["design", str(tmp_path / "nothing.toml"), "--build", str(tmp_path)]) != 0


def test_record_edge_is_trimmed_to_one_kilohertz(tmp_path):
    record = run_design(tmp_path)
    assert abs(record["zdomain"]["edge_hz"] - 1000) / 1000 < 5e-4
    assert record["zdomain"]["dc_gain_sign"] == 1
    assert all("ratio_corrected" in branch
               for integrator in record["integrators"]["integrators"] for branch in integrator["branches"])


def test_refused_correction_is_printed(tmp_path, monkeypatch, capsys):
    stage = cli.zdomain.zdomain_stage

    def refusing(record, spec):
        corrected, result = stage(record, spec)
        return corrected, dict(result, warnings=["the edge needs a factor of 6.2832"])

    monkeypatch.setattr(cli.zdomain, "zdomain_stage", refusing)
    run_design(tmp_path)
    assert "warning: the edge needs a factor of 6.2832" in capsys.readouterr().err


def test_clean_design_prints_no_warning(tmp_path, capsys):
    run_design(tmp_path)
    assert "warning" not in capsys.readouterr().err
