"""n-well guard ring"""

from baymem.primitives.ring_ptap import check_ring, pin_box, tap_ring
from baymem.tech import KIT, require_kit

# Ring width in nm. signoff's notes ask for an ntap1 1 um wide against NBL.a, so no ring is
# narrower, though a bare ring of 0.78 um passed the deck in one probe.
WIDTH = 1000

# NWell enclosure of an ntap's active (NW.e), which the ntap1 PCell also draws as nBuLay
ENCLOSURE = 240

# Least side in nm of the well's hole, the same-net nBuLay notch of NBL.b
HOLE = 1500


def ring_nwell(drawing, inner, net="vdd", width=WIDTH, kit=KIT):
    """Draw a closed n-well ring with ntap whose hole is the box inner, from four ntap1 PCells.

    The ntap active runs ENCLOSURE inside the well's edges, so the well and its buried layer
    leave inner free. A caller keeps unrelated N+ active 1 um and P+ active 0.5 um away from
    inner's edges (NBL.e, NBL.f). A Metal1 ring over the bars joins them. Returns the well's
    outer box, which is also the extent of all that is drawn, the active's outer box, the hole,
    the bars and a box on the bottom bar's metal for the port label.
    """
    require_kit(kit)
    check_ring(inner, width, WIDTH, "ntap1 (NBL.a)")
    if min(inner.width, inner.height) < HOLE:
        raise ValueError(f"inner box {inner.width} nm x {inner.height} nm is under the {HOLE} nm of NBL.b; "
                         f"give a box of at least {HOLE} nm a side")

    # Close the ntap ring inside the well
    active_inner = inner.grown(ENCLOSURE)
    ring = tap_ring(drawing, active_inner, net, width, "ntap1", ENCLOSURE, "well_ring")
    active, bars = ring["outer"], ring["bars"]

    # Draw the well as one loop that encloses the active by NW.e on both sides
    outer = active.grown(ENCLOSURE)
    drawing.rect("NWell", outer.left, outer.bottom, outer.right, inner.bottom, net)
    drawing.rect("NWell", outer.left, inner.top, outer.right, outer.top, net)
    drawing.rect("NWell", outer.left, inner.bottom, inner.left, inner.top, net)
    drawing.rect("NWell", inner.right, inner.bottom, outer.right, inner.top, net)
    return {"outer": outer, "extent": outer, "active": active, "hole": inner, "bars": bars, "pin": pin_box(bars[0])}
