"""Switch and dummy cell"""

from baymem.cells.dual_memory import FINGER, SERIES
from baymem.layout.drawing import Drawing
from baymem.netlist import Circuit, element
from baymem.primitives.ring_ptap import inside_around, ring_ptap
from baymem.primitives.switch_dummy import switch_dummy

NAME = "switch_dummy"
PORTS = ("store", "mid", "clock", "clock_n", "vss")

# Space in nm between the pair's extent and the ring, as the bias cell keeps
MARGIN = 700


def devices(switch=SERIES, dummy=FINGER):
    """The memory's storage-side series switch and its dummy, as the memory wires them."""
    return [
        element("switch", switch, d="mid", g="clock", s="store", b="vss"),
        element("dummy", dummy, d="store", g="clock_n", s="store", b="vss"),
    ]


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())


class Layout:
    """The switch and its dummy inside a ptap ring on vss."""

    def __init__(self, name=NAME, switch=SERIES, dummy=FINGER):
        self.devices = {device.name: device for device in devices(switch, dummy)}
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing

        # Draw the pair with the primitive
        nets = {port: port for port in ("store", "mid", "clock", "clock_n")}
        pair = switch_dummy(draw, self.devices["switch"].device, self.devices["dummy"].device, 0, 0, nets,
                            names=("switch", "dummy"))

        # Close the ring around the pair
        inner = inside_around(pair["extent"], MARGIN)
        ring = ring_ptap(draw, inner, "vss")

        # Label the ports on their straps, gate pads and the ring
        for port in nets:
            draw.label(port, "Metal1", pair[port])
        draw.label("vss", "Metal1", ring["pin"])
        self.pair = pair
        self.ring = ring
        self.boundary = ring["extent"]
        return self


def build():
    return Layout().draw()
