"""p+ substrate guard ring"""

from baymem.layout.drawing import Box
from baymem.tech.pcell import TAP_MINIMUM_UM

# Ring width in nm, the ptap1 minimum
WIDTH = int(round(TAP_MINIMUM_UM * 1000))
GRID = 10

# pSD margin that the ptap1 PCell draws around its active, in nm
IMPLANT = 30


def ring_ptap(drawing, inner, net="vss", width=WIDTH):
    """Draw a closed ptap ring whose inside is the box inner, from four ptap1 PCells.

    The top and bottom bars run the full outer width and the side bars fill between them, so
    the active ring is closed and the cuts of abutting bars keep their spacing. A Metal1 ring
    over the bars joins them. Returns the outer box and the four bar boxes.
    """
    if not isinstance(inner, Box):
        raise TypeError("inner must be a Box")
    if width < WIDTH:
        raise ValueError(f"ring width {width} nm is under the ptap1 minimum of {WIDTH} nm")
    for value in (inner.left, inner.bottom, inner.right, inner.top, width):
        if value % GRID:
            raise ValueError(f"ring coordinate {value} nm is off the {GRID} nm grid")
    outer = inner.grown(width)
    bars = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for index, bar in enumerate(bars):
        size = (bar.width / 1000, bar.height / 1000)
        drawing.place("ptap1", size, f"ring_{index}", bar.left - IMPLANT, bar.bottom - IMPLANT)

    # Join the bars on Metal1, inset as the PCell insets its own metal
    inset = 90
    drawing.rect("Metal1", outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset, net)
    drawing.rect("Metal1", outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset, net)
    drawing.rect("Metal1", outer.left + inset, outer.bottom + inset, inner.left - inset, outer.top - inset, net)
    drawing.rect("Metal1", inner.right + inset, outer.bottom + inset, outer.right - inset, outer.top - inset, net)
    return {"outer": outer, "bars": bars}
