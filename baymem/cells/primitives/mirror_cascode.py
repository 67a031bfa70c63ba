"""Cascode mirror cell"""

from baymem.cells.primitives.pair_interdigitated import ring_around
from baymem.devices import Mos
from baymem.layout.drawing import Drawing
from baymem.netlist import Circuit
from baymem.primitives.mirror_cascode import mirror_cascode, mirror_devices
from baymem.tech import RULES

NAME = "mirror_cascode"
PORTS = ("input", "output", "vcas", "vss")
RATIO = 1

# Lower devices 1 um / 8 um as four fingers of 0.25 um. The long gate gives output resistance,
# and the narrow one a Vgs near 0.35 V at ff_hot, which keeps the input node close to the
# lowest output of 0.4 V; at 2 um / 2 um the ratio error reached 3.3 % at ff_hot.
LOWER = Mos("sg13_lv_nmos", w=1.0, l=8.0, fingers=4)

# Cascodes 8 um / 2 um as four fingers of 2 um, wide for gain in weak inversion
UPPER = Mos("sg13_lv_nmos", w=8.0, l=2.0, fingers=4)

NETS = {port: port for port in PORTS}


def devices(lower=LOWER, upper=UPPER, ratio=RATIO):
    """M1 and M2 below, the cascodes M3 and M4 above, 1:1 unless ratio says otherwise."""
    return mirror_devices(lower, upper, ratio, NETS)


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())


class Layout:
    """The mirror in two rows inside its own ptap ring."""

    def __init__(self, name=NAME, lower=LOWER, upper=UPPER, ratio=RATIO):
        self.lower = lower
        self.upper = upper
        self.ratio = ratio
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing

        # Draw both rows and their risers
        mirror = mirror_cascode(draw, self.lower, self.upper, 0, 0, NETS, self.ratio)
        upper = mirror["upper"]

        # Label the ports on the cascodes' straps and gate pad
        draw.label("input", "Metal1", upper["drains"]["input"])
        draw.label("output", "Metal1", upper["drains"]["output"])
        draw.label("vcas", "Metal1", upper["gates"]["vcas"])

        # Close the ring and tie the lower sources to its left bar on Metal2
        ring = ring_around(draw, mirror["extent"])
        bar = ring["bars"][2]
        source = mirror["vss"]
        half = RULES["Metal2.width"] // 2
        draw.rect("Metal2", bar.center_x - half, source.center_y - half, source.right, source.center_y + half, "vss")
        draw.via("Via1", bar.center_x, source.center_y, "vss", ("s", "mh"))
        self.mirror = mirror
        self.boundary = ring["outer"]
        return self


def build():
    return Layout().draw()
