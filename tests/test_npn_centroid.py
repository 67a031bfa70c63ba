"""npn centroid tests"""

import klayout.db as db
import pytest

from baymem.cells.primitives import npn_centroid as cell
from baymem.devices import Npn
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Box, Drawing
from baymem.netlist import element
from baymem.primitives.npn_centroid import NETS, npn_centroid
from baymem.tech.pcell import parameters
from baymem.tech.templates import TEMPLATES, drawn, npn_pins

# Emitter window layer of the kit's layer map, read from the drawn layout
EMITTER_WINDOW = (33, 0)
GRID = 5


def drawn_array(left=0, bottom=0):
    """The primitive drawn alone at a corner, each net labelled on a box it returns, as a layout."""
    drawing = Drawing("npn_probe")
    array = npn_centroid(drawing, left, bottom, {name: name for name in NETS})
    drawing.label("base", "Metal1", array["base"][0])
    drawing.label("collector_array", "Metal3", array["collector_array"][0])
    drawing.label("emitter_array", "Metal3", array["emitter_array"][0])
    drawing.label("collector_unit", "Metal3", array["collector_unit"])
    drawing.label("emitter_unit", "Metal3", array["emitter_unit"])
    return array, drawing.layout()


def windows(layout):
    """Every drawn emitter window as a box in nm, with its net read from the emitter metal over it."""
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*EMITTER_WINDOW))).merged()
    nets = Nets(layout)
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        net = nets.at("Metal2", box.center().x / 1000, box.center().y / 1000)
        found.append((Box(box.left, box.bottom, box.right, box.top), net))
    return found


def centroid(boxes):
    """Mean of the box centres in nm, from the exact centres."""
    return (sum((box.left + box.right) / 2 for box in boxes) / len(boxes),
            sum((box.bottom + box.top) / 2 for box in boxes) / len(boxes))


CORNERS = [(0, 0), (1005, -2330)]


def test_template_reads_the_pcell():
    params = parameters(Npn(), "npn13G2")
    cell = drawn("npn13G2", params)
    pins = TEMPLATES["npn13G2"].pins(params)
    print("npn13G2", params, cell.bbox(), {name: (pin.layer[0], Box.of(pin.xy)) for name, pin in pins.items()})

    # Compare the template box and terminals with the generated cell
    assert list(TEMPLATES["npn13G2"].size(params)) == [cell.bbox().width(), cell.bbox().height()]
    assert {name: pin.layer[0] for name, pin in pins.items()} == {"C": "Metal1", "B": "Metal1", "E": "Metal2",
                                                                  "WINDOW": "EmWind"}
    window = Box.of(pins["WINDOW"].xy)
    assert (window.width, window.height) == (70, 900)
    assert Box.of(pins["C"].xy).bottom > window.top > window.bottom > Box.of(pins["B"].xy).top


def test_pin_reader_fails_on_an_unnamed_pin():
    # Copy the PCell's shapes without its texts, as a garbled variant would come
    source = drawn("npn13G2", parameters(Npn(), "npn13G2"))
    layout = db.Layout()
    copy = layout.create_cell("npn_copy")
    copy.copy_tree(source)
    text_layer = layout.find_layer(63, 0)
    if text_layer is not None:
        copy.shapes(text_layer).clear()
    print("reading pins of a copy with its texts removed")
    with pytest.raises(RuntimeError, match="carries no name"):
        npn_pins(copy)


@pytest.mark.parametrize("left, bottom", CORNERS)
def test_nine_npn_with_one_emitter_each(left, bottom):
    array, layout = drawn_array(left, bottom)
    top = layout.top_cell()
    names = [layout.cell(inst.cell_index).name for inst in top.each_inst()]
    print("instances", names)

    # Count the PCells and the drawn emitter windows
    assert len(names) == 9 and all(name.startswith("npn13G2") for name in names)
    assert len(windows(layout)) == 9
    assert len(array["array"]) == 8


