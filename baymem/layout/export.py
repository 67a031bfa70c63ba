"""laygo2 design to KLayout export"""

import os

import klayout.db as db
import numpy as np

from baymem.tech import LAYERS, PIN_DATATYPE, TEXT_DATATYPE
from baymem.tech.pcell import library, variant

# laygo2 transforms as KLayout rotation codes
TRANSFORMS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def layer_index(layout, name, datatype=None):
    if name not in LAYERS:
        raise ValueError(f"unknown layer {name!r}")
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def rect_box(rect):
    """The drawn box of a laygo2 Rect, extensions included."""
    low = np.min(rect.xy, axis=0) - np.array([rect.hextension, rect.vextension])
    high = np.max(rect.xy, axis=0) + np.array([rect.hextension, rect.vextension])
    return db.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))


def insert_rect(cell, rect, offset=(0, 0), transform="R0"):
    layer, purpose = rect.layer[0], rect.layer[1]
    datatype = PIN_DATATYPE if purpose == "pin" else None
    box = rect_box(rect)
    rotation, mirror = TRANSFORMS[transform]
    placed = db.Trans(rotation, mirror, int(offset[0]), int(offset[1])) * box
    if placed.empty() or placed.width() == 0 or placed.height() == 0:
        raise ValueError(f"zero-size rectangle on {layer} at {box}")
    cell.shapes(layer_index(cell.layout(), layer, datatype)).insert(placed)


def insert_instance(layout, top, inst):
    """Place a PCell variant so that its box corner lands on the laygo2 origin."""
    kind = inst.cellname
    pcell = variant(kind, inst.params, layout)
    box = pcell.bbox()
    rotation, mirror = TRANSFORMS[inst.transform]
    corner = db.Trans(rotation, mirror, 0, 0) * db.Point(-box.left, -box.bottom)
    xy = np.asarray(inst.xy)
    placed = db.Trans(rotation, mirror, int(xy[0]) + corner.x, int(xy[1]) + corner.y)
    top.insert(db.CellInstArray(pcell.cell_index(), placed))


def to_layout(design, labels):
    """Write a laygo2 design into a new KLayout layout.

    labels maps each port name to a list of (metal, box in nm); every port gets a pin shape and a
    text on that metal in the top cell.
    """
    library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(design.cellname)

    # Place PCell instances
    for inst in design.instances.values():
        insert_instance(layout, top, inst)

    # Flatten virtual instances
    for virtual in design.virtual_instances.values():
        for element in virtual.native_elements.values():
            insert_rect(top, element, virtual.xy, virtual.transform)

    # Draw wires
    for rect in design.rects.values():
        insert_rect(top, rect)

    # Label ports on metal
    insert_labels(top, labels)
    return layout


def insert_labels(top, labels):
    """Give each port a pin shape and a text in the top cell, on metal drawn there or below.

    labels maps each port name to a list of (metal, box in nm).
    """
    layout = top.layout()
    for port, shapes in labels.items():
        if not shapes:
            raise ValueError(f"port {port} has no shape to label")
        for metal, box in shapes:
            number, _ = LAYERS[metal]
            drawn = db.Region(top.begin_shapes_rec(layer_index(layout, metal)))
            if drawn.interacting(db.Region(box)).is_empty() or not (db.Region(box) - drawn).is_empty():
                raise ValueError(f"pin of {port} on {metal} at {box} is not inside drawn {metal}")
            top.shapes(layout.layer(number, PIN_DATATYPE)).insert(box)
            top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.Text(port, db.Trans(box.center().x, box.center().y)))


def write_gds(layout, path):
    """Write the layout with the PCell variants as plain cells."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(path, options)
    return path
