"""Common-centroid pair tests"""

import pytest

from baymem.devices import Mos
from baymem.layout.drawing import Drawing
from baymem.primitives.pair_centroid import centroid_pattern, pair_centroid, swapped
from test_pair_interdigitated import NETS, channels, units

NMOS = "sg13_lv_nmos"
GRID = 5

# The signed-off half, a half of three units a row and a short-channel one
SIZES = [Mos(NMOS, 4.0, 1.0, 8), Mos(NMOS, 6.0, 0.5, 12), Mos(NMOS, 1.2, 0.13, 4)]


def labelled_pair(device, pattern=None):
    """A pair drawn alone with its gates and source labelled, as a layout."""
    drawing = Drawing("centroid_probe")
    pair = pair_centroid(drawing, device, 0, 0, NETS, pattern)
    drawing.label("gate_a", "Metal1", pair["lower"]["gates"]["gate_a"])
    drawing.label("gate_b", "Metal1", pair["upper"]["gates"]["gate_b"])
    drawing.label("source", "Metal2", pair["lower"]["sources"]["source"][0])
    return pair, drawing.layout()


def centroid(boxes):
    """Area-weighted centre of boxes, in nm."""
    area = sum(box.width * box.height for box in boxes)
    x = sum((box.left + box.right) / 2 * box.width * box.height for box in boxes) / area
    y = sum((box.bottom + box.top) / 2 * box.width * box.height for box in boxes) / area
    return x, y


@pytest.mark.parametrize("device", SIZES)
def test_centroids_coincide_on_both_axes(device):
    pair, layout = labelled_pair(device)
    found = channels(layout)
    a = centroid([box for net, box in found if net == "gate_a"])
    b = centroid([box for net, box in found if net == "gate_b"])
    print(f"{device}: centroid of A {a}, of B {b} (nm)")

    # Check both halves drawn whole and their centres within a grid step
    assert sum(1 for net, _ in found if net == "gate_a") == device.fingers
    assert sum(1 for net, _ in found if net == "gate_b") == device.fingers
    assert abs(a[0] - b[0]) <= GRID and abs(a[1] - b[1]) <= GRID


@pytest.mark.parametrize("device", SIZES)
def test_upper_row_is_the_lower_one_exchanged(device):
    pair, layout = labelled_pair(device)
    found = channels(layout)
    rows = {}
    for net, box in found:
        rows.setdefault(box.bottom, []).append({"gate_a": "A", "gate_b": "B", "source": "d"}[net])
    lower, upper = ("".join(rows[key]) for key in sorted(rows))
    print(f"{device}: lower row {lower}, upper row {upper}")
    assert len(rows) == 2
    assert units(lower[1:-1]) == centroid_pattern(device.fingers // 4)
    assert units(upper[1:-1]) == swapped(units(lower[1:-1]))


def test_rows_join_on_one_net_each():
    pair, layout = labelled_pair(SIZES[0])
    found = channels(layout)
    nets = {net for net, _ in found}
    print("gate nets", nets)

    # Check that one label a half reaches the gates of both rows
    assert nets == {"gate_a", "gate_b", "source"}
    for name in ("gate_a", "gate_b"):
        bottoms = {box.bottom for net, box in found if net == name}
        assert len(bottoms) == 2, f"{name} reaches one row only"


def test_swapped_exchanges_each_unit():
    assert swapped("ABBA") == "BAAB"
    assert swapped("BAAB") == "ABBA"
    assert swapped("AB") == "BA"


@pytest.mark.parametrize("device, message", [
    (Mos(NMOS, 3.0, 1.0, 6), "multiple of 4 fingers"),
    (Mos(NMOS, 1.0, 1.0, 2), "multiple of 4 fingers"),
    (Mos(NMOS, 3.0, 1.0, 3), "even finger count"),
])
def test_halves_that_do_not_split_over_two_rows_are_refused(device, message):
    print(f"refusing {device}")
    with pytest.raises(ValueError, match=message):
        pair_centroid(Drawing("centroid_probe"), device, 0, 0, NETS)


@pytest.mark.parametrize("pattern", ["ABBAA", "AAAB", "ABAC"])
def test_bad_patterns_are_refused(pattern):
    print(f"refusing pattern {pattern}")
    with pytest.raises(ValueError, match="must hold 2 units"):
        pair_centroid(Drawing("centroid_probe"), SIZES[0], 0, 0, NETS, pattern)


def test_unequal_halves_are_refused_in_both_orders():
    other = Mos(NMOS, 4.0, 0.5, 8)
    for a, b in ((SIZES[0], other), (other, SIZES[0])):
        print(f"refusing halves {a} and {b}")
        with pytest.raises(ValueError, match="the halves differ"):
            pair_centroid(Drawing("centroid_probe"), (a, b), 0, 0, NETS)


def test_wrong_kit_is_refused():
    print("refusing kit nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        pair_centroid(Drawing("centroid_probe"), SIZES[0], 0, 0, NETS, kit="nokit")