@pytest.mark.parametrize("left, bottom", CORNERS)
def test_unit_sits_in_the_centre(left, bottom):
    array, layout = drawn_array(left, bottom)
    found = windows(layout)
    unit = [box for box, net in found if net == "emitter_unit"]
    print("unit window", unit, "array box", array["extent"])
    assert len(unit) == 1

    # Check the unit's window is the middle one in both rows and columns
    xs = sorted({box.center_x for box, _ in found})
    ys = sorted({box.center_y for box, _ in found})
    assert len(xs) == 3 and len(ys) == 3
    assert (unit[0].center_x, unit[0].center_y) == (xs[1], ys[1])


@pytest.mark.parametrize("left, bottom", CORNERS)
def test_centroids_coincide_within_one_grid_step(left, bottom):
    _, layout = drawn_array(left, bottom)
    found = windows(layout)
    unit = centroid([box for box, net in found if net == "emitter_unit"])
    eight = centroid([box for box, net in found if net == "emitter_array"])
    print(f"centroid of the unit {unit}, of the eight {eight} (nm)")
    assert abs(unit[0] - eight[0]) <= GRID
    assert abs(unit[1] - eight[1]) <= GRID


def test_eight_emitters_and_collectors_are_joined():
    array, layout = drawn_array()
    found = windows(layout)
    nets = [net for _, net in found]
    print("emitter nets", nets)

    # Count each net over the windows; a short would merge two labels into one net
    assert nets.count("emitter_array") == 8
    assert nets.count("emitter_unit") == 1

    # Read the collector and base of each PCell from its own pins
    probe = Nets(layout)
    for inst, wanted in [(array["unit"], "unit")] + [(inst, "array") for inst in array["array"]]:
        collector = Box.of(inst.pins["C"].xy)
        base = Box.of(inst.pins["B"].xy)
        got = (probe.at("Metal1", collector.center_x / 1000, collector.center_y / 1000),
               probe.at("Metal1", base.center_x / 1000, base.center_y / 1000))
        print(inst.name, "collector and base on", got)
        assert got == (f"collector_{wanted}", "base")


def test_signed_off_cell_matches_its_netlist():
    made = cell.build()
    layout = made.drawing.layout()
    found = windows(layout)
    labels = Nets(layout).labels()
    print("cell", made.boundary, "labels", labels)

    # Compare the drawn nets with the schematic's devices
    assert sorted(labels) == sorted(cell.PORTS)
    devices = cell.devices()
    assert len(devices) == 9
    assert sum(device.net["e"] == "emitter_unit" for device in devices) == 1
    assert sorted(net for _, net in found) == sorted(device.net["e"] for device in devices)
    assert all(device.net["b"] == "base" and device.net["bn"] == "vss" for device in devices)


def test_npn_line_is_written_as_lvs_reads_it():
    line = element("q_unit", Npn(), c="c", b="b", e="e", bn="vss").line()
    print(line)
    assert line == "Xq_unit c b e vss npn13G2 le=0.9u we=0.07u"


@pytest.mark.parametrize("length, width", [(1.0, 0.07), (0.9, 0.12), (2.5, 0.07), (0.45, 0.07)])
def test_emitters_the_pcell_does_not_draw_are_refused(length, width):
    print(f"refusing an emitter of {length} um x {width} um")
    with pytest.raises(ValueError, match="draws only a 0.9 um x 0.07 um emitter"):
        Npn(length, width)


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        npn_centroid(Drawing("npn_probe"), 0, 0, {name: name for name in NETS}, kit="nokit")


def test_missing_net_is_refused():
    nets = {name: name for name in NETS if name != "emitter_unit"}
    with pytest.raises(ValueError, match="no net given for emitter_unit"):
        npn_centroid(Drawing("npn_probe"), 0, 0, nets)


def test_corner_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        npn_centroid(Drawing("npn_probe"), 1002, 0, {name: name for name in NETS})


def test_array_needs_an_npn():
    with pytest.raises(TypeError, match="needs an Npn"):
        npn_centroid(Drawing("npn_probe"), 0, 0, {name: name for name in NETS}, device=(0.9, 0.07))
