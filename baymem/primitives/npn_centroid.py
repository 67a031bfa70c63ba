"""npn13G2 array in a 1:8 centroid"""

from baymem.devices import Npn
from baymem.layout.drawing import Box
from baymem.tech import KIT, require_kit
from baymem.tech.grids import PLACEMENT_PITCH, pad_half
from baymem.tech.pcell import parameters
from baymem.tech.templates import TEMPLATES

KIND = "npn13G2"
NETS = ("collector_unit", "collector_array", "base", "emitter_unit", "emitter_array")

# Rows and columns of the array, the unit in the middle one of each
SIDE = 3
CENTRE = 1

# Base spines on Metal1 beside each outer column's collector bar, in nm
BASE_SPINE = 300
BASE_GAP = 400

# Collector spines on Metal3, this far inward from each outer column's centre, in nm
COLLECTOR_OFFSET = 1700

# Metal3 spine and Metal2 emitter rail widths, in nm
SPINE = 200
EMITTER_RAIL = 400


def size(device=None):
    """Width and height in nm of one PCell box, the array's pitch."""
    width, height = TEMPLATES[KIND].size(parameters(device or Npn(), KIND))
    return int(width), int(height)


def npn_centroid(drawing, left, bottom, nets, device=None, prefix="q", kit=KIT):
    """Draw nine npn13G2 in a 3 x 3 array, the unit in the centre and the eight around it in parallel.

    The PCells abut box to box from the corner (left, bottom). nets maps collector_unit,
    collector_array, base, emitter_unit and emitter_array to net names. The base of all nine runs
    on Metal1 rails along each row, joined by a spine beside each outer column. The eight emitters
    and the eight collectors are joined on Metal2 and Metal1 rails of the outer rows and on Metal3
    spines that run the array's full height. The unit's emitter leaves on Metal3 at the bottom
    edge and its collector at the top edge. The substrate is left to the caller's ptap ring.

    Returns the array box, the instances, the emitter windows and the boxes that each net offers
    the caller.
    """
    require_kit(kit)
    device = Npn() if device is None else device
    if not isinstance(device, Npn):
        raise TypeError(f"the array needs an Npn device, got {device!r}")
    if missing := [name for name in NETS if not nets.get(name)]:
        raise ValueError(f"no net given for {', '.join(missing)}; name a net for each of {', '.join(NETS)}")
    if left % PLACEMENT_PITCH or bottom % PLACEMENT_PITCH:
        raise ValueError(f"array corner ({left}, {bottom}) is off the {PLACEMENT_PITCH} nm grid; move it onto the grid")

    # Place the nine PCells box to box, row by row from the bottom
    pitch_x, pitch_y = size(device)
    placed = {}
    count = 0
    for row in range(SIDE):
        for column in range(SIDE):
            if (row, column) == (CENTRE, CENTRE):
                name = f"{prefix}_unit"
            else:
                count += 1
                name = f"{prefix}_array_{count}"
            placed[row, column] = drawing.place(KIND, device, name, left + column * pitch_x, bottom + row * pitch_y)
    extent = Box(left, bottom, left + SIDE * pitch_x, bottom + SIDE * pitch_y)
    terminals = {key: {pin: Box.of(inst.pins[pin].xy) for pin in ("C", "B", "E", "WINDOW")}
                 for key, inst in placed.items()}
    centres = [terminals[0, column]["WINDOW"].center_x for column in range(SIDE)]

    # Join every base on row rails and two spines outside the outer columns
    inner_left = terminals[0, 0]["C"].left - BASE_GAP
    inner_right = terminals[0, SIDE - 1]["C"].right + BASE_GAP
    base = [drawing.rect("Metal1", inner_left - BASE_SPINE, extent.bottom, inner_left, extent.top, nets["base"]),
            drawing.rect("Metal1", inner_right, extent.bottom, inner_right + BASE_SPINE, extent.top, nets["base"])]
    for row in range(SIDE):
        bar = terminals[row, 0]["B"]
        drawing.rect("Metal1", base[0].left, bar.bottom, base[1].right, bar.top, nets["base"])

    # Join the outer rows' collectors and emitters along each row
    for row in (0, SIDE - 1):
        collector = terminals[row, 0]["C"]
        drawing.rect("Metal1", collector.left, collector.bottom, terminals[row, SIDE - 1]["C"].right, collector.top,
                     nets["collector_array"])
        middle = terminals[row, 0]["WINDOW"].center_y
        drawing.rect("Metal2", terminals[row, 0]["E"].left, middle - EMITTER_RAIL // 2,
                     terminals[row, SIDE - 1]["E"].right, middle + EMITTER_RAIL // 2, nets["emitter_array"])

    # Join the eight emitters on a spine down each outer column
    emitter_array = []
    for column in (0, SIDE - 1):
        x = centres[column]
        emitter_array.append(_spine(drawing, x, extent, nets["emitter_array"]))
        for row in range(SIDE):
            drawing.via("Via2", x, terminals[row, column]["WINDOW"].center_y, nets["emitter_array"], ("s", "v"))

    # Join the eight collectors on a spine inside each outer column, the middle row's bars drawn out to it
    collector_array = []
    for column, x in ((0, centres[0] + COLLECTOR_OFFSET), (SIDE - 1, centres[-1] - COLLECTOR_OFFSET)):
        collector_array.append(_spine(drawing, x, extent, nets["collector_array"]))
        bar = terminals[CENTRE, column]["C"]
        reach = pad_half("Metal1")
        drawing.rect("Metal1", min(bar.left, x - reach), bar.bottom, max(bar.right, x + reach), bar.top,
                     nets["collector_array"])
        for row in range(SIDE):
            y = terminals[row, column]["C"].center_y
            drawing.via("Via1", x, y, nets["collector_array"], ("s", "s"))
            drawing.via("Via2", x, y, nets["collector_array"], ("s", "v"))

    # Take the unit's emitter down to the bottom edge
    unit = terminals[CENTRE, CENTRE]
    x = unit["WINDOW"].center_x
    emitter_y = unit["WINDOW"].center_y
    drawing.via("Via2", x, emitter_y, nets["emitter_unit"], ("s", "v"))
    emitter_unit = drawing.rect("Metal3", x - SPINE // 2, extent.bottom, x + SPINE // 2, emitter_y, nets["emitter_unit"])

    # Take the unit's collector up to the top edge, on pads narrow enough to clear its emitter
    collector_y = unit["C"].center_y
    drawing.via("Via1", x, collector_y, nets["collector_unit"], ("mh", "h"))
    drawing.via("Via2", x, collector_y, nets["collector_unit"], ("h", "v"))
    collector_unit = drawing.rect("Metal3", x - SPINE // 2, collector_y, x + SPINE // 2, extent.top,
                                  nets["collector_unit"])

    return {"extent": extent, "unit": placed[CENTRE, CENTRE],
            "array": [inst for key, inst in placed.items() if key != (CENTRE, CENTRE)],
            "windows": {"unit": unit["WINDOW"],
                        "array": [terminals[key]["WINDOW"] for key in placed if key != (CENTRE, CENTRE)]},
            "base": base, "collector_array": collector_array, "emitter_array": emitter_array,
            "collector_unit": collector_unit, "emitter_unit": emitter_unit}


def _spine(drawing, x, extent, net):
    """A Metal3 spine over the array's full height."""
    return drawing.rect("Metal3", x - SPINE // 2, extent.bottom, x + SPINE // 2, extent.top, net)
