"""Net extraction of drawn layouts"""

import klayout.db as db

from baymem.tech import LAYERS, TEXT_DATATYPE

CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Nets:
    """Nets of a layout's wiring, named by the labels on them.

    Diffusion is left out, so a transistor's source and drain stay apart; the nets are the
    wires as drawn from poly up.
    """

    def __init__(self, layout, cell=None):
        if layout is None:
            raise ValueError("no layout to extract")
        top = cell or layout.top_cell()
        if top is None:
            raise ValueError("the layout has no top cell")
        self.layout = layout
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name in CONDUCTORS:
            number, datatype = LAYERS[name]
            self.layers[name] = self.extractor.make_layer(layout.layer(number, datatype), name)
        texts = {}
        for name in LABELLED:
            number, _ = LAYERS[name]
            texts[name] = self.extractor.make_text_layer(layout.layer(number, TEXT_DATATYPE), f"{name}_text")

        # Stack the conductors in their order
        for name in CONDUCTORS:
            self.extractor.connect(self.layers[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        for name in LABELLED:
            self.extractor.connect(self.layers[name], texts[name])
        self.extractor.extract_netlist()
        self.circuit = self.extractor.netlist().top_circuit()
        if self.circuit is None:
            raise ValueError("extraction found no circuit")

    def labels(self):
        """Label names in the order found, each once."""
        names = []
        for net in self.circuit.each_net():
            if net.name and net.name not in names:
                names.append(net.name)
        return names

    def at(self, layer, x_um, y_um):
        """The name of the net under a point of a layer, or None where nothing is drawn."""
        net = self.extractor.probe_net(self.layers[layer], db.DPoint(x_um, y_um))
        if net is None:
            return None
        return net.name or f"unnamed@{x_um:.3f},{y_um:.3f}"

    def reaching(self, box):
        """Names of the top circuit's nets whose wiring reaches each edge of a box from inside it.

        A net reaches an edge when a conductor of it overlaps the band one database unit deep inside
        that edge. Nets that lie wholly inside a sub-cell are not seen; flatten the layout first.
        """
        if box is None:
            raise ValueError("no box whose edges to look at")
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        bands = {
            "left": db.Box(left, bottom, left + 1, top),
            "right": db.Box(right - 1, bottom, right, top),
            "bottom": db.Box(left, bottom, right, bottom + 1),
            "top": db.Box(left, top - 1, right, top),
        }
        found = {edge: set() for edge in bands}
        for net in self.circuit.each_net():
            for name in CONDUCTORS:
                drawn = self.extractor.shapes_of_net(net, self.layers[name], True)
                for edge, band in bands.items():
                    touching = drawn.overlapping(db.Region(band))
                    if not touching.is_empty():
                        center = touching.bbox().center()
                        label = net.name or f"unnamed@{center.x * self.layout.dbu:.3f},{center.y * self.layout.dbu:.3f}"
                        found[edge].add(label)
        return found

    def shapes(self, name, layer):
        """The region of one labelled net on one layer."""
        for net in self.circuit.each_net():
            if net.name == name:
                return self.extractor.shapes_of_net(net, self.layers[layer], True)
        raise KeyError(f"no net is labelled {name}")


def read(path):
    """Read a GDS file, failing loudly on anything unreadable."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"can't read layout {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"layout {path} has {len(tops)} top cells, not one")
    return layout


def flattened(layout):
    """A copy of a layout with its top cell made flat, keeping only the top cell's own labels."""
    if layout is None or layout.top_cell() is None:
        raise ValueError("no layout with a single top cell to flatten")
    copy = layout.dup()
    top = copy.top_cell()

    # Drop the labels of the cells below, which would name nets of the top cell once flat
    texts = [copy.find_layer(LAYERS[name][0], TEXT_DATATYPE) for name in LABELLED]
    for cell in copy.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in texts:
                if index is not None and index >= 0:
                    cell.shapes(index).clear()
    top.flatten(True)
    return copy
