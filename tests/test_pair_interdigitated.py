"""Interdigitated pair tests"""

import klayout.db as db
import pytest

from baymem.devices import Mos
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Box, Drawing
from baymem.primitives.pair_interdigitated import pair_interdigitated, row, unit_of
from baymem.tech import LAYERS

NMOS = "sg13_lv_nmos"
NETS = {"drain_a": "drain_a", "drain_b": "drain_b", "gate_a": "gate_a", "gate_b": "gate_b", "source": "source"}

# The signed-off half and a short-channel one of narrow fingers
SIZES = [Mos(NMOS, 4.0, 1.0, 8), Mos(NMOS, 1.2, 0.13, 4)]


def region(layout, name):
    number, datatype = LAYERS[name]
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def channels(layout):
    """Every drawn gate over diffusion with the net of its poly, bottom row first, left to right."""
    nets = Nets(layout)
    found = []
    for polygon in (region(layout, "GatPoly") & region(layout, "Activ")).each():
        box = polygon.bbox()
        net = nets.at("GatPoly", box.center().x / 1000, box.center().y / 1000)
        found.append((net, Box(box.left, box.bottom, box.right, box.top)))
    return sorted(found, key=lambda item: (item[1].bottom, item[1].left))


def labelled_pair(device, pattern=None):
    """A pair drawn alone with every net labelled, as a layout."""
    drawing = Drawing("pair_probe")
    pair = pair_interdigitated(drawing, device, 0, 0, NETS, pattern)
    for net in ("gate_a", "gate_b"):
        drawing.label(net, "Metal1", pair["gates"][net])
    for net in ("drain_a", "drain_b"):
        drawing.label(net, "Metal1", pair["drains"][net])
    drawing.label("source", "Metal2", pair["sources"]["source"][0])
    return pair, drawing.layout()


def units(fingers):
    """Collapse fingers two by two into units, checking that both fingers of a unit agree."""
    assert len(fingers) % 2 == 0
    pairs = [fingers[index:index + 2] for index in range(0, len(fingers), 2)]
    assert all(first == second for first, second in pairs), f"a unit holds two halves: {fingers}"
    return "".join(first for first, _ in pairs)


