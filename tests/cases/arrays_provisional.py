"""Provisional description of the five integrator arrays of lpf5, from the design record.

    python tests/cases/arrays_provisional.py build/lpf5/design.json tests/cases/arrays_provisional.json

It stands in for the sizing stage's record["sizing"]["arrays"] until that exists.
"""

import json
import math
import sys
from pathlib import Path

from goplas.layout import cmim_model, mim

UNIT_NM = 15000
COMMAND = "python tests/cases/arrays_provisional.py build/lpf5/design.json tests/cases/arrays_provisional.json"


def decompose(units_exact, w=UNIT_NM, l=UNIT_NM):
    """(whole units, fractional cell's l in nm, whether the shortest MIM moved it) at the typical model.

    A fractional cell shorter than the shortest drawable MIM takes the nearer in
    value of no cell and the shortest cell.
    """
    whole = math.floor(units_exact)
    fraction = units_exact - whole
    length = mim.GRID * round(cmim_model.fraction_length(fraction, w, l) / mim.GRID)
    if length >= l:
        return whole + 1, 0, False
    if 0 < length < mim.LEAST_SIDE:
        target = fraction * cmim_model.value(w, l)
        shortest = cmim_model.value(w, mim.LEAST_SIDE)
        return whole, mim.LEAST_SIDE if abs(shortest - target) < target else 0, True
    return whole, max(length, 0), False


def drawn_units(whole, length, w=UNIT_NM, l=UNIT_NM):
    return whole + (cmim_model.value(w, length) / cmim_model.value(w, l) if length else 0.0)


def arrays(record):
    described, rounded = [], []
    for integrator in record["integrators"]["integrators"]:
        index = integrator["index"]
        ratios = [branch["ratio_corrected"] for branch in integrator["branches"]]
        smallest = min(ratios)
        wanted = [("ci", "integrating", None, "vg", "out", 1 / smallest)]
        for number, branch in enumerate(integrator["branches"], 1):
            wanted.append((f"c{number}", "branch", branch["source"], "sh", f"a{number}",
                           branch["ratio_corrected"] / smallest))
        capacitors = []
        for name, role, source, top, bottom, exact in wanted:
            whole, length, moved = decompose(exact)
            item = {"name": name, "role": role}
            if source:
                item["source"] = source
            item.update({"top": top, "bottom": bottom, "units": whole, "fraction_l_nm": length})
            capacitors.append(item)
            if moved:
                rounded.append({"integrator": index, "name": name, "units_exact": round(exact, 6),
                                "units_drawn": round(drawn_units(whole, length), 6)})
        described.append({"integrator": index, "cell": f"lpf5_caps{index}",
                          "unit": {"w_nm": UNIT_NM, "l_nm": UNIT_NM}, "capacitors": capacitors})
    return described, rounded


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python tests/cases/arrays_provisional.py RECORD OUTPUT")
    record = json.loads(Path(argv[0]).read_text())
    described, rounded = arrays(record)
    about = (f"Provisional integrator arrays of lpf5 until the sizing stage writes record['sizing']['arrays']. "
             f"Written by `{COMMAND}` from the record of {record['specification']['path']} "
             f"(sha256 {record['specification']['sha256'][:12]}). Each integrator's smallest ratio_corrected "
             f"branch is 1.0 unit and its integrating capacitor 1/(smallest ratio) units, the unit a "
             f"{UNIT_NM / 1000:g} um square cap_cmim, and each fractional cell's length comes from the kit's "
             f"area-plus-perimeter model at typ, rounded to 5 nm. A cell shorter than {mim.LEAST_SIDE} nm "
             f"(one Vmim row under a TM1.a top plate) can't be drawn, so such a fraction is rounded to no cell "
             f"or to {mim.LEAST_SIDE} nm, whichever is nearer in value; 'rounded' lists them.")
    text = json.dumps({"about": about, "rounded": rounded, "arrays": described}, indent=1) + "\n"
    Path(argv[1]).write_text(text)


if __name__ == "__main__":
    main()
