"""Metal coverage of a drawn area"""

import klayout.db as db

from baymem.tech import LAYERS

# Datatypes that the kit's density deck adds to and takes from each metal
FILLER_DATATYPE = 22
SLIT_DATATYPE = 24

# Highest coverage allowed by the kit's density deck (rule_decks/density.drc, values from sg13g2_tech_default.json).
# MFil.k holds Metal1 to Metal5 in every 800 um window, which a pixel array fills. The other rules hold the chip
# as a whole.
LIMITS = {"M1.k": 0.60, "Mn.k": 0.60, "MFil.k": 0.75, "TM1.d": 0.70, "TM2.d": 0.70}
RULES = {
    "Metal1": ("M1.k", "MFil.k"),
    "Metal2": ("Mn.k", "MFil.k"),
    "Metal3": ("Mn.k", "MFil.k"),
    "Metal4": ("Mn.k", "MFil.k"),
    "Metal5": ("Mn.k", "MFil.k"),
    "TopMetal1": ("TM1.d",),
    "TopMetal2": ("TM2.d",),
}


def coverage(layout, layer, box):
    """Share of box that a metal covers, drawn and filler shapes less slits, as the density deck counts it."""

    # Refuse anything that can't be measured
    if layout is None or layout.top_cell() is None:
        raise ValueError("no layout with a single top cell to measure")
    if layer not in RULES:
        raise ValueError(f"no coverage rule for layer {layer!r}; measured are {', '.join(RULES)}")
    if box is None:
        raise ValueError("no area to measure over")
    area = box.klayout()

    # Add the filler and take away the slits
    number, drawing = LAYERS[layer]
    top = layout.top_cell()

    def shapes(datatype):
        index = layout.find_layer(number, datatype)
        return db.Region() if index is None or index < 0 else db.Region(top.begin_shapes_rec(index))

    metal = (shapes(drawing) + shapes(FILLER_DATATYPE)) - shapes(SLIT_DATATYPE)
    return (metal & db.Region(area)).area() / area.area()
