"""SG13G2 layers and the layout rules that the goplas primitives are drawn to.

Lengths are integer nanometres, which is also the database unit of every layout
we write. Rule names are those of the kit's layout rules document (SG13G2
Layout Rules, chapters 3 to 7).
"""

import math
import sys
from pathlib import Path

DBU_UM = 0.001

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
}

# Port shapes use the pin datatype and port names the text datatype of the
# same metal, which is what Magic reads as a port and a label.
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Grid, section 3.1
GRID = 5

# NWell, section 5.1
NWELL_WIDTH = 620                 # NW.a
NWELL_SPACE = 620                 # NW.b
NWELL_SPACE_OTHER_NET = 1800      # NW.b1
NWELL_ENCLOSE_PACTIV_HV = 620     # NW.c1
NWELL_SPACE_NACTIV_HV = 620       # NW.d1
NWELL_ENCLOSE_NTIE = 240          # NW.e
NWELL_ENCLOSE_NTIE_HV = 620       # NW.e1
NWELL_SPACE_PTIE = 240            # NW.f
NWELL_SPACE_PTIE_HV = 620         # NW.f1

# Activ, section 5.5
ACTIV_WIDTH = 150                 # Act.a
ACTIV_SPACE = 210                 # Act.b
ACTIV_AREA = 122_000              # Act.d, nm2

# ThickGateOx, section 5.7
TGO_ENCLOSE_ACTIV = 270           # TGO.a
TGO_SPACE_ACTIV = 270             # TGO.b
TGO_ENCLOSE_GATE = 340            # TGO.c
TGO_SPACE_GATE = 340              # TGO.d
TGO_SPACE = 860                   # TGO.e
TGO_WIDTH = 860                   # TGO.f

# GatPoly, section 5.8
POLY_WIDTH = 130                  # Gat.a
HV_NMOS_MIN_L = 450               # Gat.a3
HV_PMOS_MIN_L = 400               # Gat.a4
POLY_SPACE = 180                  # Gat.b
HV_GATE_SPACE = 250               # Gat.b1
POLY_ENDCAP = 180                 # Gat.c
POLY_SPACE_ACTIV = 70             # Gat.d
POLY_AREA = 90_000                # Gat.e, nm2

# pSD, section 5.10
PSD_WIDTH = 310                   # pSD.a
PSD_SPACE = 310                   # pSD.b
PSD_ENCLOSE_PACTIV_NWELL = 180    # pSD.c
PSD_ENCLOSE_PACTIV_PWELL = 30     # pSD.c1
PSD_SPACE_NACTIV_PWELL = 180      # pSD.d
PSD_SPACE_NACTIV_NWELL = 30       # pSD.d1
PSD_ENCLOSE_PGATE_HV = 400        # pSD.i1
PSD_SPACE_NGATE_HV = 400          # pSD.j1
PSD_AREA = 250_000                # pSD.k, nm2

# EXTBlock, section 5.12
EXTB_WIDTH = 310                  # EXTB.a
EXTB_SPACE = 310                  # EXTB.b
EXTB_SPACE_PSD = 310              # EXTB.c

# SalBlock, section 5.13
SAL_WIDTH = 420                   # Sal.a
SAL_SPACE = 420                   # Sal.b
SAL_EXTENSION = 200               # Sal.c
SAL_SPACE_UNRELATED = 200         # Sal.d
SAL_SPACE_CONT = 200              # Sal.e

# Cont, section 5.14
CONT_SIZE = 160                   # Cnt.a
CONT_SPACE = 180                  # Cnt.b
CONT_SPACE_ARRAY = 200            # Cnt.b1
ACTIV_ENCLOSE_CONT = 70           # Cnt.c
POLY_ENCLOSE_CONT = 70            # Cnt.d
POLY_CONT_SPACE_ACTIV = 140       # Cnt.e
CONT_SPACE_GATE = 110             # Cnt.f
PSD_SPACE_NCONT = 90              # Cnt.g1
PSD_ENCLOSE_PCONT = 90            # Cnt.g2

# Metal1, section 5.16
M1_WIDTH = 160                    # M1.a
M1_SPACE = 180                    # M1.b
M1_ENCLOSE_CONT = 0               # M1.c
M1_ENDCAP_CONT = 50               # M1.c1
M1_AREA = 90_000                  # M1.d, nm2
M1_SPACE_WIDE = 220               # M1.e

# Metal2 to Metal5, section 5.17
MN_WIDTH = 200                    # Mn.a
MN_SPACE = 210                    # Mn.b
MN_ENCLOSE_VIA = 5                # Mn.c
MN_ENDCAP_VIA = 50                # Mn.c1
MN_AREA = 144_000                 # Mn.d, nm2
MN_SPACE_WIDE = 240               # Mn.e

