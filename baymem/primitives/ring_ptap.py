"""p+ substrate guard ring"""

from baymem.layout.drawing import Box
from baymem.tech import KIT, RULES, require_kit
from baymem.tech.pcell import TAP_MINIMUM_UM, parameters
from baymem.tech.templates import drawn, shapes_on

# Ring width in nm, the ptap1 minimum
WIDTH = int(round(TAP_MINIMUM_UM * 1000))
GRID = 10

# pSD margin that the ptap1 PCell draws around its active, in nm
IMPLANT = 30

# Greatest inset in nm of the joining Metal1 from the active edges, as a 0.78 um ptap1 insets its metal
METAL_INSET = 90


def ring_ptap(drawing, inner, net="vss", width=WIDTH, kit=KIT):
    """Draw a closed ptap ring whose inside is the box inner, from four ptap1 PCells.

    A Metal1 ring over the bars joins them. Returns the active's outer box, the box of all that
    is drawn (the PCells' pSD reaches beyond the active), the four bar boxes and a box on the
    bottom bar's metal for the port label.
    """
    require_kit(kit)
    check_ring(inner, width, WIDTH, "ptap1")
    ring = tap_ring(drawing, inner, net, width)
    return {**ring, "extent": ring["outer"].grown(IMPLANT), "pin": pin_box(ring["bars"][0])}


def check_ring(inner, width, minimum, kind):
    """Refuse a ring that its tap PCells can't draw."""
    if not isinstance(inner, Box):
        raise TypeError(f"inner must be a baymem.layout.drawing.Box, got {type(inner).__name__}")
    if width < minimum:
        raise ValueError(f"ring width {width} nm is under the {kind} minimum of {minimum} nm; "
                         f"give width={minimum} or more")
    for value in (inner.left, inner.bottom, inner.right, inner.top, width):
        if value % GRID:
            raise ValueError(f"ring coordinate {value} nm is off the {GRID} nm grid; round it to a multiple of {GRID}")


def pin_box(bar):
    """A box for a port label on a bar's Metal1, clear of the bar's edges."""
    return Box(bar.left + 200, bar.bottom + 200, bar.left + 600, bar.top - 200)


def metal_inset(kind, bars):
    """Inset of the joining Metal1 that covers each bar's own metal across the bar.

    A tap PCell 1 um wide draws its metal 30 nm from the active edge. A joining ring inset by
    more leaves a step at each corner, which the kit's deck reads as an M1.b notch.
    """
    insets = [METAL_INSET]
    for index, bar in enumerate(bars):
        cell = drawn(kind, parameters((bar.width / 1000, bar.height / 1000), kind))
        active, metal = shapes_on(cell, "Activ")[0], shapes_on(cell, "Metal1")[0]

        # Read the top and bottom bars across y, the side bars across x
        if index < 2:
            insets += [metal.bottom - active.bottom, active.top - metal.top]
        else:
            insets += [metal.left - active.left, active.right - metal.right]
    return min(insets)


def inside_around(box, margin):
    """The ring inside that holds box with margin to spare on every side, rounded out to the grid."""
    grown = box.grown(margin)
    return Box(grown.left - grown.left % GRID, grown.bottom - grown.bottom % GRID, grown.right + (-grown.right) % GRID,
               grown.top + (-grown.top) % GRID)


def cut_margins(kind, bar):
    """Space in nm from the bottom and top of a bar's active to its nearest cuts, as the PCell draws them."""
    cell = drawn(kind, parameters((bar.width / 1000, bar.height / 1000), kind))
    active, cuts = shapes_on(cell, "Activ")[0], shapes_on(cell, "Cont")
    return min(cut.bottom for cut in cuts) - active.bottom, active.top - max(cut.top for cut in cuts)


def side_pieces(kind, side, end):
    """A side bar as one PCell, or as two stacked ones where one would crowd the end bars' cuts.

    The PCell centres its cuts along the bar, so their distance from its ends steps with the
    bar's length. On some lengths of a 1 um ntap1 the end cuts come 170 nm from the end bar's
    cuts, under Cnt.b. The bar is then split where both pieces keep the space at every joint.
    """
    space = RULES["Cont.space"]
    end_margin = min(cut_margins(kind, end))
    if min(cut_margins(kind, side)) + end_margin >= space:
        return [side]

    # Try splits from the middle outward, each piece at least the PCell minimum long
    shortest = int(round(TAP_MINIMUM_UM * 1000))
    middle = side.bottom + side.height // 2
    middle -= middle % GRID
    for step in range(0, side.height // 2, GRID):
        for split in (middle - step, middle + step):
            lower = Box(side.left, side.bottom, side.right, split)
            upper = Box(side.left, split, side.right, side.top)
            if min(lower.height, upper.height) < shortest:
                continue
            low_margins, high_margins = cut_margins(kind, lower), cut_margins(kind, upper)
            if (low_margins[0] + end_margin >= space and high_margins[1] + end_margin >= space
                    and low_margins[1] + high_margins[0] >= space):
                return [lower, upper]
    raise ValueError(f"no split of a {side.height} nm {kind} side bar keeps Cnt.b at its joints; "
                     "make the ring's inside taller")


def tap_ring(drawing, inner, net, width, kind="ptap1", margin=IMPLANT, prefix="ring"):
    """Close a ring of four tap PCells of one kind around the box inner and join them on Metal1.

    The top and bottom bars run the full outer width and the side bars fill between them, so
    the active ring is closed and the cuts of abutting bars keep their spacing. margin is what
    the PCell draws beyond its active on every side. Returns the active's outer box and the bars.
    """
    outer = inner.grown(width)
    bars = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for index, bar in enumerate(bars):
        pieces = [bar] if index < 2 else side_pieces(kind, bar, bars[0])
        for number, piece in enumerate(pieces):
            size = (piece.width / 1000, piece.height / 1000)
            name = f"{prefix}_{index}" if number == 0 else f"{prefix}_{index}_{number}"
            drawing.place(kind, size, name, piece.left - margin, piece.bottom - margin)

    # Join the bars on Metal1, over the PCells' own metal
    inset = metal_inset(kind, bars)
    drawing.rect("Metal1", outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset, net)
    drawing.rect("Metal1", outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset, net)
    drawing.rect("Metal1", outer.left + inset, outer.bottom + inset, inner.left - inset, outer.top - inset, net)
    drawing.rect("Metal1", inner.right + inset, outer.bottom + inset, outer.right - inset, outer.top - inset, net)
    return {"outer": outer, "bars": bars}
