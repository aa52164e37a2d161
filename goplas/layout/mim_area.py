"""MIM area of each layout against MIM.gR, the kit's recommended total per chip."""

import sys
from pathlib import Path

import klayout.db as db

from goplas.layout.rules import LAYERS

# MIM.gR of the kit's main rules, in um2
RECOMMENDED_PER_CHIP_UM2 = 174_800.0


def mim_area_um2(path):
    """Area of merged MIM in the top cell of a GDS, in um2; a missing or unreadable file raises."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: can't read the layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    layer = layout.find_layer(*LAYERS["MIM"])
    if layer is None:
        return 0.0
    region = db.Region(tops[0].begin_shapes_rec(layer)).merged()
    return region.area() * layout.dbu ** 2


def report(paths):
    """(name, area) of each layout, then the total; each name is the file's stem."""
    rows = [(Path(path).stem, mim_area_um2(path)) for path in paths]
    return rows, sum(area for _, area in rows)


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m goplas.layout.mim_area LAYOUT.gds ...", file=sys.stderr)
        return 2
    try:
        rows, total = report(paths)
    except ValueError as error:
        print(f"mim_area: {error}", file=sys.stderr)
        return 1
    over = [name for name, area in rows if area > RECOMMENDED_PER_CHIP_UM2]
    for name, area in rows:
        print(f"{name:<12} {area:12.1f} um2")
    print(f"{'total':<12} {total:12.1f} um2, MIM.gR recommends at most {RECOMMENDED_PER_CHIP_UM2:.1f} um2 per chip")
    for name in over:
        print(f"mim_area: {name} alone is over MIM.gR", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    raise SystemExit(main())
