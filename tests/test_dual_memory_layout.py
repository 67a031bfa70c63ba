"""Dual memory layout tests"""

import klayout.db as db
import pytest

from baymem.cells import cascode_bias_layout, dual_memory_layout
from baymem.layout.connectivity import Nets
from baymem.tech import LAYERS

MIRRORED = {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"}
GRID = 5
PITCH = dual_memory_layout.PITCH

# Layers whose shapes a neighbouring pixel meets at a shared edge
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Nets that may reach each pair of opposite edges
ROW_NETS = {"samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b", "park", "vss"}
COLUMN_NETS = {"col", "vcas", "vss"}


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
    print(f"{len(pairs)} device pairs about y = {cell.axis} nm, the storage capacitors about y = {cell.capacitor_axis} nm")
    expected = [element.name[:-2] for element in dual_memory_layout.dual_memory.devices() if element.name.endswith("_a")]
    assert sorted(pairs) == sorted(expected)
    for base in pairs:
        a, b = instances[f"{base}_a"], instances[f"{base}_b"]
        axis = cell.capacitor_axis if base == "storage" else cell.axis
        bottom = 2 * axis - b.bbox[1][1]
        top = 2 * axis - b.bbox[0][1]
        assert abs(bottom - a.bbox[0][1]) < GRID and abs(top - a.bbox[1][1]) < GRID, base
        assert a.bbox[0][0] == b.bbox[0][0] and a.bbox[1][0] == b.bbox[1][0], base
        assert MIRRORED[a.transform] == b.transform, base
        assert a.params == b.params, base


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
                                   "Metal4"])
def test_halves_are_mirror_images(drawn, layer):
    cell, layout = drawn
    low, high = cell.boundary.bottom, cell.boundary.top

    # Leave out the shared devices on the right, park switch, diode and replica, drawn once for both cells
    right = cell.shared_left
    half_a = db.Box(cell.boundary.left, low, right, cell.axis)
    half_b = db.Box(cell.boundary.left, cell.axis, right, high)
    a = region(layout, layer, half_a)
    b = region(layout, layer, half_b)

    # Leave out the shared wires that cross the axis off its centre line, such as iin's
    for box in cell.shared_boxes:
        for shared in (box.klayout(), db.Box(box.left, 2 * cell.axis - box.top, box.right, 2 * cell.axis - box.bottom)):
            a -= db.Region(shared.enlarged(200))
            b -= db.Region(shared.enlarged(200))
    mirrored = b.transformed(db.Trans(0, True, 0, 2 * cell.axis))
    difference = (a ^ mirrored).merged()
    print(f"{layer}: {a.count()} shapes in A, differing area {difference.area() / 1e6:.4f} um2")
    assert difference.is_empty()


@pytest.mark.parametrize("layer", ["MIM", "TopVia1", "TopMetal1"])
def test_capacitors_are_mirror_images_about_their_axis(drawn, layer):
    cell, layout = drawn
    axis = cell.capacitor_axis
    print(f"capacitor axis at y = {axis} nm, devices' axis at y = {cell.axis} nm")

    # Compare below the top shield and its ties, a window symmetric about the capacitors' axis
    low = cell.boundary.bottom
    window = db.Box(cell.boundary.left, low, cell.boundary.right, 2 * axis - low)
    assert window.top == dual_memory_layout.SHIELD_BOTTOM
    a = region(layout, layer, window)
    mirrored = a.transformed(db.Trans(0, True, 0, 2 * axis))
    difference = (a ^ mirrored).merged()
    print(f"{layer}: {a.count()} shapes, differing area {difference.area() / 1e6:.4f} um2")
    assert difference.is_empty()


def test_storage_strips_are_mirror_images(drawn):
    cell, layout = drawn

    # Take the Metal5 left of the bottom plates, where only the storage strips lie
    margin = db.Box(cell.boundary.left, cell.boundary.bottom, cell.plates[0].left - 210, cell.boundary.top)
    strips = region(layout, "Metal5", margin)
    mirrored = strips.transformed(db.Trans(0, True, 0, 2 * cell.axis))
    print(f"Metal5 in the left margin: {[str(polygon.bbox()) for polygon in strips.each()]}")
    assert strips.count() == 2
    assert (strips ^ mirrored).merged().is_empty()


