"""MIM pair cell"""

from baymem.devices import Mim
from baymem.layout.drawing import Drawing
from baymem.netlist import Circuit, element
from baymem.primitives.mim_pair import COLUMNS, INNER, ROWS, mim_pair
from baymem.primitives.ring_ptap import inside_around, ring_ptap
from baymem.tech.grids import pad_half

NAME = "mim_pair"
PORTS = ("top_a", "top_b", "bottom", "vss")

# Each inner capacitor is 7 um x 7 um, about 75 fF, within the 70 to 85 fF that the 15 um pitch leaves for Cs
CAPACITOR = Mim(7.0, 7.0)

# Space between the array and the ring, and the height of each vss strap to the ring, in nm
MARGIN = 700
STRAP = 1000


def devices(capacitor=CAPACITOR):
    """A and B on their own tops over a shared bottom, then the ten dummies with both plates on vss."""
    made = [element("ca", capacitor, top="top_a", bottom="bottom"),
            element("cb", capacitor, top="top_b", bottom="bottom")]
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column, row) not in INNER.values():
                made.append(element(f"cd_{column}_{row}", capacitor, top="vss", bottom="vss"))
    return made


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())


class Layout:
    """The pair and its dummies inside a ptap ring on vss.

    No device here sits in the substrate, but without a tap Magic hangs each plate's capacitance
    to the substrate on a node of its own that no port reaches, which floats in a bench. The ring
    puts it on vss, as the ring of the memory does under its storage capacitors.
    """

    def __init__(self, name=NAME, capacitor=CAPACITOR):
        self.capacitor = capacitor
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing

        # Draw the array with its corner inside the ring's margin
        nets = {"top_a": "top_a", "top_b": "top_b", "bottom": "bottom", "dummy": "vss"}
        pair = mim_pair(draw, self.capacitor, 0, 0, nets)
        extent = pair["extent"]

        # Close the ring around the array
        inner = inside_around(extent, MARGIN)
        ring = ring_ptap(draw, inner, "vss")

        # Tie both dummy tabs to the side bars of the ring with a Metal5 strap and a via stack down to Metal1
        half = max(pad_half(metal) for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"))
        outer = ring["outer"]
        sides = ((outer.left + inner.left) // 2, (inner.right + outer.right) // 2)
        for tab, x in zip(pair["ties"], sides):
            y = tab.center_y
            low, high = (min(x - half, tab.left), max(x + half, tab.right))
            draw.rect("Metal5", low, y - STRAP // 2, high, y + STRAP // 2, "vss")
            draw.stack(x, y, "Metal1", "Metal5", "vss")

        # Label the ports
        draw.label("top_a", "TopMetal1", pair["top_a"])
        draw.label("top_b", "TopMetal1", pair["top_b"])
        draw.label("bottom", "Metal5", pair["bottom"])
        draw.label("vss", "Metal1", ring["pin"])
        self.pair = pair
        self.ring = ring
        self.boundary = ring["outer"]
        return self


def build():
    return Layout().draw()