# Via1 to Via4, sections 5.19 and 5.20
VIA_SIZE = 190                    # V1.a, Vn.a
VIA_SPACE = 220                   # V1.b, Vn.b
VIA_SPACE_ARRAY = 290             # V1.b1, Vn.b1
M1_ENCLOSE_VIA1 = 10              # V1.c
M1_ENDCAP_VIA1 = 50               # V1.c1
MN_ENCLOSE_VIAN = 5               # Vn.c
MN_ENDCAP_VIAN = 50               # Vn.c1

# TopVia1 and TopMetal1, sections 5.21 and 5.22
TOPVIA1_SIZE = 420                # TV1.a
TOPVIA1_SPACE = 420               # TV1.b
M5_ENCLOSE_TOPVIA1 = 100          # TV1.c
TM1_ENCLOSE_TOPVIA1 = 420         # TV1.d
TM1_WIDTH = 1640                  # TM1.a
TM1_SPACE = 1640                  # TM1.b

# MIM, section 6.11
MIM_WIDTH = 1140                  # MIM.a
MIM_SPACE = 600                   # MIM.b
M5_ENCLOSE_MIM = 600              # MIM.c
MIM_ENCLOSE_TOPVIA1 = 360         # MIM.d
TM1_SPACE_MIM = 600               # MIM.e

# Rppd, section 6.3
RPPD_MIN_W = 500                  # Rppd.a
RPPD_PSD_ENCLOSE_POLY = 180       # Rppd.b
RPPD_SAL_SPACE_CONT = 200         # Rppd.c, both least and greatest
RPPD_EXTB_ENCLOSE_POLY = 180      # Rppd.d
RPPD_MIN_L = 500                  # Rppd.e

# Latch-up, section 7.2
TIE_REACH = 20_000                # LU.a, LU.b
TIE_ACTIV_BEYOND_CONT = 6_000     # LU.d, LU.d1

# Devices drawn in thick oxide at 3.3 V
HV_MIN_L = {"sg13_hv_nmos": HV_NMOS_MIN_L, "sg13_hv_pmos": HV_PMOS_MIN_L}

# Transistor sizes that the generators accept: from the rules above up to the limits of the
# kit's own device generators (its PCell technology parameters), which are 10 um of gate
# length, 10 um of finger width and 100 fingers for both thick-oxide devices.
MOS_MIN_FINGER_W = CONT_SIZE + 2 * ACTIV_ENCLOSE_CONT
MOS_MAX_FINGER_W = 10_000
MOS_MAX_L = 10_000
MOS_MAX_FINGERS = 100

# rppd sizes that the resistor primitive accepts. The kit's rppd generator states no upper
# limit, so we take that of its other poly resistor generators (rsil and rpnd), 1 mm.
RPPD_MAX_W = 1_000_000
RPPD_MAX_L = 1_000_000

# A cap_cmim's top plate stays at least this far inside the MIM so that no TopMetal1 edge
# lies near a MIM edge from outside (MIM.e); only the plate's leads cross it.
TM1_INSET_MIM = 200

# cap_cmim sides that the generators accept. The least holds a top plate of TM1.a over one
# row of Vmim cuts (2.04 um, above MIM.a). The greatest is the limit of the kit's own
# capacitor generator (its PCell technology parameters), 1 mm, and MIM.g bounds the area.
MIM_MIN_SIDE = max(MIM_WIDTH, TM1_WIDTH + 2 * TM1_INSET_MIM)
MIM_MAX_SIDE = 1_000_000
MIM_AREA_MAX = 5_625_000_000      # MIM.g, nm2


def layer(layout, name, datatype=None):
    """The layout's index of a named layer, on its drawing or another datatype."""
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def snap(value):
    """A length in nanometres on the 5 nm drawing grid, rounded to the nearest point."""
    return GRID * round(value / GRID)


def snap_up(value):
    """A length in nanometres on the drawing grid, never smaller than asked."""
    return GRID * math.ceil(value / GRID)


def nanometres(text_um):
    """Micrometres as a float or string into integer nanometres, on the grid."""
    return snap(float(text_um) * 1000)


def new_layout():
    # klayout is imported here so that the design stage, which reads the sizes above, runs without it
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def write_gds(layout, path):
    """Write the layout to path, making its folder; a path that can't be written raises ValueError."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
    except (OSError, RuntimeError) as error:
        raise ValueError(f"{path}: can't write the layout ({error})") from None


def layout_main(cell, read, build, argv=None):
    """Command line of a cell's layout generator (NETLIST GDS); returns the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python -m goplas.layout.{cell} NETLIST GDS", file=sys.stderr)
        return 2
    try:
        layout, _ = build(read(argv[0]))
        write_gds(layout, argv[1])
    except ValueError as error:
        print(f"{cell} layout: {error}", file=sys.stderr)
        return 1
    return 0
