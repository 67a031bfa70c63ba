"""SG13G2 technology layer"""

from typing import NamedTuple

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"

# Layer numbers of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}

# Drawing rules in nm, from the kit's main rule table
RULES = {
    "grid": 5,
    "Metal1.width": 160, "Metal1.space": 180, "Metal1.area": 90000,
    "Metal2.width": 200, "Metal2.space": 210, "Metal2.area": 144000,
    "Metal3.width": 200, "Metal3.space": 210, "Metal3.area": 144000,
    "Metal4.width": 200, "Metal4.space": 210, "Metal4.area": 144000,
    "Metal5.width": 200, "Metal5.space": 210, "Metal5.area": 144000,
    "TopMetal1.width": 1640, "TopMetal1.space": 1640,
    "TopMetal2.width": 2000, "TopMetal2.space": 2000,
    "Via.size": 190, "Via.space": 220, "Via.enclosure": 50,
    "TopVia1.size": 420, "TopVia1.space": 420, "TopVia1.bottom_enclosure": 100, "TopVia1.top_enclosure": 420,
    "TopVia2.size": 900, "TopVia2.space": 1060, "TopVia2.enclosure": 500,
    "Cont.size": 160, "Cont.space": 180, "Cont.active_enclosure": 70, "Cont.poly_enclosure": 70,
    "Cont.poly_to_active": 140,
    "GatPoly.width": 130, "GatPoly.space": 180, "GatPoly.to_active": 70,
    "Activ.space": 210,
    "MIM.bottom_enclosure": 600,
}


class WideSpace(NamedTuple):
    """Space that a metal asks beside a wide line over a long parallel run, in nm."""
    layer: str
    width: int
    run: int
    space: int


# Spaces beside wide lines, from the kit's rules M1.e, M1.f, Mn.e and Mn.f. A pair of facing
# edges takes the rule where one line is wider than width and the two run side by side for more
# than run.
WIDE_SPACES = {
    "M1.e": WideSpace("Metal1", 300, 1000, 220),
    "M1.f": WideSpace("Metal1", 10000, 10000, 600),
    "M2.e": WideSpace("Metal2", 390, 1000, 240),
    "M2.f": WideSpace("Metal2", 10000, 10000, 600),
    "M3.e": WideSpace("Metal3", 390, 1000, 240),
    "M3.f": WideSpace("Metal3", 10000, 10000, 600),
    "M4.e": WideSpace("Metal4", 390, 1000, 240),
    "M4.f": WideSpace("Metal4", 10000, 10000, 600),
    "M5.e": WideSpace("Metal5", 390, 1000, 240),
    "M5.f": WideSpace("Metal5", 10000, 10000, 600),
}


def require_kit(name):
    """Refuse any kit but the one this package draws for."""
    if name != KIT:
        raise ValueError(f"unknown kit {name!r}: baymem draws only for {KIT}")
    return name
