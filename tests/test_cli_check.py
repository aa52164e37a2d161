import json
import math
import re
from pathlib import Path

import pytest

from goplas import cli

LPF5 = Path(__file__).resolve().parents[1] / "designs" / "lpf5.toml"


def spec_file(folder, **values):
    """lpf5.toml with the given keys set, written to folder."""
    text = LPF5.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value!r}", text, flags=re.M)
        assert count == 1, key
    path = folder / "spec.toml"
    path.write_text(text)
    return path


def design(spec, build, capsys):
    status = cli.main(["design", str(spec), "--build", str(build)])
    output = capsys.readouterr()
    return status, output.out + output.err, build / "lpf5" / "design.json"


def check(record, capsys):
    status = cli.main(["check", str(record)])
    output = capsys.readouterr()
    return status, output.out + output.err


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    build = tmp_path_factory.mktemp("clean")
    assert cli.main(["design", str(LPF5), "--build", str(build)]) == 0
    path = build / "lpf5" / "design.json"
    return path, json.loads(path.read_text())


def rewritten(record, folder):
    path = folder / "design.json"
    path.write_text(json.dumps(record))
    return path


# Clean lpf5
def test_clean_record_passes(clean, capsys):
    path, record = clean
    assert [row["pass"] for row in record["zdomain"]["checks"]] == [True, True, True]
    assert [row["pass"] for row in record["sizing"]["checks"]] == [True, True, True, True]
    assert all(row["pass"] for row in record["switches"]["checks"])
    assert all(row["pass"] for row in record["bias"]["checks"])
    status, output = check(path, capsys)
    assert status == 0
    total = (7 + len(record['sizing']['trim']['checks']) + len(record['switches']['checks']) + len(record['bias']['checks'])
             + sum(not row.get('informative') for row in record['ota']['checks']))
    assert f"{total} checks passed" in output


def test_summary_gives_the_loss_at_the_stopband_edge(tmp_path, capsys):
    # a 2.5 kHz stopband edge: the summary must not read the loss at 2 kHz
    spec = spec_file(tmp_path, omega_sb=2 * math.pi * 2500)
    status, output, path = design(spec, tmp_path, capsys)
    assert status == 0
    result = json.loads(path.read_text())["zdomain"]
    assert f"{result['atten_stopband_db']:.2f} dB at omega_sb (2500 Hz)" in output
    assert "at 2 kHz" not in output
    assert result["atten_2k_db"] != pytest.approx(result["atten_stopband_db"], abs=0.1)


# Stopband loss just either side of A_Omega
@pytest.mark.parametrize("offset, passes", [(0.01, False), (-0.01, True)])
def test_loss_just_past_a_omega(clean, tmp_path, capsys, offset, passes):
    # A_Omega set 0.01 dB above or below the sampled loss; the analog 30.107 dB still gives order 5
    _, record = clean
    loss = record["zdomain"]["atten_stopband_db"]
    spec = spec_file(tmp_path, a_stop_db=loss + offset)
    status, output, path = design(spec, tmp_path, capsys)
    assert status == 0
    result = json.loads(path.read_text())
    assert result["approximation"]["order"] == 5
    assert result["zdomain"]["atten_stopband_db"] == pytest.approx(loss, rel=1e-12)
    assert ("miss" in output) != passes

    status, output = check(path, capsys)
    assert (status == 0) == passes
    if not passes:
        assert "zdomain.atten_stopband_db" in output and "clock.period" in output


# Clock too slow for the edge
def test_ten_kilohertz_clock_misses_the_stopband(tmp_path, capsys):
    # the lowest clock that the 10-times check accepts: 27.31 dB at 2 kHz against 30 dB
    spec = spec_file(tmp_path, period=1e-4)
    status, output, path = design(spec, tmp_path, capsys)
    assert status == 0
    assert path.is_file()
    assert "27.31 dB at omega_sb (2000 Hz)" in output
    assert re.search(r"miss: zdomain\.atten_stopband_db = 27\.31\d dB \(z-domain loss .*\), "
                     r"limit at least 30\.000 dB; key clock\.period", output)

    status, output = check(path, capsys)
    assert status != 0
    lines = [line for line in output.splitlines() if "miss:" in line]
    assert len(lines) == 1
    assert "z-domain loss" in lines[0] and "27.31" in lines[0] and "clock.period" in lines[0]


def test_clock_that_needs_a_large_correction_is_a_clock_miss(tmp_path, capsys):
    # 0.1 dB at 1 kHz and the stopband at 2.5 kHz give order 6 with its half-power edge at 1368 Hz,
    # so a 13.7 kHz clock passes the 10-times check and needs a 9.9% correction
    spec = spec_file(tmp_path, a_pb_db=0.1, omega_sb=2 * math.pi * 2500, period=1 / 13700)
    status, output, path = design(spec, tmp_path, capsys)
    assert status == 0
    correction = json.loads(path.read_text())["zdomain"]["correction"]
    assert not correction["applied"]
    assert correction["needed_factor"] > 1.05
    assert re.search(r"miss: zdomain\.correction\.needed_factor = 1\.0\d+ .*"
                     r"limit 0\.9524 to 1\.0500; key clock\.period", output)

    status, output = check(path, capsys)
    assert status != 0
    missed = {line.split()[2] for line in output.splitlines() if "miss:" in line}
    assert missed == {"zdomain.correction.needed_factor", "zdomain.edge_hz", "zdomain.atten_stopband_db"}