@pytest.mark.parametrize("device", SIZES)
def test_fingers_alternate_by_unit(device):
    pair, layout = labelled_pair(device)
    found = channels(layout)
    order = "".join({"gate_a": "A", "gate_b": "B", "source": "d"}[net] for net, _ in found)
    print(f"{device}: drawn gates {order}")

    # Check a dummy at each end and units of two fingers alternating between them
    assert order[0] == "d" and order[-1] == "d"
    assert units(order[1:-1]) == "AB" * (device.fingers // 2)


@pytest.mark.parametrize("device", SIZES)
def test_halves_have_equal_fingers_of_one_size(device):
    pair, layout = labelled_pair(device)
    found = channels(layout)
    sizes = {(box.width, box.height) for _, box in found}
    count_a = sum(1 for net, _ in found if net == "gate_a")
    count_b = sum(1 for net, _ in found if net == "gate_b")
    print(f"{device}: {count_a} A fingers, {count_b} B fingers, sizes {sizes}")
    assert count_a == count_b == device.fingers
    assert sizes == {(round(device.l * 1000), round(device.finger_width * 1000))}


@pytest.mark.parametrize("device", SIZES)
def test_every_source_strip_is_on_one_net(device):
    pair, layout = labelled_pair(device)
    nets = Nets(layout)
    middle = sum(pair["active"]) // 2

    # Probe the Metal1 of each source strip and each drain strip
    sources = [nets.at("Metal1", box.center_x / 1000, middle / 1000) for box in pair["source_strips"]["source"][0]]
    drains = {key: {nets.at("Metal1", box.center_x / 1000, middle / 1000) for box in boxes}
              for key, boxes in pair["drain_strips"].items()}
    print(f"{device}: source strips {sources}, drain strips {drains}")
    assert len(sources) == device.fingers + 3
    assert set(sources) == {"source"}
    assert drains == {"A": {"drain_a"}, "B": {"drain_b"}}


def test_the_row_turned_over_exchanges_the_halves():
    pair, layout = labelled_pair(SIZES[0])
    found = channels(layout)
    extent = pair["extent"]
    print("extent", extent)

    # Turn each gate about the row's centre and find a gate of the other half there
    doubled_x = min(box.left for _, box in found) + max(box.right for _, box in found)
    names = {(box.left, box.bottom): net for net, box in found}
    exchange = {"gate_a": "gate_b", "gate_b": "gate_a", "source": "source"}
    for net, box in found:
        image = (doubled_x - box.right, box.bottom)
        assert names.get(image) == exchange[net], f"{net} at {box} has no {exchange[net]} at its image"

    # Check that A's pad and strap are B's turned
    doubled_y = pair["active"][0] + pair["active"][1]
    a, b = pair["gates"]["gate_a"], pair["gates"]["gate_b"]
    assert (doubled_x - a.right, doubled_y - a.top) == (b.left, b.bottom)
    a, b = pair["drains"]["drain_a"], pair["drains"]["drain_b"]
    assert (doubled_x - a.right, doubled_y - a.top) == (b.left, b.bottom)


def undersized(device, width):
    """A device whose fingers were narrowed past the kit's check, as a garbled input."""
    made = Mos(device.model, device.w, device.l, device.fingers)
    object.__setattr__(made, "w", width * device.fingers)
    return made


@pytest.mark.parametrize("device, message", [
    (Mos(NMOS, 3.0, 1.0, 3), "even finger count"),
    (Mos(NMOS, 1.0, 1.0, 1), "even finger count"),
    (undersized(SIZES[0], 0.1), "under the kit minimum"),
    (Mos("sg13_lv_pmos", 4.0, 1.0, 8), "give an sg13_lv_nmos"),
])
def test_bad_halves_are_refused(device, message):
    print(f"refusing {device}")
    with pytest.raises(ValueError, match=message):
        pair_interdigitated(Drawing("pair_probe"), device, 0, 0, NETS)


@pytest.mark.parametrize("other", [Mos(NMOS, 2.0, 1.0, 8), Mos(NMOS, 4.0, 0.5, 8), Mos(NMOS, 4.0, 1.0, 4)])
def test_unequal_halves_are_refused_in_both_orders(other):
    for a, b in ((SIZES[0], other), (other, SIZES[0])):
        print(f"refusing halves {a} and {b}")
        with pytest.raises(ValueError, match="the halves differ"):
            pair_interdigitated(Drawing("pair_probe"), (a, b), 0, 0, NETS)


def test_equal_halves_given_apart_draw_as_one():
    pair, layout = labelled_pair((SIZES[0], Mos(NMOS, 4.0, 1.0, 8)))
    print("fingers", {key: len(boxes) for key, boxes in pair["fingers"].items()})
    assert {key: len(boxes) for key, boxes in pair["fingers"].items()} == {"A": 8, "B": 8}


def test_wrong_kit_is_refused():
    print("refusing kit nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        pair_interdigitated(Drawing("pair_probe"), SIZES[0], 0, 0, NETS, kit="nokit")


def test_a_half_must_be_a_sized_device():
    with pytest.raises(TypeError, match="must be a sized baymem.devices.Mos"):
        pair_interdigitated(Drawing("pair_probe"), (4.0, 1.0), 0, 0, NETS)


@pytest.mark.parametrize("pattern", ["AAAB", "ABABAB", "ABAC"])
def test_pattern_must_hold_each_half_once_a_unit(pattern):
    print(f"refusing pattern {pattern}")
    with pytest.raises(ValueError, match="must hold 2 units"):
        pair_interdigitated(Drawing("pair_probe"), Mos(NMOS, 2.0, 1.0, 4), 0, 0, NETS, pattern)


def test_corner_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        pair_interdigitated(Drawing("pair_probe"), SIZES[0], 3, 0, NETS)


UNIT = unit_of(SIZES[0])
A = {"gate": "ga", "drain": "da", "source": "s"}
B = {"gate": "gb", "drain": "db", "source": "s"}


@pytest.mark.parametrize("pattern, nets, message", [
    ("", {"A": A}, "pattern is empty"),
    ("ABC", {"A": A, "B": B}, r"names units \['C'\]"),
    ("ABC", {"A": A, "B": B, "C": {"gate": "gc", "drain": "dc", "source": "s"}}, "at most two unit names"),
    ("AB", {"A": A, "B": {**B, "drain": "da"}}, "share a drain"),
    ("AB", {"A": A, "B": {**B, "source": "t"}}, "must share one source"),
    ("AB", {"A": A, "B": {"gate": "gb", "drain": "db"}}, "no source net"),
])
def test_rows_it_cannot_draw_are_refused(pattern, nets, message):
    print(f"refusing row {pattern!r} with {nets}")
    with pytest.raises(ValueError, match=message):
        row(Drawing("row_probe"), UNIT, pattern, nets, 0, 0)


def test_row_unit_must_be_two_fingers():
    with pytest.raises(ValueError, match="Mos of 2 fingers"):
        row(Drawing("row_probe"), SIZES[0], "AB", {"A": A, "B": B}, 0, 0)


@pytest.mark.parametrize("name", ["pair_interdigitated", "pair_centroid"])
def test_signed_off_cell_labels_every_port(name):
    from importlib import import_module
    cell = import_module(f"baymem.cells.primitives.{name}")
    built = cell.build()
    labels = Nets(built.drawing.layout()).labels()
    print(f"{name}: ports {cell.PORTS}, labels {labels}, {built.boundary.width} nm x {built.boundary.height} nm")
    assert built.drawing.name == cell.NAME == name
    assert sorted(labels) == sorted(cell.PORTS) == sorted(cell.circuit().ports)
    assert [element.device for element in cell.devices()] == [cell.HALF, cell.HALF]
