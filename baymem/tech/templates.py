"""laygo2 templates of the kit's PCells"""

from functools import lru_cache

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from baymem.tech import LAYERS, PCELL_LIBRARY
from baymem.tech.pcell import DEVICES, parameters, scratch_layout, variant


def box_nm(box):
    """A klayout box in dbu (1 nm) as a laygo2 xy pair."""
    return np.array([[box.left, box.bottom], [box.right, box.top]])


def shapes_on(cell, layer_name, datatype=None):
    layout = cell.layout()
    number, default_datatype = LAYERS[layer_name]
    index = layout.find_layer(number, default_datatype if datatype is None else datatype)
    if index is None:
        return []
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]


@lru_cache(maxsize=None)
def _variant_key(kind, items):
    return variant(kind, dict(items))


def drawn(kind, params):
    """The generated PCell variant for these parameters."""
    return _variant_key(kind, tuple(sorted(params.items())))


def mos_pins(cell):
    """Diffusion strips and gate fingers of a transistor PCell, left to right."""
    active = db.Region()
    for box in shapes_on(cell, "Activ"):
        active.insert(box)
    strips = sorted((box for box in shapes_on(cell, "Metal1") if not db.Region(box).interacting(active).is_empty()),
                    key=lambda box: box.left)
    gates = sorted(shapes_on(cell, "GatPoly"), key=lambda box: box.left)
    if len(strips) < 2 or not gates:
        raise RuntimeError(f"transistor PCell {cell.name} has {len(strips)} diffusion strips and {len(gates)} gates")
    pins = {}
    for index, box in enumerate(strips):
        pins[f"SD{index}"] = Pin(xy=box_nm(box), layer=["Metal1", "drawing"], netname=f"SD{index}")
    for index, box in enumerate(gates):
        pins[f"G{index}"] = Pin(xy=box_nm(box), layer=["GatPoly", "drawing"], netname=f"G{index}")
    return pins


def cap_pins(cell):
    """Top plate on TopMetal1 and bottom plate on Metal5."""
    top = shapes_on(cell, "TopMetal1")
    bottom = shapes_on(cell, "Metal5")
    if len(top) != 1 or len(bottom) != 1:
        raise RuntimeError(f"cap_cmim PCell {cell.name} has {len(top)} top and {len(bottom)} bottom plates")
    return {"TOP": Pin(xy=box_nm(top[0]), layer=["TopMetal1", "drawing"], netname="TOP"),
            "BOT": Pin(xy=box_nm(bottom[0]), layer=["Metal5", "drawing"], netname="BOT")}


def tap_pins(cell):
    """The tap's Metal1."""
    metal = shapes_on(cell, "Metal1")
    if len(metal) != 1:
        raise RuntimeError(f"tap PCell {cell.name} has {len(metal)} Metal1 shapes")
    return {"TAP": Pin(xy=box_nm(metal[0]), layer=["Metal1", "drawing"], netname="TAP")}


PIN_READERS = {"sg13_lv_nmos": mos_pins, "sg13_lv_pmos": mos_pins, "cap_cmim": cap_pins,
               "ptap1": tap_pins, "ntap1": tap_pins}


def template(kind):
    """A laygo2 template whose box and pins come from the generated PCell."""
    if kind not in DEVICES:
        raise ValueError(f"unknown device {kind!r}, expected one of {sorted(DEVICES)}")

    def bbox(params):
        return box_nm(drawn(kind, params).bbox())

    # Give pins relative to the box corner, since laygo2 puts the corner at the instance origin
    def pins(params):
        cell = drawn(kind, params)
        corner = np.array([cell.bbox().left, cell.bbox().bottom])
        found = PIN_READERS[kind](cell)
        for pin in found.values():
            pin.xy = pin.xy - corner
        return found

    return ParameterizedInstanceTemplate(PCELL_LIBRARY, kind, bbox_func=bbox, pins_func=pins)


TEMPLATES = {kind: template(kind) for kind in DEVICES}


def width(kind, device):
    """Box width in nm of a sized device or a tap as its PCell draws it."""
    return int(TEMPLATES[kind].size(parameters(device, kind))[0])


def instance(kind, device, name, transform="R0"):
    """A laygo2 instance of a sized device or a tap, not yet placed."""
    return TEMPLATES[kind].generate(name=name, transform=transform, params=parameters(device, kind))


__all__ = ["TEMPLATES", "instance", "drawn", "scratch_layout", "width"]
