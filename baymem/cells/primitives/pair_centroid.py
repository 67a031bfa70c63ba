"""Common-centroid pair cell"""

from baymem.cells.primitives.pair_interdigitated import HALF, PORTS, label_halves, pair_circuit, ring_around
from baymem.cells.primitives.pair_interdigitated import devices as interdigitated_devices
from baymem.layout.drawing import Box, Drawing
from baymem.primitives.pair_centroid import pair_centroid

NAME = "pair_centroid"


def devices(half=HALF):
    """The interdigitated pair's two halves, so that the bench compares the two patterns alone."""
    return interdigitated_devices(half)


def circuit():
    """The cell as a Circuit."""
    return pair_circuit(NAME)


class Layout:
    """The pair in two rows, ABBA over BAAB, inside its own ptap ring."""

    def __init__(self, name=NAME, half=HALF):
        self.half = half
        self.drawing = Drawing(name)

    def draw(self):
        draw = self.drawing
        nets = {port: port for port in PORTS}

        # Draw both rows and their risers
        pair = pair_centroid(draw, self.half, 0, 0, nets)

        # Label A on the lower row and B on the upper one, each the other turned
        label_halves(draw, pair["lower"], pair["upper"])

        # Label the source at the centre of the cell
        x, y = pair["center"]
        draw.label("source", "Metal3", Box(x - 100, y - 100, x + 100, y + 100))

        # Close the ring around both rows
        ring = ring_around(draw, pair["extent"])
        self.pair = pair
        self.boundary = ring["outer"]
        return self


def build():
    return Layout().draw()
