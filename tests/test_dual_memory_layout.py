"""Dual memory layout tests"""

import klayout.db as db
import pytest

from baymem.cells import cascode_bias_layout, dual_memory_layout
from baymem.layout.connectivity import Nets
from baymem.tech import LAYERS

MIRRORED = {"R0": "MY", "MX": "R180"}
GRID = 5


@pytest.fixture(scope="module")
def drawn():
    print("drawing dual_memory")
    cell = dual_memory_layout.build()
    return cell, cell.drawing.layout()


def region(layout, layer, box=None):
    number, datatype = LAYERS[layer]
    found = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()
    return found & db.Region(box) if box is not None else found


def test_devices_of_b_mirror_those_of_a(drawn):
    cell, _ = drawn
    instances = cell.drawing.design.instances
    pairs = [name[:-2] for name in instances if name.endswith("_a")]
    print(f"{len(pairs)} device pairs about x = {cell.axis} nm")
    expected = [element.name[:-2] for element in dual_memory_layout.dual_memory.devices() if element.name.endswith("_a")]
    assert sorted(pairs) == sorted(expected)
    for base in pairs:
        a, b = instances[f"{base}_a"], instances[f"{base}_b"]
        left = 2 * cell.axis - b.bbox[1][0]
        right = 2 * cell.axis - b.bbox[0][0]
        assert abs(left - a.bbox[0][0]) < GRID and abs(right - a.bbox[1][0]) < GRID, base
        assert a.bbox[0][1] == b.bbox[0][1] and a.bbox[1][1] == b.bbox[1][1], base
        assert MIRRORED[a.transform] == b.transform, base
        assert a.params == b.params, base


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                                   "TopMetal1"])
def test_halves_are_mirror_images(drawn, layer):
    cell, layout = drawn
    axis = cell.axis
    inner_right = 2 * axis

    # Leave out the axis column, and the edge columns where the crossovers and ring ends differ
    reach = max(axis - cell.center_span["left"], cell.center_span["right"] - axis)
    half_a = db.Box(500, -2000, axis - reach, 20000)
    half_b = db.Box(axis + reach, -2000, inner_right - 500, 20000)
    a = region(layout, layer, half_a)
    b = region(layout, layer, half_b)
    mirrored = b.transformed(db.Trans(2, True, inner_right, 0))
    difference = (a ^ mirrored).merged()
    print(f"{layer}: {a.count()} shapes in A, differing area {difference.area() / 1e6:.4f} um2")
    assert difference.is_empty()


def test_ring_encloses_every_device(drawn):
    cell, layout = drawn
    ring = cell.ring["outer"]
    inner = ring.grown(-dual_memory_layout.RING_WIDTH)
    active = region(layout, "Activ", ring.klayout())
    polygons = [polygon for polygon in active.each() if polygon.holes() == 1]
    print("ring polygons with one hole", len(polygons))
    assert len(polygons) == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    assert hole == inner.klayout()
    for name, inst in cell.drawing.design.instances.items():
        if name.startswith(("ring_", "storage_", "hold_cap")):
            continue
        box = db.Box(*[int(v) for v in inst.bbox.flatten()])
        assert hole.contains(box.p1) and hole.contains(box.p2), name


def test_dummy_is_half_the_switch_in_both_cells(drawn):
    cell, _ = drawn
    instances = cell.drawing.design.instances
    for side in ("a", "b"):
        switch, dummy = instances[f"series_store_{side}"].params, instances[f"dummy_{side}"].params
        print(side, "switch", switch, "dummy", dummy)
        assert int(switch["ng"]) == 2 * int(dummy["ng"])
        assert float(switch["w"][:-1]) / int(switch["ng"]) == float(dummy["w"][:-1]) / int(dummy["ng"])
        assert switch["l"] == dummy["l"]


def test_windows_of_a_and_b_are_images(drawn):
    cell, _ = drawn
    a, b = cell.windows["a"], cell.windows["b"]
    print("window A", a, "window B", b)
    assert (a.bottom, a.top) == (b.bottom, b.top)
    assert a.left == 2 * cell.axis - b.right and a.right == 2 * cell.axis - b.left


def test_own_clocks_lie_on_mirrored_tracks(drawn):
    cell, layout = drawn
    nets = Nets(layout)
    probes = {"samp_n.own": "samp_{}_n", "samp_n.other": "samp_{}_n", "samp.own": "samp_{}",
              "samp.other": "samp_{}", "in.own": "in_{}", "in.other": "in_{}", "read.own": "read_{}",
              "read.other": "read_{}"}
    for track, port in probes.items():
        y = cell.track_y(track) / 1000
        left = nets.at("Metal2", 1.0, y)
        right = nets.at("Metal2", 2 * cell.axis / 1000 - 1.0, y)
        own = track.endswith("own")
        print(f"{track}: {left} left, {right} right")
        assert left == port.format("a" if own else "b")
        assert right == port.format("b" if own else "a")


def test_shield_covers_both_storage_plates_on_vss(drawn):
    cell, layout = drawn
    shield = region(layout, "TopMetal2")
    plates = region(layout, "MIM")
    print("uncovered MIM area", (plates - shield).area())
    assert (plates - shield).is_empty()
    nets = Nets(layout)
    center = shield.bbox().center()
    assert nets.at("TopMetal2", center.x / 1000, center.y / 1000) == "vss"


def test_every_port_is_labelled(drawn):
    cell, layout = drawn
    labels = set(Nets(layout).labels())
    ports = set(dual_memory_layout.dual_memory.PORTS)
    print("labels", sorted(labels))
    assert labels == ports


def test_area_is_reported(drawn):
    cell, _ = drawn
    area = cell.boundary.width * cell.boundary.height / 1e6
    print(f"boundary {cell.boundary.width / 1000:.2f} um x {cell.boundary.height / 1000:.2f} um = {area:.1f} um2")
    assert area > 0


def test_cascode_bias_has_its_ring_and_ports():
    cell = cascode_bias_layout.build()
    layout = cell.drawing.layout()
    nets = Nets(layout)
    print("cascode_bias labels", nets.labels())
    assert set(nets.labels()) == {"vcas", "vss"}
    active = region(layout, "Activ", cell.ring["outer"].klayout())
    assert len([polygon for polygon in active.each() if polygon.holes() == 1]) == 1


def test_layout_refuses_a_dummy_that_is_not_half():
    devices = dual_memory_layout.dual_memory.devices()
    switch = next(element for element in devices if element.name == "series_store_a")
    changed = [element if element.name != "dummy_a" else
               element.__class__(element.name, switch.device, element.nets) for element in devices]
    print("dummy_a drawn as large as the switch")
    with pytest.raises(ValueError, match="half of 2"):
        dual_memory_layout.build(changed)


def test_layout_refuses_a_missing_device():
    devices = [element for element in dual_memory_layout.dual_memory.devices() if element.name != "replica_diode"]
    print("replica_diode left out")
    with pytest.raises(ValueError, match="replica_diode"):
        dual_memory_layout.build(devices)
