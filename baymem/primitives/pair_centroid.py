"""Common-centroid matched pair"""

from baymem.layout.drawing import Box
from baymem.primitives.pair_interdigitated import UNIT_FINGERS, one_half, row, unit_of
from baymem.tech import KIT, RULES, require_kit
from baymem.tech.grids import PLACEMENT_PITCH

# Space in nm between the two rows' straps
ROW_GAP = 700

# Metal of the vertical joins between the rows
RISER = "Metal3"


def swapped(pattern):
    """The pattern with A and B exchanged."""
    return pattern.translate(str.maketrans("AB", "BA"))


def centroid_pattern(units):
    """The lower row for a number of units of each half in a row, ABBA repeated.

    An even count gives a palindrome, so the cell turned by 180 degrees shows itself with A
    and B exchanged.
    """
    return ("ABBA" * units)[:2 * units]


def riser(drawing, x, low, high, net, low_metal="Metal1", high_metal="Metal1", landing=("mh", "mh")):
    """A Metal3 wire from a point on one wire up or down to a point on another.

    landing gives the pad at each end on the wire below, "mh" along a horizontal strap or "s"
    square on a gate pad.
    """
    for y, metal, pad in ((low, low_metal, landing[0]), (high, high_metal, landing[1])):
        drawing.stack(x, y, metal, RISER, net, first=pad, last="mv")
    half = RULES[f"{RISER}.width"] // 2
    return drawing.rect(RISER, x - half, min(low, high), x + half, max(low, high), net)


def pair_centroid(drawing, device, left, bottom, nets, pattern=None, name="pair", kit=KIT):
    """Draw two equal NMOS halves A and B in two rows, the upper one the lower with A and B exchanged.

    device is one half, or the pair (A, B) of two equal halves. Its finger count must be a
    multiple of four, since each row holds half of each device in units of two fingers.
    pattern spells the lower row, ABBA... by default. Because the upper row exchanges it, A's
    and B's centroids coincide for any pattern that holds as many A units as B units. nets
    holds drain_a, drain_b, gate_a, gate_b and source. In each row A's gate and drain leave
    above and B's below, and Metal3 risers join the two rows' drains, gates and sources.
    Returns both rows and the risers.
    """
    require_kit(kit)
    device = one_half(device, kit)
    per_row = UNIT_FINGERS * 2
    if device.fingers % per_row:
        raise ValueError(f"a half of {device.fingers} fingers can't be split over two rows in units of "
                         f"{UNIT_FINGERS}; give a multiple of {per_row} fingers")
    units = device.fingers // per_row
    pattern = pattern or centroid_pattern(units)
    if pattern.count("A") != units or pattern.count("B") != units or len(pattern) != 2 * units:
        raise ValueError(f"pattern {pattern!r} must hold {units} units of A and {units} of B")
    if left % PLACEMENT_PITCH or bottom % PLACEMENT_PITCH:
        raise ValueError(f"corner ({left}, {bottom}) is off the {PLACEMENT_PITCH} nm grid")
    row_nets = {"A": {"gate": nets["gate_a"], "drain": nets["drain_a"], "source": nets["source"]},
                "B": {"gate": nets["gate_b"], "drain": nets["drain_b"], "source": nets["source"]}}
    unit = unit_of(device)

    # Draw the lower row, then the upper one a gap above it
    lower = row(drawing, unit, pattern, row_nets, left, bottom, f"{name}_lower")
    depth = bottom - lower["extent"].bottom
    upper_bottom = lower["extent"].top + ROW_GAP + depth
    upper_bottom += (-upper_bottom) % 10
    upper = row(drawing, unit, swapped(pattern), row_nets, left, upper_bottom, f"{name}_upper")

    # Find the middle source strip and the strips on either side of it
    strips = sorted(lower["source_strips"][nets["source"]][0], key=lambda box: box.left)
    middle = strips[len(strips) // 2]
    pitch = strips[1].center_x - strips[0].center_x
    center = middle.center_x
    column_a, column_b = center - pitch, center + pitch

    # Join the sources at the middle strip
    low_mid = sum(lower["active"]) // 2
    high_mid = sum(upper["active"]) // 2
    source = riser(drawing, center, low_mid, high_mid, nets["source"], "Metal2", "Metal2")

    # Join A's drains on the left column and B's on the right one
    a_low, a_high = lower["drains"][nets["drain_a"]], upper["drains"][nets["drain_a"]]
    b_low, b_high = lower["drains"][nets["drain_b"]], upper["drains"][nets["drain_b"]]
    drain_a = riser(drawing, column_a, a_low.center_y, a_high.center_y, nets["drain_a"])
    drain_b = riser(drawing, column_b, b_high.center_y, b_low.center_y, nets["drain_b"])

    # Join each half's two gate pads
    gates = {}
    for net in (nets["gate_a"], nets["gate_b"]):
        low_pad, high_pad = lower["gates"][net], upper["gates"][net]
        gates[net] = riser(drawing, low_pad.center_x, low_pad.center_y, high_pad.center_y, net, landing=("s", "s"))

    extent = Box(min(lower["extent"].left, upper["extent"].left), lower["extent"].bottom,
                 max(lower["extent"].right, upper["extent"].right), upper["extent"].top)
    return {"lower": lower, "upper": upper, "source": source, "drain_a": drain_a, "drain_b": drain_b,
            "gates": gates, "extent": extent, "center": (center, (low_mid + high_mid) // 2)}
