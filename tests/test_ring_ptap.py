"""Guard ring tests"""

import klayout.db as db
import pytest

from baymem.cells.primitives import ring_ptap as cell
from baymem.layout.drawing import Box, Drawing
from baymem.layout.export import to_layout
from baymem.primitives.ring_ptap import WIDTH, ring_ptap
from baymem.tech import TEXT_DATATYPE


def ring_region(inner, width=WIDTH):
    drawing = Drawing("ring_probe")
    ring = ring_ptap(drawing, inner, width=width)
    layout = to_layout(drawing.design, {})
    active = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0))).merged()
    return ring, active


@pytest.mark.parametrize("inner", [Box(0, 0, 5000, 3000), Box(-1000, 200, 20000, 12000)])
def test_ring_is_one_closed_loop(inner):
    ring, active = ring_region(inner)
    print("ring outer", ring["outer"], "active polygons", active.count())

    # Check one polygon with one hole that holds the inner box
    assert active.count() == 1
    polygon = next(active.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    assert hole.bbox() == inner.klayout()
    assert polygon.bbox() == ring["outer"].klayout()


def test_ring_width_follows_the_parameter():
    ring, active = ring_region(Box(0, 0, 4000, 4000), width=1000)
    print("outer", ring["outer"])
    assert ring["outer"].width == 6000


@pytest.mark.parametrize("inner, width, message", [
    (Box(0, 0, 5000, 3000), 500, "under the ptap1 minimum"),
    (Box(0, 0, 5000, 3000), WIDTH - 10, "under the ptap1 minimum"),
    (Box(0, 0, 5005, 3000), WIDTH, "off the 10 nm grid"),
])
def test_bad_rings_are_refused(inner, width, message):
    print(f"refusing {inner} width {width}")
    with pytest.raises(ValueError, match=message):
        ring_ptap(Drawing("ring_probe"), inner, width=width)


def test_ring_needs_a_box():
    with pytest.raises(TypeError, match="must be a baymem.layout.drawing.Box"):
        ring_ptap(Drawing("ring_probe"), (0, 0, 5000, 3000))


def test_ring_refuses_another_kit():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        ring_ptap(Drawing("ring_probe"), Box(0, 0, 5000, 3000), kit="nokit")


@pytest.mark.parametrize("width", [WIDTH, 1000])
def test_metal_ring_covers_every_tap(width):
    drawing = Drawing("ring_probe")
    ring_ptap(drawing, Box(0, 0, 5000, 3000), width=width)
    layout = to_layout(drawing.design, {})
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    print(f"width {width} nm: {metal.count()} Metal1 polygon")

    # Check one plain rectangular loop, with no step for the kit's M1.b to read as a notch
    assert metal.count() == 1
    loop = next(metal.each())
    assert loop.holes() == 1 and loop.num_points_hull() == 4 and loop.num_points_hole(0) == 4

    # Check that the taps' own metal lies inside the joining loop
    joining = db.Region(top.shapes(layout.layer(8, 0))).merged()
    assert (metal - joining).is_empty()


@pytest.fixture(scope="module")
def signed_off():
    print("drawing the ring_ptap cell")
    built = cell.build()
    return built, built.drawing.layout()


def test_cell_labels_only_its_port(signed_off):
    _, layout = signed_off
    top = layout.top_cell()
    texts = {shape.text_string for shape in top.shapes(layout.layer(8, TEXT_DATATYPE)).each() if shape.is_text()}
    print("labels", sorted(texts), "inner nets", sorted({net for e in cell.devices() for _, net in e.nets} - texts))
    assert texts == set(cell.PORTS)


def test_cell_holds_its_transistor_inside_the_ring(signed_off):
    built, layout = signed_off
    active = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0))).merged()

    # Check that the transistor's box lies in the ring's hole
    ring = next(polygon for polygon in active.each() if polygon.holes() == 1)
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    transistor = built.wires["extent"].klayout()
    print("ring hole", hole, "transistor", transistor)
    assert hole.contains(transistor.p1) and hole.contains(transistor.p2)

    # Check that the ring and the transistor are the only actives
    assert active.count() == 2


@pytest.mark.parametrize("inner", [Box(0, 0, 5000, 3000), Box(-1000, 200, 20000, 12000)])
def test_extent_bounds_all_that_is_drawn(inner):
    drawing = Drawing("ring_probe")
    ring = ring_ptap(drawing, inner)
    layout = to_layout(drawing.design, {})
    drawn = layout.top_cell().bbox()
    print("extent", ring["extent"], "drawn", drawn)
    assert drawn == ring["extent"].klayout()


def test_cell_boundary_is_the_whole_cell(signed_off):
    built, layout = signed_off
    print("boundary", built.boundary, "drawn", layout.top_cell().bbox())
    assert layout.top_cell().bbox() == built.boundary.klayout()
