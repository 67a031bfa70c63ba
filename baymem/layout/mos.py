"""Transistor wiring"""

from baymem.layout.drawing import Box

# Offsets in nm from the diffusion edge on the gate side
BAR = (70, 270)
GATE_PAD = (70, 370)
GATE_STRAP = (550, 710)
FAR_STRAP = (180, 340)
PAD_SIDE = 300
CONTACT = 160
PAD_GAP = 180
DIFFUSION_MARGIN = 20


def strips(inst):
    """Diffusion strips by PCell index."""
    return {int(name[2:]): Box.of(pin.xy) for name, pin in inst.pins.items() if name.startswith("SD")}


def gates(inst):
    return [Box.of(pin.xy) for name, pin in inst.pins.items() if name.startswith("G")]


def wire_mos(drawing, inst, nets, gate_side="top", gate_end="left", swap=False, all_far=False):
    """Join a transistor's gates, sources and drains with poly and Metal1.

    Gates are joined by a poly bar on gate_side and contacted at gate_end. Strips of one parity
    (even PCell index, or odd with swap) go to a strap on the far side, the others to a strap
    beyond the gate contact. nets names the gate, far and near nets. Returns the boxes of the
    gate pad, both straps and the whole extent.
    """
    by_index = strips(inst)
    fingers = gates(inst)
    ordered = sorted(by_index.values(), key=lambda box: box.left)
    low = min(box.bottom for box in ordered) - DIFFUSION_MARGIN
    high = max(box.top for box in ordered) + DIFFUSION_MARGIN
    sign = 1 if gate_side == "top" else -1
    edge, far = (high, low) if gate_side == "top" else (low, high)

    def near_band(offsets):
        a, b = edge + sign * offsets[0], edge + sign * offsets[1]
        return min(a, b), max(a, b)

    def far_band(offsets):
        a, b = far - sign * offsets[0], far - sign * offsets[1]
        return min(a, b), max(a, b)

    # Place the gate contact beside the outer strip
    if gate_end == "left":
        pad_right = ordered[0].left - PAD_GAP
        pad_left = pad_right - PAD_SIDE
    else:
        pad_left = ordered[-1].right + PAD_GAP
        pad_right = pad_left + PAD_SIDE
    pad_low, pad_high = near_band(GATE_PAD)
    drawing.rect("GatPoly", pad_left, pad_low, pad_right, pad_high, nets["gate"])
    bar_low, bar_high = near_band(BAR)
    bar_left = min(pad_left, min(box.left for box in fingers))
    bar_right = max(pad_right, max(box.right for box in fingers))
    drawing.rect("GatPoly", bar_left, bar_low, bar_right, bar_high, nets["gate"])
    for box in fingers:
        drawing.rect("GatPoly", box.left, min(box.bottom, bar_low), box.right, max(box.top, bar_high), nets["gate"])
    center_x, center_y = (pad_left + pad_right) // 2, (pad_low + pad_high) // 2
    half = CONTACT // 2
    drawing.rect("Cont", center_x - half, center_y - half, center_x + half, center_y + half, nets["gate"])
    gate_pad = drawing.rect("Metal1", pad_left, pad_low, pad_right, pad_high, nets["gate"])

    # Sort strips to the two straps
    far_parity = 1 if swap else 0
    far_strips = [box for index, box in by_index.items() if all_far or index % 2 == far_parity]
    near_strips = [box for index, box in by_index.items() if not all_far and index % 2 != far_parity]

    # Join far strips
    far_low, far_high = far_band(FAR_STRAP)
    for box in far_strips:
        drawing.rect("Metal1", box.left, min(box.bottom, far_low), box.right, max(box.top, far_high), nets["far"])
    far_strap = drawing.rect("Metal1", min(b.left for b in far_strips), far_low, max(b.right for b in far_strips),
                             far_high, nets["far"])

    # Join near strips
    near_strap = None
    if near_strips:
        near_low, near_high = near_band(GATE_STRAP)
        for box in near_strips:
            drawing.rect("Metal1", box.left, min(box.bottom, near_low), box.right, max(box.top, near_high), nets["near"])
        near_strap = drawing.rect("Metal1", min(b.left for b in near_strips), near_low,
                                  max(b.right for b in near_strips), near_high, nets["near"])

    extent_low = min(far_low, near_band(GATE_STRAP)[0], low)
    extent_high = max(far_high, near_band(GATE_STRAP)[1], high)
    extent = Box(min(pad_left, ordered[0].left), extent_low, max(pad_right, ordered[-1].right), extent_high)
    return {"gate": gate_pad, "far": far_strap, "near": near_strap, "extent": extent}
