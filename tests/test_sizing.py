import copy
import json
import math
import re
from pathlib import Path

import pytest

from goplas import cli, sizing
from goplas.layout.mim import MIN_SIDE
from goplas.record_network import network_at_code
from goplas.spec import load_spec

LPF5 = Path(__file__).resolve().parents[1] / "designs" / "lpf5.toml"

# Kit model, written out again from the kit's files so that the tests do not lean on goplas.sizing
CJ = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CJSW = 40e-18
BOLTZMANN = 1.380649e-23


def kit_capacitance(w_um, l_um, corner):
    return CJ[corner] * w_um * l_um + CJSW * 2 * (w_um + l_um)


def value_of(item, side_um, corner):
    value = item["units"] * kit_capacitance(side_um, side_um, corner)
    if item["fraction_l_nm"]:
        value += kit_capacitance(side_um, item["fraction_l_nm"] / 1000, corner)
    return value


def at_code_8(item):
    """The integrating capacitor at the nominal code 8: the main one and trim bit 3."""
    return item["role"] == "integrating" or (item["role"] == "trim" and item["bit"] == 3)


def integrating_of(capacitors, side_um, corner):
    return sum(value_of(item, side_um, corner) for item in capacitors if at_code_8(item))


@pytest.fixture(scope="module")
def spec():
    return load_spec(LPF5)[0]


def resized(record, spec):
    record = copy.deepcopy(record)
    del record["sizing"]
    return sizing.sizing_stage(record, spec)


# Capacitor names
def test_names_are_those_of_the_record_network(record):
    network = network_at_code(record, 8)
    named = [name for integrator in record["sizing"]["integrators"] for item in integrator["capacitors"]
             for name in item["network"]]
    assert sorted(named) == sorted(item.name for item in network.capacitors)


# Unit from the larger bound
@pytest.mark.parametrize("ktc_side, matching_side, larger", [(20.4, 6.0, "kT/C"), (6.0, 20.4, "matching")])
def test_larger_bound_sets_the_unit(ktc_side, matching_side, larger):
    ktc = sizing.capacitance(ktc_side, ktc_side, "bcs", 125.0)
    unit = sizing.choose_unit(ktc, matching_side ** 2)
    assert unit["larger_bound"] == larger and unit["set_by"] == larger
    assert unit["side_um"] == 21
    assert unit["bounds"]["kT/C"]["side_um"] == pytest.approx(ktc_side, rel=1e-9)
    assert unit["bounds"]["matching"]["side_um"] == pytest.approx(matching_side, rel=1e-9)


@pytest.mark.parametrize("side, expected", [(15.0, 15), (15.001, 16)])
def test_unit_side_just_past_a_whole_micrometre(side, expected):
    assert sizing.choose_unit(0.0, side ** 2)["side_um"] == expected


def test_small_bounds_take_the_least_side_and_large_ones_the_largest():
    assert sizing.choose_unit(1e-15, 1.0)["side_um"] == sizing.LEAST_SIDE_UM == 3
    unit = sizing.choose_unit(20e-12, 1.0)
    assert (unit["side_um"], unit["set_by"]) == (sizing.LARGEST_SIDE_UM, "largest side")
    assert sizing.LARGEST_SIDE_UM == 75


def test_lpf5_unit_is_set_by_kt_over_c(record):
    unit = record["sizing"]["unit"]
    assert unit["larger_bound"] == "kT/C"
    bound = unit["bounds"]["kT/C"]
    assert bound["side_um"] > unit["bounds"]["matching"]["side_um"]
    assert unit["side_um"] == math.ceil(bound["side_um"])
    assert sizing.capacitance(unit["side_um"], unit["side_um"], "bcs", 125.0) >= bound["value_f"]
    assert sizing.capacitance(unit["side_um"] - 1, unit["side_um"] - 1, "bcs", 125.0) < bound["value_f"]


