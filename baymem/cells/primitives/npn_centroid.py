"""npn centroid cell"""

from baymem.devices import Npn
from baymem.layout.drawing import Box, Drawing
from baymem.netlist import Circuit, element
from baymem.primitives.npn_centroid import npn_centroid
from baymem.primitives.ring_ptap import ring_ptap

NAME = "npn_centroid"
PORTS = ("collector_unit", "collector_array", "base", "emitter_unit", "emitter_array", "vss")

# Space between the array's box and the inside of the ring, in nm
MARGIN = 500

# Length of each Metal3 port label along its spine, in nm
LABEL = 600


def devices():
    """The unit and the eight array devices, each one npn13G2 of Nx = 1 on the substrate."""
    unit = element("q_unit", Npn(), c="collector_unit", b="base", e="emitter_unit", bn="vss")
    array = [element(f"q_array_{index}", Npn(), c="collector_array", b="base", e="emitter_array", bn="vss")
             for index in range(1, 9)]
    return [unit, *array]


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())


class Layout:
    """The 3 x 3 array inside its own ptap ring."""

    def __init__(self):
        self.drawing = Drawing(NAME)

    def draw(self):
        draw = self.drawing

        # Draw the array with its box corner on the ring's inner corner plus the margin
        nets = {name: name for name in PORTS if name != "vss"}
        array = npn_centroid(draw, MARGIN, MARGIN, nets)
        extent = array["extent"]

        # Close the ring around it, which ties the substrate to vss
        inner = Box(0, 0, extent.right + MARGIN, extent.top + MARGIN)
        inner = Box(0, 0, inner.right + (-inner.right) % 10, inner.top + (-inner.top) % 10)
        ring = ring_ptap(draw, inner, "vss")

        # Label the unit's outlets at their ends and the array's nets on their left spines
        draw.label("emitter_unit", "Metal3", wire_end(array["emitter_unit"], "bottom"))
        draw.label("collector_unit", "Metal3", wire_end(array["collector_unit"], "top"))
        draw.label("emitter_array", "Metal3", wire_end(array["emitter_array"][0], "bottom"))
        draw.label("collector_array", "Metal3", wire_end(array["collector_array"][0], "bottom"))
        draw.label("base", "Metal1", wire_end(array["base"][0], "bottom"))
        draw.label("vss", "Metal1", ring["pin"])
        self.array = array
        self.ring = ring
        self.boundary = ring["outer"]
        return self


def wire_end(wire, end):
    """The last LABEL nm of a vertical wire at its top or bottom end."""
    if end == "bottom":
        return Box(wire.left, wire.bottom, wire.right, wire.bottom + LABEL)
    return Box(wire.left, wire.top - LABEL, wire.right, wire.top)


def build():
    return Layout().draw()
