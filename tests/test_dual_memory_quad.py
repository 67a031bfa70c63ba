"""Dual memory 2 x 2 array tests"""

import klayout.db as db
import pytest

from baymem.cells import dual_memory, dual_memory_quad, dual_memory_quad_layout
from baymem.layout.connectivity import Nets, flattened
from baymem.layout.coverage import LIMITS, RULES, coverage
from baymem.layout.drawing import Box, Drawing
from baymem.netlist import Instance, NetlistError

# Outline of the square pixel in nm, from issue 10
PITCH = 15000


@pytest.fixture(scope="module")
def drawn():
    print("drawing dual_memory_quad")
    quad = dual_memory_quad_layout.build()
    layout = quad.drawing.layout()
    return quad, layout, flattened(layout)


def um(nm):
    return f"{nm / 1000:.3f} um"


# Schematic

def test_array_repeats_the_pixel_four_times():
    made = dual_memory_quad.circuit()
    instances = [member for member in made.members if isinstance(member, Instance)]
    print(f"{made.name}: {len(instances)} instances of {', '.join(sorted({i.circuit.name for i in instances}))}")
    assert len(made.members) == len(instances) == 4
    assert {instance.circuit.name for instance in instances} == {dual_memory.NAME}
    assert [circuit.name for circuit in made.subcircuits()] == [dual_memory.NAME]


def test_rows_share_clocks_and_columns_share_lines():
    made = dual_memory_quad.circuit()
    nets = {member.name: dict(member.nets) for member in made.members}
    print("pixel_1_0:", " ".join(f"{port}={net}" for port, net in nets["pixel_1_0"].items()))
    for row, column in dual_memory_quad.pixels():
        net = nets[f"pixel_{row}_{column}"]
        assert net["vss"] == "vss"
        assert net["iin"] == f"iin_{row}_{column}"
        assert net["col"] == f"col_{column}" and net["vcas"] == f"vcas_{column}"
        for clock in ("samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b", "park"):
            assert net[clock] == f"{clock}_{row}"
    assert set(made.ports) == set().union(*(set(net.values()) for net in nets.values()))


def test_netlist_holds_the_pixel_before_the_array(tmp_path):
    path = dual_memory_quad.circuit().write(tmp_path / "quad.spice", "test")
    starts = [line.split()[1] for line in path.read_text().splitlines() if line.startswith(".subckt")]
    print("subcircuits in order:", ", ".join(starts))
    assert starts == [dual_memory.NAME, dual_memory_quad.NAME]


def test_unknown_pixel_port_is_refused():
    print("a pixel port that the array does not know how to share")
    with pytest.raises(ValueError, match="no port 'vdd'"):
        dual_memory_quad.shared_net("vdd", 0, 0)


def test_instance_refuses_a_multiplier():
    print("m= on a pixel instance")
    made = dual_memory_quad.circuit()
    with pytest.raises(NetlistError, match="multiplier"):
        made.instance("extra", dual_memory.circuit(), m="2")


# Placement

def test_pixels_sit_at_whole_pitches_unmirrored(drawn):
    quad, layout, _ = drawn
    width, height = quad.pixel.boundary.width, quad.pixel.boundary.height
    placed = [instance.trans for instance in layout.top_cell().each_inst()]
    print(f"pixel pitch {um(width)} x {um(height)}, placed at",
          ", ".join(f"({um(t.disp.x)}, {um(t.disp.y)})" for t in placed))
    assert all(t.rot == 0 and not t.is_mirror() for t in placed)
    assert sorted((t.disp.x, t.disp.y) for t in placed) == sorted(
        (column * width, row * height) for row, column in dual_memory_quad.pixels())
    assert {layout.cell(i.cell_index).name for i in layout.top_cell().each_inst()} == {dual_memory.NAME}


def test_extent_is_two_square_pitches(drawn):
    quad, _, _ = drawn
    box = quad.boundary
    print(f"quad boundary {um(box.width)} x {um(box.height)}, wanted {um(2 * PITCH)} x {um(2 * PITCH)}")
    assert (box.width, box.height) == (2 * PITCH, 2 * PITCH)


def test_nothing_is_drawn_outside_the_boundary(drawn):
    quad, layout, _ = drawn
    extent = layout.top_cell().bbox()
    box = quad.boundary.klayout()
    print(f"drawn from ({um(extent.left)}, {um(extent.bottom)}) to ({um(extent.right)}, {um(extent.top)}), "
          f"{um(extent.width())} x {um(extent.height())}; boundary {box}")
    assert box.contains(extent.p1) and box.contains(extent.p2)


# Coverage of a tiled array

@pytest.mark.parametrize("layer, rule", [("Metal5", "MFil.k"), ("TopMetal2", "TM2.d")])
def test_tiled_coverage_is_within_the_rule(drawn, layer, rule):
    quad, layout, _ = drawn
    measured = coverage(layout, layer, quad.boundary)
    print(f"{layer}: {100 * measured:.1f} % of the quad, {rule} allows {100 * LIMITS[rule]:.0f} %")
    assert measured <= LIMITS[rule]


def test_coverage_of_every_metal_is_printed(drawn):
    quad, layout, _ = drawn
    for layer, rules in RULES.items():
        measured = coverage(layout, layer, quad.boundary)
        bounds = ", ".join(f"{rule} {100 * LIMITS[rule]:.0f} %" for rule in rules)
        print(f"{layer}: {100 * measured:.1f} % (at most {bounds})")
        assert 0 <= measured <= 1


# Ports and edges

