"""Corner study of the bias generator and the OTA settling that its current gives, outside CI."""

import argparse
import itertools
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from goplas import ota_sizing
from goplas.benches.bias import OUTPUTS, RECORD, contract, standalone_setting
from goplas.benches.ota import VCM, BenchError, read_prints, render, run_ngspice, write_spiceinit

MOS = ("tt", "ss", "ff", "sf", "fs")
RES = ("typ", "bcs", "wcs")
CAP = ("typ", "bcs", "wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)
VDD = 3.3
JOBS = 2
LOCKED = {("tt", "typ", "typ", 27.0): "tt", ("ss", "wcs", "bcs", 125.0): "slow_hot",
          ("ff", "wcs", "wcs", -40.0): "fast_cold"}
GM = "@n.xmp1.nsg13_hv_pmos[gm]"
CGG = "@n.xmp1.nsg13_hv_pmos[cgg]"


@dataclass
class Point:
    mos: str
    res: str
    temp: float
    output_a: float
    spread_a: float
    tail_a: float
    gm_in_s: float
    input_f: float
    supply_a: float


def ota_devices(record):
    try:
        devices = record["ota"]["devices"]
        return {name: devices[name] for name in ("MPB", "MPT", "MP1")}
    except (KeyError, TypeError) as error:
        raise BenchError(f"record: no ota.devices entry {error}") from None


def simulate(folder, mos, res, temp, record):
    """Operating point of the bias generator and one OTA's input stage at one MOS, RES corner and temperature."""
    setting = standalone_setting(folder, mos, res, "typ", temp, VDD)
    write_spiceinit(folder)
    devices = ota_devices(record)
    deck = folder / "bias_study.sp"
    render("bias_study.sp.j2", deck, header=setting.header, netlist=setting.netlist, vdd=VDD, vcm=VCM,
           outputs=list(OUTPUTS), mpb=devices["MPB"], mpt=devices["MPT"], mp1=devices["MP1"],
           folding=record["ota"]["bias"]["folding_node_v"])
    log = run_ngspice(folder, deck)
    names = [f"i(v{output})" for output in OUTPUTS] + ["i(vx1)", "i(vx2)", GM, CGG, "i(vdd)"]
    values = read_prints(log, names)
    outputs = [values[f"i(v{output})"] for output in OUTPUTS]
    return Point(mos, res, temp, sum(outputs) / len(outputs), max(outputs) - min(outputs),
                 values["i(vx1)"] + values["i(vx2)"], values[GM], values[CGG], -values["i(vdd)"])


def settling(point, cap, loads):
    """Worst integrator's full-scale transfer (ota_sizing.transfer_settling) at the point's simulated tail and gm."""
    found = []
    for load in loads:
        if not load["transfer"]:
            continue
        found.append((ota_sizing.transfer_settling(load["corners"][cap], point.input_f, point.gm_in_s,
                                                   point.tail_a)["total_s"], load["integrator"]))
    return max(found)


def scaled_devices(record, ratio):
    """The recorded OTA with every device current scaled by ratio."""
    return [ota_sizing.Device(name, entry["model"], entry["role"], entry["w_um"] / entry["ng"], entry["l_um"],
                              entry["ng"], entry["current_a"] * ratio)
            for name, entry in record["ota"]["devices"].items() if entry.get("current_a", 0) > 0]


def predicted(record, corner, ratio, loads):
    """ota_sizing.predict at a locked corner with the OTA's currents scaled by the bias ratio."""
    return ota_sizing.predict(scaled_devices(record, ratio), loads, corner)


def study(folder, record, jobs=JOBS):
    terms = contract(RECORD)
    loads = ota_sizing.integrator_loads(record)
    combinations = list(itertools.product(MOS, RES, TEMPERATURES))

    def one(combination):
        mos, res, temp = combination
        return simulate(folder / f"{mos}_{res}_{temp:g}", mos, res, temp, record)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(one, combinations))

    rows = []
    for point in points:
        times = {cap: settling(point, cap, loads) for cap in CAP}
        row = {"mos": point.mos, "res": point.res, "temp": point.temp, "output_a": point.output_a,
               "spread_a": point.spread_a, "error_pct": (point.output_a / terms.output_a - 1) * 100,
               "tail_a": point.tail_a, "gm_in_s": point.gm_in_s, "input_f": point.input_f,
               "supply_a": point.supply_a, "settling_s": {cap: time for cap, (time, _) in times.items()},
               "integrator": {cap: integrator for cap, (_, integrator) in times.items()}}
        for cap in CAP:
            corner = LOCKED.get((point.mos, point.res, cap, point.temp))
            if corner:
                ratio = point.output_a / terms.output_a
                row["predict"] = {"corner": corner, "cap": cap,
                                  "settling_s": predicted(record, corner, ratio, loads)["settling_s"],
                                  "gm_in_s": predicted(record, corner, ratio, loads)["gm_in_s"]}
        rows.append(row)
    return terms, rows


