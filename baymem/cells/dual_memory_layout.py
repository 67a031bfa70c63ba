"""Dual current memory layout"""

from baymem.cells import dual_memory
from baymem.layout.drawing import Box, Drawing
from baymem.layout.mos import wire_mos
from baymem.primitives.ring_ptap import WIDTH as RING_WIDTH
from baymem.primitives.ring_ptap import ring_ptap
from baymem.primitives.switch_dummy import switch_dummy
from baymem.primitives.switch_dummy import width as switch_dummy_width
from baymem.tech import RULES, WIDE_SPACES
from baymem.tech.templates import TEMPLATES, instance
from baymem.tech.templates import width as width_of

NMOS = "sg13_lv_nmos"

# Pixel pitch and the ring inside it, in nm
PITCH = 15000
# The ring's ptap PCells draw pSD 30 nm beyond their active, and pSD needs 310 nm of space, so
# the active keeps 190 nm from the outline and the rings of neighbouring pixels stay apart
RING_INSET = 190
MARGIN = RING_INSET + RING_WIDTH
INNER = PITCH - 2 * MARGIN
AXIS = INNER // 2

# Vertical plan of cell A in nm from the ring's inner edge; cell B is its image about AXIS
ROW_STORE = 900
TRACK_FIRST = 2700
TRACK_PITCH = 420
TRACKS = ["vss", "samp_n", "vss", "samp", "vss", "in", "read", "park"]
COLUMN_STACK_Y = 6160

# Horizontal plan in nm
STORE_VIA_X = 480
HALF_START = 880
DEVICE_GAP = 300
SWITCH_START = 1290
PARK_LINK_X = 1100

# Capacitor plan in nm: the storage MIMs span the cell's width above and below a TopMetal1 vss
# band, which holds the hold capacitor and shields one storage plate from the other. A TopMetal1
# vss shield along the top edge parts cell B's plate from cell A's plate of the pixel above.
# Each plate keeps TM1.b to the band and to a shield, its own or the one of the pixel below, so
# the capacitors lie about CAP_AXIS, half a shield below the devices' axis.
# The band is 1.76 um, and only its left end widens to the 1.9 um that a TopVia2 needs, beside
# the plates' ends. Each PCell draws its TopMetal1 2.52 um tall for MIMs of 2.4 to 3.65 um,
# so the MIM reaches beyond its plate by half the difference.
CAP_LEFT = 1750
CAP_AXIS = AXIS - RULES["TopMetal1.width"] // 2
PLATE_BOTTOM = -MARGIN + RULES["TopMetal1.space"]
SHIELD_BOTTOM = INNER + MARGIN - RULES["TopMetal1.width"]
BAND_HALF = 880
BAND_LEFT = -150
BAND_RIGHT = 13210
BAND_TIE_X = (2500, 4000)
PATCH_RIGHT = 1770
PATCH_VIA_X = 820
HOLD_LEFT = 6000
HOLD_DROP_X = 6600

# Storage via stack of cell A, low in the margin, where the dummy's samp_n riser is far
STACK_Y = 790

# Shared devices on the right: the replica memory under cell A's rows, the replica cascode under
# cell B's, their risers and the gate risers' landings in the storage rows' free ends
REPLICA_LEFT = 10000
CASCODE_LEFT = 10800
REPLICA_LANDING_Y = 2150
VCAS_STUB_RISE = 500
PARK_LIFT = 150
REPLICA_DRAIN_X = 11000

# Device whose gate each clock row drives
ROW_GATES = {"samp_n": "dummy", "samp": "series_store", "in": "input", "read": "read"}

# Devices that the floorplan places
REQUIRED = [f"{name}_{cell}" for cell in ("a", "b") for name in
            ("memory", "cascode", "series_store", "series_drain", "dummy", "input", "read", "storage")] + \
           ["park", "replica_memory", "replica_cascode", "replica_diode", "hold_cap"]


def strip_offset(kind, device, transform):
    """Distance from the box bottom to the lowest diffusion strip, for a transform."""
    probe = instance(kind, device, "probe", transform)
    height = TEMPLATES[kind].size(probe.params)[1]
    found = [pin.xy for name, pin in TEMPLATES[kind].pins(probe.params).items() if name.startswith("SD")]
    lowest = min(min(xy[0][1], xy[1][1]) for xy in found)
    highest = max(max(xy[0][1], xy[1][1]) for xy in found)
    return lowest if transform in ("R0", "MY") else height - highest