def test_top_shield_parts_the_plates_of_neighbours(drawn):
    cell, layout = drawn
    nets = Nets(layout)
    box = cell.boundary
    space = 1640

    # Find the shield along the top edge, on vss
    shield = [polygon.bbox() for polygon in region(layout, "TopMetal1").each() if polygon.bbox().top == box.top]
    print(f"TopMetal1 along the top edge: {[str(piece) for piece in shield]}")
    assert len(shield) == 1 and shield[0].height() >= 1640
    assert nets.at("TopMetal1", shield[0].center().x / 1000, (box.top - 50) / 1000) == "vss"

    # Check that the storage plates keep TM1.b from it, and from the shield of the pixel below
    for plate in cell.top_plates:
        print(f"plate {plate}: {shield[0].bottom - plate.top} nm below the shield, {plate.bottom - box.bottom} nm above the outline")
        assert shield[0].bottom - plate.top >= space and plate.bottom - box.bottom >= space


def test_cell_is_one_pitch_square_with_nothing_outside(drawn):
    cell, layout = drawn
    box = cell.boundary
    extent = layout.top_cell().bbox()
    print(f"boundary {box}, drawn extent {extent}")
    assert (box.width, box.height) == (PITCH, PITCH)
    assert extent == box.klayout()


def edge_shapes(layout, box, side):
    """Each metal piece along one side of the outline, as (layer, span along the side)."""
    band = {"left": db.Box(box.left, box.bottom, box.left + 10, box.top),
            "right": db.Box(box.right - 10, box.bottom, box.right, box.top),
            "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 10),
            "top": db.Box(box.left, box.top - 10, box.right, box.top)}[side]
    found = []
    for layer in METALS:
        for polygon in region(layout, layer, band).each():
            piece = polygon.bbox()
            span = (piece.bottom, piece.top) if side in ("left", "right") else (piece.left, piece.right)
            found.append((layer, span))
    return sorted(found)


@pytest.mark.parametrize("sides, allowed", [(("left", "right"), ROW_NETS), (("bottom", "top"), COLUMN_NETS)])
def test_only_shared_nets_reach_the_edges_and_meet_their_images(drawn, sides, allowed):
    cell, layout = drawn
    box = cell.boundary
    nets = Nets(layout)
    first, second = (edge_shapes(layout, box, side) for side in sides)
    print(f"{sides[0]} edge: {first}")
    print(f"{sides[1]} edge: {second}")

    # Leave out the top shield, which meets the space below the next pixel's plate, not a shape
    if sides == ("bottom", "top"):
        second = [piece for piece in second if piece[0] != "TopMetal1"]
    assert first and first == second
    for layer, (low, high) in first:
        middle = (low + high) / 2000
        if sides[0] == "left":
            names = {nets.at(layer, (box.left + 50) / 1000, middle), nets.at(layer, (box.right - 50) / 1000, middle)}
        else:
            names = {nets.at(layer, middle, (box.bottom + 50) / 1000), nets.at(layer, middle, (box.top - 50) / 1000)}
        print(f"{layer} {low}..{high}: {names}")
        assert len(names) == 1 and names <= allowed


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
        # Hold a capacitor by its MIM, since its Metal5 plate reaches over the ring
        if name.startswith(("ring_", "storage_", "hold_cap")):
            continue
        box = db.Box(*[int(v) for v in inst.bbox.flatten()])
        assert hole.contains(box.p1) and hole.contains(box.p2), name
    outside = region(layout, "MIM") - db.Region(hole)
    print("MIM area outside the hole", outside.area())
    assert region(layout, "MIM").count() == 3 and outside.is_empty()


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
    assert (a.left, a.right) == (b.left, b.right)
    assert a.bottom == 2 * cell.axis - b.top and a.top == 2 * cell.axis - b.bottom


def test_each_cell_has_its_own_clocks_on_its_rows(drawn):
    cell, layout = drawn
    nets = Nets(layout)
    box = cell.boundary
    expected = {"samp_n": "samp_{}_n", "samp": "samp_{}", "in": "in_{}", "read": "read_{}", "park": "park",
                "vss": "vss"}
    for row, port in expected.items():
        low = cell.track_y(row) / 1000
        high = 2 * cell.axis / 1000 - low
        for x in (box.left / 1000 + 0.05, box.right / 1000 - 0.05):
            found = (nets.at("Metal2", x, low), nets.at("Metal2", x, high))
            print(f"{row} at x = {x:.3f} um: {found}")
            assert found == (port.format("a"), port.format("b"))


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
