"""Guard ring tests"""

import klayout.db as db
import pytest

from baymem.layout.drawing import Box, Drawing
from baymem.layout.export import to_layout
from baymem.primitives.ring_ptap import WIDTH, ring_ptap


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
    (Box(0, 0, 5005, 3000), WIDTH, "off the 10 nm grid"),
])
def test_bad_rings_are_refused(inner, width, message):
    print(f"refusing {inner} width {width}")
    with pytest.raises(ValueError, match=message):
        ring_ptap(Drawing("ring_probe"), inner, width=width)


def test_ring_needs_a_box():
    with pytest.raises(TypeError):
        ring_ptap(Drawing("ring_probe"), (0, 0, 5000, 3000))
