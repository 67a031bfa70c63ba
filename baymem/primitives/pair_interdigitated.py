"""Interdigitated matched pair"""

from baymem.devices import Mos
from baymem.layout.drawing import Box
from baymem.layout.mos import gates as gate_boxes
from baymem.layout.mos import strips as strip_boxes
from baymem.tech import KIT, RULES, require_kit
from baymem.tech.grids import PLACEMENT_PITCH
from baymem.tech.templates import width as drawn_width

NMOS = "sg13_lv_nmos"

# Fingers a unit, around its drain strip
UNIT_FINGERS = 2

# Heights in nm of the bands beyond the poly end caps: gate bar, contact pad and drain strap.
# The strap is as tall as a Via1 landing pad, so that a riser's pad does not widen it.
BAR = 200
PAD = 300
STRAP = 210
CONTACT = 160

# Space in nm between two diffusions of one row
RUN_GAP = 800

# Kit minimums of one finger in um
MINIMUM_WIDTH = 0.15
MINIMUM_LENGTH = 0.13


def check_device(device, kit=KIT):
    """Refuse a device that the row can't draw as units of two fingers."""
    require_kit(kit)
    if not isinstance(device, Mos):
        raise TypeError(f"a device must be a sized baymem.devices.Mos, got {device!r}")
    if device.model != NMOS:
        raise ValueError(f"the row is drawn in {NMOS}, got {device.model}; give an {NMOS} device")
    if device.finger_width < MINIMUM_WIDTH - 1e-9:
        raise ValueError(f"finger width {device.finger_width} um is under the kit minimum of {MINIMUM_WIDTH} um; "
                         f"widen the fingers")
    if device.l < MINIMUM_LENGTH - 1e-9:
        raise ValueError(f"gate length {device.l} um is under the kit minimum of {MINIMUM_LENGTH} um; lengthen it")
    if device.fingers % UNIT_FINGERS:
        raise ValueError(f"a half of {device.fingers} fingers can't be drawn in units of {UNIT_FINGERS} around a "
                         f"drain; give an even finger count")


def unit_of(device):
    """One unit of a device, two of its fingers around one drain strip."""
    return Mos(device.model, round(device.finger_width * UNIT_FINGERS, 6), device.l, UNIT_FINGERS)


def check_halves(a, b, kit=KIT):
    """Refuse halves that are not the same device."""
    check_device(a, kit)
    check_device(b, kit)
    if a != b:
        raise ValueError(f"the halves differ ({a} against {b}); give both halves the same device")


def one_half(device, kit=KIT):
    """The device of each half, given as one Mos or as a pair (A, B) that must be equal."""
    a, b = device if isinstance(device, tuple) and len(device) == 2 else (device, device)
    check_halves(a, b, kit)
    return a


def run_device(unit, units):
    """The PCell device of one diffusion, its units with a dummy finger at each end.

    The kit's rules ask for no dummies. They are drawn so that the outer units see the same
    poly pitch and the same diffusion beyond their source strips as the inner ones. Each dummy
    has its gate and both strips on its diffusion's source, so it stays off and LVS drops it.
    """
    fingers = units * UNIT_FINGERS + 2
    return Mos(unit.model, round(unit.finger_width * fingers, 6), unit.l, fingers)


def runs_of(pattern, nets):
    """Split a pattern into runs of units that share one source net."""
    runs = []
    for name in pattern:
        source = nets[name]["source"]
        if runs and runs[-1][0] == source:
            runs[-1][1].append(name)
        else:
            runs.append((source, [name]))
    return runs


def check_row(unit, pattern, nets):
    """Refuse a pattern that the row can't draw."""
    if not isinstance(unit, Mos) or unit.fingers != UNIT_FINGERS:
        raise ValueError(f"a row unit must be a Mos of {UNIT_FINGERS} fingers, got {unit!r}")
    if not pattern:
        raise ValueError("the pattern is empty; give a string of unit names such as 'ABAB'")
    names = list(nets)
    if unknown := sorted(set(pattern) - set(names)):
        raise ValueError(f"pattern {pattern!r} names units {unknown} that nets does not hold")
    if len(names) > 2:
        raise ValueError(f"a row holds at most two unit names, one wired above and one below, got {names}")
    for name in names:
        if missing := [key for key in ("gate", "drain", "source") if not nets[name].get(key)]:
            raise ValueError(f"unit {name} has no {missing[0]} net")
    if len(names) == 2 and nets[names[0]]["drain"] == nets[names[1]]["drain"]:
        raise ValueError("the two unit names share a drain; draw them as one name")
    gate_nets = {nets[name]["gate"] for name in names}
    if len(gate_nets) == 2 and len(runs_of(pattern, nets)) > 1:
        raise ValueError("a row with two gate nets must share one source net, since both gate bars cross it")


