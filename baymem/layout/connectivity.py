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
    if layout.top_cell() is None:
        raise ValueError(f"layout {path} has no single top cell")
    return layout
