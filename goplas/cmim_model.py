"""Value of the kit's cap_cmim: an area term that cornerCAP sets and a perimeter term fixed at every corner.

The kit's cap_cmim passes w and l in micrometres to cmim_core, so CJ acts per square
micrometre and CJSW per micrometre of perimeter. The design stage takes the model from
the figures below, so that it runs without the kit; the layout and extraction tools read
the kit's files, and a test holds the two equal.
"""

import dataclasses
import math
import os
import re
from functools import lru_cache
from pathlib import Path

from goplas.layout.rules import GRID
from goplas.spice import spice_number

CORNERS = ("typ", "bcs", "wcs")
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
UNIT_MODEL = "cap_cmim"

# Kit figures: cap_carea of cornerCAP.lib and cmim_core of capacitors_mod.lib
AREA_TYPICAL = 1.5e-15                # F/um2
AREA_FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
PERIMETER = 40e-18                    # F/um, CJSW
TC1, TC2, TNOM_C = 3.6e-6, 2e-9, 27.0

# capacitors_mod_mismatch.lib: sigma of one instance times the square root of its area in um2
MISMATCH = 0.01


class ModelError(ValueError):
    """A capacitor corner or a kit model file that the model can't use."""


@dataclasses.dataclass(frozen=True)
class CapacitorModel:
    """cap_cmim at one corner: CJ in F/um2, CJSW in F/um and the temperature coefficients of cmim_core."""
    corner: str
    area: float
    perimeter: float
    tc1: float = TC1
    tc2: float = TC2
    tnom_c: float = TNOM_C

    def temperature_factor(self, temperature_c):
        rise = temperature_c - self.tnom_c
        return 1 + self.tc1 * rise + self.tc2 * rise * rise

    def value(self, w_um, l_um, temperature_c=None):
        """Capacitance in F of one cap_cmim of MIM sides w and l in um, at tnom_c unless a temperature is given."""
        value = self.area * w_um * l_um + 2 * self.perimeter * (w_um + l_um)
        if temperature_c is None:
            return value
        return value * self.temperature_factor(temperature_c)

    def length_step(self, w_um, step_nm=GRID):
        """Change of value when a cell of width w grows by step_nm in length."""
        return (self.area * w_um + 2 * self.perimeter) * step_nm / 1000

    def fraction_length(self, fraction, w_um, l_um):
        """Length in um (not rounded) of a cell of width w that holds this fraction of a w x l unit."""
        return ((fraction * self.value(w_um, l_um) - 2 * self.perimeter * w_um)
                / (self.area * w_um + 2 * self.perimeter))


def nominal(corner="typ"):
    """The model at a capacitor corner from the kit figures above."""
    if corner not in CORNERS:
        raise ModelError(f"capacitor corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return CapacitorModel(corner, AREA_FACTORS[corner] * AREA_TYPICAL, PERIMETER)


# Kit files
def models_folder(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set; the cap_cmim values come from the kit's cornerCAP.lib "
                         "and capacitors_mod.lib")
    folder = Path(root) / MODELS
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such folder; PDK_ROOT={root} must hold ihp-sg13g2")
    return folder


def kit_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: can't read the kit's model file ({error.strerror})") from None


def product(text, where):
    """A .param value written as a product of numbers (0.9*1.5E-15)."""
    value = 1.0
    for factor in text.split("*"):
        try:
            value *= spice_number(factor)
        except ValueError:
            raise ModelError(f"{where}: can't read {text!r} as a product of numbers") from None
    return value


def kit_model(corner, pdk_root=None):
    """cap_cmim at corner typ, bcs or wcs, read from the kit's cornerCAP.lib and capacitors_mod.lib."""
    if corner not in CORNERS:
        raise ModelError(f"capacitor corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return read_kit_model(models_folder(pdk_root), corner)


def kit_models(pdk_root=None):
    return {corner: kit_model(corner, pdk_root) for corner in CORNERS}


@lru_cache(maxsize=16)
def read_kit_model(folder, corner):
    path = folder / "cornerCAP.lib"
    text = kit_text(path)
    block = re.search(rf"^\.lib\s+cap_{corner}\s*$(.*?)^\.endl\s+cap_{corner}\b", text, re.I | re.M | re.S)
    if not block:
        raise ModelError(f"{path}: no .LIB cap_{corner} section")
    found = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", block.group(1), re.I | re.M)
    if not found:
        raise ModelError(f"{path}: section cap_{corner} sets no cap_carea")
    area = product(found.group(1), f"{path}: cap_{corner} cap_carea")

    path = folder / "capacitors_mod.lib"
    text = kit_text(path)
    found = re.search(r"^\.model\s+cmim_core\s+c\s*\(([^)]*)\)", text, re.I | re.M)
    if not found:
        raise ModelError(f"{path}: no .model cmim_core")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(1)))
    fields = {key.lower(): value for key, value in fields.items()}
    if fields.get("cj", "").lower() != "cap_carea":
        raise ModelError(f"{path}: cmim_core has CJ={fields.get('cj')!r}, expected cap_carea")
    if "cjsw" not in fields:
        raise ModelError(f"{path}: cmim_core sets no CJSW")
    perimeter = product(fields["cjsw"], f"{path}: cmim_core CJSW")
    # ngspice takes TC1 and TC2 as 0 and TNOM as 27 C where a card leaves them out
    tc1, tc2, tnom = (product(fields.get(key, default), f"{path}: cmim_core {key.upper()}")
                      for key, default in (("tc1", "0"), ("tc2", "0"), ("tnom", "27")))

    # The value formula holds only while the subcircuit passes w and l in um to cmim_core
    found = re.search(rf"^\.subckt\s+{UNIT_MODEL}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise ModelError(f"{path}: no .subckt {UNIT_MODEL}")
    body = found.group(1).lower().replace(" ", "")
    if ".paramsf=1e-6" not in body or "cmim_corel=l/sfw=w/sf" not in body:
        raise ModelError(f"{path}: {UNIT_MODEL} no longer passes l/sf and w/sf with sf=1E-6 to cmim_core")
    for name, value in (("cap_carea", area), ("CJSW", perimeter)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{path}: {name} = {value!r}, expected a positive number")
    return CapacitorModel(corner, area, perimeter, tc1, tc2, tnom)