# Records that can't be judged
def test_missing_record_fails(tmp_path, capsys):
    status, output = check(tmp_path / "nothing.json", capsys)
    assert status != 0
    assert "can't read the record" in output


def test_folder_in_place_of_a_record_fails(tmp_path, capsys):
    status, output = check(tmp_path, capsys)
    assert status != 0
    assert "can't read the record" in output


@pytest.mark.parametrize("text", ['{"zdomain": {', "", "[1, 2]", b"\xff\xfe{}"])
def test_garbled_record_fails(tmp_path, capsys, text):
    path = tmp_path / "design.json"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    status, output = check(path, capsys)
    assert status != 0
    assert "goplas: error:" in output


def test_record_without_zdomain_fails(clean, tmp_path, capsys):
    _, record = clean
    record = dict(record)
    del record["zdomain"]
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert "no zdomain" in output


@pytest.mark.parametrize("path", ["zdomain.atten_stopband_db", "zdomain.edge_hz",
                                  "zdomain.correction.needed_factor", "zdomain.checks",
                                  "specification.values.a_stop_db"])
def test_record_without_a_judged_figure_fails(clean, tmp_path, capsys, path):
    _, record = clean
    record = json.loads(json.dumps(record))
    *parents, name = path.split(".")
    holder = record
    for parent in parents:
        holder = holder[parent]
    del holder[name]
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert f"no {path}" in output


@pytest.mark.parametrize("value", [float("nan"), "30", None, -1.0])
def test_garbled_figure_fails(clean, tmp_path, capsys, value):
    _, record = clean
    record = json.loads(json.dumps(record))
    record["zdomain"]["atten_stopband_db"] = value
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert "zdomain.atten_stopband_db" in output


@pytest.mark.parametrize("checks", [{}, [], [{"figure": "edge_hz"}], [{"figure": "edge_hz", "pass": "yes"}]])
def test_garbled_flags_fail(clean, tmp_path, capsys, checks):
    _, record = clean
    record = json.loads(json.dumps(record))
    record["zdomain"]["checks"] = checks
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert "zdomain.checks" in output


def test_loss_at_another_frequency_fails(clean, tmp_path, capsys):
    _, record = clean
    record = json.loads(json.dumps(record))
    record["zdomain"]["stopband_hz"] = 2500.0
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert "not the specification's omega_sb" in output


@pytest.mark.parametrize("figure, change", [("atten_stopband_db", -0.2), ("atten_stopband_db", None)])
def test_flag_that_disagrees_with_its_figure_fails(clean, tmp_path, capsys, figure, change):
    # the figure moved below A_Omega with its pass flag left, or the flag cleared on a good figure
    _, record = clean
    record = json.loads(json.dumps(record))
    if change is None:
        next(row for row in record["zdomain"]["checks"] if row["figure"] == figure)["pass"] = False
    else:
        record["zdomain"][figure] = record["specification"]["values"]["a_stop_db"] + change
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert "flag of zdomain.atten_stopband_db" in output


# Sizing flags
def sizing_flagged(record):
    """The record with every sizing flag set from its figure, as the stage sets it."""
    from goplas import sizing

    result = record["sizing"]
    rows = sizing.stage_checks(result["unit_count"]["total"], result["noise"]["ktc_v"],
                               result["noise"]["split"]["ktc_v"], result["matching"]["edge_spread_3sigma"],
                               result["quantised"]["edge_hz"] / record["zdomain"]["edge_hz"] - 1,
                               record["zdomain"]["target"]["tolerance"])
    result["checks"] = rows
    return record


def with_total(record, total):
    count = record["sizing"]["unit_count"]
    count["dummy_estimate"] += total - count["total"]
    count["total"] = total
    return record


def test_record_without_sizing_fails(clean, tmp_path, capsys):
    _, record = clean
    record = dict(record)
    del record["sizing"]
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert "no sizing" in output


@pytest.mark.parametrize("path", ["sizing.unit_count.total", "sizing.noise.ktc_v",
                                  "sizing.matching.edge_spread_3sigma", "sizing.quantised.edge_hz",
                                  "sizing.checks", "sizing.arrays", "specification.values.noise"])
def test_record_without_a_judged_sizing_figure_fails(clean, tmp_path, capsys, path):
    _, record = clean
    record = json.loads(json.dumps(record))
    *parents, name = path.split(".")
    holder = record
    for parent in parents:
        holder = holder[parent]
    del holder[name]
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert f"no {path}" in output


