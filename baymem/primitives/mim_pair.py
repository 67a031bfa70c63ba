"""MIM pair with dummies"""

from baymem.devices import Mim
from baymem.layout.drawing import Box
from baymem.tech import KIT, RULES, WIDE_SPACES, require_kit
from baymem.tech.pcell import parameters
from baymem.tech.templates import drawn, shapes_on

# Array of four columns and three rows, A and B in the middle of the middle row
COLUMNS = 4
ROWS = 3
INNER = {"a": (1, 1), "b": (2, 1)}

# MIM rules of the kit's deck, in nm and um2
MIM_SPACE = 600
MIM_TOPMETAL1_SPACE = 600
MIM_AREA_MIN = 1.3
MIM_AREA_MAX = 5625.0

# Metal5 space rises to 0.6 um beside a line over 10 um wide with over 10 um of parallel run (M5.f).
# A plate over 10 um on both sides has both.
METAL5_WIDE = WIDE_SPACES["M5.f"].width
METAL5_WIDE_SPACE = WIDE_SPACES["M5.f"].space

# Metal5 space beside a line over 0.39 um wide (M5.e), which every plate is
METAL5_SPACE = WIDE_SPACES["M5.e"].space

# Spaces and the corner sit on the ring's grid
GRID = 10

# TopMetal2 strap and the port pad at its end
STRAP = 2000
PAD = 2000

# Least TopMetal1 plate side, a TopVia2 with its enclosure, which also passes TM1.a
PLATE_MIN = RULES["TopVia2.size"] + 2 * RULES["TopVia2.enclosure"]


def check_capacitor(capacitor):
    """Return the one Mim that A, B and the dummies share, refusing anything else.

    A side under the kit's 1.14 um or off the 5 nm grid is refused by Mim itself.
    """
    pair = capacitor if isinstance(capacitor, (tuple, list)) else (capacitor, capacitor)
    if len(pair) != 2 or not all(isinstance(device, Mim) for device in pair):
        raise TypeError(f"capacitor must be a Mim or a pair of Mim for A and B, got {capacitor!r}")
    first, second = pair
    if (first.w, first.l) != (second.w, second.l):
        raise ValueError(f"A is {first.w} um x {first.l} um and B is {second.w} um x {second.l} um; "
                         "give both the same size")
    if first.area < MIM_AREA_MIN - 1e-9:
        raise ValueError(f"MIM area {first.area:.4f} um2 is under the {MIM_AREA_MIN} um2 of MIM.f; "
                         "make one side longer")
    if first.area > MIM_AREA_MAX + 1e-9:
        raise ValueError(f"MIM area {first.area:.1f} um2 is over the {MIM_AREA_MAX} um2 of MIM.g; "
                         "split it into smaller units")
    return first


def plates(capacitor):
    """MIM, Metal5 and TopMetal1 boxes of one capacitor, relative to its PCell's box corner.

    The PCell sizes its TopMetal1 plate to its grid of Vmim cuts, so on a small MIM the plate is
    narrower than TopMetal1 allows and than a TopVia2 needs. The plate is then widened about the
    MIM, which stays well inside the Metal5 margin.
    """
    cell = drawn("cap_cmim", parameters(capacitor, "cap_cmim"))
    corner = cell.bbox()
    found = {}
    for layer in ("MIM", "Metal5", "TopMetal1"):
        boxes = shapes_on(cell, layer)
        if len(boxes) != 1:
            raise RuntimeError(f"the cap_cmim PCell drew {len(boxes)} {layer} shapes, expected one")
        box = boxes[0]
        found[layer] = Box(box.left - corner.left, box.bottom - corner.bottom, box.right - corner.left,
                           box.top - corner.bottom)

    # Widen a narrow plate to the TopVia2 landing
    mim, top = found["MIM"], found["TopMetal1"]
    half = PLATE_MIN // 2
    found["TopMetal1"] = Box(min(top.left, mim.center_x - half), min(top.bottom, mim.center_y - half),
                             max(top.right, mim.center_x + half), max(top.top, mim.center_y + half))
    return found


