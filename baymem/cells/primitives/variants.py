"""Size variants of the primitive cells"""

from baymem.cells.primitives import mim_pair, mirror_cascode, pair_centroid, pair_interdigitated, ring_nwell
from baymem.cells.primitives import ring_ptap, switch_dummy
from baymem.devices import Mim, Mos
from baymem.netlist import Circuit

NMOS = "sg13_lv_nmos"


class Variant:
    """A primitive's cell drawn at other sizes, under a name of its own.

    sizes are the keyword arguments that the cell module's devices() and Layout take. A ring
    variant takes its size only in the layout, since its guarded transistor stays the same.
    """

    def __init__(self, name, cell, layout_only=False, **sizes):
        self.NAME = name
        self.PORTS = cell.PORTS
        self.cell = cell
        self.sizes = sizes
        self.layout_only = layout_only

    def devices(self):
        """The cell's devices at the variant's sizes."""
        return self.cell.devices() if self.layout_only else self.cell.devices(**self.sizes)

    def circuit(self):
        """The variant as a Circuit."""
        return Circuit.of(self.NAME, self.PORTS, self.devices())

    def build(self):
        """Draw the cell's layout at the variant's sizes."""
        return self.cell.Layout(self.NAME, **self.sizes).draw()

    def __repr__(self):
        return f"Variant({self.NAME})"


# Build the variants of each primitive, the npn array aside since it has no size
VARIANTS = (
    # Kit's least finger, one unit a half
    Variant("pair_interdigitated_min", pair_interdigitated, half=Mos(NMOS, w=0.3, l=0.13, fingers=2)),

    # Long gate, four fingers of 0.5 um by 10 um
    Variant("pair_interdigitated_long", pair_interdigitated, half=Mos(NMOS, w=2.0, l=10.0, fingers=4)),

    # Wide fingers of 5 um, an odd count of three units a half
    Variant("pair_interdigitated_wide", pair_interdigitated, half=Mos(NMOS, w=30.0, l=0.5, fingers=6)),

    # Least centroid pair, one unit a half in each row
    Variant("pair_centroid_min", pair_centroid, half=Mos(NMOS, w=0.6, l=0.13, fingers=4)),

    # Three units a row, ABBAAB, which is no palindrome
    Variant("pair_centroid_twelve", pair_centroid, half=Mos(NMOS, w=6.0, l=0.5, fingers=12)),

    # Ratio 2 on small devices, one unit of input
    Variant("mirror_cascode_ratio2", mirror_cascode, lower=Mos(NMOS, w=0.5, l=1.0, fingers=2),
            upper=Mos(NMOS, w=1.0, l=0.5, fingers=2), ratio=2),

    # Ratio 3 on the kit's least fingers
    Variant("mirror_cascode_ratio3", mirror_cascode, lower=Mos(NMOS, w=0.3, l=0.13, fingers=2),
            upper=Mos(NMOS, w=0.3, l=0.13, fingers=2), ratio=3),

    # Least MIM that MIM.f allows, 1.311 um2
    Variant("mim_pair_min", mim_pair, capacitor=Mim(1.14, 1.15)),

    # Small oblong MIM, taller than wide
    Variant("mim_pair_tall", mim_pair, capacitor=Mim(3.0, 6.0)),

    # Long thin MIM, wider than tall
    Variant("mim_pair_long", mim_pair, capacitor=Mim(12.0, 5.0)),

    # Plates past 10 um on both sides, which take the wide Metal5 space
    Variant("mim_pair_wide", mim_pair, capacitor=Mim(11.0, 11.0)),

    # Four-finger switch with its two-finger dummy, the memory's fingers
    Variant("switch_dummy_four", switch_dummy, switch=Mos(NMOS, w=0.6, l=0.13, fingers=4),
            dummy=Mos(NMOS, w=0.3, l=0.13, fingers=2)),

    # Rings around a long flat box and a tall narrow one
    Variant("ring_ptap_wide", ring_ptap, layout_only=True, inside=(24.0, 8.0)),
    Variant("ring_nwell_tall", ring_nwell, layout_only=True, inside=(10.0, 24.0)),
)

NAMES = tuple(variant.NAME for variant in VARIANTS)
