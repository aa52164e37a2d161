"""cap_cmim values from the kit's ngspice model: an area term that cornerCAP sets and a fixed perimeter term.

The model (capacitors_mod.lib) passes w and l to its capacitor in micrometres,
so CJ acts per square micrometre and CJSW per micrometre of perimeter.
"""

import os
import re
from functools import lru_cache
from pathlib import Path

CORNERS = ("typ", "bcs", "wcs")


def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def _product(text, where):
    """Value of a parameter expression made of numbers and '*', such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        try:
            value *= float(factor)
        except ValueError:
            raise ValueError(f"{where}: cannot read {text!r} as a product of numbers") from None
    return value


@lru_cache(maxsize=4)
def coefficients(folder=None):
    """{corner: (area F/um2, perimeter F/um)} for typ, bcs and wcs, read from cornerCAP.lib and capacitors_mod.lib."""
    folder = Path(folder) if folder else models_folder()
    corner_file, model_file = folder / "cornerCAP.lib", folder / "capacitors_mod.lib"

    areas, section = {}, None
    for line in corner_file.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".LIB":
            section = words[1].lower()
        elif words and words[0].upper() == ".ENDL":
            section = None
        elif section and section.startswith("cap_"):
            match = re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match:
                areas[section[len("cap_"):]] = _product(match.group(1), corner_file)

    model = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", model_file.read_text(), re.IGNORECASE)
    if not model:
        raise ValueError(f"{model_file}: no cmim_core model")
    parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1)))
    if parameters.get("CJ", "").lower() != "cap_carea" or "CJSW" not in parameters:
        raise ValueError(f"{model_file}: cmim_core does not take CJ=cap_carea and a CJSW")
    perimeter = _product(parameters["CJSW"], model_file)

    missing = [corner for corner in CORNERS if corner not in areas]
    if missing:
        raise ValueError(f"{corner_file}: no cap_carea for {', '.join(missing)}")
    return {corner: (areas[corner], perimeter) for corner in CORNERS}


def value(w_nm, l_nm, corner="typ"):
    """Capacitance in farads of one cap_cmim of MIM sides w and l in nanometres."""
    if corner not in CORNERS:
        raise ValueError(f"unknown capacitor corner {corner!r}")
    area, perimeter = coefficients()[corner]
    w, l = w_nm / 1000, l_nm / 1000
    return area * w * l + perimeter * 2 * (w + l)


def fraction_length(fraction, w_nm, l_nm, corner="typ"):
    """Length in nanometres (not rounded) of a cell of width w that holds this fraction of a w x l unit."""
    area, perimeter = coefficients()[corner]
    target = fraction * value(w_nm, l_nm, corner)
    w = w_nm / 1000
    return 1000 * (target - 2 * perimeter * w) / (area * w + 2 * perimeter)
