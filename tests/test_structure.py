"""Guard ring and shield check tests"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from baymem import build
from baymem.checks import structure
from baymem.layout.connectivity import LABELLED, Nets, read
from baymem.tech import LAYERS, TEXT_DATATYPE
from planting import faulted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

SHIELD_MISS = ("listed miss: outside the keep-out windows no clock shape of the square dual_memory lies within "
               "2 um of a storage net on its own layer (samp_x_n's row runs 2.04 um from the storage via stack's "
               "Metal2 pad), so removing the lowest Metal2 vss row leaves nothing for the shield rule to flag")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The dual memory drawn from the project as it stands, with its sidecar."""
    folder = tmp_path_factory.mktemp("clean")
    print(f"drawing the clean layouts into {folder}")
    build.layouts(folder)
    return folder / "dual_memory.gds"


def run_check(*arguments, cwd=ROOT):
    """Run the check as make does and return its exit status and output."""
    result = subprocess.run([sys.executable, "-m", "baymem.checks.structure", *map(str, arguments)], cwd=cwd,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def without_label(gds, port, folder):
    """Copy a layout and its sidecar with one port's label taken out."""
    layout = read(gds)
    top = layout.top_cell()
    removed = 0
    for name in LABELLED:
        number, _ = LAYERS[name]
        shapes = top.shapes(layout.layer(number, TEXT_DATATYPE))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == port:
                shapes.erase(shape)
                removed += 1
    assert removed, f"no label {port} to take out"
    target = folder / "unlabelled.gds"
    layout.write(str(target))
    shutil.copy(structure.sidecar_path(gds), structure.sidecar_path(target))
    return target


# Clean layout

def test_clean_layout_passes(clean):
    status, output = run_check(clean)
    assert status == 0 and f"structure: PASS {clean}" in output
    assert "plate: 3 of 3 MIMs under the TopMetal2 vss plate" in output


def test_clean_layout_gates_windows_and_shields_hold(clean):
    layout = read(clean)
    nets = Nets(layout)
    structure.check_labels(nets)
    _, windows, storage = structure.read_sidecar(structure.sidecar_path(clean))

    # Check the ring, the gates and the windows
    hole, problems = structure.check_ring(layout, nets)
    print("ring problems", problems)
    assert not [problem for problem in problems if not problem.startswith("MIM")]
    assert structure.check_windows(windows, hole) == []

    # Check the storage nets and the shields
    stores = structure.storage_nets(layout, nets, storage)
    assert sorted(stores) == ["store_a", "store_b"]
    assert structure.check_shields(nets, stores, windows) == []

    # Check the TopMetal2 plate over every MIM
    assert structure.check_plate(layout, nets) == []


# Planted faults

def test_ring_segment_fault_is_caught(tmp_path):
    gds = faulted(FAULTS / "ring_segment_missing.patch", tmp_path)
    status, output = run_check("build/gds/dual_memory.gds", cwd=tmp_path)
    assert status == 1
    assert "ptap ring is not one closed loop" in output


def test_shield_plate_fault_is_caught(clean, tmp_path):
    # Take cell B's storage capacitor as the highest MIM of the clean layout
    mims = sorted(structure.region(read(clean), "MIM").each(), key=lambda polygon: polygon.bbox().bottom)
    uncovered = structure.box_text(mims[-1].bbox())
    print(f"expecting the MIM at {uncovered} to be reported")

    gds = faulted(FAULTS / "shield_plate_missing.patch", tmp_path)
    status, output = run_check("build/gds/dual_memory.gds", cwd=tmp_path)
    assert status == 1
    assert f"MIM at {uncovered} is not under the TopMetal2 vss plate" in output
    assert "plate: 2 of 3 MIMs under the TopMetal2 vss plate" in output


@pytest.mark.xfail(strict=True, reason=SHIELD_MISS)
def test_shield_fault_is_caught(tmp_path):
    gds = faulted(FAULTS / "shield_missing.patch", tmp_path)
    status, output = run_check("build/gds/dual_memory.gds", cwd=tmp_path)
    assert status == 1
    assert "lacks a vss neighbour" in output


def test_fault_patches_say_they_are_deliberate():
    for patch in sorted(FAULTS.glob("*.patch")):
        first = patch.read_text().splitlines()[0]
        print(patch.name, first)
        assert first.startswith("Deliberate test bug")


# Missing and garbled inputs

def test_missing_layout_fails(tmp_path):
    status, output = run_check(tmp_path / "absent.gds")
    assert status == 1 and "is missing" in output


def test_garbled_layout_fails():
    status, output = run_check(CASES / "garbled.gds")
    assert status == 1 and "can't read layout" in output


def test_missing_sidecar_fails(clean, tmp_path):
    shutil.copy(clean, tmp_path / "dual_memory.gds")
    status, output = run_check(tmp_path / "dual_memory.gds")
    assert status == 1 and "sidecar" in output and "is missing" in output


def test_garbled_sidecar_fails(clean, tmp_path):
    shutil.copy(clean, tmp_path / "dual_memory.gds")
    (tmp_path / "dual_memory.structure.json").write_text('{"windows": {"a": [0, 0, 10, 10]}')
    status, output = run_check(tmp_path / "dual_memory.gds")
    assert status == 1 and "can't read sidecar" in output


@pytest.mark.parametrize("port", ["park", "vss"])
def test_missing_label_fails(clean, tmp_path, port):
    target = without_label(clean, port, tmp_path)
    status, output = run_check(target)
    assert status == 1 and f"missing labels: {port}" in output


def check_edited_sidecar(clean, folder, edit):
    """Run the check on a copy of the clean layout whose sidecar edit has changed."""
    target = folder / "dual_memory.gds"
    shutil.copy(clean, target)
    data = json.loads(structure.sidecar_path(clean).read_text())
    edit(data)
    structure.sidecar_path(target).write_text(json.dumps(data))
    return run_check(target)


def test_storage_point_off_the_plates_fails(clean, tmp_path):
    def move(data):
        data["storage"]["b"]["y"] += 3000
    status, output = check_edited_sidecar(clean, tmp_path, move)
    assert status == 1 and "sidecar storage point of cell b" in output


def test_sidecar_of_another_cell_fails(clean, tmp_path):
    def rename(data):
        data["cell"] = "cascode_bias"
    status, output = check_edited_sidecar(clean, tmp_path, rename)
    assert status == 1 and "written for cascode_bias" in output


def test_windows_that_are_not_images_fail(clean, tmp_path):
    def shift(data):
        data["windows"]["b"][0] -= 10
    status, output = check_edited_sidecar(clean, tmp_path, shift)
    assert status == 1 and "not mirror images" in output


HOLE = db.Region(db.Box(0, 0, 13000, 13000))


@pytest.mark.parametrize("b, passes", [
    ((1000, 9000, 4000, 12000), True),
    ((1000, 8995, 4000, 12000), False),
    ((1000, 9000, 4000, 12005), False),
    ((9000, 1000, 12000, 4000), False),
])
def test_windows_must_be_images_about_the_horizontal_line(b, passes):
    windows = {"a": db.Box(1000, 1000, 4000, 4000), "b": db.Box(*b)}
    print("window B", b, "expected to pass" if passes else "expected to fail")
    problems = structure.check_windows(windows, HOLE)
    assert (problems == []) == passes


def drawn(boxes, texts=()):
    """A layout of boxes given as (layer, left, bottom, right, top) in nm, and labels as (layer, name, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*corners))
    for layer, name, x, y in texts:
        top.shapes(layout.layer(LAYERS[layer][0], TEXT_DATATYPE)).insert(db.Text(name, db.Trans(x, y)))
    return layout


def ring(inner=(0, 0, 10000, 6000), width=800, gap=False):
    """A ptap ring on Activ and pSD with vss Metal1 and contacts, optionally cut on its right."""
    left, bottom, right, top = inner
    bars = [(left - width, bottom - width, right + width, bottom), (left - width, top, right + width, top + width),
            (left - width, bottom, left, top)]
    if not gap:
        bars.append((right, bottom, right + width, top))
    boxes = []
    for bar in bars:
        boxes += [("Activ", *bar), ("pSD", *bar), ("Metal1", *bar)]
        boxes.append(("Cont", bar[0] + 300, bar[1] + 300, bar[0] + 460, bar[1] + 460))
    return boxes, [("Metal1", "vss", left - width // 2, bottom - width // 2)]


def gate(x, y):
    """A transistor of one finger at a point: active and a poly gate across it."""
    return [("Activ", x, y, x + 1000, y + 500), ("GatPoly", x + 435, y - 180, x + 565, y + 680)]


def test_closed_ring_with_devices_inside_passes():
    boxes, texts = ring()
    layout = drawn(boxes + gate(2000, 2000) + [("MIM", 0, 0, 4000, 4000)], texts)
    hole, problems = structure.check_ring(layout, Nets(layout))
    print(problems)
    assert problems == [] and hole.bbox() == db.Box(0, 0, 10000, 6000)


def test_open_ring_fails():
    boxes, texts = ring(gap=True)
    layout = drawn(boxes + gate(2000, 2000), texts)
    with pytest.raises(structure.Failure, match="not one closed loop"):
        structure.check_ring(layout, Nets(layout))


def test_two_rings_fail():
    first, texts = ring()
    second, _ = ring(inner=(20000, 0, 26000, 6000))
    layout = drawn(first + second + gate(2000, 2000), texts)
    with pytest.raises(structure.Failure, match="2 tie region"):
        structure.check_ring(layout, Nets(layout))


@pytest.mark.parametrize("top, outside", [(6000, False), (6010, True)])
def test_mim_just_past_the_hole_fails(top, outside):
    boxes, texts = ring()
    layout = drawn(boxes + gate(2000, 2000) + [("MIM", 5000, 2000, 9000, top)], texts)
    _, problems = structure.check_ring(layout, Nets(layout))
    print(problems)
    assert bool(problems) == outside
    if outside:
        assert problems[0].startswith("MIM")


def test_gate_outside_the_ring_fails():
    boxes, texts = ring()
    layout = drawn(boxes + gate(2000, 2000) + gate(14000, 2000), texts)
    _, problems = structure.check_ring(layout, Nets(layout))
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("gate at (14.435")


def test_ring_contacts_off_vss_fail():
    boxes, _ = ring()
    layout = drawn(boxes + gate(2000, 2000) + [("Metal1", 20000, 0, 21000, 1000)],
                   [("Metal1", "iin", -400, -400), ("Metal1", "vss", 20500, 500)])
    _, problems = structure.check_ring(layout, Nets(layout))
    print(problems)
    assert any("not under vss Metal1" in problem for problem in problems)


# Drawn cases of the storage nets

def plates(order, larger="a"):
    """MIMs with TopMetal1 plates: two storage capacitors of unequal size and a small one."""
    sizes = {"a": (0, 0, 8000, 8000), "b": (12000, 0, 19000, 7000), "hold": (22000, 0, 24000, 2000)}
    if larger == "b":
        sizes["a"], sizes["b"] = (0, 0, 7000, 7000), (12000, 0, 20000, 8000)
    boxes = []
    for name in order:
        left, bottom, right, top = sizes[name]
        boxes += [("MIM", left, bottom, right, top), ("TopMetal1", left, bottom, right, top)]
    return boxes


@pytest.mark.parametrize("larger", ["a", "b"])
@pytest.mark.parametrize("order", [("hold", "a", "b"), ("b", "a", "hold"), ("a", "hold", "b")])
def test_storage_nets_are_the_two_largest_plates(order, larger):
    layout = drawn(plates(order, larger))
    nets = Nets(layout)
    storage = {"a": ("TopMetal1", 4000, 4000), "b": ("TopMetal1", 15000, 3000)}
    found = structure.storage_nets(layout, nets, storage)
    print(order, larger, {name: net.expanded_name() for name, net in found.items()})
    for cell, (_, x, y) in storage.items():
        probe = nets.extractor.probe_net(nets.layers["TopMetal1"], db.DPoint(x / 1000, y / 1000))
        assert found[f"store_{cell}"].cluster_id == probe.cluster_id


def test_storage_point_on_the_small_plate_fails():
    layout = drawn(plates(("a", "b", "hold")))
    storage = {"a": ("TopMetal1", 4000, 4000), "b": ("TopMetal1", 23000, 1000)}
    with pytest.raises(structure.Failure, match="not on a storage plate"):
        structure.storage_nets(layout, Nets(layout), storage)


def test_labelled_storage_plate_fails():
    layout = drawn(plates(("a", "b", "hold")), [("TopMetal1", "col", 4000, 4000)])
    storage = {"a": ("TopMetal1", 4000, 4000), "b": ("TopMetal1", 15000, 3000)}
    with pytest.raises(structure.Failure, match="port net col"):
        structure.storage_nets(layout, Nets(layout), storage)


def test_equal_second_and_third_plates_fail():
    boxes = plates(("a", "b")) + [("MIM", 22000, 0, 29000, 7000), ("TopMetal1", 22000, 0, 29000, 7000)]
    storage = {"a": ("TopMetal1", 4000, 4000), "b": ("TopMetal1", 15000, 3000)}
    layout = drawn(boxes)
    with pytest.raises(structure.Failure, match="can't be told"):
        structure.storage_nets(layout, Nets(layout), storage)


# Drawn cases of the shield rule, on Metal2 rows 10 um long

def rows(*placed, length=10000):
    """Metal2 rows given as (net, bottom) or (net, bottom, left, right), each 200 nm high and labelled.

    The vss rows reach left to a vss bar at x -1 um, which joins them into one net, and a vss row
    far above gives every case a vss net.
    """
    boxes, texts = [], []
    placed = placed + (("vss", 20000),)
    for row in placed:
        net, bottom = row[:2]
        left, right = row[2:] if len(row) > 2 else (0, length)
        if net == "vss":
            boxes.append(("Metal2", -1000, bottom, left, bottom + 200))
        boxes.append(("Metal2", left, bottom, right, bottom + 200))
        texts.append(("Metal2", net, left + 50, bottom + 100))
    grounded = [row[1] for row in placed if row[0] == "vss"]
    boxes.append(("Metal2", -1000, min(grounded), -800, max(grounded) + 200))
    layout = drawn(boxes, texts)
    nets = Nets(layout)
    stores = {"store_a": next(net for net in nets.circuit.each_net() if net.name == "store")}
    return nets, stores


FAR = {"a": db.Box(-90000, -90000, -80000, -80000), "b": db.Box(80000, -90000, 90000, -80000)}


def shield_problems(nets, stores, windows=FAR):
    problems = structure.check_shields(nets, stores, windows)
    print(problems)
    return problems


def test_clock_between_two_shields_passes():
    nets, stores = rows(("store", 0), ("vss", 500), ("samp_a", 1000), ("vss", 1500))
    assert shield_problems(nets, stores) == []


@pytest.mark.parametrize("near, far, passes", [("vss", "store", True), ("store", "vss", False)])
def test_nearest_neighbour_below_must_be_vss(near, far, passes):
    nets, stores = rows((far, 0), (near, 500), ("samp_a", 1000), ("vss", 1500))
    problems = shield_problems(nets, stores)
    assert (problems == []) == passes
    if not passes:
        assert "another net lies below at 0.300 um, nearer than vss at 0.800 um" in problems[0]


@pytest.mark.parametrize("gap, passes", [(1990, True), (2010, False)])
def test_shield_just_past_the_reach_fails(gap, passes):
    nets, stores = rows(("store", 0), ("vss", 500), ("samp_a", 1000), ("vss", 1200 + gap))
    problems = shield_problems(nets, stores)
    assert (problems == []) == passes
    if not passes:
        assert "no vss neighbour above within 2.000 um" in problems[0]


@pytest.mark.parametrize("bottom, checked", [(2110, False), (2090, True)])
def test_clock_just_inside_the_zone_is_checked(bottom, checked):
    nets, stores = rows(("store", -100), ("samp_a", bottom))
    problems = shield_problems(nets, stores)
    assert bool(problems) == checked


def test_short_shield_fails():
    nets, stores = rows(("store", 0), ("vss", 500), ("samp_a", 1000), ("vss", 1500, 0, 5000))
    problems = shield_problems(nets, stores)
    assert len(problems) == 1 and "no vss neighbour above" in problems[0] and "from 5.000 to 10.000 um" in problems[0]


def test_clock_inside_a_window_is_left_out():
    nets, stores = rows(("store", 0), ("samp_a", 500))
    assert shield_problems(nets, stores)
    windows = {"a": db.Box(-100, 300, 10100, 900), "b": FAR["b"]}
    assert shield_problems(nets, stores, windows) == []


@pytest.mark.parametrize("pieces", [((0, 5000, 1400), (5000, 10000, 1700)), ((0, 5000, 1700), (5000, 10000, 1400))])
def test_farthest_shield_piece_is_reported(pieces):
    segment = db.Polygon(db.Box(0, 1000, 10000, 1200))
    ground = db.Region()
    for left, right, bottom in pieces:
        ground.insert(db.Box(left, bottom, right, bottom + 200))
    foreign = db.Region(db.Box(0, -100, 10000, 100))
    distance, problem = structure.nearest(segment, "above", foreign, ground)
    print(pieces, "above", distance, problem)
    assert problem is None and distance == 500


def test_other_net_under_a_stepped_shield_fails():
    segment = db.Polygon(db.Box(0, 1000, 10000, 1200))
    ground = db.Region()
    ground.insert(db.Box(0, 1500, 5000, 1700))
    ground.insert(db.Box(4000, 1700, 10000, 2300))
    ground.merge()
    foreign = db.Region(db.Box(6000, 1600, 8000, 1650))
    distance, problem = structure.nearest(segment, "above", foreign, ground)
    print("stepped shield", distance, problem)
    assert distance is None and "another net lies above at 0.400 um, nearer than vss at 0.500 um" in problem


def test_vertical_clock_looks_left_and_right():
    # Join the two vss columns below the clock's reach
    boxes = [("Metal2", 0, 0, 200, 10000), ("Metal2", 500, -3000, 700, 10000), ("Metal2", 1000, 0, 1200, 10000),
             ("Metal2", 1500, -3000, 1700, 10000), ("Metal2", 500, -3000, 1700, -2800)]
    texts = [("Metal2", "store", 100, 50), ("Metal2", "vss", 600, 50), ("Metal2", "read_b", 1100, 50)]
    layout = drawn(boxes, texts)
    nets = Nets(layout)
    stores = {"store_b": next(net for net in nets.circuit.each_net() if net.name == "store")}
    assert shield_problems(nets, stores) == []
    layout = drawn(boxes[:3], texts)
    nets = Nets(layout)
    stores = {"store_b": next(net for net in nets.circuit.each_net() if net.name == "store")}
    problems = shield_problems(nets, stores)
    assert len(problems) == 1 and "no vss neighbour right" in problems[0]


# Drawn cases of the TopMetal2 plate rule, on a MIM of 4 um by 3 um

CAPACITOR = (10000, 10000, 14000, 13000)


def plate_problems(boxes, texts=()):
    layout = drawn(boxes, texts)
    problems = structure.check_plate(layout, Nets(layout))
    print(problems)
    return problems


@pytest.mark.parametrize("short, passes", [(0, True), (5, False)])
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_plate_one_step_short_fails(side, short, passes):
    left, bottom, right, top = CAPACITOR
    left += short if side == "left" else 0
    bottom += short if side == "bottom" else 0
    right -= short if side == "right" else 0
    top -= short if side == "top" else 0
    problems = plate_problems([("MIM", *CAPACITOR), ("TopMetal2", left, bottom, right, top)],
                              [("TopMetal2", "vss", left + 100, bottom + 100)])
    assert (problems == []) == passes
    if not passes:
        area = "0.015000" if side in ("left", "right") else "0.020000"
        assert len(problems) == 1
        assert problems[0].startswith("MIM at (10.000, 10.000; 14.000, 13.000) um is not under the TopMetal2 vss "
                                      f"plate, {area} um2 uncovered")
        assert "under no TopMetal2" in problems[0]


@pytest.mark.parametrize("label, owner", [("col", "net col"), (None, "an unlabelled net")])
def test_plate_off_vss_fails(label, owner):
    # Give vss a TopMetal2 shape of its own, away from the capacitor
    boxes = [("MIM", *CAPACITOR), ("TopMetal2", 9000, 9000, 15000, 14000), ("TopMetal2", 0, 0, 3000, 3000)]
    texts = [("TopMetal2", "vss", 100, 100)]
    if label:
        texts.append(("TopMetal2", label, 9100, 9100))
    problems = plate_problems(boxes, texts)
    assert len(problems) == 1
    assert problems[0].startswith("MIM at (10.000, 10.000; 14.000, 13.000) um is not under the TopMetal2 vss plate, "
                                  "12.000000 um2 uncovered")
    assert f"under TopMetal2 of {owner}" in problems[0]


def test_layout_without_topmetal2_fails():
    layout = drawn([("MIM", *CAPACITOR), ("Metal5", *CAPACITOR)], [("Metal5", "vss", 10100, 10100)])
    assert layout.find_layer(*LAYERS["TopMetal2"]) is None
    problems = structure.check_plate(layout, Nets(layout))
    print(problems)
    assert len(problems) == 1
    assert problems[0].startswith("MIM at (10.000, 10.000; 14.000, 13.000) um is not under the TopMetal2 vss plate")
    assert "the layout has no TopMetal2" in problems[0]


def test_layout_without_mim_fails():
    problems = plate_problems([("TopMetal2", *CAPACITOR)], [("TopMetal2", "vss", 10100, 10100)])
    assert problems == ["no MIM found, so the TopMetal2 plate rule has no capacitor to hold"]


def test_vss_label_on_two_nets_fails():
    boxes = [("MIM", *CAPACITOR), ("TopMetal2", *CAPACITOR), ("TopMetal2", 0, 0, 3000, 3000)]
    texts = [("TopMetal2", "vss", 100, 100), ("TopMetal2", "vss", 10100, 10100)]
    problems = plate_problems(boxes, texts)
    assert any("vss label sits on 2 separate nets" in problem for problem in problems)


@pytest.mark.parametrize("order", [("left", "right"), ("right", "left")])
@pytest.mark.parametrize("covered", ["left", "right"])
def test_uncovered_one_of_two_mims_is_reported(covered, order):
    boxes = {"left": (0, 0, 4000, 3000), "right": (10000, 0, 14000, 3000)}
    bare = "right" if covered == "left" else "left"
    plate = boxes[covered]
    problems = plate_problems([("MIM", *boxes[name]) for name in order] + [("TopMetal2", *plate)],
                              [("TopMetal2", "vss", plate[0] + 100, plate[1] + 100)])
    expected = structure.box_text(db.Box(*boxes[bare]))
    assert len(problems) == 1
    assert problems[0].startswith(f"MIM at {expected} is not under the TopMetal2 vss plate, 12.000000 um2 uncovered")


# Drawn cases of the neighbour rule, on a pixel 15 um tall whose outline is drawn on NWell

LOW = (0, 1000, 10080, 3000)
HIGH = (0, 9000, 10080, 11000)
TOP_SHIELD = (-100, 12500, 10180, 14000)


def neighbour_problems(plates, shields=((TOP_SHIELD, "vss"),)):
    """Run the neighbour rule on labelled TopMetal1 plates and shields, each given as (box, net)."""
    boxes = [("NWell", -1000, 0, 12000, 15000)]
    texts = []
    for box, net in list(plates) + list(shields):
        boxes.append(("TopMetal1", *box))
        if net:
            texts.append(("TopMetal1", net, box[0] + 100, box[1] + 100))
    layout = drawn(boxes, texts)
    nets = Nets(layout)
    stores = {name: next(net for net in nets.circuit.each_net() if net.name == name) for name in ("store_a", "store_b")}
    problems = structure.check_neighbours(layout, nets, stores)
    print(problems)
    return problems


ORDERS = [("store_a", "store_b"), ("store_b", "store_a")]


@pytest.mark.parametrize("lower, upper", ORDERS)
def test_top_shield_over_the_whole_overlap_passes(lower, upper):
    assert neighbour_problems([(LOW, lower), (HIGH, upper)]) == []


@pytest.mark.parametrize("lower, upper", ORDERS)
@pytest.mark.parametrize("left, right, bare", [(0, 10080, None), (10, 10080, "0.000 to 0.010"),
                                               (0, 10070, "10.070 to 10.080")])
def test_top_shield_short_at_one_end_fails(lower, upper, left, right, bare):
    problems = neighbour_problems([(LOW, lower), (HIGH, upper)], [((left, 12500, right, 14000), "vss")])
    if bare is None:
        assert problems == []
        return
    assert problems == [
        f"{upper} faces {lower} of the pixel above across the top edge over 0.010 um with no vss TopMetal1 "
        f"between, at x = {bare} um, between y = 11.000 and 16.000 um",
        f"{lower} faces {upper} of the pixel below across the bottom edge over 0.010 um with no vss TopMetal1 "
        f"between, at x = {bare} um, between y = -4.000 and 1.000 um",
    ]


@pytest.mark.parametrize("lower, upper", ORDERS)
def test_missing_top_shield_fails(lower, upper):
    problems = neighbour_problems([(LOW, lower), (HIGH, upper)], [])
    assert len(problems) == 2
    assert problems[0].startswith(f"{upper} faces {lower} of the pixel above across the top edge over 10.080 um "
                                  "with no vss TopMetal1 between")


@pytest.mark.parametrize("start, passes", [(5000, True), (4990, False)])
def test_neighbour_plate_without_x_overlap_passes(start, passes):
    # Part each plate from its own copy with a vss bar between the two plates
    plates = [((0, 1000, 5000, 3000), "store_a"), ((start, 9000, 10000, 11000), "store_b")]
    problems = neighbour_problems(plates, [((-100, 5000, 10100, 6000), "vss")])
    assert (problems == []) == passes
    if not passes:
        assert problems[0].startswith("store_b faces store_a of the pixel above across the top edge over 0.010 um")


@pytest.mark.parametrize("net", ["col", None])
def test_shield_on_another_net_fails(net):
    problems = neighbour_problems([(LOW, "store_a"), (HIGH, "store_b")], [(TOP_SHIELD, net)])
    assert len(problems) == 2
    assert problems[0].startswith("store_b faces store_a of the pixel above across the top edge over 10.080 um")


def test_plates_touching_across_the_edge_fail():
    problems = neighbour_problems([((0, 0, 10080, 2000), "store_a"), ((0, 13000, 10080, 15000), "store_b")],
                                  [((-100, 5000, 10180, 6000), "vss")])
    assert len(problems) == 2
    assert problems[0].startswith("store_b faces store_a of the pixel above across the top edge over 10.080 um")
    assert "between y = 15.000 and 15.000 um" in problems[0]


def test_storage_net_without_topmetal1_fails():
    layout = drawn([("NWell", -1000, 0, 12000, 15000), ("TopMetal1", *LOW), ("Metal5", *HIGH)],
                   [("TopMetal1", "store_a", 100, 1100), ("Metal5", "store_b", 100, 9100)])
    nets = Nets(layout)
    stores = {name: next(net for net in nets.circuit.each_net() if net.name == name) for name in ("store_a", "store_b")}
    with pytest.raises(structure.Failure, match="store_b has no TopMetal1"):
        structure.check_neighbours(layout, nets, stores)


def test_empty_top_cell_fails():
    layout = drawn([])
    with pytest.raises(structure.Failure, match="pitch can't be told"):
        structure.check_neighbours(layout, None, {})


def test_clean_layout_shields_its_neighbours(clean):
    layout = read(clean)
    nets = Nets(layout)
    _, _, storage = structure.read_sidecar(structure.sidecar_path(clean))
    stores = structure.storage_nets(layout, nets, storage)
    assert structure.check_neighbours(layout, nets, stores) == []


def test_top_shield_fault_is_caught(tmp_path):
    gds = faulted(FAULTS / "top_shield_missing.patch", tmp_path)
    status, output = run_check("build/gds/dual_memory.gds", cwd=tmp_path)
    assert status == 1
    assert "store_b faces store_a of the pixel above across the top edge" in output
    assert "store_a faces store_b of the pixel below across the bottom edge" in output