def test_matching_sets_the_unit_when_the_edge_is_more_sensitive(record, spec):
    # sensitivities 30 times larger need 900 times the area, about 4260 um2, past the kT/C bound
    for name in record["zdomain"]["capacitor_sensitivities"]:
        record["zdomain"]["capacitor_sensitivities"][name] *= 30
    result = resized(record, spec)
    unit = result["unit"]
    assert unit["larger_bound"] == "matching"
    assert unit["bounds"]["matching"]["side_um"] > unit["bounds"]["kT/C"]["side_um"]
    assert unit["side_um"] == math.ceil(unit["bounds"]["matching"]["side_um"])
    assert unit["side_um"] ** 2 >= unit["bounds"]["matching"]["area_um2"]
    assert result["matching"]["edge_spread_3sigma"] <= sizing.MATCHING_LIMIT


def test_matching_bound_holds_the_edge_spread(record):
    # 3 sigma of the edge from 1% over the root of each capacitor's area, units and cells apart
    result = record["sizing"]
    sensitivities = record["zdomain"]["capacitor_sensitivities"]
    side = result["unit"]["side_um"]
    variance = 0.0
    unit = kit_capacitance(side, side, "typ")

    def part(item):
        value = item["units"] * (unit * 0.01 / side) ** 2
        if item["fraction_l_nm"]:
            length = item["fraction_l_nm"] / 1000
            value += (kit_capacitance(side, length, "typ") * 0.01) ** 2 / (side * length)
        return value

    for integrator in result["integrators"]:
        capacitors = integrator["capacitors"]
        for item in capacitors:
            if item["role"] == "branch":
                variance += (sum(sensitivities[name] ** 2 for name in item["network"]) * part(item)
                             / value_of(item, side, "typ") ** 2)
        # the integrating capacitor at code 8 is the main one and bit 3, and the clear bits take no part
        group = [item for item in capacitors if at_code_8(item)]
        variance += (sum(sensitivities[name] ** 2 for name in capacitors[0]["network"])
                     * sum(part(item) for item in group) / integrating_of(capacitors, side, "typ") ** 2)
    assert result["matching"]["edge_spread_3sigma"] == pytest.approx(3 * math.sqrt(variance), rel=1e-9)
    assert result["matching"]["edge_spread_3sigma"] <= 0.005


# kT/C noise
def test_ktc_figure_against_a_hand_calculation(record):
    # integrator 3: each branch half takes 2 kT/C a period, spread evenly up to fs/2 = 50 kHz,
    # so 990 Hz of noise band hold 990/50000 of it, and the band rms noise gain carries it out
    result = record["sizing"]
    side = result["unit"]["side_um"]
    energy = BOLTZMANN * (125 + 273.15)
    band = 990 / 50000
    hand = 0.0
    integrator = result["integrators"][2]
    for item in (item for item in integrator["capacitors"] if item["role"] == "branch"):
        value = value_of(item, side, "bcs")
        for name in item["network"]:
            gain = record["zdomain"]["noise_transfer"][f"phi1 capacitor {name}"]["band_rms"]
            hand += 2 * energy / value * band * gain ** 2
    assert result["noise"]["integrators_v"][2] == pytest.approx(math.sqrt(hand), rel=0.05)


def test_ktc_noise_within_its_share(record):
    noise = record["sizing"]["noise"]
    assert noise["split"]["ktc_v"] == pytest.approx(52e-6)
    assert noise["split"]["ota_v"] == pytest.approx(math.sqrt(60 ** 2 - 52 ** 2) * 1e-6)
    assert noise["ktc_v"] <= noise["split"]["ktc_v"]
    assert noise["ktc_v"] == pytest.approx(math.sqrt(sum(part ** 2 for part in noise["integrators_v"])))
    # hot and small capacitors give more noise than tt
    assert noise["ktc_v"] > noise["ktc_tt_v"]


def test_larger_noise_transfers_need_a_larger_unit(record, spec):
    clean = record["sizing"]["unit"]["bounds"]["kT/C"]["value_f"]
    for entry in record["zdomain"]["noise_transfer"].values():
        entry["noise_band_integral"] *= 4
    result = resized(record, spec)
    assert result["unit"]["bounds"]["kT/C"]["value_f"] == pytest.approx(4 * clean, rel=1e-9)
    assert result["noise"]["ktc_v"] <= result["noise"]["split"]["ktc_v"]


# Missing or garbled inputs
def drop(record, *path):
    holder = record["zdomain"]
    for name in path[:-1]:
        holder = holder[name]
    del holder[path[-1]]


def put(value, *path):
    def change(record):
        holder = record["zdomain"]
        for name in path[:-1]:
            holder = holder[name]
        holder[path[-1]] = value
    return change