def test_every_port_is_labelled(drawn):
    _, _, flat = drawn
    labels = set(Nets(flat).labels())
    print("labels", sorted(labels))
    assert labels == set(dual_memory_quad.PORTS)


def test_only_shared_lines_reach_the_edges(drawn):
    quad, _, flat = drawn
    rows = {dual_memory_quad.shared_net(port, row, 0) for row in range(dual_memory_quad.ROWS)
            for port in dual_memory_quad.ROW_PORTS}
    columns = {dual_memory_quad.shared_net(port, 0, column) for column in range(dual_memory_quad.COLUMNS)
               for port in dual_memory_quad.COLUMN_PORTS}
    allowed = {"left": rows | {"vss"}, "right": rows | {"vss"}, "bottom": columns | {"vss"}, "top": columns | {"vss"}}
    reaching = Nets(flat).reaching(quad.boundary)
    stray = {edge: sorted(reaching[edge] - allowed[edge]) for edge in reaching}
    for edge in reaching:
        print(f"{edge}: {len(reaching[edge])} nets, not allowed: {', '.join(stray[edge]) or 'none'}")
    assert not any(stray.values())


def test_shared_lines_cross_the_array(drawn):
    quad, _, flat = drawn
    reaching = Nets(flat).reaching(quad.boundary)
    missing = []
    for row in range(dual_memory_quad.ROWS):
        for port in dual_memory_quad.ROW_PORTS:
            net = dual_memory_quad.shared_net(port, row, 0)
            missing += [f"{net} at {edge}" for edge in ("left", "right") if net not in reaching[edge]]
    for column in range(dual_memory_quad.COLUMNS):
        for port in dual_memory_quad.COLUMN_PORTS:
            net = dual_memory_quad.shared_net(port, 0, column)
            missing += [f"{net} at {edge}" for edge in ("bottom", "top") if net not in reaching[edge]]
    print("lines short of an edge:", ", ".join(missing) or "none")
    assert not missing


def test_labels_are_derived_from_the_pixel(drawn):
    quad, _, _ = drawn
    left = quad.boundary.left
    print(f"{sum(len(shapes) for shapes in quad.labels.values())} labels on {len(quad.labels)} ports")
    for row in range(dual_memory_quad.ROWS):
        for port in dual_memory_quad.ROW_PORTS:
            for layer, box in quad.labels[dual_memory_quad.shared_net(port, row, 0)]:
                assert layer == "Metal2" and box.left == left
    pixel_iin = quad.pixel.drawing.labels["iin"]
    for row, column in dual_memory_quad.pixels():
        x, y = quad.offsets[(row, column)]
        moved = [(layer, db.Trans(x, y) * box) for layer, box in pixel_iin]
        assert quad.labels[f"iin_{row}_{column}"] == moved


# A stand-in square pixel, to hold the array code apart from the cell being redrawn

class SquarePixel:
    """A 15 um cell wired as issue 10 plans the dual memory, with no devices."""

    def __init__(self):
        draw = Drawing(dual_memory.NAME)
        self.boundary = Box(0, 0, PITCH, PITCH)

        # Run vss and each row clock edge to edge on Metal2
        for index, port in enumerate(("vss",) + dual_memory_quad.ROW_PORTS):
            y = 500 + 420 * index
            wire = draw.rect("Metal2", 0, y - 100, PITCH, y + 100, port)
            draw.label(port, "Metal2", Box(0, wire.bottom, 400, wire.top))

        # Join vss to a Metal1 line from bottom to top
        draw.rect("Metal1", 13900, 0, 14100, PITCH, "vss")
        draw.via("Via1", 14000, 500, "vss")

        # Run col and vcas from bottom to top
        for port, layer, x in (("col", "Metal3", 5000), ("vcas", "Metal4", 9000)):
            draw.rect(layer, x - 100, 0, x + 100, PITCH, port)
            draw.label(port, layer, Box(x - 100, 200, x + 100, 600))

        # Keep iin inside
        stub = draw.rect("Metal1", 11000, 12000, 12000, 12500, "iin")
        draw.label("iin", "Metal1", stub)
        self.drawing = draw


@pytest.fixture(scope="module")
def stand_in():
    print("tiling a stand-in 15 um pixel")
    quad = dual_memory_quad_layout.build(SquarePixel())
    layout = quad.drawing.layout()
    return quad, layout, flattened(layout)


def test_stand_in_tiles_to_thirty_um(stand_in):
    quad, layout, _ = stand_in
    extent = layout.top_cell().bbox()
    print(f"boundary {um(quad.boundary.width)} x {um(quad.boundary.height)}, drawn {extent}")
    assert (quad.boundary.width, quad.boundary.height) == (2 * PITCH, 2 * PITCH)
    assert extent == quad.boundary.klayout()


def test_stand_in_labels_every_port(stand_in):
    _, _, flat = stand_in
    labels = Nets(flat).labels()
    print("labels", sorted(labels))
    assert sorted(labels) == sorted(dual_memory_quad.PORTS)


def test_stand_in_edges_carry_only_shared_lines(stand_in):
    quad, _, flat = stand_in
    reaching = Nets(flat).reaching(quad.boundary)
    rows = {f"{port}_{row}" for port in dual_memory_quad.ROW_PORTS for row in range(2)}
    columns = {f"{port}_{column}" for port in ("col", "vcas") for column in range(2)}
    for edge, names in reaching.items():
        print(f"{edge}: {', '.join(sorted(names))}")
    assert reaching["left"] == reaching["right"] == rows | {"vss"}
    assert reaching["bottom"] == reaching["top"] == columns | {"vss"}
