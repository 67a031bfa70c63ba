"""Placement and routing grids"""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from baymem.tech import RULES, VIAS

# Pitches in nm
PLACEMENT_PITCH = 5
TRACK_PITCH = {"Metal1": 360, "Metal2": 420, "Metal3": 420}


def placement_grid():
    """A fine placement grid on the kit's 5 nm grid."""
    axis_x = OneDimGrid(name="place_x", scope=[0, PLACEMENT_PITCH], elements=[0])
    axis_y = OneDimGrid(name="place_y", scope=[0, PLACEMENT_PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=axis_x, hgrid=axis_y)


def square(center, half, layer, netname=None):
    """A square Rect centred on a point."""
    x, y = int(center[0]), int(center[1])
    return Rect(xy=[[x - half, y - half], [x + half, y + half]], layer=[layer, "drawing"], netname=netname)


def pad_half(metal):
    """Half side of a square landing pad that meets width, enclosure and area."""
    side = RULES["Via.size"] + 2 * RULES["Via.enclosure"]
    area = RULES.get(f"{metal}.area", 0)
    while side * side < area:
        side += 2 * RULES["grid"]
    return side // 2


def pad(metal, center, direction, netname=None):
    """A landing pad as wide as a minimum wire and long enough for the area rule.

    direction "h" or "v" runs the pad along a wire of that direction, so a via can sit on a
    minimum-width track without widening it; "mh" and "mv" do the same with the least length,
    where the wire itself meets the area rule; "s" gives a square pad.
    """
    if direction == "s":
        return square(center, pad_half(metal), metal, netname)

    # Metal1 needs 10 nm around a Via1 on every side, the upper metals 5 nm
    side_enclosure = 10 if metal == "Metal1" else 5
    width = max(RULES[f"{metal}.width"], RULES["Via.size"] + 2 * side_enclosure)
    length = RULES["Via.size"] + 2 * RULES["Via.enclosure"]

    # Lengthen a lone pad to the area rule; "mh" and "mv" sit on a wire that gives the area
    if direction in ("h", "v"):
        area = RULES.get(f"{metal}.area", 0)
        while width * length < area:
            length += 2 * RULES["grid"]
    x, y = int(center[0]), int(center[1])
    half_w, half_l = width // 2, length // 2
    if direction in ("h", "mh"):
        box = [[x - half_l, y - half_w], [x + half_l, y + half_w]]
    else:
        box = [[x - half_w, y - half_l], [x + half_w, y + half_l]]
    return Rect(xy=box, layer=[metal, "drawing"], netname=netname)


def via_shapes(cut, center, netname=None, directions=("s", "s")):
    """The cut and both landing pads of one via."""
    bottom, top = VIAS[cut]
    return [square(center, RULES["Via.size"] // 2, cut),
            pad(bottom, center, directions[0], netname),
            pad(top, center, directions[1], netname)]


def via_template(cut):
    """A laygo2 template for one via, drawn as plain rectangles."""
    bottom, top = VIAS[cut]
    half = max(pad_half(bottom), pad_half(top))

    def bbox(params):
        return np.array([[-half, -half], [half, half]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = {f"{cut}_{index}": rect for index, rect in enumerate(via_shapes(cut, (0, 0)))}
        return VirtualInstance(name=name, libname="baymem", cellname=f"via_{cut}", xy=np.array([0, 0]),
                               native_elements=shapes, transform=transform, unit_size=bbox(params)[1] - bbox(params)[0])

    return UserDefinedTemplate(name=f"via_{cut}", bbox_func=bbox, pins_func=pins, generate_func=generate)


def routing_grid(name, vertical, horizontal, cut, origin=(0, 0)):
    """A two-layer routing grid with one via between its layers."""
    vertical_pitch, horizontal_pitch = TRACK_PITCH[vertical], TRACK_PITCH[horizontal]
    axis_x = OneDimGrid(name=f"{name}_x", scope=[origin[0], origin[0] + vertical_pitch], elements=[0])
    axis_y = OneDimGrid(name=f"{name}_y", scope=[origin[1], origin[1] + horizontal_pitch], elements=[0])
    width_v = RULES[f"{vertical}.width"]
    width_h = RULES[f"{horizontal}.width"]
    via = via_template(cut)
    return RoutingGrid(
        name=name, vgrid=axis_x, hgrid=axis_y,
        vwidth=CircularMapping([width_v]), hwidth=CircularMapping([width_h]),
        vextension=CircularMapping([width_v // 2]), hextension=CircularMapping([width_h // 2]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=[[via]], dtype=object),
        primary_grid="horizontal",
    )


def metal12_grid(origin=(0, 0)):
    """Metal1 vertical tracks over Metal2 horizontal tracks."""
    return routing_grid("metal12", "Metal1", "Metal2", "Via1", origin)


def metal23_grid(origin=(0, 0)):
    """Metal3 vertical tracks over Metal2 horizontal tracks."""
    return routing_grid("metal23", "Metal3", "Metal2", "Via2", origin)
