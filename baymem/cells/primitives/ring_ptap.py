"""Substrate ring cell"""

from baymem.devices import Mos
from baymem.layout.drawing import Box, Drawing
from baymem.layout.mos import wire_mos
from baymem.netlist import Circuit, element
from baymem.primitives.ring_ptap import GRID, inside_around, ring_ptap

NAME = "ring_ptap"
PORTS = ("vss",)

# Smallest NMOS of the kit, the device that the ring ties
GUARDED = Mos("sg13_lv_nmos", w=0.15, l=0.13, fingers=1)

# Space in nm between the transistor's extent and the ring, as the bias cell keeps
MARGIN = 700


def devices():
    """An NMOS held off, its gate, source and bulk on vss.

    signoff's LVS refuses a schematic with no device, and a cell whose only net is the ground
    gives extraction nothing to measure, so the drain is left open as an inner net. The bulk
    reaches vss only through the ring.
    """
    return [element("guarded", GUARDED, d="drain", g="vss", s="vss", b="vss")]


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())


def stretched(inner, inside):
    """The box inner grown about its middle to inside, a width and height in um, on the ring's grid."""
    width, height = (int(round(side * 1000)) for side in inside)
    if width % GRID or height % GRID:
        raise ValueError(f"inside {inside} um is off the {GRID} nm grid; give sides in multiples of {GRID} nm")
    if width < inner.width or height < inner.height:
        raise ValueError(f"inside {inside} um is under the {inner.width / 1000} um x {inner.height / 1000} um "
                         "that the margin needs; give a larger box")
    left = inner.left - (width - inner.width) // 2
    bottom = inner.bottom - (height - inner.height) // 2
    left, bottom = left - left % GRID, bottom - bottom % GRID
    return Box(left, bottom, left + width, bottom + height)


class Layout:
    """A ptap ring on vss around one NMOS held off.

    inside, a width and height in um, stretches the ring about the transistor.
    """

    def __init__(self, name=NAME, inside=None):
        self.inside = inside
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing

        # Place the transistor and wire it
        placed = draw.place("sg13_lv_nmos", GUARDED, "guarded", 0, 0)
        wires = wire_mos(draw, placed, {"gate": "vss", "far": "vss", "near": "drain"}, "top", "left")

        # Close the ring around it
        inner = inside_around(wires["extent"], MARGIN)
        if self.inside:
            inner = stretched(inner, self.inside)
        ring = ring_ptap(draw, inner, "vss")
        bottom, top = ring["bars"][0], ring["bars"][1]

        # Tie the source down and the gate up to the ring
        source, gate = wires["far"], wires["gate"]
        draw.rect("Metal1", source.left, bottom.top - 200, source.right, source.top, "vss")
        draw.rect("Metal1", gate.left, gate.bottom, gate.right, top.bottom + 200, "vss")

        # Label the port on the ring
        draw.label("vss", "Metal1", ring["pin"])
        self.wires = wires
        self.ring = ring
        self.boundary = ring["extent"]
        return self


def build():
    return Layout().draw()
