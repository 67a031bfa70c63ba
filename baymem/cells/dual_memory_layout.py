"""Dual current memory layout"""

from baymem.cells import dual_memory
from baymem.layout.drawing import Box, Drawing, Side
from baymem.layout.mos import strips, wire_mos
from baymem.primitives.ring_ptap import WIDTH as RING_WIDTH
from baymem.primitives.ring_ptap import ring_ptap
from baymem.primitives.switch_dummy import switch_dummy
from baymem.primitives.switch_dummy import width as switch_dummy_width
from baymem.tech import RULES
from baymem.tech.templates import TEMPLATES, instance
from baymem.tech.templates import width as width_of

NMOS = "sg13_lv_nmos"

# Vertical plan in nm, inside the ring
ROW_STORE = 900
TRACK_FIRST = 3050
TRACK_PITCH = 420
ROW_SWITCH = 9260
TOP_TRACKS = (10340, 10760)
INNER_TOP = 10400

# The cascode bias runs on Metal4 over the lowest track
BIAS_LAYER = "Metal4"

# Metal2 tracks from the bottom; own and other are the two cells' clocks as seen from each half
TRACKS = ["vss", "samp_n.own", "samp_n.other", "vss", "samp.own", "samp.other", "vss", "in.own", "in.other",
          "park", "read.own", "read.other", "vhold"]
PAIRS = [("samp_n.own", "samp_n.other"), ("samp.own", "samp.other"), ("in.own", "in.other"),
         ("read.own", "read.other")]

# Horizontal plan in nm
STORE_VIA_X = 400
HALF_START = 800
DEVICE_GAP = 300
CENTER_GAP = 600
CROSSOVER_STEP = 620
CAP_LEFT = 1620
CAP_BOTTOM = 0
HOLD_CAP_BOTTOM = 7900

# From the cascode's width to the first track: strap, Via1 pad, spacing and half a track
CASCODE_CLEARANCE = 20 + 630 + 190 + 210 + 100


def clock_net(track, cell):
    """The port on a track in one half; cell is the half's own cell."""
    other = {"a": "b", "b": "a"}[cell]
    base, owner = track.split(".")
    port = {"samp_n": "samp_{}_n", "samp": "samp_{}", "in": "in_{}", "read": "read_{}"}[base]
    return port.format(cell if owner == "own" else other)


def strip_offset(kind, device, transform):
    """Distance from the box bottom to the lowest diffusion strip, for a transform."""
    probe = instance(kind, device, "probe", transform)
    height = TEMPLATES[kind].size(probe.params)[1]
    found = [pin.xy for name, pin in TEMPLATES[kind].pins(probe.params).items() if name.startswith("SD")]
    lowest = min(min(xy[0][1], xy[1][1]) for xy in found)
    highest = max(max(xy[0][1], xy[1][1]) for xy in found)
    return lowest if transform in ("R0", "MY") else height - highest


def place_row(drawing, side, name, device, left, strip_bottom, transform="R0"):
    """Place a transistor so that its strips start at strip_bottom."""
    bottom = strip_bottom - strip_offset(NMOS, device, transform)
    return side.place(drawing, NMOS, device, name, left, bottom, transform)


# Devices that the floorplan places
REQUIRED = [f"{name}_{cell}" for cell in ("a", "b") for name in
            ("memory", "cascode", "series_store", "series_drain", "dummy", "input", "read", "storage")] + \
           ["park", "replica_memory", "replica_cascode", "replica_diode", "hold_cap"]


