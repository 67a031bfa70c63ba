"""n-well ring tests"""

import klayout.db as db
import pytest

from baymem.cells.primitives import ring_nwell as cell
from baymem.layout.drawing import Box, Drawing
from baymem.layout.export import to_layout
from baymem.primitives.ring_nwell import ENCLOSURE, HOLE, WIDTH, ring_nwell
from baymem.tech import LAYERS, TEXT_DATATYPE

# The buried layer that the ntap1 PCell draws, which baymem draws nowhere else
NBULAY = (32, 0)


def merged(layout, layer):
    number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def only_hole(region):
    """The one polygon of a region and the box of its one hole."""
    assert region.count() == 1
    polygon = next(region.each())
    assert polygon.holes() == 1
    return polygon, db.Polygon(list(polygon.each_point_hole(0)))


def drawn_ring(inner, width=WIDTH):
    drawing = Drawing("ring_probe")
    ring = ring_nwell(drawing, inner, width=width)
    return ring, to_layout(drawing.design, {})


@pytest.mark.parametrize("inner", [Box(0, 0, 3000, 3000), Box(-1000, 200, 20000, 12000), Box(0, 0, HOLE, 8000)])
def test_well_is_one_loop_around_the_box(inner):
    ring, layout = drawn_ring(inner)
    print("ring outer", ring["outer"], "hole", ring["hole"])

    # Check one well polygon whose hole is the inner box
    well, hole = only_hole(merged(layout, "NWell"))
    assert hole.bbox() == inner.klayout()
    assert well.bbox() == ring["outer"].klayout()

    # Check one active polygon whose hole holds the inner box
    active, active_hole = only_hole(merged(layout, "Activ"))
    assert active_hole.bbox() == inner.grown(ENCLOSURE).klayout()
    assert active.bbox() == ring["active"].klayout()

    # Check that the buried layer leaves the same hole
    _, buried_hole = only_hole(merged(layout, NBULAY))
    assert buried_hole.bbox() == inner.klayout()


@pytest.mark.parametrize("width", [WIDTH, 1200])
def test_well_encloses_the_active_by_nw_e(width):
    ring, layout = drawn_ring(Box(0, 0, 4000, 3000), width)
    active, well = merged(layout, "Activ"), merged(layout, "NWell")
    print(f"width {width} nm: active {active.bbox()}, well {well.bbox()}")
    assert (active.sized(ENCLOSURE) ^ well).is_empty()
    assert ring["outer"].width == 4000 + 2 * (width + 2 * ENCLOSURE)


@pytest.mark.parametrize("width", [WIDTH, 1200])
def test_metal_ring_covers_every_tap(width):
    ring, layout = drawn_ring(Box(0, 0, 5000, 3000), width)
    top = layout.top_cell()
    metal = merged(layout, "Metal1")
    print(f"width {width} nm: {metal.count()} Metal1 polygon")

    # Check one plain rectangular loop, with no step for the kit's M1.b to read as a notch
    loop, hole = only_hole(metal)
    assert loop.num_points_hull() == 4 and hole.num_points() == 4

    # Check that the taps' own metal lies inside the joining loop
    drawn_here = db.Region(top.shapes(layout.layer(*LAYERS["Metal1"])))
    assert (metal - drawn_here.merged()).is_empty()


@pytest.mark.parametrize("inner, width, message", [
    (Box(0, 0, 3000, 3000), 780, "under the ntap1"),
    (Box(0, 0, 3000, 3000), WIDTH - 10, "under the ntap1"),
    (Box(0, 0, 3005, 3000), WIDTH, "off the 10 nm grid"),
    (Box(0, 5, 3000, 3000), WIDTH, "off the 10 nm grid"),
    (Box(0, 0, 3000, 3000), 1005, "off the 10 nm grid"),
    (Box(0, 0, HOLE - 10, 3000), WIDTH, "NBL.b"),
    (Box(0, 0, 3000, HOLE - 10), WIDTH, "NBL.b"),
])
def test_bad_rings_are_refused(inner, width, message):
    print(f"refusing {inner} width {width}")
    with pytest.raises(ValueError, match=message):
        ring_nwell(Drawing("ring_probe"), inner, width=width)


def test_ring_needs_a_box():
    with pytest.raises(TypeError, match="must be a baymem.layout.drawing.Box"):
        ring_nwell(Drawing("ring_probe"), (0, 0, 3000, 3000))


def test_ring_refuses_another_kit():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        ring_nwell(Drawing("ring_probe"), Box(0, 0, 3000, 3000), kit="nokit")


@pytest.fixture(scope="module")
def signed_off():
    print("drawing the ring_nwell cell")
    built = cell.build()
    return built, built.drawing.layout()


def test_cell_labels_its_port(signed_off):
    _, layout = signed_off
    top = layout.top_cell()
    texts = {shape.text_string for shape in top.shapes(layout.layer(LAYERS["Metal1"][0], TEXT_DATATYPE)).each()
             if shape.is_text()}
    print("labels", sorted(texts))
    assert texts == set(cell.PORTS)


def test_cell_taps_the_transistor_well_through_the_ring(signed_off):
    built, layout = signed_off

    # Check that the transistor sits inside the hole
    hole = built.ring["hole"]
    transistor = built.wires["extent"]
    print("hole", hole, "transistor", transistor)
    assert hole.left < transistor.left and transistor.right < hole.right
    assert hole.bottom < transistor.bottom and transistor.top < hole.top

    # Check that its tub and the ring are one well that holds the transistor's active
    well = merged(layout, "NWell")
    assert well.count() == 1
    pmos = built.drawing.design.instances["guarded"]
    active = db.Region(db.Box(*map(int, pmos.bbox.flatten()))) & merged(layout, "Activ")
    assert not active.is_empty() and (active - well).is_empty()


@pytest.mark.parametrize("inner", [Box(0, 0, 3000, 3000), Box(-1000, 200, 20000, 12000)])
def test_extent_bounds_all_that_is_drawn(inner):
    ring, layout = drawn_ring(inner)
    drawn = layout.top_cell().bbox()
    print("extent", ring["extent"], "drawn", drawn)
    assert drawn == ring["extent"].klayout()


def test_cell_boundary_is_the_whole_cell(signed_off):
    built, layout = signed_off
    print("boundary", built.boundary, "drawn", layout.top_cell().bbox())
    assert layout.top_cell().bbox() == built.boundary.klayout()
