"""Kit model constants"""

import math
import re
from pathlib import Path

from .ngspice import KIT, kit_folder

MODELS = Path("libs.tech") / "ngspice" / "models"

# Files and names that state the capacitance of cap_cmim
CAPACITOR_CORNERS = "cornerCAP.lib"
CAPACITOR_MODELS = "capacitors_mod.lib"
CAPACITOR_SECTION = "cap_typ"

# Files and names that state the local Vth mismatch of sg13_lv_nmos
MOS_CORNERS = "cornerMOSlv.lib"
MOS_MISMATCH = "sg13g2_moslv_mismatch.lib"
MOS_DEVICES = "sg13g2_moslv_mod_mismatch.lib"
MOS_SECTION = "mos_tt_mismatch"
THRESHOLD_PARAMETER = "sg13g2_lv_nmos_delvto_mm"

# The kit draws delvto of every instance from this expression. ngspice's agauss takes its second
# argument over its third as the sigma, and the third is 1 unless mm_ok is cleared.
THRESHOLD_DRAW = f"delvto='agauss(0,{THRESHOLD_PARAMETER}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'"


class KitModelError(ValueError):
    """A kit model file that is missing or does not state a constant as the sizing reads it."""


def models_folder(kit=KIT):
    """The kit's ngspice model folder."""
    return kit_folder(kit) / MODELS


def read_model(folder, name):
    """The text of one model file, which must exist."""
    path = Path(folder) / name
    if not path.is_file():
        raise KitModelError(f"model file {path} is missing")
    return path.read_text(encoding="latin-1")


def number(text, where):
    """A plain SPICE number or a product such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", factor.strip(), re.I):
            raise KitModelError(f"{where}: can't read {text!r} as a number")
        value *= float(factor)
    if not (math.isfinite(value) and value > 0):
        raise KitModelError(f"{where}: {text!r} is not a positive number")
    return value


def section(text, name, where):
    """The body of one .LIB section of a corner file."""
    found = re.search(rf"(?ims)^\.lib\s+{name}\s*$(.*?)^\.endl\b", text)
    if not found:
        raise KitModelError(f"{where} has no .LIB {name} section")
    return found.group(1)


def parameter(text, name, where):
    """The value of one .param line, which must appear exactly once."""
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise KitModelError(f"{where} sets {name} {len(found)} times, expected once")
    return number(found[0], f"{where}, {name}")


# Storage capacitance


def mim_terms(folder=None, kit=KIT):
    """Area term in F per um2 and edge term in F per um of cap_cmim at typical."""
    folder = Path(folder) if folder is not None else models_folder(kit)

    # Read the area term that the typical section gives the core model
    corners = read_model(folder, CAPACITOR_CORNERS)
    body = section(corners, CAPACITOR_SECTION, CAPACITOR_CORNERS)
    area = parameter(body, "cap_carea", f"{CAPACITOR_CORNERS} section {CAPACITOR_SECTION}")

    # Check that the core model takes that area term and read its edge term
    models = read_model(folder, CAPACITOR_MODELS)
    model = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*?)\)", models)
    if not model:
        raise KitModelError(f"{CAPACITOR_MODELS} has no cmim_core model")
    if not re.search(r"(?i)\bcj\s*=\s*cap_carea\b", model.group(1)):
        raise KitModelError(f"cmim_core in {CAPACITOR_MODELS} does not take CJ from cap_carea")
    edge = re.search(r"(?i)\bcjsw\s*=\s*(\S+)", model.group(1))
    if not edge:
        raise KitModelError(f"cmim_core in {CAPACITOR_MODELS} has no CJSW edge term")
    return area, number(edge.group(1), f"{CAPACITOR_MODELS}, CJSW")


def mim_capacitance(mim, folder=None, kit=KIT):
    """Capacitance of a cap_cmim at typical, area and edge terms, in F."""
    return cmim_value(mim, *mim_terms(folder, kit))


def cmim_value(mim, area, edge):
    """cmim_core's value in F from its area term per um2 and edge term per um.

    The card passes w/sf and l/sf, so the sides in um reach the model as they are.
    """
    return area * mim.w * mim.l + edge * 2 * (mim.w + mim.l)


# Local Vth mismatch


def vth_mismatch_coefficient(folder=None, kit=KIT):
    """Pelgrom coefficient of the local Vth mismatch of sg13_lv_nmos, one sigma, in V um."""
    folder = Path(folder) if folder is not None else models_folder(kit)

    # Check that the mismatch section loads both files
    corners = read_model(folder, MOS_CORNERS)
    body = section(corners, MOS_SECTION, MOS_CORNERS)
    for name in (MOS_MISMATCH, MOS_DEVICES):
        if not re.search(rf"(?im)^\s*\.include\s+{re.escape(name)}\s*$", body):
            raise KitModelError(f"section {MOS_SECTION} of {MOS_CORNERS} does not include {name}")

    # Read the coefficient
    coefficient = parameter(read_model(folder, MOS_MISMATCH), THRESHOLD_PARAMETER, MOS_MISMATCH)

    # Check that every instance of the device draws delvto over the square root of its area
    devices = read_model(folder, MOS_DEVICES)
    cell = re.search(r"(?ims)^\.subckt\s+sg13_lv_nmos\s.*?^\.ends\b", devices)
    if not cell:
        raise KitModelError(f"{MOS_DEVICES} has no .subckt sg13_lv_nmos")
    draws = [line.replace(" ", "") for line in re.findall(r"(?im)delvto\s*=.*$", cell.group(0))]
    if not draws:
        raise KitModelError(f"sg13_lv_nmos in {MOS_DEVICES} draws no delvto")
    for draw in draws:
        if draw.rstrip() != THRESHOLD_DRAW:
            raise KitModelError(f"sg13_lv_nmos in {MOS_DEVICES} draws {draw.strip()!r}, expected {THRESHOLD_DRAW!r}")
    return coefficient

