"""Cascode bias layout"""

from baymem.cells import cascode_bias
from baymem.layout.drawing import Box, Drawing
from baymem.layout.mos import wire_mos
from baymem.primitives.ring_ptap import ring_ptap

NMOS = "sg13_lv_nmos"
MARGIN = 700


class Layout:
    """The bias diode inside its own ptap ring."""

    def __init__(self):
        self.devices = {element.name: element for element in cascode_bias.devices()}
        self.drawing = Drawing(cascode_bias.NAME)

    def draw(self):
        draw = self.drawing
        diode = self.devices["diode"]

        # Place the diode and join its gate to its drain
        placed = draw.place(NMOS, diode.device, "diode", MARGIN + 410, MARGIN + 400)
        wires = wire_mos(draw, placed, {"gate": "vcas", "far": "vss", "near": "vcas"}, "top", "left")
        gate, drain = wires["gate"], wires["near"]
        draw.rect("Metal1", gate.left, drain.bottom, drain.right, drain.top, "vcas")
        draw.rect("Metal1", gate.left, gate.bottom, gate.right, drain.top, "vcas")

        # Close the ring around the diode and tie the source to it
        extent = wires["extent"]
        inner = Box(0, 0, extent.right + MARGIN, extent.top + MARGIN)
        inner = Box(0, 0, inner.right + (-inner.right) % 10, inner.top + (-inner.top) % 10)
        ring = ring_ptap(draw, inner, "vss")
        source = wires["far"]
        draw.rect("Metal1", source.left, -ring["bars"][0].height + 90, source.right, source.top, "vss")

        # Label the ports
        draw.label("vcas", "Metal1", drain)
        bar = ring["bars"][0]
        draw.label("vss", "Metal1", Box(bar.left + 200, bar.bottom + 200, bar.left + 600, bar.top - 200))
        self.ring = ring
        self.boundary = ring["outer"]
        return self


def build():
    return Layout().draw()