def row(drawing, unit, pattern, nets, left, bottom, name="row"):
    """Draw units of two fingers in one row, in the order that pattern spells.

    nets maps each unit name to its gate, drain and source nets, in order. The first name's
    gates join on a poly bar above the row, contacted at the left end, and its drains on a
    Metal1 strap above. The second name's drains run to a strap below, and its gates to a bar
    below contacted at the right end, or to the same bar above when the gate net is shared.
    Consecutive units on one source share their source strips in one diffusion, which a Metal2
    strap over its middle joins. Each diffusion ends in a dummy finger at both ends, with its
    gate and both strips on the source. Returns the boxes of the gate pads, straps and fingers.
    """
    check_row(unit, pattern, nets)
    return Row(drawing, unit, nets).draw(pattern, left, bottom, name)


class Row:
    """One row of units, drawn step by step."""

    def __init__(self, drawing, unit, nets):
        self.drawing = drawing
        self.unit = unit
        self.nets = nets
        self.names = list(nets)
        self.shared_gate = len({nets[key]["gate"] for key in self.names}) == 1

    def draw(self, pattern, left, bottom, name):
        self.place(pattern, left, bottom, name)
        self.sort()
        pads = self.bars()
        dummy_pads = self.tie_dummies()
        straps = self.join_drains()
        source_straps = self.join_sources()

        # Measure the whole row
        boxes = list(pads.values()) + list(straps.values()) + dummy_pads
        extent = Box(min(min(box.left for box in boxes), left), min(box.bottom for box in boxes),
                     max(max(box.right for box in boxes), self.last_strip), max(box.top for box in boxes))
        return {"gates": pads, "drains": straps, "sources": source_straps, "fingers": self.fingers,
                "dummies": self.dummies, "drain_strips": self.drains, "source_strips": self.sources,
                "extent": extent, "active": (self.active_low, self.active_high),
                "instances": [inst for _, _, inst in self.placed]}

    def place(self, pattern, left, bottom, name):
        """Place one PCell a run of units on one source, left to right."""
        self.placed = []
        x = left
        for index, (source, members) in enumerate(runs_of(pattern, self.nets)):
            device = run_device(self.unit, len(members))
            self.placed.append((source, members, self.drawing.place(NMOS, device, f"{name}_{index}", x, bottom)))
            x += drawn_width(NMOS, device) + RUN_GAP

        # Read the diffusion and the end caps from the first PCell's gates
        first_gate = gate_boxes(self.placed[0][2])[0]
        finger = int(round(self.unit.finger_width * 1000))
        cap = (first_gate.height - finger) // 2
        self.active_low, self.active_high = first_gate.bottom + cap, first_gate.top - cap
        self.clearance = cap + RULES["GatPoly.space"]
        self.first_strip = min(box.left for box in strip_boxes(self.placed[0][2]).values())
        self.last_strip = max(box.right for box in strip_boxes(self.placed[-1][2]).values())

    def band(self, offset, size, side):
        """A band beyond the end caps, above (side 1) or below (side -1) the row."""
        if side > 0:
            edge = self.active_high + self.clearance + offset
            return edge, edge + size
        edge = self.active_low - self.clearance - offset
        return edge - size, edge

    def sort(self):
        """Sort each PCell's fingers and strips to its units and dummies."""
        self.fingers = {key: [] for key in self.names}
        self.drains = {key: [] for key in self.names}
        self.sources, self.dummies, self.ends = {}, [], []
        for source, members, inst in self.placed:
            by_index = strip_boxes(inst)
            ordered = sorted(gate_boxes(inst), key=lambda box: box.left)
            last = len(by_index) - 1
            self.dummies += [ordered[0], ordered[-1]]
            self.ends.append((source, by_index[0], by_index[last], ordered[0], ordered[-1]))
            strips = [by_index[0]] + [by_index[index] for index in range(1, last, 2)] + [by_index[last]]
            self.sources.setdefault(source, []).append(strips)
            for position, key in enumerate(members):
                self.fingers[key] += ordered[1 + 2 * position: 3 + 2 * position]
                self.drains[key].append(by_index[2 + 2 * position])

    def bars(self):
        """Join the gates of each bar on poly and contact the bar at its end."""
        if self.shared_gate:
            bars = [(self.nets[self.names[0]]["gate"], [box for key in self.names for box in self.fingers[key]], 1)]
        else:
            bars = [(self.nets[key]["gate"], self.fingers[key], side) for key, side in zip(self.names, (1, -1))]
        pads = {}
        for net, members, side in bars:
            bar_low, bar_high = self.band(0, BAR, side)
            pad_low, pad_high = self.band(0, PAD, side)
            if side > 0:
                pad = Box(self.first_strip - RULES["Metal1.space"] - PAD, pad_low,
                          self.first_strip - RULES["Metal1.space"], pad_high)
                bar_left, bar_right = pad.left, max(box.right for box in members)
            else:
                pad = Box(self.last_strip + RULES["Metal1.space"], pad_low,
                          self.last_strip + RULES["Metal1.space"] + PAD, pad_high)
                bar_left, bar_right = min(box.left for box in members), pad.right
            self.drawing.rect("GatPoly", bar_left, bar_low, bar_right, bar_high, net)
            for box in members:
                self.reach("GatPoly", box, bar_low, bar_high, side, net)
            pads[net] = contact(self.drawing, pad, net)
        return pads

    def reach(self, layer, box, low, high, side, net):
        """Run a finger or strip from the diffusion out to a band on one side."""
        if side > 0:
            return self.drawing.rect(layer, box.left, min(box.top, self.active_high), box.right, high, net)
        return self.drawing.rect(layer, box.left, low, box.right, max(box.bottom, self.active_low), net)

    def tie_dummies(self):
        """Tie each dummy's gate to its outer strip, below the row where no bar passes."""
        pads = []
        for source, left_strip, right_strip, left_dummy, right_dummy in self.ends:
            right_side = -1 if self.shared_gate else 1
            for strip, dummy, side in ((left_strip, left_dummy, -1), (right_strip, right_dummy, right_side)):
                bar_low, bar_high = self.band(0, BAR, side)
                pad_low, pad_high = self.band(0, PAD, side)
                pad = Box(strip.center_x - PAD // 2, pad_low, strip.center_x + PAD // 2, pad_high)
                self.drawing.rect("GatPoly", min(pad.left, dummy.left), bar_low, max(pad.right, dummy.right),
                                  bar_high, source)
                self.reach("GatPoly", dummy, bar_low, bar_high, side, source)
                pads.append(contact(self.drawing, pad, source))
                self.reach("Metal1", strip, pad.center_y, pad.center_y, side, source)
        return pads

    def join_drains(self):
        """Run the first name's drains to a strap above and the second's to a strap below."""
        every = [box for key in self.names for box in self.drains[key]]
        left, right = min(box.left for box in every), max(box.right for box in every)
        straps = {}
        for key, side in zip(self.names, (1, -1)):
            low, high = self.band(PAD + RULES["Metal1.space"], STRAP, side)
            net = self.nets[key]["drain"]
            for box in self.drains[key]:
                self.reach("Metal1", box, low, high, side, net)
            straps[net] = self.drawing.rect("Metal1", left, low, right, high, net)
        return straps

    def join_sources(self):
        """Join each diffusion's source strips on Metal2 over its middle."""
        middle = (self.active_low + self.active_high) // 2
        half = RULES["Metal2.width"] // 2
        reach = RULES["Via.size"] // 2 + RULES["Via.enclosure"]
        straps = {}
        for source, groups in self.sources.items():
            for group in groups:
                for box in group:
                    self.drawing.via("Via1", box.center_x, middle, source, ("v", "mh"))
                strap = self.drawing.rect("Metal2", group[0].center_x - reach, middle - half,
                                          group[-1].center_x + reach, middle + half, source)
                straps.setdefault(source, []).append(strap)
        return straps


def contact(drawing, box, net):
    """A poly pad with one contact and its Metal1."""
    drawing.box("GatPoly", box, net)
    half = CONTACT // 2
    drawing.rect("Cont", box.center_x - half, box.center_y - half, box.center_x + half, box.center_y + half, net)
    return drawing.box("Metal1", box, net)


def pair_interdigitated(drawing, device, left, bottom, nets, pattern=None, name="pair", kit=KIT):
    """Draw two equal NMOS halves A and B interleaved ABAB... in one row.

    device is one half, or the pair (A, B) of two equal halves. Its finger count must be even,
    since each unit is two fingers around its drain, so the gates read AABBAABB... finger by
    finger. nets holds drain_a, drain_b, gate_a, gate_b and source. The halves share every
    source strip. A's gate and drain leave above the row and B's below, so that the row turned
    by 180 degrees shows itself with A and B exchanged. Returns the row's boxes.
    """
    require_kit(kit)
    device = one_half(device, kit)
    units = device.fingers // UNIT_FINGERS
    pattern = pattern or "AB" * units
    if pattern.count("A") != units or pattern.count("B") != units:
        raise ValueError(f"pattern {pattern!r} must hold {units} units of A and of B")
    if left % PLACEMENT_PITCH or bottom % PLACEMENT_PITCH:
        raise ValueError(f"corner ({left}, {bottom}) is off the {PLACEMENT_PITCH} nm grid")
    row_nets = {"A": {"gate": nets["gate_a"], "drain": nets["drain_a"], "source": nets["source"]},
                "B": {"gate": nets["gate_b"], "drain": nets["drain_b"], "source": nets["source"]}}
    return row(drawing, unit_of(device), pattern, row_nets, left, bottom, name)