TRANSFER = "phi2 capacitor c3_2p"
BROKEN = {
    "no transfer": (lambda record: drop(record, "noise_transfer", TRANSFER), TRANSFER),
    "no integral": (lambda record: drop(record, "noise_transfer", TRANSFER, "noise_band_integral"),
                    "noise_band_integral"),
    "no transfers": (lambda record: drop(record, "noise_transfer"), "zdomain.noise_transfer"),
    "transfers a list": (put([], "noise_transfer"), "zdomain.noise_transfer"),
    "integral nan": (put(float("nan"), "noise_transfer", TRANSFER, "noise_band_integral"), TRANSFER),
    "integral text": (put("363.8", "noise_transfer", TRANSFER, "noise_band_integral"), TRANSFER),
    "integral negative": (put(-1.0, "noise_transfer", TRANSFER, "noise_band_integral"), TRANSFER),
    "integral true": (put(True, "noise_transfer", TRANSFER, "noise_band_integral"), TRANSFER),
    "no sensitivity": (lambda record: drop(record, "capacitor_sensitivities", "ci3n"), "ci3n"),
    "no sensitivities": (lambda record: drop(record, "capacitor_sensitivities"),
                         "zdomain.capacitor_sensitivities"),
    "sensitivity none": (put(None, "capacitor_sensitivities", "c2_1p"), "c2_1p"),
    "sensitivity infinite": (put(float("inf"), "capacitor_sensitivities", "c2_1p"), "c2_1p"),
    "no noise band": (lambda record: drop(record, "noise_band"), "zdomain.noise_band"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_missing_or_garbled_input_fails(record, spec, case):
    change, named = BROKEN[case]
    change(record)
    with pytest.raises(sizing.SizingError, match=re.escape(named)):
        resized(record, spec)


def test_garbled_ratio_fails(record, spec):
    record["integrators"]["integrators"][2]["branches"][1]["ratio_corrected"] = 0.0
    with pytest.raises(sizing.SizingError, match=r"branches\[1\]\.ratio_corrected"):
        resized(record, spec)


# Every capacitor in units
def test_every_fraction_is_zero_or_drawable(record):
    side_nm = record["sizing"]["unit"]["w_nm"]
    for integrator in record["sizing"]["integrators"]:
        assert integrator["scale"] >= 1
        for item in integrator["capacitors"]:
            length = item["fraction_l_nm"]
            assert length == 0 or MIN_SIDE <= length <= side_nm
            assert length % 5 == 0
            assert 0 <= item["fraction"] < 1
        assert min(item["units"] for item in integrator["capacitors"] if item["role"] != "trim") >= 1


def test_smallest_capacitor_is_one_unit_at_the_least_scale(record):
    for integrator in record["sizing"]["integrators"]:
        smallest = min(item["units_exact"] for item in integrator["capacitors"] if item["role"] == "branch")
        assert smallest == pytest.approx(integrator["scale"], rel=1e-9)


def relative_ratio_errors(record, corner):
    """Each quantised ratio's distance from the corrected ratio, over one grid step of its branch's cell."""
    side = record["sizing"]["unit"]["side_um"]
    step = (CJ[corner] * side + 2 * CJSW) * 5e-3
    rows = []
    for array, integrator in zip(record["sizing"]["arrays"], record["integrators"]["integrators"]):
        integrating = integrating_of(array["capacitors"], side, corner)
        for item, branch in zip(array["capacitors"][1:], integrator["branches"]):
            ratio = value_of(item, side, corner) / integrating
            rows.append((array["integrator"], item["name"],
                         abs(ratio - branch["ratio_corrected"]) / (step / integrating)))
    return rows


@pytest.mark.parametrize("corner", [
    "typ",
    pytest.param("bcs", marks=pytest.mark.xfail(strict=True, reason=(
        "CJSW of cmim_core does not scale with the corner, so a short cell's share of a unit rises at bcs; "
        "the vin branch of integrator 1 is 1.46 grid steps off, its two int1 branches 1.03 and the int4 branch "
        "of integrator 5 1.20"))),
    "wcs",
])
def test_quantised_ratios_hold_the_record_within_one_grid_step(record, corner):
    worst = max(relative_ratio_errors(record, corner), key=lambda row: row[2])
    assert worst[2] <= 1, worst


def test_recorded_values_and_ratios_follow_the_kit_model(record):
    side = record["sizing"]["unit"]["side_um"]
    for integrator, array in zip(record["sizing"]["integrators"], record["sizing"]["arrays"]):
        assert len(integrator["capacitors"]) == len(array["capacitors"])
        for item, drawn in zip(integrator["capacitors"], array["capacitors"]):
            for corner in CJ:
                assert item["value_f"][corner] == pytest.approx(value_of(drawn, side, corner), rel=1e-12)
                if item["role"] == "branch":
                    assert item["ratio_quantised"][corner] == pytest.approx(
                        item["value_f"][corner] / integrating_of(array["capacitors"], side, corner), rel=1e-12)


def test_quantised_design_keeps_the_z_domain_figures(record):
    quantised, zdomain = record["sizing"]["quantised"], record["zdomain"]
    assert abs(quantised["edge_hz"] / zdomain["edge_hz"] - 1) < 1e-4
    assert quantised["atten_2k_db"] == pytest.approx(zdomain["atten_2k_db"], abs=0.01)
    assert quantised["dc_gain_sign"] == zdomain["dc_gain_sign"] == 1
    assert quantised["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert set(quantised["edge_hz_corners"]) == {"typ", "bcs", "wcs"}


# Scale search
def test_least_scale_keeps_a_start_with_drawable_fractions():
    assert sizing.least_scale([1.0, 0.05], 20.0, 23) == 20.0


def test_least_scale_moves_past_an_undrawable_fraction():
    # 20.05 units leave a 0.05 fraction, below the 0.0908 that a 2.04 um long cell holds
    zero, drawable = sizing.fraction_limits(23)
    assert zero < 0.05 < drawable
    scale = sizing.least_scale([1.0, 0.05], 20.05, 23)
    assert scale > 20.05
    for multiplier in (1.0, 0.05):
        fraction = scale * multiplier % 1
        assert fraction <= zero or fraction >= drawable


def test_least_scale_that_finds_nothing_fails(monkeypatch):
    monkeypatch.setattr(sizing, "SCALE_LIMIT", 1.0001)
    with pytest.raises(sizing.SizingError, match="no integrator scale"):
        sizing.least_scale([1.0, 0.05], 20.05, 23)


# Unit count
@pytest.mark.parametrize("sites, grid", [(1, (1, 1)), (2, (1, 2)), (6, (2, 3)), (7, (3, 3)), (9, (3, 3)),
                                         (10, (3, 4)), (84, (9, 10)), (90, (9, 10)), (91, (10, 10))])
def test_core_grid_is_the_smallest_near_square(sites, grid):
    assert sizing.core_grid(sites) == grid


def test_lpf5_unit_count(record):
    count = record["sizing"]["unit_count"]
    arrays = [integrator["array"] for integrator in record["sizing"]["integrators"]]
    assert count["total"] == sum((array["rows"] + 2) * (array["columns"] + 2) for array in arrays)
    assert count["total"] == count["units"] + count["fractional_cells"] + count["dummy_estimate"]
    assert count["total"] <= 600 and count["excess"] == 0
    assert "estimate" in count["dummy_rule"]


def design_and_check(tmp_path, capsys, spec_path=LPF5):
    assert cli.main(["design", str(spec_path), "--build", str(tmp_path)]) == 0
    path = tmp_path / "lpf5" / "design.json"
    assert path.is_file()
    designed = capsys.readouterr().err
    status = cli.main(["check", str(path)])
    return json.loads(path.read_text()), designed, status, capsys.readouterr().err


@pytest.mark.parametrize("offset, passes", [(-1, False), (0, True)])
def test_unit_count_just_past_the_limit_and_at_it(record, tmp_path, capsys, monkeypatch, offset, passes):
    # the limit moved to the lpf5 count, and one below it
    monkeypatch.setattr(sizing, "UNIT_LIMIT", record["sizing"]["unit_count"]["total"] + offset)
    result, designed, status, checked = design_and_check(tmp_path, capsys)
    row = next(row for row in result["sizing"]["checks"] if row["figure"] == "unit_count.total")
    assert row["pass"] == passes
    assert (status == 0) == passes
    if not passes:
        assert result["sizing"]["unit_count"]["excess"] == 1
        for output in (designed, checked):
            line = next(line for line in output.splitlines() if "miss: sizing.unit_count.total" in line)
            assert "1 over the limit" in line and f"at most {sizing.UNIT_LIMIT} units" in line
            assert "key clock.period" in line


def test_fast_clock_needs_too_many_units_and_still_builds(tmp_path, capsys):
    # a 500 kHz clock makes every ratio five times smaller, so the integrating capacitors take five times the units
    spec_path = tmp_path / "fast.toml"
    spec_path.write_text(re.sub(r"^period = .*$", "period = 2e-6", LPF5.read_text(), flags=re.M))
    result, designed, status, checked = design_and_check(tmp_path, capsys, spec_path)
    count = result["sizing"]["unit_count"]
    assert count["total"] > 600 and count["excess"] == count["total"] - 600
    assert status != 0
    missed = [line for line in checked.splitlines() if "miss:" in line]
    sized = [line for line in missed if "miss: sizing." in line]
    assert len(sized) == 1 and "sizing.unit_count.total" in sized[0]
    # the smaller unit of the faster clock also leaves the switch stage's injection rows short
    assert all("miss: switches." in line and ".injection_c" in line for line in missed if line not in sized)


# Array layout input
def test_arrays_follow_the_agreed_format(record):
    arrays = record["sizing"]["arrays"]
    assert len(arrays) == 5
    side = record["sizing"]["unit"]["w_nm"]
    for k, (array, integrator, sized) in enumerate(zip(arrays, record["integrators"]["integrators"],
                                                       record["sizing"]["integrators"]), start=1):
        assert set(array) == {"integrator", "cell", "unit", "capacitors"}
        assert (array["integrator"], array["cell"]) == (k, f"lpf5_caps{k}")
        assert array["unit"] == {"w_nm": side, "l_nm": side}
        first, *branches = [item for item in array["capacitors"] if item["role"] != "trim"]
        assert first == {"name": "ci", "role": "integrating", "top": "vg", "bottom": "out",
                         "units": sized["capacitors"][0]["units"],
                         "fraction_l_nm": sized["capacitors"][0]["fraction_l_nm"]}
        assert len(branches) == len(integrator["branches"])
        assert array["capacitors"][:len(branches) + 1] == [first, *branches]
        for m, (item, branch, entry) in enumerate(zip(branches, integrator["branches"], sized["capacitors"][1:]),
                                                  start=1):
            assert item == {"name": f"c{m}", "role": "branch", "source": branch["source"], "top": "sh",
                            "bottom": f"a{m}", "units": entry["units"], "fraction_l_nm": entry["fraction_l_nm"]}


# z-domain figures that the stage reads
def test_capacitor_sensitivities_add_up_to_the_integrator_ones(record):
    zdomain = record["zdomain"]
    table = zdomain["capacitor_sensitivities"]
    for k, group in enumerate(zdomain["sensitivities"], start=1):
        assert table[f"ci{k}p"] + table[f"ci{k}n"] == pytest.approx(group, rel=1e-3)
        assert table[f"ci{k}p"] == pytest.approx(table[f"ci{k}n"], rel=1e-6)
    # scaling every capacitor leaves the network as it is
    assert abs(sum(table.values())) < 1e-6


def test_noise_band_integral_against_the_band_rms(record):
    zdomain = record["zdomain"]
    assert zdomain["noise_band"]["low_hz"] == pytest.approx(10.0)
    assert zdomain["noise_band"]["high_hz"] == pytest.approx(1000.0)
    for label, entry in zdomain["noise_transfer"].items():
        if " capacitor c" in label and "ci" not in label:
            assert entry["noise_band_integral"] == pytest.approx(entry["band_rms"] ** 2 * 990, rel=0.02), label


# Fractional cell
def test_cell_length_from_the_area_and_perimeter_model():
    # 0.2 of a 23 um unit: (0.2 * 797.18 fF - 2 * 0.04 * 23 fF) / (1.5 * 23 + 0.08) fF/um = 4.5574 um
    assert sizing.cell_length_nm(0.2, 23) == 4555
    assert sizing.cell_length_nm(1.0, 23) == 23000
