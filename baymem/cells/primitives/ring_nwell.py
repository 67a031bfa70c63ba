"""n-well ring cell"""

from baymem.devices import Mos
from baymem.layout.drawing import Drawing
from baymem.layout.mos import wire_mos
from baymem.netlist import Circuit, element
from baymem.primitives.ring_nwell import ring_nwell
from baymem.cells.primitives.ring_ptap import stretched
from baymem.primitives.ring_ptap import inside_around

NAME = "ring_nwell"
PORTS = ("vdd",)

# Smallest PMOS of the kit, whose well the ring taps
GUARDED = Mos("sg13_lv_pmos", w=0.15, l=0.13, fingers=1)

# NWell beyond the transistor's extent, more than the 310 nm that NW.c asks around its active
TUB = 400

# Space in nm between the transistor's extent and the well's hole. The tub keeps 700 nm from
# the ring's well, past the 620 nm notch of NW.b.
MARGIN = TUB + 700


def devices():
    """A PMOS held off, every terminal on vdd.

    signoff's LVS refuses a schematic with no device. The transistor sits in a tub of NWell
    that joins the ring's well, so its bulk reaches vdd only through the ring's taps.
    """
    return [element("guarded", GUARDED, d="vdd", g="vdd", s="vdd", b="vdd")]


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())


class Layout:
    """An n-well ring on vdd around one PMOS held off in a tub of the ring's well.

    inside, a width and height in um, stretches the well's hole about the transistor.
    """

    def __init__(self, name=NAME, inside=None):
        self.inside = inside
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing

        # Place the transistor and join its gate to its drain
        placed = draw.place("sg13_lv_pmos", GUARDED, "guarded", 0, 0)
        wires = wire_mos(draw, placed, {"gate": "vdd", "far": "vdd", "near": "vdd"}, "top", "left")
        gate, drain = wires["gate"], wires["near"]
        draw.rect("Metal1", gate.left, drain.bottom, drain.right, drain.top, "vdd")
        draw.rect("Metal1", gate.left, gate.bottom, gate.right, drain.top, "vdd")

        # Close the ring around it
        extent = wires["extent"]
        inner = inside_around(extent, MARGIN)
        if self.inside:
            inner = stretched(inner, self.inside)
        ring = ring_nwell(draw, inner, "vdd")
        bottom, top = ring["bars"][0], ring["bars"][1]

        # Join the transistor's tub to the ring's well below it
        draw.rect("NWell", extent.left - TUB, inner.bottom, extent.right + TUB, extent.top + TUB, "vdd")

        # Tie the source down and the gate up to the ring
        source = wires["far"]
        draw.rect("Metal1", source.left, bottom.top - 200, source.right, source.top, "vdd")
        draw.rect("Metal1", gate.left, drain.top, gate.right, top.bottom + 200, "vdd")

        # Label the port on the ring
        draw.label("vdd", "Metal1", ring["pin"])
        self.wires = wires
        self.ring = ring
        self.boundary = ring["extent"]
        return self


def build():
    return Layout().draw()