def worst(rows):
    """The combination of MOS, RES, CAP corner and temperature with the longest settling."""
    return max(((row["settling_s"][cap], row, cap) for row in rows for cap in CAP), key=lambda item: item[0])


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    header = ["MOS", "T (°C)"] + [f"RES {res}: µA, settling µs (CAP typ/bcs/wcs)" for res in RES]
    lines.append("   * - " + header[0])
    lines += [f"     - {cell}" for cell in header[1:]]
    by_key = {(row["mos"], row["res"], row["temp"]): row for row in rows}
    for mos in MOS:
        for temp in TEMPERATURES:
            lines.append(f"   * - {mos}")
            lines.append(f"     - {temp:g}")
            for res in RES:
                row = by_key[mos, res, temp]
                times = "/".join(f"{row['settling_s'][cap] * 1e6:.2f}" for cap in CAP)
                lines.append(f"     - {row['output_a'] * 1e6:.3f}, {times}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/bias_study", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at once")
    parser.add_argument("--json", metavar="FILE", help="write every row to FILE")
    arguments = parser.parse_args(argv)

    try:
        record = json.loads(RECORD.read_text())
        terms, rows = study(Path(arguments.folder).resolve(), record, arguments.jobs)
    except (OSError, ValueError, BenchError, ota_sizing.OtaSizingError) as error:
        print(f"bias study: {error}", file=sys.stderr)
        return 1

    window = record["ota"]["targets"]["settling_window_s"]
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(rows, indent=1) + "\n")
    print(rst_table(rows))

    time, row, cap = worst(rows)
    locked = LOCKED.get((row["mos"], row["res"], cap, row["temp"]))
    print(f"worst settling: {time * 1e6:.3f} us (window {window * 1e6:.3g} us) at mos {row['mos']}, res {row['res']}, "
          f"cap {cap}, {row['temp']:g} C, integrator {row['integrator'][cap]}, bias {row['output_a'] * 1e6:.3f} uA; "
          + (f"that is the locked corner {locked}" if locked else "that is none of the locked corners"))
    low = min(rows, key=lambda item: item["output_a"])
    high = max(rows, key=lambda item: item["output_a"])
    for name, item in (("least", low), ("largest", high)):
        print(f"{name} bias current: {item['output_a'] * 1e6:.3f} uA ({item['error_pct']:+.1f}%) at mos {item['mos']}, "
              f"res {item['res']}, {item['temp']:g} C")
    for row in rows:
        if "predict" in row:
            entry = row["predict"]
            print(f"{entry['corner']}: settling {row['settling_s'][entry['cap']] * 1e6:.3f} us from the simulated "
                  f"gm {row['gm_in_s'] * 1e6:.2f} uS, {entry['settling_s'] * 1e6:.3f} us from predict() with the "
                  f"tables' gm {entry['gm_in_s'] * 1e6:.2f} uS, bias {row['output_a'] * 1e6:.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