@pytest.mark.parametrize("total, passes", [(601, False), (600, True)])
def test_unit_count_just_past_the_limit_and_at_it(clean, tmp_path, capsys, total, passes):
    _, record = clean
    record = sizing_flagged(with_total(json.loads(json.dumps(record)), total))
    status, output = check(rewritten(record, tmp_path), capsys)
    assert (status == 0) == passes
    if not passes:
        lines = [line for line in output.splitlines() if "miss:" in line]
        assert len(lines) == 1
        assert re.search(r"miss: sizing\.unit_count\.total = 601 units \(.*1 over the limit\), "
                         r"limit at most 600 units; key clock\.period", lines[0])


def test_every_sizing_miss_has_its_own_line(clean, tmp_path, capsys):
    _, record = clean
    record = with_total(json.loads(json.dumps(record)), 700)
    record["sizing"]["noise"]["ktc_v"] = 52.5e-6
    record["sizing"]["matching"]["edge_spread_3sigma"] = 0.0051
    record["sizing"]["quantised"]["edge_hz"] = record["zdomain"]["edge_hz"] * 1.001
    status, output = check(rewritten(sizing_flagged(record), tmp_path), capsys)
    assert status != 0
    lines = [line for line in output.splitlines() if "miss:" in line]
    expected = {"sizing.unit_count.total": "key clock.period", "sizing.noise.ktc_v": "key targets.noise",
                "sizing.matching.edge_spread_3sigma": "key clock.period",
                "sizing.quantised.edge_shift": "key clock.period"}
    assert {line.split()[2] for line in lines} == set(expected)
    for line in lines:
        assert "limit " in line and line.endswith(expected[line.split()[2]])
    assert any("52.50 uV" in line and "at most 52.00 uV" in line for line in lines)
    assert any("0.5100%" in line and "at most 0.5000%" in line for line in lines)


@pytest.mark.parametrize("figure", ["unit_count.total", "noise.ktc_v"])
def test_sizing_flag_that_disagrees_with_its_figure_fails(clean, tmp_path, capsys, figure):
    _, record = clean
    record = json.loads(json.dumps(record))
    if figure == "unit_count.total":
        with_total(record, 601)
    else:
        record["sizing"]["noise"]["ktc_v"] = 53e-6
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert f"flag of sizing.{figure}" in output


@pytest.mark.parametrize("change, message", [
    (lambda result: result["unit_count"].update(total=566.5), "whole units"),
    (lambda result: result["unit_count"].update(total=result["unit_count"]["total"] + 1), "add up"),
    (lambda result: result["arrays"][2]["capacitors"][0].update(units=result["unit_count"]["units"]),
     "sizing.arrays hold"),
    (lambda result: result["arrays"][2]["capacitors"][0].update(units="42"), "units"),
    (lambda result: result["noise"]["split"].update(ktc_v=60e-6), "not the share"),
    (lambda result: result.update(checks={}), "sizing.checks"),
    (lambda result: result.update(checks=[{"figure": "noise.ktc_v", "pass": "yes"}]), "sizing.checks"),
])
def test_garbled_sizing_figures_fail(clean, tmp_path, capsys, change, message):
    _, record = clean
    record = json.loads(json.dumps(record))
    change(record["sizing"])
    status, output = check(rewritten(record, tmp_path), capsys)
    assert status != 0
    assert message in output


# The stored flags against the judged rows
def test_held_flags_refuse_a_missing_or_disagreeing_flag():
    from goplas.record import held_flags
    rows = [{"figure": "a", "pass": True}, {"figure": "b", "pass": False}]
    assert held_flags([{"figure": "b", "pass": False}, {"figure": "a", "pass": True}], rows, "x") == rows
    for stored, match in (([{"figure": "a", "pass": True}], "no flag for b"),
                          ([{"figure": "a", "pass": False}, {"figure": "b", "pass": False}], "says miss"),
                          ([{"figure": "a", "pass": "yes"}], "expected a figure"),
                          ("garbled", "expected a list")):
        with pytest.raises(ValueError, match=match):
            held_flags(stored, rows, "x")


def test_miss_text_gives_each_kind_of_limit():
    from goplas.record import miss_text
    row = {"figure": "f", "value": 2.0, "about": "a", "key": "k"}
    assert miss_text("x", dict(row, min=3.0), str) == "x.f = 2.0 (a), limit at least 3.0; key k"
    assert miss_text("x", dict(row, max=1.0), str) == "x.f = 2.0 (a), limit at most 1.0; key k"
    assert miss_text("x", dict(row, min=0.0, max=1.0), str) == "x.f = 2.0 (a), limit 0.0 to 1.0; key k"


def test_check_row_at_and_just_past_each_limit():
    from goplas.record import check_row
    assert check_row("f", 1.0, "V", "a", low=1.0)["pass"]
    assert not check_row("f", 0.999, "V", "a", low=1.0)["pass"]
    assert check_row("f", 2.0, "V", "a", high=2.0)["pass"]
    assert not check_row("f", 2.001, "V", "a", high=2.0)["pass"]
    assert "key" not in check_row("f", 1.0, "V", "a") and check_row("f", 1.0, "V", "a", "k")["key"] == "k"
