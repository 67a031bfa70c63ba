"""MIM pair tests"""

import klayout.db as db
import pytest

from baymem.cells.primitives import mim_pair as cell
from baymem.devices import Mim
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Box, Drawing
from baymem.primitives.mim_pair import check_capacitor, mim_pair
from baymem.tech import LAYERS

NETS = {"top_a": "top_a", "top_b": "top_b", "bottom": "bottom", "dummy": "vss"}

# Layers whose drawing must be the same around A and B, the MIM's own cut layer among them
VMIM = (129, 0)
NET_LAYERS = ("Metal1", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
PLAIN_LAYERS = ("MIM",)

# Sizes drawn alone: the signed-off one, a narrow one, an oblong one and one whose plates pass 10 um
SIZES = [Mim(5.0, 5.0), Mim(1.14, 1.15), Mim(3.0, 6.0), Mim(11.0, 11.0)]


def progress(message):
    print(message, flush=True)


def drawn_alone(capacitor):
    """The primitive alone with its ports labelled, as a layout and the primitive's boxes."""
    drawing = Drawing("mim_probe")
    pair = mim_pair(drawing, capacitor, 0, 0, NETS)
    drawing.label("top_a", "TopMetal1", pair["top_a"])
    drawing.label("top_b", "TopMetal1", pair["top_b"])
    drawing.label("bottom", "Metal5", pair["bottom"])
    drawing.label("vss", "Metal5", pair["ties"][0])
    return drawing.layout(), pair


def drawn_cell():
    built = cell.build()
    return built.drawing.layout(), built.pair


def region(layout, layer):
    number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def mirror(axis):
    """Mirror about the vertical line x = axis, in nm."""
    return db.Trans(db.Trans.M90, 2 * axis, 0)


def cases():
    return [pytest.param(drawn_cell, id="cell")] + [
        pytest.param(lambda size=size: drawn_alone(size), id=f"{size.w}x{size.l}") for size in SIZES]


# Equal areas


@pytest.mark.parametrize("make", cases())
def test_inner_capacitors_have_equal_drawn_areas(make):
    layout, pair = make()
    nets = Nets(layout)
    mims = list(region(layout, "MIM").each())
    progress(f"{len(mims)} MIM shapes, areas {sorted({polygon.area() for polygon in mims})} nm2")
    assert len(mims) == 12

    # Find A and B by the net of the TopMetal1 over each MIM
    by_net = {}
    for polygon in mims:
        center = polygon.bbox().center()
        by_net.setdefault(nets.at("TopMetal1", center.x / 1000, center.y / 1000), []).append(polygon)
    assert sorted(by_net) == ["top_a", "top_b", "vss"]
    assert len(by_net["top_a"]) == len(by_net["top_b"]) == 1
    area_a, area_b = by_net["top_a"][0].area(), by_net["top_b"][0].area()
    progress(f"A {area_a} nm2, B {area_b} nm2")
    assert area_a == area_b

    # Check that every dummy has the size of A
    assert all(polygon.area() == area_a and polygon.is_box() for polygon in mims)
    assert by_net["top_a"][0].bbox() == pair["mim"]["a"].klayout()


# Tied dummies


@pytest.mark.parametrize("make", cases())
def test_dummies_are_tied(make):
    layout, pair = make()
    nets = Nets(layout)

    # Read both plates of each dummy at its MIM's centre
    for box in pair["dummy_mims"]:
        x, y = box.center_x / 1000, box.center_y / 1000
        plates = (nets.at("TopMetal1", x, y), nets.at("Metal5", x, y))
        progress(f"dummy at ({x:.3f}, {y:.3f}) um: top {plates[0]}, bottom {plates[1]}")
        assert plates == ("vss", "vss")

    # Read A and B, whose bottoms are joined and apart from the dummies
    for key in ("a", "b"):
        box = pair["mim"][key]
        x, y = box.center_x / 1000, box.center_y / 1000
        assert nets.at("TopMetal1", x, y) == f"top_{key}"
        assert nets.at("Metal5", x, y) == "bottom"
    assert sorted(nets.labels()) == ["bottom", "top_a", "top_b", "vss"]


# Alike neighbours


@pytest.mark.parametrize("make", cases())
def test_a_and_b_see_alike_neighbours(make):
    layout, pair = make()
    nets = Nets(layout)
    axis = pair["axis"]
    pitch_x, pitch_y = pair["pitch"]
    flip = mirror(axis)

    # Take a window of one pitch around A and its image about the axis around B
    around_a = pair["mim"]["a"].grown(pitch_x, pitch_y).klayout()
    around_b = flip * around_a
    assert around_b == pair["mim"]["b"].grown(pitch_x, pitch_y).klayout()

    # Compare each net's drawing around A, mirrored, with its partner's around B
    partners = {"top_a": "top_b", "top_b": "top_a", "bottom": "bottom", "vss": "vss"}
    for layer in NET_LAYERS:
        for name, partner in partners.items():
            try:
                near_a = nets.shapes(name, layer) & db.Region(around_a)
                near_b = nets.shapes(partner, layer) & db.Region(around_b)
            except KeyError:
                pytest.fail(f"no net {name} or {partner} in the layout")
            differs = near_a.transformed(flip) ^ near_b
            assert differs.is_empty(), f"{name} on {layer} around A is not the image of {partner} around B: {differs}"
        progress(f"{layer}: every net around A is the image of its partner around B")

    # Compare the drawing that carries no net
    for layer in PLAIN_LAYERS + (VMIM,):
        near_a = region(layout, layer) & db.Region(around_a)
        near_b = region(layout, layer) & db.Region(around_b)
        assert (near_a.transformed(flip) ^ near_b).is_empty(), f"{layer} around A is not the image around B"


def test_a_misplaced_shape_breaks_the_likeness():
    # Check that the comparison sees one extra TopMetal2 strap beside A only
    drawing = Drawing("mim_probe")
    pair = mim_pair(drawing, cell.CAPACITOR, 0, 0, NETS)
    box = pair["mim"]["a"]
    drawing.rect("TopMetal2", box.left - 4000, box.bottom, box.left - 2000, box.top, "vss")
    drawing.label("vss", "Metal5", pair["ties"][0])
    layout = drawing.layout()
    flip = mirror(pair["axis"])
    around_a = box.grown(*pair["pitch"]).klayout()
    near_a = region(layout, "TopMetal2") & db.Region(around_a)
    near_b = region(layout, "TopMetal2") & db.Region(flip * around_a)
    assert not (near_a.transformed(flip) ^ near_b).is_empty()


# Cell


def test_cell_ports_and_ring():
    built = cell.build()
    labels = set(built.drawing.labels)
    progress(f"cell {built.boundary.width / 1000:.2f} um x {built.boundary.height / 1000:.2f} um, ports {sorted(labels)}")
    assert labels == set(cell.PORTS)
    assert built.boundary == built.ring["outer"]

    # Check that the array lies between the ring's bottom and top bars
    extent = built.pair["extent"]
    assert built.ring["bars"][0].top <= extent.bottom and built.ring["bars"][1].bottom >= extent.top


def test_circuit_has_two_inner_and_ten_tied_dummies():
    members = cell.circuit().members
    inner = [member for member in members if member.net["top"] != "vss"]
    dummies = [member for member in members if member.net["top"] == "vss"]
    assert sorted(member.net["top"] for member in inner) == ["top_a", "top_b"]
    assert {member.net["bottom"] for member in inner} == {"bottom"}
    assert len(dummies) == 10 and all(member.net["bottom"] == "vss" for member in dummies)
    assert {(member.device.w, member.device.l) for member in members} == {(7.0, 7.0)}


# Refusals


@pytest.mark.parametrize("capacitor, message", [
    ((Mim(5.0, 5.0), Mim(5.0, 5.5)), "give both the same size"),
    ((Mim(5.5, 5.0), Mim(5.0, 5.5)), "give both the same size"),
    (Mim(1.14, 1.14), "under the 1.3 um2 of MIM.f"),
    (Mim(75.0, 75.01), "over the 5625.0 um2 of MIM.g"),
])
def test_bad_sizes_are_refused(capacitor, message):
    progress(f"refusing {capacitor}")
    with pytest.raises(ValueError, match=message):
        mim_pair(Drawing("mim_probe"), capacitor, 0, 0, NETS)


@pytest.mark.parametrize("capacitor, taken", [
    (Mim(1.14, 1.15), Mim(1.14, 1.15)),
    (Mim(75.0, 75.0), Mim(75.0, 75.0)),
    ((Mim(5.0, 5.0), Mim(5.0, 5.0)), Mim(5.0, 5.0)),
])
def test_sizes_at_the_limits_are_taken(capacitor, taken):
    # Check the sizes just inside MIM.f and MIM.g, and an equal pair
    assert check_capacitor(capacitor) == taken


@pytest.mark.parametrize("side", [1.135, 1.0])
def test_side_under_the_kit_minimum_is_refused(side):
    # Mim refuses the side before the primitive sees it
    with pytest.raises(ValueError, match="under the kit minimum of 1.14 um"):
        mim_pair(Drawing("mim_probe"), Mim(side, 5.0), 0, 0, NETS)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mim_pair(Drawing("mim_probe"), cell.CAPACITOR, 0, 0, NETS, kit="nokit")


@pytest.mark.parametrize("nets, message", [
    ({"top_a": "top_a", "top_b": "top_b", "bottom": "bottom"}, "nets must name dummy"),
    ({"top_a": "top_a", "top_b": "top_b", "bottom": "vss", "dummy": "vss"}, "four different nets"),
])
def test_bad_nets_are_refused(nets, message):
    with pytest.raises(ValueError, match=message):
        mim_pair(Drawing("mim_probe"), cell.CAPACITOR, 0, 0, nets)


def test_off_grid_corner_is_refused():
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        mim_pair(Drawing("mim_probe"), cell.CAPACITOR, 5, 0, NETS)


@pytest.mark.parametrize("capacitor", [(5.0, 5.0), (Mim(5.0, 5.0),), Box(0, 0, 5000, 5000)])
def test_capacitor_must_be_a_mim(capacitor):
    with pytest.raises(TypeError, match="must be a Mim or a pair"):
        mim_pair(Drawing("mim_probe"), capacitor, 0, 0, NETS)
