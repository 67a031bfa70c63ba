"""Interdigitated pair cell"""

from baymem.devices import Mos
from baymem.layout.drawing import Box, Drawing
from baymem.netlist import Circuit, element
from baymem.primitives.pair_interdigitated import pair_interdigitated
from baymem.primitives.ring_ptap import inside_around, ring_ptap

NAME = "pair_interdigitated"
PORTS = ("drain_a", "drain_b", "gate_a", "gate_b", "source", "vss")

# One half, 4 um / 1 um as eight fingers of 0.5 um, for about 10 uA
HALF = Mos("sg13_lv_nmos", w=4.0, l=1.0, fingers=8)

# Space in nm between the row and the ring
MARGIN = 600
LABEL = 200


def devices(half=HALF):
    """The two halves, each one device of half's size."""
    return [element("a", half, d="drain_a", g="gate_a", s="source", b="vss"),
            element("b", half, d="drain_b", g="gate_b", s="source", b="vss")]


def pair_circuit(name, half=HALF):
    """A pair cell of two halves as a Circuit named name."""
    return Circuit.of(name, PORTS, devices(half))


def circuit():
    """The cell as a Circuit."""
    return pair_circuit(NAME)


def centre_label(drawing, port, layer, box):
    """Label a port on a small square at the middle of a wire."""
    half = min(LABEL, box.width, box.height) // 2
    drawing.label(port, layer, Box(box.center_x - half, box.center_y - half, box.center_x + half,
                                   box.center_y + half))


def label_halves(drawing, a_row, b_row):
    """Label A's drain and gate on one row and B's on another, the middle of each strap."""
    centre_label(drawing, "drain_a", "Metal1", a_row["drains"]["drain_a"])
    centre_label(drawing, "drain_b", "Metal1", b_row["drains"]["drain_b"])
    drawing.label("gate_a", "Metal1", a_row["gates"]["gate_a"])
    drawing.label("gate_b", "Metal1", b_row["gates"]["gate_b"])


def ring_around(drawing, extent, margin=MARGIN):
    """A ptap ring on vss around a box, its inside on the ring's grid, and the vss label."""
    ring = ring_ptap(drawing, inside_around(extent, margin), "vss")
    drawing.label("vss", "Metal1", ring["pin"])
    return ring


class Layout:
    """The pair in one row inside its own ptap ring."""

    def __init__(self, name=NAME, half=HALF):
        self.half = half
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing
        nets = {port: port for port in PORTS}

        # Draw the row
        pair = pair_interdigitated(draw, self.half, 0, 0, nets)

        # Label the ports, the source at the middle of its strap
        label_halves(draw, pair, pair)
        centre_label(draw, "source", "Metal2", pair["sources"]["source"][0])

        # Close the ring around the row
        ring = ring_around(draw, pair["extent"])
        self.pair = pair
        self.boundary = ring["outer"]
        return self


def build():
    return Layout().draw()
