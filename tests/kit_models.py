"""Kit model files for the tests"""

import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

# Kit values of cap_cmim at typical, from the ngspice model cards
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18


def models_folder():
    """The kit's ngspice model folder."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit models cannot be found"
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def section(text, name):
    """The body of one .LIB section of a corner file."""
    found = re.search(rf"(?ims)^\.lib\s+{name}\s*$(.*?)^\.endl\b", text)
    if not found:
        raise ValueError(f"no .LIB {name} section")
    return found.group(1)


def number(text):
    """A SPICE number, with an optional product such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        if not re.fullmatch(r"[-+]?\d*\.?\d+(e[-+]?\d+)?", factor.strip(), re.I):
            raise ValueError(f"can't read {text!r} as a number")
        value *= float(factor)
    return value


def mim(width_um, length_um):
    """Capacitance of a cap_cmim at typical, area and edge terms, in F."""
    return MIM_AREA_F_PER_UM2 * width_um * length_um + MIM_EDGE_F_PER_UM * 2 * (width_um + length_um)
