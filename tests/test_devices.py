import json
from pathlib import Path

import pytest

from goplas import cli, devices
from goplas.devices import DeviceCountError, count_cell, filter_estimate, report

ROOT = Path(__file__).resolve().parents[1]

CELL = """* test cell
.subckt inner a b vss
M1 a b vss vss sg13_hv_nmos w=1u l=1u ng=2 m=1
M2 b a vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends
.subckt top vdd vss a b
XM3 a b vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=3
C1 a b cap_cmim w=5e-6 l=5e-6 m=1
R1 vdd a 1 $SUB=vss $[rppd] w=1u l=10u b=0 m=1
X1 a b vss inner
X2 a b vss inner
X3 a b vss inner
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# counting
def test_count_expands_own_subcircuits_and_counts_kit_m(tmp_path):
    path = write(tmp_path, "top.spice", CELL)
    assert count_cell(path, "inner") == 2
    assert count_cell(path, "top") == 3 + 2 + 2 * 2


@pytest.mark.parametrize("line, says", [
    ("X9 a b vss nokit_device w=1u", "neither a kit device"),
    ("V1 a 0 1", "can't read instance"),
    ("M9 a b vss vss sg13_hv_nmos w=1u l=1u m=1.5", "not a whole number"),
    ("M9 a b vss vss sg13_hv_nmos w=1u l=1u m=two", "no number"),
    ("M9 a b vss vss sg13_hv_nmos w=1u l=1u m=0", "not a whole number"),
    ("X9 a b vss inner m=2", "puts m= on the subcircuit inner"),
    ("X9 a b vss inner m=1", "puts m= on the subcircuit inner"),
])
def test_unreadable_instance_fails(tmp_path, line, says):
    path = write(tmp_path, "bad.spice", f".subckt inner a b vss\n.ends\n.subckt bad a b vss\n{line}\n.ends\n")
    with pytest.raises(DeviceCountError, match=says):
        count_cell(path, "bad")


@pytest.mark.parametrize("text, says", [
    (None, "no such netlist"),
    ("", "empty netlist"),
    ("M1 a b c d sg13_hv_nmos w=1u l=1u\n", "no .subckt"),
    (".subckt top a\nM1 a a a a sg13_hv_nmos w=1u l=1u\n", "has no .ends"),
    (".subckt other a\n.ends\n", "no .subckt top"),
    (".subckt top a\nX1 a top\n.ends\n", "instantiates itself"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, says):
    path = tmp_path / "top.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DeviceCountError, match=says):
        count_cell(path, "top")


# the filter's estimate
def small_record(counts=(2, 2)):
    switch = {"count": counts[0], "devices": [{"device": "sg13_hv_nmos"}, {"device": "sg13_hv_pmos"}]}
    vcm = {"count": counts[1], "devices": [{"device": "sg13_hv_nmos"}]}
    return {"integrators": {"integrators": [{}, {}, {}]},
            "switches": {"integrators": [{"switches": [switch, vcm]}, {"switches": [switch]}],
                         "trim": {"banks": [{"integrator": 3}, {"integrator": 2}]}}}


def test_estimate_parts():
    cells = {"ota": 10, "lpf5_bias": 7, "lpf5_trim": 5}
    parts = {part: count for part, count, _ in filter_estimate(small_record(), cells)}
    assert parts["OTAs with their common-mode loops"] == 30
    assert parts["integrator switches"] == 2 * 2 + 2 * 1 + 2 * 2
    assert parts["bias generator"] == 7
    assert parts["trim switches and inverters"] == 2 * 5
    assert sum(parts.values()) == 30 + 10 + 7 + 10 + sum(count for _, count in devices.NOT_BUILT)


@pytest.mark.parametrize("banks", [[{"integrator": 3}], [{"integrator": 3}, {"integrator": 2}, {"integrator": 4}]])
def test_trim_cells_follow_the_record(banks):
    record = small_record()
    record["switches"]["trim"]["banks"] = banks
    parts = {part: count for part, count, _ in filter_estimate(record, {"ota": 10, "lpf5_bias": 7, "lpf5_trim": 5})}
    assert parts["trim switches and inverters"] == 5 * len(banks)


@pytest.mark.parametrize("record, says", [
    ({}, "integrators is missing"),
    ({"integrators": {"integrators": []}}, "is empty"),
    ({"integrators": {"integrators": [{}]}, "switches": {}}, "switches.integrators is missing"),
    ({"integrators": {"integrators": [{}]}, "switches": {"integrators": [{"switches": [{"count": 0, "devices": [{}]}]}]}},
     "no count or devices"),
    ({"integrators": {"integrators": [{}]}, "switches": {"integrators": [{"switches": [{"count": 2}]}]}},
     "no count or devices"),
    ({"integrators": {"integrators": [{}]}, "switches": {"integrators": []}}, "switches.trim is missing"),
    ({"integrators": {"integrators": [{}]}, "switches": {"integrators": [], "trim": {"banks": []}}},
     "switches.trim.banks is empty"),
])
def test_garbled_record_fails(record, says):
    with pytest.raises(DeviceCountError, match=says):
        filter_estimate(record, {"ota": 10, "lpf5_bias": 7, "lpf5_trim": 5})


def cell_folder(folder, ota_count, bias_count=0, trim_count=0):
    for cell, count in (("ota", ota_count), ("lpf5_bias", bias_count), ("lpf5_trim", trim_count)):
        write(folder, f"{cell}.spice", f".subckt {cell} a vss\n" + "".join(
            f"M{k} a a vss vss sg13_hv_nmos w=1u l=1u\n" for k in range(count)) + ".ends\n")


@pytest.mark.parametrize("bias, verdict", [(0, "within"), (1, "over by 1")])
def test_budget_edge(tmp_path, bias, verdict):
    # 3 OTAs, 10 switch devices and two trim cells of 3 with the parts not drawn yet, filled up to the budget
    record = tmp_path / "design.json"
    record.write_text(json.dumps(small_record()))
    fixed = 10 + 2 * 3 + sum(count for _, count in devices.NOT_BUILT)
    ota = (devices.BUDGET - fixed) // 3
    bias_count = devices.BUDGET - fixed - 3 * ota + bias
    cell_folder(tmp_path, ota, bias_count, 3)
    text, total = report(record, tmp_path, ["ota", "lpf5_bias", "lpf5_trim"])
    assert total == devices.BUDGET + bias
    assert text.splitlines()[-1].endswith(verdict)


def test_missing_bias_netlist_fails(tmp_path):
    record = tmp_path / "design.json"
    record.write_text(json.dumps(small_record()))
    cell_folder(tmp_path, 4)
    with pytest.raises(DeviceCountError, match="needs the lpf5_bias netlist"):
        report(record, tmp_path, ["ota"])


def test_missing_trim_netlist_fails(tmp_path):
    record = tmp_path / "design.json"
    record.write_text(json.dumps(small_record()))
    cell_folder(tmp_path, 4)
    with pytest.raises(DeviceCountError, match="needs the lpf5_trim netlist"):
        report(record, tmp_path, ["ota", "lpf5_bias"])


def test_trim_netlist_count_equals_the_record(lpf5_record):
    netlist = ROOT / "build" / "spice" / "lpf5_trim.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is made by make; run make before pytest")
    record = json.loads(Path(lpf5_record).read_text())
    assert count_cell(netlist, "lpf5_trim") == record["switches"]["trim"]["cell_mos_count"]


def test_garbled_record_file_fails(tmp_path):
    cell_folder(tmp_path, 4)
    (tmp_path / "design.json").write_text("{not json")
    with pytest.raises(DeviceCountError, match="can't read the record"):
        report(tmp_path / "design.json", tmp_path, ["ota", "lpf5_bias", "lpf5_trim"])
    with pytest.raises(DeviceCountError, match="no such record"):
        report(tmp_path / "none.json", tmp_path, ["ota", "lpf5_bias", "lpf5_trim"])


def test_command_refuses_an_empty_folder(tmp_path, capsys):
    assert cli.main(["devices", str(tmp_path / "design.json"), str(tmp_path)]) == 1
    assert "no schematic netlists" in capsys.readouterr().err


# second path: the OTA netlist against the devices the sizing wrote
def test_ota_netlist_count_equals_the_record(lpf5_record):
    netlist = ROOT / "build" / "spice" / "ota.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is made by make; run make before pytest")
    record = json.loads(Path(lpf5_record).read_text())
    assert count_cell(netlist, "ota") == len(record["ota"]["devices"])
