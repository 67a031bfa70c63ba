"""Dual current memory layout"""

from baymem.cells import dual_memory
from baymem.layout.drawing import Box, Drawing
from baymem.layout.mos import wire_mos
from baymem.primitives.ring_ptap import WIDTH as RING_WIDTH
from baymem.primitives.ring_ptap import ring_ptap
from baymem.primitives.switch_dummy import switch_dummy
from baymem.primitives.switch_dummy import width as switch_dummy_width
from baymem.tech import RULES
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
PARK_LINK_X = 700

# Capacitor plan: storage MIM left edge, hold MIM left edge, TopMetal1 vss column and its TopVia2 cuts
CAP_LEFT = 1600
HOLD_LEFT = 11360
COLUMN_LEFT = 11310
COLUMN_RIGHT = 13210
COLUMN_VIA_Y = 4000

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
        self.windows = {}
        self.store_via = {}
        self.risers = []
        self.plates = []
        self.lines = {}

    def device(self, name):
        return self.devices[name].device

    def net(self, name, terminal):
        return self.devices[name].net[terminal]

    def track_y(self, name):
        """Height of a Metal2 row of cell A, the lowest one for vss."""
        return TRACK_FIRST + TRACK_PITCH * TRACKS.index(name)

    def riser(self, x, low, high, net, bottom="Metal1", top_via=None):
        """A Metal3 riser between two Metal1 points, or onto a Metal2 row at high."""
        draw = self.drawing
        draw.stack(x, low, bottom, "Metal3", net, last="v")
        draw.rect("Metal3", x - 100, low - 100, x + 100, high + 100, net)
        if top_via == "row":
            draw.via("Via2", x, high, net, ("mh", "v"))
        else:
            draw.stack(x, high, "Metal1", "Metal3", net, last="v")
        self.risers.append((x, low, high, net))

    def gate_to_row(self, pad, row, net):
        """Take a gate pad up on Metal1 to a row and drop a Via1 onto it."""
        draw = self.drawing
        y = self.track_y(row)
        draw.rect("Metal1", pad.left, min(pad.bottom, y - 150), pad.right, max(pad.top, y + 150), net)
        draw.via("Via1", pad.center_x, y, net, ("s", "mh"))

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
        draw.rect("Metal1", join_left, max(strap.bottom, gate.bottom), join_right, min(strap.top, gate.top), store)

        # Tie the memory source to the ring
        source = memory_wires["near"]
        draw.rect("Metal1", source.left, -RING_WIDTH + 90, source.right, source.top, "vss")

        # Draw the storage via stack level with the plate's TopMetal1 and join it to the strap
        via_y = self.plate_bottom(cell) + RULES["TopVia1.size"] // 2 + RULES["TopVia1.top_enclosure"]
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
        """A Metal3 riser from a gate pad onto a Metal2 row."""
        self.drawing.stack(pad.center_x, pad.center_y, "Metal1", "Metal3", net, last="v")
        y = self.track_y(row)
        self.drawing.rect("Metal3", pad.center_x - 100, pad.center_y - 100, pad.center_x + 100, y + 100, net)
        self.drawing.via("Via2", pad.center_x, y, net, ("mh", "v"))
        self.risers.append((pad.center_x, pad.center_y, y, net))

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
        x = mid.center_x
        self.drawing.stack(x, mid.center_y, "Metal1", "Metal3", "vhold", last="v")
        self.drawing.rect("Metal3", x - 100, mid.center_y - 100, x + 100, AXIS + 100, "vhold")
        self.drawing.via("Via2", x, AXIS, "vhold", ("mh", "v"))
        self.risers.append((x, mid.center_y, AXIS, f"vhold_{cell}"))
        self.hold_x.append(x)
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
        placed = draw.place("cap_cmim", storage, f"storage_{cell}", CAP_LEFT - margin, -margin)
        top_plate = Box.of(placed.pins["TOP"].xy)
        plate = Box.of(placed.pins["BOT"].xy)
        self.plates.append(plate)

        # Reach the top plate from the storage via stack through a TopVia1 and a TopMetal1 tab
        via_x, via_y = self.store_via[cell]
        store = self.net(f"memory_{cell}", "g")
        cut = RULES["TopVia1.size"] // 2
        island = cut + RULES["TopVia1.bottom_enclosure"]
        reach = cut + RULES["TopVia1.top_enclosure"]
        half = RULES["TopMetal1.width"] // 2
        draw.rect("TopVia1", via_x - cut, via_y - cut, via_x + cut, via_y + cut, store)
        draw.rect("Metal5", via_x - island, via_y - island, via_x + island, via_y + island, store)
        tab_bottom = via_y - reach
        draw.rect("TopMetal1", via_x - reach, tab_bottom, top_plate.left, tab_bottom + 2 * half, store)

        # Tie the bottom plate to the ring below it
        for x in (plate.left + 1500, plate.right - 1500):
            draw.stack(x, -RING_WIDTH // 2, "Metal1", "Metal5", "vss")

        # Tie the TopMetal1 vss column to the middle vss row
        x = (COLUMN_LEFT + COLUMN_RIGHT) // 2
        y = TRACK_FIRST + TRACK_PITCH * 2
        draw.stack(x, y, "Metal2", "Metal5", "vss", first="mh")
        draw.rect("Metal5", x - island, y - island, x + island, y + island, "vss")
        draw.rect("TopVia1", x - cut, y - cut, x + cut, y + cut, "vss")

        # Put a TopVia2 on the column for the TopMetal2 plate
        cut = RULES["TopVia2.size"] // 2
        draw.rect("TopVia2", x - cut, COLUMN_VIA_Y - cut, x + cut, COLUMN_VIA_Y + cut, "vss")

    def shared(self):
        """Park switch, replica and hold capacitor, drawn once for both cells."""
        draw = self.drawing

        # Draw the park switch and the replica diode under cell A's park row
        park = self.device("park")
        diode = self.device("replica_diode")
        strip_bottom = self.track_y("park") + 240
        park_left = max(self.switch_right, self.iin_x + 600) + 410
        placed = place_row(draw, "park", park, park_left, strip_bottom, "MX")
        park_wires = wire_mos(draw, placed, {"gate": "park", "far": "iin", "near": self.net("park", "s")},
                              "bottom", "left", swap=True)
        diode_left = park_left + width_of(NMOS, park) + DEVICE_GAP + 70 + 410
        placed = place_row(draw, "replica_diode", diode, diode_left, strip_bottom, "MX")
        diode_wires = wire_mos(draw, placed, {"gate": "park", "far": "vhold", "near": self.net("replica_diode", "d")},
                               "bottom", "left")
        for wires in (park_wires, diode_wires):
            self.gate_to_row(wires["gate"], "park", "park")
        self.shared_left = park_wires["extent"].left - 300
        replica_drain = self.net("park", "s")
        straps = (park_wires["near"], diode_wires["near"])
        draw.rect("Metal1", straps[0].left, straps[0].bottom, straps[1].right, straps[0].top, replica_drain)

        # Join iin from both input switches to the park switch across the axis
        far = park_wires["far"]
        draw.rect("Metal1", self.iin_x - 150, AXIS - 80, far.left + 150, AXIS + 80, "iin")
        draw.rect("Metal1", far.left, min(far.bottom, AXIS - 80), far.left + 300, max(far.top, AXIS + 80), "iin")
        draw.label("iin", "Metal1", Box(self.iin_x - 150, AXIS - 80, self.iin_x + 150, AXIS + 80))

        # Take the diode's hold side onto the vhold row
        hold = diode_wires["far"]
        x = hold.center_x
        draw.rect("Metal1", x - 150, hold.bottom, x + 150, max(hold.top, AXIS + 150), "vhold")
        draw.via("Via1", x, AXIS, "vhold", ("s", "mh"))
        self.hold_x.append(x)

        # Join the replica drain on Metal1 up to cell B's row, where the replica cascode sits
        replica_x = INNER - 560
        draw.rect("Metal1", straps[1].left, straps[1].bottom, replica_x + 150, straps[1].top, replica_drain)
        self.replica_drain_x = replica_x

        # Draw the replica memory at the end of cell A's storage row
        replica_memory = self.device("replica_memory")
        left = self.row_right + 410
        placed = place_row(draw, "replica_memory", replica_memory, left, ROW_STORE, "MX")
        memory_wires = wire_mos(draw, placed, {"gate": "vhold", "far": self.net("replica_memory", "d"),
                                               "near": "vss"}, "bottom", "left")
        source = memory_wires["near"]
        draw.rect("Metal1", source.left, -RING_WIDTH + 90, source.right, source.top, "vss")
        gate = memory_wires["gate"]
        self.riser_to_axis(gate.center_x, gate.center_y)

        # Draw the replica cascode at the end of cell B's storage row, gate toward the axis as cell B's own
        replica_cascode = self.device("replica_cascode")
        strip_top = 2 * AXIS - ROW_STORE
        strip_bottom = strip_top - int(round(replica_cascode.w * 1000))
        placed = place_row(draw, "replica_cascode", replica_cascode, left, strip_bottom, "MX")
        cascode_wires = wire_mos(draw, placed, {"gate": "vcas", "far": self.net("replica_cascode", "s"),
                                                "near": replica_drain}, "bottom", "left")

        # Join the replica memory drain to the cascode source on Metal3
        upper = memory_wires["far"]
        lower = cascode_wires["far"]
        inner = self.net("replica_memory", "d")
        x = max(upper.right - 150, memory_wires["gate"].center_x + 520)
        draw.stack(x, upper.center_y, "Metal1", "Metal3", inner, last="v")
        draw.stack(x, lower.center_y, "Metal1", "Metal3", inner, last="v")
        draw.rect("Metal3", x - 100, upper.center_y, x + 100, lower.center_y, inner)
        self.risers.append((x, upper.center_y, lower.center_y, inner))

        # Join the replica drain from the park switch to the cascode drain on Metal1
        near = cascode_wires["near"]
        draw.rect("Metal1", replica_x - 150, straps[1].bottom, replica_x + 150, near.top, replica_drain)
        draw.rect("Metal1", min(near.left, replica_x - 150), near.bottom, max(near.right, replica_x + 150), near.top,
                  replica_drain)

        # Take the replica cascode gate to the vcas line on Metal4
        pad = cascode_wires["gate"]
        draw.stack(pad.center_x, pad.center_y, "Metal1", "Metal4", "vcas")
        draw.rect("Metal4", self.lines["vcas"] - 100, pad.center_y - 100, pad.center_x + 100, pad.center_y + 100, "vcas")

    def hold(self):
        """The vhold row on the axis, the hold capacitor and the TopMetal1 vss column over it."""
        draw = self.drawing
        margin = RULES["MIM.bottom_enclosure"]

        # Place the hold capacitor on the axis, its bottom plate on vhold
        hold = self.device("hold_cap")
        width, height = int(round(hold.w * 1000)), int(round(hold.l * 1000))
        placed = draw.place("cap_cmim", hold, "hold_cap", HOLD_LEFT - margin, AXIS - height // 2 - margin)
        plate = Box.of(placed.pins["BOT"].xy)
        self.hold_plate = plate

        # Run the vhold row between its furthest joins and rise onto the hold plate
        drop = plate.right - 1100
        left, right = min(self.hold_x) - 200, max(self.hold_x + [drop]) + 200
        draw.rect("Metal2", left, AXIS - 100, right, AXIS + 100, "vhold")
        draw.stack(drop, AXIS, "Metal2", "Metal5", "vhold", first="mh")

        # Draw the TopMetal1 vss column from edge to edge
        draw.rect("TopMetal1", COLUMN_LEFT, -MARGIN, COLUMN_RIGHT, INNER + MARGIN, "vss")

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

        # Cover both storage plates with a TopMetal2 strip from edge to edge and the hold capacitor with a bridge
        cap_left = CAP_LEFT
        cap_right = max(plate.right for plate in self.plates) - RULES["MIM.bottom_enclosure"]
        draw.rect("TopMetal2", cap_left, low, cap_right, high, "vss")
        reach = RULES["TopVia2.size"] // 2 + RULES["TopVia2.enclosure"]
        self.shield_box = draw.rect("TopMetal2", cap_right - 400, COLUMN_VIA_Y - reach, COLUMN_RIGHT,
                                    2 * AXIS - COLUMN_VIA_Y + reach, "vss")
        self.boundary = Box(low, low, high, high)

    def riser_to_axis(self, x, y):
        """A vhold riser from a gate pad to the vhold row on the axis."""
        draw = self.drawing
        draw.stack(x, y, "Metal1", "Metal3", "vhold", last="v")
        draw.rect("Metal3", x - 100, y - 100, x + 100, AXIS + 100, "vhold")
        draw.via("Via2", x, AXIS, "vhold", ("mh", "v"))
        self.hold_x.append(x)

    def draw(self):
        draw = self.drawing

        # Draw cell A, then cell B by the same steps and move it to its image about the axis
        for cell in ("a", "b"):
            mark = draw.mark()
            lower = self.storage_row(cell)
            self.switch_row(cell, lower)
            self.rows(cell)
            self.capacitor(cell)
        draw.mirror_since(mark, AXIS)
        self.windows["b"] = mirrored(self.windows["b"])
        self.store_via["b"] = (self.store_via["b"][0], 2 * AXIS - self.store_via["b"][1])
        self.plates[1] = mirrored(self.plates[1])
        self.shared()
        self.link_park()
        self.hold()
        self.lines_and_plate()
        return self


def build(devices=None):
    """Draw the cell from its devices, the netlist's by default, and return the layout object."""
    return Layout(devices).draw()
