"""laygo2 templates of the kit's PCells"""

from functools import lru_cache

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from baymem.tech import LAYERS, PCELL_LIBRARY, PIN_DATATYPE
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


# Layers that only the npn13G2 PCell draws, from the kit's layer map
EMITTER_WINDOW = (33, 0)
PCELL_TEXT = (63, 0)


def npn_pins(cell):
    """Collector, base and emitter of an npn13G2 PCell, and its emitter window.

    The PCell names its pin shapes by texts on its TEXT layer. Each terminal is given as the drawn
    metal that holds its pin shape, which is wider than the pin on the emitter.
    """
    layout = cell.layout()
    index = layout.find_layer(*PCELL_TEXT)
    texts = [] if index is None else [shape.text for shape in cell.each_shape(index) if shape.is_text()]
    pins = {}
    for metal in ("Metal1", "Metal2"):
        for pin in shapes_on(cell, metal, PIN_DATATYPE):
            names = [text.string for text in texts if text.string in ("C", "B", "E") and pin.contains(text.trans.disp)]
            if len(names) != 1:
                raise RuntimeError(f"npn13G2 PCell {cell.name}: pin shape {pin} on {metal} carries {names or 'no name'}")
            holders = [box for box in shapes_on(cell, metal) if box.contains(pin.p1) and box.contains(pin.p2)]
            if len(holders) != 1:
                raise RuntimeError(f"npn13G2 PCell {cell.name}: pin {names[0]} lies in {len(holders)} {metal} shapes")
            pins[names[0]] = Pin(xy=box_nm(holders[0]), layer=[metal, "drawing"], netname=names[0])

    # Read the emitter window
    index = layout.find_layer(*EMITTER_WINDOW)
    windows = [] if index is None else [box.bbox() for box in db.Region(cell.begin_shapes_rec(index)).merged().each()]
    if sorted(pins) != ["B", "C", "E"] or len(windows) != 1:
        raise RuntimeError(f"npn13G2 PCell {cell.name} has pins {sorted(pins)} and {len(windows)} emitter windows")
    pins["WINDOW"] = Pin(xy=box_nm(windows[0]), layer=["EmWind", "drawing"], netname="E")
    return pins


PIN_READERS = {"sg13_lv_nmos": mos_pins, "sg13_lv_pmos": mos_pins, "cap_cmim": cap_pins,
               "ptap1": tap_pins, "ntap1": tap_pins, "npn13G2": npn_pins}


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