class Layout:
    """The dual memory drawn from the netlist's devices."""

    def __init__(self, devices=None):
        found = dual_memory.devices() if devices is None else devices
        self.devices = {element.name: element for element in found}
        missing = [name for name in REQUIRED if name not in self.devices]
        if missing:
            raise ValueError(f"the dual memory layout needs the devices {', '.join(missing)}")
        self.drawing = Drawing(dual_memory.NAME)
        self.windows = {}
        self.half_right = 0
        self.risers = []
        self.landings = []
        self.placed = {}
        self.store_via = {}
        self.plates = []

        # Lift everything above the storage row when a taller cascode needs it
        cascode = self.device("cascode_a")
        needed = ROW_STORE + int(round(cascode.w * 1000)) + CASCODE_CLEARANCE
        lift = max(0, needed - TRACK_FIRST)
        lift += -lift % 10
        self.track_first = TRACK_FIRST + lift
        self.row_switch = ROW_SWITCH + lift
        self.top_tracks = tuple(y + lift for y in TOP_TRACKS)
        self.inner_top = INNER_TOP + lift
        self.hold_cap_bottom = HOLD_CAP_BOTTOM + lift

    def track_y(self, name):
        """Height of a Metal2 track, or of the vcas line on Metal4."""
        if name == "vcas":
            return self.track_first
        return self.track_first + TRACK_PITCH * TRACKS.index(name)

    def device(self, name):
        return self.devices[name].device

    def net(self, name, terminal):
        return self.devices[name].net[terminal]

    def stack_to_track(self, x, y, track, net):
        """Rise from a Metal1 pad at a drawn point to a Metal2 track on Metal3.

        A riser that lands beside another of its net's vias on the same track shares that via,
        and one to the vcas line lands on Metal4.
        """
        draw = self.drawing
        target = self.track_y(track) if isinstance(track, str) else track
        draw.stack(x, y, "Metal1", "Metal3", net, first="s", last="v")
        low, high = sorted((y, target))
        draw.rect("Metal3", x - 100, low - 100, x + 100, high + 100, net)
        shared = [x0 for x0, y0, n0 in self.landings if y0 == target and n0 == net and abs(x0 - x) < 500]
        if track == "vcas":
            draw.via("Via3", x, target, net, ("s", "h"))
        elif shared:
            draw.rect("Metal3", min(shared[0], x) - 100, target - 100, max(shared[0], x) + 100, target + 100, net)
        else:
            draw.via("Via2", x, target, net, ("mh", "v"))
            self.landings.append((x, target, net))
        self.risers.append((x, low, high, net))

    def storage_half(self, side, cell):
        """Row of the storage node: switch with dummy, memory and cascode."""
        draw = self.drawing
        n = lambda device, terminal: self.net(f"{device}_{cell}", terminal)
        store = n("memory", "g")

        # Draw the switch and dummy
        switch = self.device(f"series_store_{cell}")
        dummy = self.device(f"dummy_{cell}")
        pair = switch_dummy(draw, switch, dummy, HALF_START, ROW_STORE - 20,
                            {"store": store, "mid": n("series_store", "d"), "clock": n("series_store", "g"),
                             "clock_n": n("dummy", "g")},
                            side=side, window_to=self.track_y("samp.own") + 100,
                            names=(f"series_store_{cell}", f"dummy_{cell}"))
        self.windows[cell] = pair["window"]
        pair_right = HALF_START + switch_dummy_width(switch, dummy)

        # Draw the memory transistor, gate down to the storage strap
        memory = self.device(f"memory_{cell}")
        memory_left = pair_right + DEVICE_GAP + 410
        placed = place_row(draw, side, f"memory_{cell}", memory, memory_left, ROW_STORE, "MX")
        memory_wires = wire_mos(draw, placed, {"gate": store, "far": n("memory", "d"), "near": n("memory", "s")},
                                "bottom", side.end("left"))
        gate = memory_wires["gate"]
        strap = pair["store"]
        join_left, join_right = sorted([strap.left, strap.right, gate.left, gate.right])[::3]
        draw.rect("Metal1", join_left, max(strap.bottom, gate.bottom), join_right, min(strap.top, gate.top), store)

        # Tie the memory source to the ring
        source = memory_wires["near"]
        draw.rect("Metal1", source.left, -RING_WIDTH + 90, source.right, source.top, "vss")

        # Draw the storage via stack and join it to the strap
        via_x = side.x(STORE_VIA_X)
        via_y = strap.center_y
        draw.stack(via_x, via_y, "Metal1", "Metal5", store)
        far_end = strap.left if not side.mirrored else strap.right
        low, high = side.span(STORE_VIA_X - 150, side.x(far_end))
        draw.rect("Metal1", low, strap.bottom, high, strap.top, store)
        self.store_via[cell] = (via_x, via_y)

        # Draw the cascode, its source strap low
        cascode = self.device(f"cascode_{cell}")
        memory_width = width_of(NMOS, memory)
        jog_x = memory_left + memory_width - 70 + 180 + 80
        cascode_left = jog_x + 80 + 180 + 70 + 410
        placed = place_row(draw, side, f"cascode_{cell}", cascode, cascode_left, ROW_STORE)
        cascode_wires = wire_mos(draw, placed, {"gate": "vcas", "far": n("cascode", "s"), "near": n("cascode", "d")},
                                 "top", side.end("left"))

        # Join memory drain and cascode source with a jog
        upper = memory_wires["far"]
        lower = cascode_wires["far"]
        jog_low, jog_high = side.span(jog_x - 80, jog_x + 80)
        inner = n("memory", "d")
        if side.mirrored:
            draw.rect("Metal1", jog_low, upper.bottom, upper.right, upper.top, inner)
            draw.rect("Metal1", lower.left, lower.bottom, jog_high, lower.top, inner)
        else:
            draw.rect("Metal1", upper.left, upper.bottom, jog_high, upper.top, inner)
            draw.rect("Metal1", jog_low, lower.bottom, lower.right, lower.top, inner)
        draw.rect("Metal1", jog_low, lower.bottom, jog_high, upper.top, inner)

        # Rise from each gate to its track
        self.stack_to_track(pair["clock_n"].center_x, pair["clock_n"].center_y, "samp_n.own", n("dummy", "g"))
        self.stack_to_track(pair["clock"].center_x, pair["clock"].center_y, "samp.own", n("series_store", "g"))
        self.stack_to_track(cascode_wires["gate"].center_x, cascode_wires["gate"].center_y, "vcas", "vcas")
        self.half_right = max(self.half_right, cascode_left + width_of(NMOS, cascode) + 410)
        return {"mid": pair["mid"], "drain": cascode_wires["near"]}

    def switch_half(self, side, cell, lower):
        """Row above the tracks: hold tie, drain switch, input and read switches, gates down."""
        draw = self.drawing
        n = lambda device, terminal: self.net(f"{device}_{cell}", terminal)
        left = HALF_START
        wires = {}
        for name in ("series_drain", "input", "read"):
            device = self.device(f"{name}_{cell}")
            placed = place_row(draw, side, f"{name}_{cell}", device, left + 410, self.row_switch, "MX")
            self.placed[f"{name}_{cell}"] = placed
            near_terminal = {"series_drain": "d", "input": "s", "read": "s"}[name]
            far_terminal = {"series_drain": "s", "input": "d", "read": "d"}[name]
            swap = name in ("input",)
            wires[name] = wire_mos(draw, placed, {"gate": n(name, "g"), "far": n(name, far_terminal),
                                                  "near": n(name, near_terminal)},
                                   "bottom", side.end("left"), swap=swap)
            left += 410 + width_of(NMOS, device) + DEVICE_GAP + 70
        self.half_right = max(self.half_right, left)

        # Join the drain straps along the bottom
        drains = [wires[name]["near"] for name in ("series_drain", "input", "read")]
        strap = drains[0]
        draw.rect("Metal1", min(b.left for b in drains), strap.bottom, max(b.right for b in drains), strap.top,
                  n("read", "s"))

        # Rise from each gate to its track
        for name, track in (("series_drain", "samp.own"), ("input", "in.own"), ("read", "read.own")):
            pad = wires[name]["gate"]
            self.stack_to_track(pad.center_x, pad.center_y, track, n(name, "g"))

        # Take the input and read switches to the top tracks
        top = wires["input"]["far"]
        x = top.left + 80 if not side.mirrored else top.right - 80
        draw.via("Via1", x, top.center_y, "iin", ("s", "v"))
        draw.rect("Metal2", x - 100, top.center_y, x + 100, self.top_tracks[0], "iin")
        column = wires["read"]["far"]
        self.stack_to_track(column.center_x, column.center_y, self.top_tracks[1], "col")

        # Carry the T-switch midpoint up from the storage row, over the vhold track
        hold = n("series_drain", "s")
        mid = lower["mid"]
        hold_top = wires["series_drain"]["far"]
        drain_switch = self.placed[f"series_drain_{cell}"]
        far_strips = [box for index, box in sorted(strips(drain_switch).items()) if index % 2 == 0]
        x = min(far_strips, key=lambda box: (abs(box.center_x - mid.center_x), side.x(box.center_x))).center_x
        if not mid.left <= x <= mid.right:
            draw.rect("Metal1", min(mid.left, x - 150), mid.bottom, max(mid.right, x + 150), mid.top, hold)
        draw.stack(x, mid.center_y, "Metal1", "Metal3", hold, last="v")
        draw.stack(x, hold_top.center_y, "Metal1", "Metal3", hold, last="v")
        draw.rect("Metal3", x - 100, mid.center_y, x + 100, hold_top.center_y, hold)
        draw.via("Via2", x, self.track_y("vhold"), hold, ("mh", "v"))
        self.landings.append((x, self.track_y("vhold"), hold))
        self.risers.append((x, mid.center_y, hold_top.center_y, f"vhold_{cell}"))

        # Carry the drain node up from the cascode
        drain = lower["drain"]
        x = drain.right - 100 if not side.mirrored else drain.left + 100
        draw.rect("Metal1", min(strap.left, x - 150), strap.bottom, max(strap.right, x + 150), strap.top, n("read", "s"))
        draw.stack(x, drain.center_y, "Metal1", "Metal3", n("read", "s"), last="v")
        draw.stack(x, strap.center_y, "Metal1", "Metal3", n("read", "s"), last="v")
        draw.rect("Metal3", x - 100, drain.center_y, x + 100, strap.center_y, n("read", "s"))
        self.risers.append((x, drain.center_y, strap.center_y, f"drain_{cell}"))

    def center(self, axis):
        """Park switch and replica on the mirror axis."""
        draw = self.drawing
        side = Side()
        replica_memory = self.device("replica_memory")
        replica_cascode = self.device("replica_cascode")
        park = self.device("park")
        diode = self.device("replica_diode")

        # Place the replica in the storage row, clear of the crossover block
        memory_width = width_of(NMOS, replica_memory)
        cascode_width = width_of(NMOS, replica_cascode)
        total = 410 + memory_width + 520 + cascode_width + 410
        left = axis - total // 2
        left -= left % 5
        placed = place_row(draw, side, "replica_memory", replica_memory, left + 410, ROW_STORE)
        memory_wires = wire_mos(draw, placed, {"gate": "vhold", "far": "vss", "near": self.net("replica_memory", "d")},
                                "top", "left")
        draw.rect("Metal1", memory_wires["far"].left, -RING_WIDTH + 90, memory_wires["far"].right,
                  memory_wires["far"].top, "vss")
        cascode_left = left + 410 + memory_width + 520
        placed = place_row(draw, side, "replica_cascode", replica_cascode, cascode_left, ROW_STORE)
        cascode_wires = wire_mos(draw, placed, {"gate": "vcas", "far": self.net("replica_cascode", "s"),
                                                "near": self.net("replica_cascode", "d")}, "top", "right")

        # Join the replica memory drain to the cascode source
        upper, lower = memory_wires["near"], cascode_wires["far"]
        jog = upper.right + 260
        inner = self.net("replica_memory", "d")
        draw.rect("Metal1", upper.left, upper.bottom, jog + 80, upper.top, inner)
        draw.rect("Metal1", jog - 80, lower.bottom, jog + 80, upper.top, inner)
        draw.rect("Metal1", jog - 80, lower.bottom, lower.right, lower.top, inner)

        # Place the park switch and the diode switch above the tracks
        park_left = axis - (410 + width_of(NMOS, park) + DEVICE_GAP + 70 + 410 + width_of(NMOS, diode) + 410) // 2
        park_left -= park_left % 5

        # Keep the park gate's riser clear of the replica's gate riser below it
        replica_gate = memory_wires["gate"].center_x
        while abs(park_left + 410 - 260 - replica_gate) < 520:
            park_left += 10
        placed = place_row(draw, side, "park", park, park_left + 410, self.row_switch, "MX")
        park_wires = wire_mos(draw, placed, {"gate": "park", "far": "iin", "near": self.net("park", "s")},
                              "bottom", "left", swap=True)
        if abs(park_wires["gate"].center_x - replica_gate) < 520:
            raise RuntimeError("the park gate riser runs too close to the replica gate riser")
        diode_left = park_left + 410 + width_of(NMOS, park) + DEVICE_GAP + 70 + 410
        placed = place_row(draw, side, "replica_diode", diode, diode_left, self.row_switch, "MX")
        diode_wires = wire_mos(draw, placed, {"gate": "park", "far": "vhold", "near": self.net("replica_diode", "d")},
                               "bottom", "right")
        drains = (park_wires["near"], diode_wires["near"])
        draw.rect("Metal1", drains[0].left, drains[0].bottom, drains[1].right, drains[0].top, self.net("park", "s"))

        # Rise from the gates
        self.stack_to_track(memory_wires["gate"].center_x, memory_wires["gate"].center_y, "vhold", "vhold")
        self.stack_to_track(cascode_wires["gate"].center_x, cascode_wires["gate"].center_y, "vcas", "vcas")
        self.stack_to_track(park_wires["gate"].center_x, park_wires["gate"].center_y, "park", "park")
        self.stack_to_track(diode_wires["gate"].center_x, diode_wires["gate"].center_y, "park", "park")

        # Take the park switch to iin and the diode switch to vhold
        top = park_wires["far"]
        draw.via("Via1", top.left + 80, top.center_y, "iin", ("s", "v"))
        draw.rect("Metal2", top.left - 20, top.center_y, top.left + 180, self.top_tracks[0], "iin")
        hold = diode_wires["far"]
        self.stack_to_track(hold.center_x, hold.center_y, "vhold", "vhold")

        # Carry the replica drain up across the tracks
        low_strap = cascode_wires["near"]
        x = cascode_wires["gate"].right + 450
        draw.rect("Metal1", low_strap.left, low_strap.bottom, x + 150, low_strap.top, self.net("park", "s"))
        high_strap = drains[1]
        draw.rect("Metal1", min(high_strap.left, x - 150), high_strap.bottom, max(high_strap.right, x + 150),
                  high_strap.top, self.net("park", "s"))
        draw.stack(x, low_strap.center_y, "Metal1", "Metal3", self.net("park", "s"), last="v")
        draw.stack(x, high_strap.center_y, "Metal1", "Metal3", self.net("park", "s"), last="v")
        draw.rect("Metal3", x - 100, low_strap.center_y, x + 100, high_strap.center_y, self.net("park", "s"))
        self.risers.append((x, low_strap.center_y, high_strap.center_y, "replica_drain"))

        # Report the span of the axis column, its risers included
        center_x = [riser[0] for riser in self.risers if not riser[3].endswith(("_a", "_b", "_a_n", "_b_n"))
                    and abs(riser[0] - axis) < total]
        span_left = min([left, park_left] + [x - 400 for x in center_x])
        span_right = max([left + total, diode_left + width_of(NMOS, diode) + 410] + [x + 400 for x in center_x])
        return {"left": int(span_left), "right": int(span_right)}

    def tracks(self, left, right, axis, inner_right):
        """Metal2 rows with the own-clock crossovers at the axis and at the right edge."""
        draw = self.drawing
        edge = inner_right - 150
        for name in TRACKS:
            y = self.track_y(name)
            if name == "vss":
                draw.rect("Metal2", left, y - 100, right, y + 100, "vss")
                for x in (-RING_WIDTH // 2, inner_right + RING_WIDTH // 2):
                    draw.via("Via1", x, y, "vss", ("s", "h"))
            elif name == "vhold":
                start = min(riser[0] for riser in self.risers if riser[3].startswith("vhold")) - 300
                draw.rect("Metal2", start, y - 100, 2 * axis - start, y + 100, "vhold")
            elif "." not in name:
                draw.rect("Metal2", left, y - 100, right, y + 100, name)

        # Swap each pair of own and other tracks twice
        for own, other in PAIRS:
            low, high = self.track_y(own), self.track_y(other)
            a_own, b_own = clock_net(own, "a"), clock_net(own, "b")
            # a_own runs on the own track left of the axis and on the other track right of it
            positions = [axis - CROSSOVER_STEP, axis, axis + CROSSOVER_STEP]
            edge_positions = [edge, edge + CROSSOVER_STEP, edge + 2 * CROSSOVER_STEP]
            self.crossover(positions, low, high, a_own, b_own)
            self.crossover(edge_positions, low, high, b_own, a_own)
            draw.rect("Metal2", left, low - 100, positions[1] + 100, low + 100, a_own)
            draw.rect("Metal2", positions[2] - 100, low - 100, edge_positions[1] + 100, low + 100, b_own)
            draw.rect("Metal2", edge_positions[2] - 100, low - 100, right, low + 100, a_own)
            draw.rect("Metal2", left, high - 100, positions[0] + 100, high + 100, b_own)
            draw.rect("Metal2", positions[1] - 100, high - 100, edge_positions[0] + 100, high + 100, a_own)
            draw.rect("Metal2", edge_positions[1] - 100, high - 100, right, high + 100, b_own)
        return edge + 2 * CROSSOVER_STEP

    def crossover(self, positions, low, high, down_net, up_net):
        """Move down_net from the low track to the high one and up_net the other way.

        down_net leaves the low track at the middle position on Metal3. up_net leaves the high
        track at the first position, bridges over on Metal4 and comes down at the last one.
        """
        draw = self.drawing
        first, middle, last = positions
        draw.via("Via2", middle, low, down_net, ("mh", "s"))
        draw.via("Via2", middle, high, down_net, ("mh", "s"))
        draw.rect("Metal3", middle - 190, low - 190, middle + 190, high + 190, down_net)
        draw.via("Via2", first, high, up_net, ("mh", "s"))
        draw.via("Via3", first, high, up_net, ("s", "mh"))
        draw.rect("Metal4", first - 100, high - 100, last + 100, high + 100, up_net)
        draw.via("Via3", last, high, up_net, ("s", "mh"))
        draw.via("Via2", last, low, up_net, ("mh", "s"))
        draw.rect("Metal3", last - 190, low - 190, last + 190, high + 190, up_net)

    def capacitors(self, axis):
        """Storage capacitors over each half and the hold capacitor on the axis."""
        draw = self.drawing
        bottom_margin = RULES["MIM.bottom_enclosure"]
        for cell, side in (("a", Side()), ("b", Side(axis))):
            storage = self.device(f"storage_{cell}")
            placed = side.place(draw, "cap_cmim", storage, f"storage_{cell}", CAP_LEFT - bottom_margin,
                                CAP_BOTTOM - bottom_margin)
            top_plate = Box.of(placed.pins["TOP"].xy)
            plate = Box.of(placed.pins["BOT"].xy)

            # Reach the top plate from the storage via stack
            via_x, via_y = self.store_via[cell]
            store = self.net(f"memory_{cell}", "g")
            raised = top_plate.bottom + RULES["TopMetal1.width"] // 2 + 100
            island = RULES["TopVia1.size"] // 2 + RULES["TopVia1.bottom_enclosure"]
            draw.rect("Metal5", via_x - island, via_y - island, via_x + island, raised, store)
            self.top_via(via_x, raised, top_plate, store)

            # Tie the bottom plate to the ring below it
            for x in (plate.left + 1200, plate.right - 1200):
                draw.stack(x, -RING_WIDTH // 2, "Metal1", "Metal5", "vss")
            self.plates.append(plate)

        # Place the hold capacitor and tie its plate to both storage plates
        hold = self.device("hold_cap")
        hold_width = int(round(hold.w * 1000))
        left = axis - hold_width // 2 - bottom_margin
        left -= left % 5
        placed = draw.place("cap_cmim", hold, "hold_cap", left, self.hold_cap_bottom - bottom_margin)
        top_plate = Box.of(placed.pins["TOP"].xy)
        plate = Box.of(placed.pins["BOT"].xy)
        strap_bottom = plate.bottom
        strap_top = min(p.top for p in self.plates)
        for storage_plate in self.plates:
            low, high = sorted((storage_plate.center_x, plate.center_x))
            draw.rect("Metal5", low, strap_bottom, high, strap_top, "vss")

        # Reach the hold plate from the vhold track on Metal4
        island_y = plate.bottom - 210 - 310 - 400
        self.top_via(axis, island_y, top_plate, "vhold", below=True)
        # Find room for the drop between the crossovers and a storage plate
        right_limit = min(p.left for p in self.plates if p.left > axis) - 500
        left_limit = max(p.right for p in self.plates if p.right < axis) + 500
        reach = CROSSOVER_STEP + 100 + 100 + 210
        candidates = list(range(axis + reach, right_limit, 10)) + list(range(axis - reach, left_limit, -10))
        # A vhold riser is a free spot too, since the drop joins its net there
        hold_risers = sorted((riser[0] for riser in self.risers if riser[3].startswith("vhold") and riser[0] > axis + reach),
                             key=lambda x: x - axis)
        candidates = hold_risers + candidates
        free = [x for x in candidates
                if all(abs(riser[0] - x) >= 520 or riser[3].startswith("vhold") for riser in self.risers)]
        if not free:
            raise RuntimeError("no room for the vhold drop beside the crossovers")
        drop = free[0]
        draw.rect("Metal5", min(axis, drop) - 100, island_y - 100, max(axis, drop) + 100, island_y + 100, "vhold")
        draw.via("Via4", drop, island_y, "vhold", ("v", "s"))
        target = self.track_y("vhold")
        draw.rect("Metal4", drop - 100, min(island_y, target) - 100, drop + 100, max(island_y, target) + 100, "vhold")
        draw.via("Via3", drop, target, "vhold", ("s", "v"))
        self.risers.append((drop, island_y, target, "vhold"))
        draw.via("Via2", drop, target, "vhold", ("h", "s"))

    def shield(self, axis):
        """A TopMetal2 plate on vss over both storage plates.

        It keeps wires that the chip team may route on TopMetal2 off the storage nodes. It reaches
        vss through a TopMetal1 island above each storage plate, which sits on a Metal5 tongue of
        that plate, so the two plates see the same neighbours.
        """
        draw = self.drawing
        plate = self.plates[0]
        top_plate_top = plate.top - RULES["MIM.bottom_enclosure"] - 320
        island_bottom = top_plate_top + RULES["TopMetal1.space"]
        side = RULES["TopVia2.size"] + 2 * RULES["TopVia2.enclosure"]
        left = plate.left + 2000
        for mirror in (Side(), Side(axis)):
            island = mirror.box(Box(left, island_bottom, left + 2 * side, island_bottom + side))
            draw.rect("Metal5", island.left, plate.top - 200, island.right, island.top, "vss")
            draw.box("TopMetal1", island, "vss")
            half = RULES["TopVia2.size"] // 2
            draw.rect("TopVia2", island.center_x - half, island.center_y - half, island.center_x + half,
                      island.center_y + half, "vss")
            cut = RULES["TopVia1.size"] // 2
            inset = cut + RULES["TopVia1.top_enclosure"]
            for x in (island.left + inset, island.right - inset):
                draw.rect("TopVia1", x - cut, island.center_y - cut, x + cut, island.center_y + cut, "vss")
        right = self.plates[1].right
        self.shield_box = draw.rect("TopMetal2", plate.left, plate.bottom, right, island.top, "vss")

    def top_via(self, x, y, top_plate, net, below=False):
        """A TopVia1 on a Metal5 island and a TopMetal1 tab out to the plate."""
        draw = self.drawing
        cut = RULES["TopVia1.size"] // 2
        island = cut + RULES["TopVia1.bottom_enclosure"]
        reach = cut + RULES["TopVia1.top_enclosure"]
        tab = RULES["TopMetal1.width"] // 2
        draw.rect("TopVia1", x - cut, y - cut, x + cut, y + cut, net)
        draw.rect("Metal5", x - island, y - island, x + island, y + island, net)
        if below:
            draw.rect("TopMetal1", x - tab, y - reach, x + tab, top_plate.bottom + 400, net)
        elif x < top_plate.left:
            draw.rect("TopMetal1", x - reach, y - tab, top_plate.left + 400, y + tab, net)
        else:
            draw.rect("TopMetal1", top_plate.right - 400, y - tab, x + reach, y + tab, net)

    def draw(self):
        draw = self.drawing

        # Draw half A and find the axis
        lower_a = self.storage_half(Side(), "a")
        self.switch_half(Side(), "a", lower_a)
        center_width = 410 + width_of(NMOS, self.device("replica_memory")) + 520 + \
            width_of(NMOS, self.device("replica_cascode")) + 410
        axis = self.half_right + CENTER_GAP + center_width // 2
        axis = int(axis - axis % 10)
        self.axis = axis

        # Draw half B as the mirror image
        lower_b = self.storage_half(Side(axis), "b")
        self.switch_half(Side(axis), "b", lower_b)
        self.center_span = self.center(axis)

        # Close the ring and run the tracks across
        inner_right = 2 * axis
        ring = ring_ptap(draw, Box(0, 0, inner_right, self.inner_top), "vss")
        outer = ring["outer"]
        left = outer.left
        right = inner_right + 100 + 2 * CROSSOVER_STEP + 400
        self.tracks(left, right, axis, inner_right)
        for y, net in zip(self.top_tracks, ("iin", "col")):
            draw.rect("Metal2", left, y - 100, right, y + 100, net)
        draw.rect(BIAS_LAYER, left, self.track_y("vcas") - 100, right, self.track_y("vcas") + 100, "vcas")
        self.capacitors(axis)
        self.shield(axis)
        self.ring = ring
        self.boundary = Box(left, outer.bottom, right, outer.top)

        # Label the ports at the left edge
        label_right = left + 400
        for name in TRACKS:
            if name == "vss" or name == "vhold":
                continue
            net = clock_net(name, "a") if "." in name else name
            y = self.track_y(name)
            draw.label(net, "Metal2", Box(left, y - 100, label_right, y + 100))
        for y, net in zip(self.top_tracks, ("iin", "col")):
            draw.label(net, "Metal2", Box(left, y - 100, label_right, y + 100))
        y = self.track_y("vcas")
        draw.label("vcas", BIAS_LAYER, Box(left, y - 100, label_right, y + 100))
        bar = ring["bars"][0]
        draw.label("vss", "Metal1", Box(bar.left + 200, bar.bottom + 200, bar.left + 600, bar.top - 200))
        return self


def build(devices=None):
    """Draw the cell from its devices, the netlist's by default, and return the layout object."""
    return Layout(devices).draw()
