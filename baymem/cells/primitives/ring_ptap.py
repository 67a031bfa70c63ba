"""Substrate ring cell"""

from baymem.devices import Mos
from baymem.layout.drawing import Drawing
from baymem.layout.mos import wire_mos
from baymem.netlist import Circuit, element
from baymem.primitives.ring_ptap import inside_around, ring_ptap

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


class Layout:
    """A ptap ring on vss around one NMOS held off."""

    def __init__(self):
        self.drawing = Drawing(NAME)

    def draw(self):
        draw = self.drawing

        # Place the transistor and wire it
        placed = draw.place("sg13_lv_nmos", GUARDED, "guarded", 0, 0)
        wires = wire_mos(draw, placed, {"gate": "vss", "far": "vss", "near": "drain"}, "top", "left")

        # Close the ring around it
        inner = inside_around(wires["extent"], MARGIN)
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
