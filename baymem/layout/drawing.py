"""Drawing on laygo2 designs"""

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from baymem.layout import export
from baymem.tech import VIAS
from baymem.tech.grids import PLACEMENT_PITCH, placement_grid, via_shapes
from baymem.tech.templates import TEMPLATES, instance, width


class Box:
    """An axis-aligned box in nm."""

    def __init__(self, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box ({left}, {bottom}, {right}, {top})")
        self.left, self.bottom, self.right, self.top = int(left), int(bottom), int(right), int(top)

    @classmethod
    def of(cls, xy):
        xy = np.asarray(xy)
        return cls(xy[:, 0].min(), xy[:, 1].min(), xy[:, 0].max(), xy[:, 1].max())

    @property
    def center_x(self):
        return (self.left + self.right) // 2

    @property
    def center_y(self):
        return (self.bottom + self.top) // 2

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def klayout(self):
        return db.Box(self.left, self.bottom, self.right, self.top)

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


class Drawing:
    """A laygo2 design with net-tagged shapes and port labels."""

    def __init__(self, name):
        self.name = name
        self.design = Design(name=name, libname="baymem")
        self.grid = placement_grid()
        self.labels = {}
        self.count = 0

    def _name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, kind, device, name, left, bottom, transform="R0"):
        """Place a PCell so that its box corner sits at (left, bottom) whatever the transform."""
        return self.put(instance(kind, device, name, transform), kind, name, left, bottom, transform)

    def put(self, inst, kind, name, left, bottom, transform):
        if left % PLACEMENT_PITCH or bottom % PLACEMENT_PITCH:
            raise ValueError(f"{name} at ({left}, {bottom}) is off the {PLACEMENT_PITCH} nm placement grid")
        size_x, size_y = TEMPLATES[kind].size(inst.params)
        x = left + (size_x if transform in ("MY", "R180") else 0)
        y = bottom + (size_y if transform in ("MX", "R180") else 0)
        self.design.place(inst, self.grid, mn=[x // PLACEMENT_PITCH, y // PLACEMENT_PITCH])
        return inst

    def rect(self, layer, left, bottom, right, top, net=None):
        box = Box(left, bottom, right, top)
        shape = Rect(xy=[[box.left, box.bottom], [box.right, box.top]], layer=[layer, "drawing"],
                     name=self._name("rect"), netname=net)
        self.design.append(shape)
        return box

    def box(self, layer, box, net=None):
        return self.rect(layer, box.left, box.bottom, box.right, box.top, net)

    def via(self, cut, x, y, net=None, directions=("s", "s")):
        """One via with its landing pads."""
        for shape in via_shapes(cut, (x, y), net, directions):
            shape.name = self._name("via")
            self.design.append(shape)

    def stack(self, x, y, bottom, top, net=None, first="s", last="s"):
        """Vias from one metal up to another at a point, square pads between."""
        order = list(VIAS)
        started = False
        for cut in order:
            lower, upper = VIAS[cut]
            if lower == bottom:
                started = True
            if started:
                self.via(cut, x, y, net, (first if lower == bottom else "s", last if upper == top else "s"))
            if upper == top:
                return
        raise ValueError(f"no via stack from {bottom} to {top}")

    def route(self, grid, points, via_tag=None):
        """Route on a laygo2 routing grid."""
        return self.design.route(grid=grid, mn=points, via_tag=via_tag)

    def label(self, port, layer, box):
        self.labels.setdefault(port, []).append((layer, box.klayout()))

    def layout(self):
        return export.to_layout(self.design, self.labels)

    def mark(self):
        """What is drawn so far, for mirror_since."""
        return set(self.design.instances), set(self.design.rects), {port: len(found) for port, found in self.labels.items()}

    def mirror_since(self, mark, axis):
        """Move all that was drawn after mark to its image about the line y = axis.

        Every PCell is mirrored about its horizontal axis, so a part drawn twice with the same code
        and moved once is an exact image of the other.
        """
        instances, rects, labels = mark
        flip = {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"}

        # Mirror the PCells
        for name in [name for name in self.design.instances if name not in instances]:
            inst = self.design.instances.pop(name)
            self.design.elements.pop(name)
            kind = inst.cellname
            size_x, size_y = (int(value) for value in TEMPLATES[kind].size(inst.params))
            x, y = (int(value) for value in inst.xy)
            left = x - (size_x if inst.transform in ("MY", "R180") else 0)
            bottom = y - (size_y if inst.transform in ("MX", "R180") else 0)
            transform = flip[inst.transform]
            image = TEMPLATES[kind].generate(name=name, transform=transform, params=dict(inst.params))
            self.put(image, kind, name, left, 2 * axis - bottom - size_y, transform)

        # Mirror the wires and vias
        for name in [name for name in self.design.rects if name not in rects]:
            rect = self.design.rects.pop(name)
            self.design.elements.pop(name)
            box = export.rect_box(rect)
            self.rect(rect.layer[0], box.left, 2 * axis - box.top, box.right, 2 * axis - box.bottom, rect.netname)

        # Mirror the port labels
        for port, found in self.labels.items():
            start = labels.get(port, 0)
            found[start:] = [(layer, db.Box(box.left, 2 * axis - box.top, box.right, 2 * axis - box.bottom))
                             for layer, box in found[start:]]


class Side:
    """Coordinates of one half of a mirror-symmetric cell.

    Half A is drawn as given. Half B maps every x through the mirror axis, mirrors each PCell
    about its vertical axis and swaps the ends of each gate contact.
    """

    def __init__(self, axis=None):
        self.axis = axis

    @property
    def mirrored(self):
        return self.axis is not None

    def x(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def span(self, left, right):
        a, b = self.x(left), self.x(right)
        return min(a, b), max(a, b)

    def box(self, box):
        left, right = self.span(box.left, box.right)
        return Box(left, box.bottom, right, box.top)

    def end(self, end):
        if self.axis is None:
            return end
        return {"left": "right", "right": "left"}[end]

    def transform(self, transform="R0"):
        if self.axis is None:
            return transform
        return {"R0": "MY", "MX": "R180"}[transform]

    def place(self, drawing, kind, device, name, left, bottom, transform="R0"):
        """Place a PCell given its box corner in half-A coordinates."""
        mapped_left, _ = self.span(left, left + width(kind, device))
        return drawing.place(kind, device, name, mapped_left, bottom, self.transform(transform))
