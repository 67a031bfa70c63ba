"""Sampling switch with half-size dummy"""

from baymem.devices import Mos
from baymem.layout.drawing import Box, Side
from baymem.layout.mos import wire_mos
from baymem.tech import KIT, require_kit
from baymem.tech.grids import pad_half
from baymem.tech.templates import width as drawn_width

# Spacing between the dummy's box and the switch's box, in nm
GAP = 620

# Metals that a gate riser's via stack lands on inside the window
RISER_METALS = ("Metal1", "Metal2", "Metal3")

# Nets that the caller names
NETS = ("store", "mid", "clock", "clock_n")


def check_pair(switch, dummy):
    """Refuse a dummy that is not exactly half the switch."""
    for device in (switch, dummy):
        if not isinstance(device, Mos):
            raise TypeError(f"switch and dummy must be sized Mos devices, got {device!r}")
    if switch.fingers % 2:
        raise ValueError(f"the switch needs an even finger count, got {switch.fingers}")
    if dummy.fingers * 2 != switch.fingers:
        raise ValueError(f"the dummy has {dummy.fingers} fingers, half of {switch.fingers} is {switch.fingers // 2}")
    if abs(dummy.finger_width - switch.finger_width) > 1e-9 or abs(dummy.l - switch.l) > 1e-9:
        raise ValueError("the dummy's fingers must have the switch's width and length")
    if dummy.model != switch.model:
        raise ValueError("the dummy must be the switch's device type")


def width(switch, dummy):
    """Width in nm of the pair with both gate contacts."""
    check_pair(switch, dummy)
    return 480 + drawn_width("sg13_lv_nmos", dummy) + GAP + drawn_width("sg13_lv_nmos", switch) + 480


def switch_dummy(drawing, switch, dummy, left, bottom, nets, side=None, window_to=None, names=("switch", "dummy"),
                 kit=KIT):
    """Draw the dummy and the switch side by side, gates facing up.

    nets holds store, mid, clock (switch gate) and clock_n (dummy gate). The switch's middle
    strips and both strips of the dummy join on a storage strap below, the switch's outer strips
    on a strap above. The keep-out window spans both gates, their contacts and the square landing
    pads of a via stack centred on each contact, up to window_to when given. Returns the straps,
    gate pads and the window.
    """
    require_kit(kit)
    check_pair(switch, dummy)
    if missing := [net for net in NETS if not nets.get(net)]:
        raise ValueError(f"nets has no {missing[0]}; name all of {', '.join(NETS)}")
    side = side or Side()
    dummy_width = drawn_width("sg13_lv_nmos", dummy)

    # Place the dummy with its contact on the outer end
    dummy_left = left + 480
    placed_dummy = side.place(drawing, "sg13_lv_nmos", dummy, names[1], dummy_left, bottom)
    dummy_wires = wire_mos(drawing, placed_dummy, {"gate": nets["clock_n"], "far": nets["store"], "near": nets["store"]},
                           "top", side.end("left"), all_far=True)

    # Place the switch with its contact on the inner end
    switch_left = dummy_left + dummy_width + GAP
    placed_switch = side.place(drawing, "sg13_lv_nmos", switch, names[0], switch_left, bottom)
    switch_wires = wire_mos(drawing, placed_switch, {"gate": nets["clock"], "far": nets["store"], "near": nets["mid"]},
                            "top", side.end("right"), swap=True)

    # Join the storage straps
    store = dummy_wires["far"]
    other = switch_wires["far"]
    strap = drawing.rect("Metal1", min(store.left, other.left), store.bottom, max(store.right, other.right), store.top,
                         nets["store"])

    # Declare the keep-out window
    extent = Box(min(dummy_wires["extent"].left, switch_wires["extent"].left), strap.top,
                 max(dummy_wires["extent"].right, switch_wires["extent"].right),
                 max(dummy_wires["extent"].top, switch_wires["extent"].top))
    if window_to is not None:
        extent = Box(extent.left, extent.bottom, extent.right, max(extent.top, window_to))

    # Widen the window over the riser pads on both gate contacts
    window = extent
    for contact in (dummy_wires["gate"], switch_wires["gate"]):
        pads = riser_pads(contact)
        window = Box(min(window.left, pads.left), min(window.bottom, pads.bottom), max(window.right, pads.right),
                     max(window.top, pads.top))
    return {"store": strap, "mid": switch_wires["near"], "clock": switch_wires["gate"], "clock_n": dummy_wires["gate"],
            "window": window, "extent": Box(extent.left, strap.bottom, extent.right, extent.top),
            "switch": placed_switch, "dummy": placed_dummy}


def riser_pads(contact):
    """The box that the via pads of a riser on a gate contact may cover.

    Each pad is taken as the largest square landing pad of the riser's metals. The riser is drawn
    at the contact's centre, rounded down to the nm. The box is rounded outward from the exact
    centre, so that the windows of mirrored halves stay exact images.
    """
    half = max(pad_half(metal) for metal in RISER_METALS)
    doubled_x = contact.left + contact.right
    doubled_y = contact.bottom + contact.top
    return Box((doubled_x - 2 * half) // 2, (doubled_y - 2 * half) // 2, -((-doubled_x - 2 * half) // 2),
               -((-doubled_y - 2 * half) // 2))
