"""Dual memory 2 x 2 array layout"""

import klayout.db as db

from baymem.cells import dual_memory, dual_memory_layout, dual_memory_quad
from baymem.cells.dual_memory_quad import COLUMN_PORTS, COMMON_PORTS, PIXEL_PORTS, ROW_PORTS, shared_net
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Box
from baymem.layout.export import insert_labels

# Row lines are labelled where they enter the array, on this metal and this deep
EDGE_LAYER = "Metal2"
LABEL_DEPTH = 400


class Array:
    """Copies of one drawn cell placed by translation, and the array's own port labels in its top cell."""

    def __init__(self, name, drawing, offsets, labels):
        self.name = name
        self.cell = drawing
        self.offsets = offsets
        self.labels = labels

    def layout(self):
        """A new KLayout layout of the array, the cell once as a sub-cell and placed at each offset."""
        source = self.cell.layout()
        layout = db.Layout()
        layout.technology_name = source.technology_name
        layout.dbu = source.dbu
        top = layout.create_cell(self.name)

        # Copy the cell with its device cells, then place it
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        for x, y in self.offsets:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        insert_labels(top, self.labels)
        return layout


def edge_boxes(nets, port, boundary):
    """Boxes on the port's Metal2 where it reaches the left edge of a pixel, in pixel coordinates."""
    edge = db.Region(db.Box(boundary.left, boundary.bottom, boundary.left + 1, boundary.top))
    strip = db.Region(db.Box(boundary.left, boundary.bottom, boundary.left + LABEL_DEPTH, boundary.top))
    reaching = nets.shapes(port, EDGE_LAYER).merged().overlapping(edge)
    found = [polygon.bbox() for polygon in (reaching & strip).merged().each()]
    if not found:
        raise ValueError(f"{port} has no {EDGE_LAYER} at the left edge of {dual_memory.NAME}")
    return found


class Layout:
    """Four dual memories tiled by abutment at their own pitch, as an array places pixels."""

    def __init__(self, pixel=None):
        self.pixel = dual_memory_layout.build() if pixel is None else pixel
        box = self.pixel.boundary
        self.pitch = (box.width, box.height)

        # Step each pixel by whole pitches from the first, with no mirror
        self.offsets = {(row, column): (column * box.width, row * box.height)
                        for row, column in dual_memory_quad.pixels()}
        self.boundary = Box(box.left, box.bottom, box.left + dual_memory_quad.COLUMNS * box.width,
                            box.bottom + dual_memory_quad.ROWS * box.height)

    def draw(self):
        pixel_labels = self.pixel.drawing.labels
        nets = Nets(self.pixel.drawing.layout())
        labels = {}

        def add(net, layer, box, row, column):
            x, y = self.offsets[(row, column)]
            labels.setdefault(net, []).append((layer, db.Trans(x, y) * box))

        # Label row lines and vss where they enter the left column
        for row in range(dual_memory_quad.ROWS):
            for port in ROW_PORTS + COMMON_PORTS:
                for box in edge_boxes(nets, port, self.pixel.boundary):
                    add(shared_net(port, row, 0), EDGE_LAYER, box, row, 0)

        # Label column lines in the bottom row, where the pixel labels them
        for column in range(dual_memory_quad.COLUMNS):
            for port in COLUMN_PORTS:
                for layer, box in pixel_labels[port]:
                    add(shared_net(port, 0, column), layer, box, 0, column)

        # Label each pixel's own input where the pixel labels it
        for row, column in dual_memory_quad.pixels():
            for port in PIXEL_PORTS:
                for layer, box in pixel_labels[port]:
                    add(shared_net(port, row, column), layer, box, row, column)

        self.labels = labels
        self.drawing = Array(dual_memory_quad.NAME, self.pixel.drawing, list(self.offsets.values()), labels)
        return self


def build(pixel=None):
    """Tile the dual memory, drawn afresh unless one is given, and return the array's layout object."""
    return Layout(pixel).draw()