def place_row(drawing, name, device, left, strip_bottom, transform="R0"):
    """Place a transistor so that its strips start at strip_bottom."""
    bottom = strip_bottom - strip_offset(NMOS, device, transform)
    return drawing.place(NMOS, device, name, left, bottom, transform)


def mirrored(box):
    """The image of a box about the cell's axis."""
    return Box(box.left, 2 * AXIS - box.top, box.right, 2 * AXIS - box.bottom)


class Layout:
    """The dual memory drawn from the netlist's devices as one square pixel."""

    def __init__(self, devices=None):
        found = dual_memory.devices() if devices is None else devices
        self.devices = {element.name: element for element in found}
        missing = [name for name in REQUIRED if name not in self.devices]
        if missing:
            raise ValueError(f"the dual memory layout needs the devices {', '.join(missing)}")
        self.drawing = Drawing(dual_memory.NAME)
        self.axis = AXIS
        self.capacitor_axis = CAP_AXIS
        self.windows = {}
        self.store_via = {}
        self.plates = []
        self.top_plates = []
        self.strips = {}
        self.lines = {}
        self.shared_boxes = []

    def device(self, name):
        return self.devices[name].device

    def net(self, name, terminal):
        return self.devices[name].net[terminal]

    def track_y(self, name):
        """Height of a Metal2 row of cell A, the lowest one for vss."""
        return TRACK_FIRST + TRACK_PITCH * TRACKS.index(name)

    def gate_to_row(self, pad, row, net):
        """Take a gate pad on Metal1 to one of cell A's rows and drop a Via1 onto it."""
        self.gate_to_y(pad, self.track_y(row), net)

    def row_net(self, row, cell):
        """The port that a Metal2 row of one cell carries, from the netlist's gates."""
        if row in ("vss", "park"):
            return row
        return self.net(f"{ROW_GATES[row]}_{cell}", "g")

    def storage_row(self, cell):
        """One cell's storage row: switch with dummy, memory and cascode."""
        draw = self.drawing
        n = lambda device, terminal: self.net(f"{device}_{cell}", terminal)
        store = n("memory", "g")

        # Draw the switch and dummy
        switch = self.device(f"series_store_{cell}")
        dummy = self.device(f"dummy_{cell}")
        pair = switch_dummy(draw, switch, dummy, HALF_START, ROW_STORE - 20,
                            {"store": store, "mid": n("series_store", "d"), "clock": n("series_store", "g"),
                             "clock_n": n("dummy", "g")},
                            window_to=self.track_y("samp") + 100, names=(f"series_store_{cell}", f"dummy_{cell}"))
        self.windows[cell] = pair["window"]
        pair_right = HALF_START + switch_dummy_width(switch, dummy)

        # Draw the memory transistor, gate down to the storage strap
        memory = self.device(f"memory_{cell}")
        memory_left = pair_right + DEVICE_GAP + 410
        placed = place_row(draw, f"memory_{cell}", memory, memory_left, ROW_STORE, "MX")
        memory_wires = wire_mos(draw, placed, {"gate": store, "far": n("memory", "d"), "near": n("memory", "s")},
                                "bottom", "left")
        gate = memory_wires["gate"]
        strap = pair["store"]
        join_left, join_right = sorted([strap.left, strap.right, gate.left, gate.right])[::3]
        draw.rect("Metal1", join_left, strap.bottom, join_right, strap.top, store)

        # Tie the memory source to the ring
        source = memory_wires["near"]
        draw.rect("Metal1", source.left, -RING_WIDTH + 90, source.right, source.top, "vss")

        # Draw the storage via stack low in the margin and join it to the strap
        via_y = STACK_Y
        draw.stack(STORE_VIA_X, via_y, "Metal1", "Metal5", store)
        draw.rect("Metal1", STORE_VIA_X - 150, strap.bottom, strap.left, strap.top, store)
        draw.rect("Metal1", STORE_VIA_X - 150, strap.bottom, STORE_VIA_X + 150, via_y + 150, store)
        self.store_via[cell] = (STORE_VIA_X, via_y)

        # Draw the cascode, its drain strap high
        cascode = self.device(f"cascode_{cell}")
        memory_width = width_of(NMOS, memory)
        jog_x = memory_left + memory_width - 70 + 180 + 80
        cascode_left = jog_x + 80 + 180 + 70 + 410
        placed = place_row(draw, f"cascode_{cell}", cascode, cascode_left, ROW_STORE)
        cascode_wires = wire_mos(draw, placed, {"gate": "vcas", "far": n("cascode", "s"), "near": n("cascode", "d")},
                                 "top", "left")

        # Join memory drain and cascode source with a jog
        upper = memory_wires["far"]
        lower = cascode_wires["far"]
        inner = n("memory", "d")
        draw.rect("Metal1", upper.left, upper.bottom, jog_x + 80, upper.top, inner)
        draw.rect("Metal1", jog_x - 80, lower.bottom, lower.right, lower.top, inner)
        draw.rect("Metal1", jog_x - 80, lower.bottom, jog_x + 80, upper.top, inner)

        # Rise from the switch gates to their rows
        self.riser_to_row(pair["clock_n"], "samp_n", n("dummy", "g"))
        self.riser_to_row(pair["clock"], "samp", n("series_store", "g"))

        # Take the cascode gate up to the vcas line
        pad = cascode_wires["gate"]
        draw.stack(pad.center_x, pad.center_y, "Metal1", "Metal4", "vcas")
        self.lines["vcas"] = pad.center_x
        self.row_right = cascode_left + width_of(NMOS, cascode) + 410
        return {"mid": pair["mid"], "drain": cascode_wires["near"]}

    def plate_bottom(self, cell):
        """Height of a storage capacitor's TopMetal1 above the MIM's lower edge."""
        probe = instance("cap_cmim", self.device(f"storage_{cell}"), "probe")
        pins = TEMPLATES["cap_cmim"].pins(probe.params)
        return int(Box.of(pins["TOP"].xy).bottom - Box.of(pins["BOT"].xy).bottom) - RULES["MIM.bottom_enclosure"]

    def riser_to_row(self, pad, row, net):
        """A Metal3 riser from a gate pad onto one of cell A's rows."""
        self.riser(pad.center_x, pad.center_y, self.track_y(row), net)

    def riser(self, x, y, top, net):
        """A Metal3 riser from a Metal1 point up to a Metal2 row at height top."""
        draw = self.drawing
        draw.stack(x, y, "Metal1", "Metal3", net, last="v")
        draw.rect("Metal3", x - 100, y - 100, x + 100, top + 100, net)
        draw.via("Via2", x, top, net, ("mh", "v"))

    def switch_row(self, cell, lower):
        """One cell's read, drain and input switches under its rows, gates down."""
        draw = self.drawing
        n = lambda device, terminal: self.net(f"{device}_{cell}", terminal)
        strip_bottom = self.track_y("samp") + 240
        left = SWITCH_START
        wires = {}
        for name in ("read", "series_drain", "input"):
            device = self.device(f"{name}_{cell}")
            placed = place_row(draw, f"{name}_{cell}", device, left + 410, strip_bottom, "MX")
            near_terminal = {"series_drain": "d", "input": "s", "read": "s"}[name]
            far_terminal = {"series_drain": "s", "input": "d", "read": "d"}[name]
            wires[name] = wire_mos(draw, placed, {"gate": n(name, "g"), "far": n(name, far_terminal),
                                                  "near": n(name, near_terminal)},
                                   "bottom", "left", swap=name == "input")
            left += 410 + width_of(NMOS, device) + DEVICE_GAP + 70

        # Take each gate to its row
        for name, row in (("read", "read"), ("series_drain", "samp"), ("input", "in")):
            self.gate_to_row(wires[name]["gate"], row, n(name, "g"))

        # Join the drain straps and the cascode drain on Metal1
        drain = n("read", "s")
        straps = [wires[name]["near"] for name in ("read", "series_drain", "input")]
        cascode = lower["drain"]
        x = cascode.left + 150
        draw.rect("Metal1", straps[0].left, straps[0].bottom, x + 150, straps[0].top, drain)
        draw.rect("Metal1", x - 150, cascode.bottom, x + 150, straps[0].top, drain)

        # Take the read switch up to the column line
        column = wires["read"]["far"]
        x = column.left + 150
        draw.rect("Metal1", x - 150, column.bottom, x + 150, COLUMN_STACK_Y + 150, "col")
        draw.stack(x, COLUMN_STACK_Y, "Metal1", "Metal4", "col")
        self.lines["col"] = x

        # Take the drain switch's hold side to the vhold row on the axis
        hold = wires["series_drain"]["far"]
        x = hold.center_x
        draw.rect("Metal1", x - 150, hold.bottom, x + 150, AXIS, "vhold")
        draw.via("Via1", x, AXIS, "vhold", ("s", "mh"))
        self.hold_x = [x]

        # Take the input switch's far side to the axis, where iin joins across
        top = wires["input"]["far"]
        x = top.center_x
        draw.rect("Metal1", x - 150, top.bottom, x + 150, AXIS, "iin")
        self.iin_x = x

        # Carry the T-switch midpoint up to the vhold row
        mid = lower["mid"]
        self.riser_to_axis(mid.center_x, mid.center_y)
        self.switch_right = left

    def rows(self, cell):
        """One cell's Metal2 rows from edge to edge, tied to the ring at both ends where on vss."""
        draw = self.drawing
        left, right = -MARGIN, INNER + MARGIN
        for index, name in enumerate(TRACKS):
            y = TRACK_FIRST + TRACK_PITCH * index
            net = self.row_net(name, cell)
            draw.rect("Metal2", left, y - 100, right, y + 100, net)
            if name == "vss":
                for x in (-RING_WIDTH // 2, INNER + RING_WIDTH // 2):
                    draw.via("Via1", x, y, "vss", ("s", "mh"))
            else:
                draw.label(net, "Metal2", Box(left, y - 100, left + 400, y + 100))

    def link_park(self):
        """Join the park rows of both cells on Metal3 near the left edge."""
        draw = self.drawing
        low, high = self.track_y("park"), 2 * AXIS - self.track_y("park")
        draw.via("Via2", PARK_LINK_X, low, "park", ("mh", "v"))
        draw.via("Via2", PARK_LINK_X, high, "park", ("mh", "v"))
        draw.rect("Metal3", PARK_LINK_X - 100, low - 100, PARK_LINK_X + 100, high + 100, "park")

    def capacitor(self, cell):
        """One cell's storage capacitor, its way up from the via stack and its plate's ties."""
        draw = self.drawing
        margin = RULES["MIM.bottom_enclosure"]
        storage = self.device(f"storage_{cell}")

        # Place cell A's MIM with its TopMetal1 at PLATE_BOTTOM and cell B's as its image about CAP_AXIS
        inset = self.plate_bottom(cell)
        height = int(round(storage.l * 1000))
        bottom = PLATE_BOTTOM - inset if cell == "a" else 2 * CAP_AXIS - (PLATE_BOTTOM - inset) - height
        transform = "R0" if cell == "a" else "MX"
        placed = draw.place("cap_cmim", storage, f"storage_{cell}", CAP_LEFT - margin, bottom - margin, transform)
        top_plate = Box.of(placed.pins["TOP"].xy)
        plate = Box.of(placed.pins["BOT"].xy)
        self.plates.append(plate)
        self.top_plates.append(top_plate)

        # Reach the top plate from the storage via stack through a Metal5 strip, a TopVia1 and a TopMetal1 tab
        stack_x, stack_y = self.store_via[cell]
        store = self.net(f"memory_{cell}", "g")
        cut = RULES["TopVia1.size"] // 2
        island = cut + RULES["TopVia1.bottom_enclosure"]
        reach = cut + RULES["TopVia1.top_enclosure"]
        tall = RULES["TopMetal1.width"]
        tab_bottom = top_plate.bottom if cell == "a" else top_plate.top - tall
        via_y = tab_bottom + reach if cell == "a" else top_plate.top - reach
        draw.rect("TopVia1", stack_x - cut, via_y - cut, stack_x + cut, via_y + cut, store)
        draw.rect("TopMetal1", stack_x - reach, tab_bottom, top_plate.left, tab_bottom + tall, store)
        self.strips[cell] = Box(stack_x - island, min(via_y, stack_y) - island, stack_x + island, max(via_y, stack_y) + island)

    def strips_alike(self):
        """Draw both storage strips as images of each other about the axis.

        Cell B's strip runs from its stack down past its samp_n row to the TopVia1, and cell A's
        is drawn as long, so that both storage nodes see their rows alike."""
        draw = self.drawing
        lower, upper = self.strips["a"], self.strips["b"]
        bottom = min(lower.bottom, 2 * AXIS - upper.top)
        top = max(lower.top, 2 * AXIS - upper.bottom)
        draw.rect("Metal5", lower.left, bottom, lower.right, top, self.net("memory_a", "g"))
        draw.rect("Metal5", upper.left, 2 * AXIS - top, upper.right, 2 * AXIS - bottom, self.net("memory_b", "g"))

    def plate_ties(self):
        """Tie both bottom plates to the ring, and the top shield to cell B's plate."""
        draw = self.drawing
        lower, upper = self.plates
        low, high = -RING_WIDTH // 2, INNER + RING_WIDTH // 2
        island = RULES["TopVia1.size"] // 2 + RULES["TopVia1.bottom_enclosure"]

        # Widen cell A's plate down over the ring
        draw.rect("Metal5", lower.left, low - 310, lower.right, lower.bottom + 100, "vss")

        # Run two Metal5 fingers up from cell B's plate over the ring, which also carry the shield's ties
        cut = RULES["TopVia1.size"] // 2
        shield_via_y = SHIELD_BOTTOM + cut + RULES["TopVia1.top_enclosure"]
        for x in (lower.left + 1500, lower.right - 1500):
            draw.stack(x, low, "Metal1", "Metal5", "vss")
            draw.stack(x, high, "Metal1", "Metal5", "vss")
            draw.rect("Metal5", x - island, upper.top - 100, x + island, high + 310, "vss")
            draw.rect("TopVia1", x - cut, shield_via_y - cut, x + cut, shield_via_y + cut, "vss")

        # Draw the TopMetal1 shield along the top edge
        draw.rect("TopMetal1", BAND_LEFT, SHIELD_BOTTOM, BAND_RIGHT, INNER + MARGIN, "vss")

    def shared(self):
        """Park switch, replica and their wiring, drawn once for both cells."""
        draw = self.drawing
        row_a = self.track_y("park")
        row_b = 2 * AXIS - row_a

        # Draw the park switch and the replica diode under cell B's park row, gates up to it
        park = self.device("park")
        diode = self.device("replica_diode")
        park_left = max(self.switch_right, self.iin_x + 600) + 410
        # Lift them by PARK_LIFT over the row, so that the park switch's iin strap clears the vhold row
        strip_top = row_b - 240 + PARK_LIFT
        placed = place_row(draw, "park", park, park_left, strip_top - int(round(park.finger_width * 1000)))
        park_wires = wire_mos(draw, placed, {"gate": "park", "far": "iin", "near": self.net("park", "s")},
                              "top", "left", swap=True)
        diode_left = park_left + width_of(NMOS, park) + DEVICE_GAP + 70 + 410
        placed = place_row(draw, "replica_diode", diode, diode_left, strip_top - int(round(diode.finger_width * 1000)))
        diode_wires = wire_mos(draw, placed, {"gate": "park", "far": "vhold", "near": self.net("replica_diode", "d")},
                               "top", "left")
        for wires in (park_wires, diode_wires):
            self.gate_to_y(wires["gate"], row_b, "park")
        self.shared_left = min(park_wires["extent"].left, self.lines["vcas"]) - 400

        # Join iin from both input switches to the park switch, above the vhold row
        far = park_wires["far"]
        route = draw.rect("Metal1", self.iin_x - 150, far.bottom, far.left + 150, far.top, "iin")
        self.shared_boxes.append(route)
        draw.label("iin", "Metal1", Box(self.iin_x - 150, far.bottom, self.iin_x + 150, far.top))

        # Take the diode's hold side down onto the vhold row
        hold = diode_wires["far"]
        x = hold.center_x
        draw.rect("Metal1", x - 150, AXIS - 150, x + 150, hold.top, "vhold")
        draw.via("Via1", x, AXIS, "vhold", ("s", "mh"))
        self.hold_x.append(x)

        # Draw the replica memory under cell A's rows, gate contact on the right
        replica_drain = self.net("park", "s")
        inner = self.net("replica_memory", "d")
        replica_memory = self.device("replica_memory")
        placed = place_row(draw, "replica_memory", replica_memory, REPLICA_LEFT, self.track_y("samp") + 240, "MX")
        memory_wires = wire_mos(draw, placed, {"gate": "vhold", "far": "vss", "near": inner}, "bottom", "right")

        # Tie its source to the ring on the right
        source = memory_wires["far"]
        draw.rect("Metal1", source.left, source.bottom, INNER + RING_WIDTH // 2, source.top, "vss")

        # Take its gate down to the free end of cell A's storage row and up to the vhold row on Metal3
        pad = memory_wires["gate"]
        x = pad.center_x
        draw.rect("Metal1", pad.left, REPLICA_LANDING_Y - 150, pad.right, pad.top, "vhold")
        self.riser_to_axis(x, REPLICA_LANDING_Y)

        # Draw the replica cascode under cell B's rows, its drain strap on a bar above the park switch's
        replica_cascode = self.device("replica_cascode")
        straps = (park_wires["near"], diode_wires["near"])
        bar_bottom = straps[0].top + 40
        placed = place_row(draw, "replica_cascode", replica_cascode, CASCODE_LEFT, bar_bottom + 360)
        cascode_wires = wire_mos(draw, placed, {"gate": "vcas", "far": replica_drain, "near": inner}, "top", "right")
        bar = cascode_wires["far"]
        right = max(straps[1].right, bar.right)
        draw.rect("Metal1", straps[0].left, bar.bottom, right, bar.top, replica_drain)
        for strap in straps:
            draw.rect("Metal1", strap.left, strap.bottom, strap.right, bar.top, replica_drain)

        # Join the replica memory drain to the cascode source through both storage rows' free ends
        low, high = REPLICA_LANDING_Y, 2 * AXIS - REPLICA_LANDING_Y
        lower, upper = memory_wires["near"], cascode_wires["near"]
        x = REPLICA_DRAIN_X
        draw.rect("Metal1", x - 150, lower.bottom, lower.right, lower.top, inner)
        draw.rect("Metal1", x - 150, low - 150, x + 150, lower.top, inner)
        draw.stack(x, low, "Metal1", "Metal3", inner, last="v")
        draw.rect("Metal3", x - 100, low, x + 100, high, inner)
        draw.stack(x, high, "Metal1", "Metal3", inner, last="v")
        draw.rect("Metal1", x - 150, high - 150, upper.right, high + 150, inner)
        draw.rect("Metal1", upper.left, upper.bottom, upper.right, high + 150, inner)

        # Take the replica cascode gate up past that landing and over to the vcas line on Metal4
        pad = cascode_wires["gate"]
        y = high + VCAS_STUB_RISE
        draw.rect("Metal1", pad.left, pad.bottom, pad.right, y + 150, "vcas")
        draw.stack(pad.center_x, y, "Metal1", "Metal4", "vcas")
        draw.rect("Metal4", self.lines["vcas"] - 100, y - 100, pad.center_x + 100, y + 100, "vcas")

    def gate_to_y(self, pad, y, net):
        """Take a gate pad on Metal1 to a Metal2 row at height y and drop a Via1 onto it."""
        draw = self.drawing
        draw.rect("Metal1", pad.left, min(pad.bottom, y - 150), pad.right, max(pad.top, y + 150), net)
        draw.via("Via1", pad.center_x, y, net, ("s", "mh"))

    def hold(self):
        """The vhold row on the axis, the hold capacitor and the TopMetal1 vss band over it."""
        draw = self.drawing
        margin = RULES["MIM.bottom_enclosure"]

        # Place the hold capacitor on the capacitors' axis, its bottom plate on vhold
        hold = self.device("hold_cap")
        height = int(round(hold.l * 1000))
        placed = draw.place("cap_cmim", hold, "hold_cap", HOLD_LEFT - margin, CAP_AXIS - height // 2 - margin)
        self.hold_plate = Box.of(placed.pins["BOT"].xy)

        # Run the vhold row between its furthest joins and rise onto the hold plate
        left, right = min(self.hold_x) - 200, max(self.hold_x + [HOLD_DROP_X]) + 200
        draw.rect("Metal2", left, AXIS - 100, right, AXIS + 100, "vhold")
        draw.stack(HOLD_DROP_X, AXIS, "Metal2", "Metal5", "vhold", first="mh")

        # Fill the Metal5 left of the hold plate with vss from one storage plate to the other
        space = WIDE_SPACES["M5.e"].space
        lower, upper = self.plates
        draw.rect("Metal5", lower.left, lower.top - 100, self.hold_plate.left - space, upper.bottom + 100, "vss")

        # Draw the TopMetal1 vss band between the storage plates and tie it down onto that fill
        draw.rect("TopMetal1", BAND_LEFT, CAP_AXIS - BAND_HALF, BAND_RIGHT, CAP_AXIS + BAND_HALF, "vss")
        cut = RULES["TopVia1.size"] // 2
        for x in BAND_TIE_X:
            draw.rect("TopVia1", x - cut, CAP_AXIS - cut, x + cut, CAP_AXIS + cut, "vss")

        # Widen the band's left end for the TopVia2 of the TopMetal2 plate
        cut = RULES["TopVia2.size"] // 2
        half = cut + RULES["TopVia2.enclosure"]
        draw.rect("TopMetal1", BAND_LEFT, CAP_AXIS - half, PATCH_RIGHT, CAP_AXIS + half, "vss")
        draw.rect("TopVia2", PATCH_VIA_X - cut, CAP_AXIS - cut, PATCH_VIA_X + cut, CAP_AXIS + cut, "vss")

    def lines_and_plate(self):
        """Column lines, the ring and the TopMetal2 vss plate."""
        draw = self.drawing
        low, high = -MARGIN, INNER + MARGIN
        for net, x in self.lines.items():
            draw.rect("Metal4", x - 100, low, x + 100, high, net)
            draw.label(net, "Metal4", Box(x - 100, low, x + 100, low + 400))
        self.ring = ring_ptap(draw, Box(0, 0, INNER, INNER), "vss")
        bar = self.ring["bars"][0]
        draw.label("vss", "Metal1", Box(bar.left + 400, bar.bottom + 200, bar.left + 800, bar.top - 200))

        # Cover every MIM with one TopMetal2 plate, which keeps half of TM2.b's 2 um to each edge
        margin = RULES["MIM.bottom_enclosure"]
        edge = RULES["TopMetal2.space"] // 2
        right = max(plate.right for plate in self.plates) - margin
        self.shield_box = draw.rect("TopMetal2", CAP_LEFT, low + edge, right, high - edge, "vss")

        # Reach the band's TopVia2 with a TopMetal2 tab
        reach = RULES["TopVia2.size"] // 2 + RULES["TopVia2.enclosure"]
        half = RULES["TopMetal2.width"] // 2
        draw.rect("TopMetal2", PATCH_VIA_X - reach, CAP_AXIS - half, CAP_LEFT, CAP_AXIS + half, "vss")
        self.boundary = Box(low, low, high, high)

    def riser_to_axis(self, x, y):
        """A vhold riser from a Metal1 point to the vhold row on the axis."""
        self.riser(x, y, AXIS, "vhold")
        self.hold_x.append(x)

    def draw(self):
        draw = self.drawing

        # Draw cell A, then cell B by the same steps and move it to its image about the axis
        for cell in ("a", "b"):
            mark = draw.mark()
            lower = self.storage_row(cell)
            self.switch_row(cell, lower)
            self.rows(cell)
        draw.mirror_since(mark, AXIS)
        self.windows["b"] = mirrored(self.windows["b"])
        self.store_via["b"] = (self.store_via["b"][0], 2 * AXIS - self.store_via["b"][1])
        for cell in ("a", "b"):
            self.capacitor(cell)
        self.strips_alike()
        self.plate_ties()
        self.shared()
        self.link_park()
        self.hold()
        self.lines_and_plate()
        return self


def build(devices=None):
    """Draw the cell from its devices, the netlist's by default, and return the layout object."""
    return Layout(devices).draw()