def up(value, step=GRID):
    return -(-value // step) * step


def spans(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


def gap(shapes, axis):
    """Space in nm between neighbouring MIMs along one axis."""
    mim_low, mim_high = spans(shapes["MIM"], axis)
    top_low, top_high = spans(shapes["TopMetal1"], axis)
    metal_low, metal_high = spans(shapes["Metal5"], axis)
    top_overhang = max(mim_low - top_low, top_high - mim_high)
    metal5_overhang = max(mim_low - metal_low, metal_high - mim_high)

    # Take the wide-plate Metal5 space when both plate sides pass 10 um
    metal5 = shapes["Metal5"]
    wide = min(metal5.width, metal5.height) > METAL5_WIDE
    metal5_space = METAL5_WIDE_SPACE if wide else METAL5_SPACE

    # Keep MIMs, TopMetal1 plates and Metal5 plates apart, and the two TopMetal2 straps along x
    space = max(MIM_SPACE, RULES["TopMetal1.space"] + 2 * top_overhang, metal5_space + 2 * metal5_overhang,
                MIM_TOPMETAL1_SPACE + top_overhang)
    if axis == "x":
        space = max(space, STRAP + RULES["TopMetal2.space"] - (mim_high - mim_low))
    return up(space)


def mim_pair(drawing, capacitor, left, bottom, nets, kit=KIT):
    """Draw A and B in the middle of a 4 x 3 array of equal cap_cmim, the other ten as tied dummies.

    nets names top_a, top_b, bottom (A and B's joined bottom plates) and dummy (both plates of
    every dummy). The whole drawing is its own mirror image about the axis between A and B. Each
    top leaves upward on a TopMetal2 strap over the dummy above it to a TopMetal1 pad beyond the
    array, and the bottom plates join on Metal5 between A and B. The dummies' plates form one
    Metal5 ring and one TopMetal1 ring, tied by TopVia1 cuts in a tab at each end of the middle
    row. (left, bottom) is the lower-left corner of the extent. Returns the pads, the bottom
    bridge, the tie tabs, the MIM boxes, the instances, the axis and the extent.
    """
    require_kit(kit)
    capacitor = check_capacitor(capacitor)
    for key in ("top_a", "top_b", "bottom", "dummy"):
        if not nets.get(key):
            raise ValueError(f"nets must name {key}; give top_a, top_b, bottom and dummy")
    if len({nets[key] for key in ("top_a", "top_b", "bottom", "dummy")}) != 4:
        raise ValueError("top_a, top_b, bottom and dummy must be four different nets")
    if left % GRID or bottom % GRID:
        raise ValueError(f"corner ({left}, {bottom}) is off the {GRID} nm grid")

    # Work out the pitch from the capacitor's plates
    shapes = plates(capacitor)
    pitch_x = shapes["MIM"].width + gap(shapes, "x")
    pitch_y = shapes["MIM"].height + gap(shapes, "y")

    # Leave room at both ends of the middle row for a tie tab, one TopVia1 wide with its enclosure
    cut = RULES["TopVia1.size"]
    margin = cut + RULES["TopVia1.top_enclosure"]
    origin_x = left + margin
    origin_y = bottom

    # Place the twelve capacitors
    placed = {}
    boxes = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            name = next((key for key, spot in INNER.items() if spot == (column, row)), f"dummy_{column}_{row}")
            corner_x = origin_x + column * pitch_x
            corner_y = origin_y + row * pitch_y
            placed[(column, row)] = drawing.place("cap_cmim", capacitor, name, corner_x, corner_y)
            boxes[(column, row)] = {layer: Box(box.left + corner_x, box.bottom + corner_y, box.right + corner_x,
                                               box.top + corner_y) for layer, box in shapes.items()}

    # Draw every TopMetal1 plate at its full size
    for spot, box in boxes.items():
        name = next((key for key, inner in INNER.items() if inner == spot), None)
        drawing.box("TopMetal1", box["TopMetal1"], nets[f"top_{name}"] if name else nets["dummy"])

    # Close the dummies' Metal5 and TopMetal1 into rings around A and B
    dummy = nets["dummy"]
    for layer in ("Metal5", "TopMetal1"):
        low, high = boxes[(0, 0)][layer], boxes[(COLUMNS - 1, ROWS - 1)][layer]
        drawing.rect(layer, low.left, low.bottom, high.right, low.top, dummy)
        drawing.rect(layer, low.left, high.bottom, high.right, high.top, dummy)
        drawing.rect(layer, low.left, low.bottom, low.right, high.top, dummy)
        drawing.rect(layer, high.left, low.bottom, high.right, high.top, dummy)

    # Join the bottom plates of A and B
    plate_a, plate_b = boxes[INNER["a"]]["Metal5"], boxes[INNER["b"]]["Metal5"]
    bridge = drawing.rect("Metal5", plate_a.right, plate_a.bottom, plate_b.left, plate_a.top, nets["bottom"])

    # Tie the dummies' plates with TopVia1 cuts in a tab at each end of the middle row
    ties = []
    row = INNER["a"][1]
    for column, sign in ((0, -1), (COLUMNS - 1, 1)):
        plate = boxes[(column, row)]
        metal5_edge = plate["Metal5"].left if sign < 0 else plate["Metal5"].right
        top_edge = plate["TopMetal1"].left if sign < 0 else plate["TopMetal1"].right
        outer = metal5_edge + sign * margin
        tab = drawing.rect("Metal5", min(metal5_edge, outer), plate["Metal5"].bottom, max(metal5_edge, outer),
                           plate["Metal5"].top, dummy)
        drawing.rect("TopMetal1", min(top_edge, outer), plate["TopMetal1"].bottom, max(top_edge, outer),
                     plate["TopMetal1"].top, dummy)

        # Set the cuts beside the Metal5 plate, two where the tab is tall enough
        cut_x = min(metal5_edge, metal5_edge + sign * cut)
        space = RULES["TopVia1.space"]
        count = 2 if plate["TopMetal1"].height >= 2 * cut + space + 2 * RULES["TopVia1.top_enclosure"] else 1
        first = plate["TopMetal1"].center_y - (count * cut + (count - 1) * space) // 2
        for index in range(count):
            low = first + index * (cut + space)
            drawing.rect("TopVia1", cut_x, low, cut_x + cut, low + cut, dummy)
        ties.append(tab)

    # Lead each top up over its dummy to a pad beyond the array
    via = RULES["TopVia2.size"]
    enclosure = RULES["TopVia2.enclosure"]
    ring_top = boxes[(0, ROWS - 1)]["TopMetal1"].top
    pad_bottom = up(ring_top + RULES["TopMetal1.space"])
    pads = {}
    for key in ("a", "b"):
        net = nets[f"top_{key}"]
        plate = boxes[INNER[key]]["TopMetal1"]
        center = boxes[INNER[key]]["MIM"].center_x
        via_top = plate.top - enclosure
        drawing.rect("TopVia2", center - via // 2, via_top - via, center + via // 2, via_top, net)
        pad = drawing.rect("TopMetal1", center - PAD // 2, pad_bottom, center + PAD // 2, pad_bottom + PAD, net)
        pad_via = pad.center_y - via // 2
        drawing.rect("TopVia2", center - via // 2, pad_via, center + via // 2, pad_via + via, net)
        drawing.rect("TopMetal2", center - STRAP // 2, via_top - via - enclosure, center + STRAP // 2,
                     pad_via + via + enclosure, net)
        pads[f"top_{key}"] = pad

    # Report what the caller must respect
    array_right = boxes[(COLUMNS - 1, 0)]["Metal5"].right
    extent = Box(left, bottom, array_right + margin, pad_bottom + PAD)
    inner = set(INNER.values())
    return {
        "top_a": pads["top_a"], "top_b": pads["top_b"], "bottom": bridge, "ties": ties,
        "mim": {key: boxes[spot]["MIM"] for key, spot in INNER.items()},
        "dummy_mims": [boxes[spot]["MIM"] for spot in sorted(boxes) if spot not in inner],
        "a": placed[INNER["a"]], "b": placed[INNER["b"]],
        "dummies": [placed[spot] for spot in sorted(placed) if spot not in inner],
        "axis": (plate_a.right + plate_b.left) // 2, "pitch": (pitch_x, pitch_y), "extent": extent,
    }
