"""Switch and dummy tests"""

import klayout.db as db
import pytest

from baymem.cells.dual_memory import FINGER, SERIES
from baymem.cells.primitives import switch_dummy as cell
from baymem.devices import Mos
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Box, Drawing, Side
from baymem.layout.mos import strips
from baymem.primitives.switch_dummy import check_pair, riser_pads, switch_dummy
from baymem.tech import LAYERS, TEXT_DATATYPE
from baymem.tech.grids import pad_half, via_shapes

NMOS = "sg13_lv_nmos"
SWITCH = Mos(NMOS, 0.3, 0.13, 2)
DUMMY = Mos(NMOS, 0.15, 0.13, 1)
NETS = {"store": "store", "mid": "mid", "clock": "clock", "clock_n": "clock_n"}


def gate_boxes(inst):
    return sorted((Box.of(pin.xy) for name, pin in inst.pins.items() if name.startswith("G")), key=lambda b: b.left)


def test_dummy_is_exactly_half_the_switch():
    drawing = Drawing("pair_probe")
    pair = switch_dummy(drawing, SWITCH, DUMMY, 0, 0, NETS)
    switch_gates = gate_boxes(pair["switch"])
    dummy_gates = gate_boxes(pair["dummy"])
    print("switch gates", switch_gates, "dummy gates", dummy_gates)

    # Compare finger counts and each drawn gate's width and length
    assert len(switch_gates) == 2 * len(dummy_gates)
    shapes = {(box.width, box.height) for box in switch_gates + dummy_gates}
    assert len(shapes) == 1

    # Compare the drawn active widths under the gates
    switch_params, dummy_params = pair["switch"].params, pair["dummy"].params
    assert float(switch_params["w"][:-1]) == 2 * float(dummy_params["w"][:-1])
    assert switch_params["l"] == dummy_params["l"]


@pytest.mark.parametrize("axis", [6000, 9000, 6005])
def test_windows_mirror_exactly(axis):
    drawing = Drawing("pair_probe")
    a = switch_dummy(drawing, SWITCH, DUMMY, 0, 0, NETS, window_to=3000)
    b = switch_dummy(drawing, SWITCH, DUMMY, 0, 0, NETS, side=Side(axis), window_to=3000,
                     names=("switch_b", "dummy_b"))
    print("window A", a["window"], "window B", b["window"])
    assert b["window"].left == 2 * axis - a["window"].right
    assert b["window"].right == 2 * axis - a["window"].left
    assert (b["window"].bottom, b["window"].top) == (a["window"].bottom, a["window"].top)


def test_window_holds_both_gates_and_contacts():
    drawing = Drawing("pair_probe")
    pair = switch_dummy(drawing, SWITCH, DUMMY, 0, 0, NETS, window_to=3000)
    window = pair["window"]
    for box in gate_boxes(pair["switch"]) + gate_boxes(pair["dummy"]) + [pair["clock"], pair["clock_n"]]:
        assert window.left <= box.left and box.right <= window.right and box.top <= window.top
    assert window.top == 3000


@pytest.mark.parametrize("side", [Side(), Side(6005)])
def test_window_covers_the_riser_pads_on_both_gates(side):
    drawing = Drawing("pair_probe")
    pair = switch_dummy(drawing, SWITCH, DUMMY, 0, 0, NETS, side=side, window_to=3000)
    window = pair["window"]
    print("window", window)

    # Draw a Metal1 to Metal3 stack on each gate contact as the cell does
    for contact in (pair["clock"], pair["clock_n"]):
        for cut in ("Via1", "Via2"):
            for shape in via_shapes(cut, (contact.center_x, contact.center_y)):
                pad = Box.of(shape.xy)
                print(cut, shape.layer[0], pad)
                assert window.left <= pad.left and pad.right <= window.right
                assert window.bottom <= pad.bottom and pad.top <= window.top


@pytest.mark.parametrize("contact", [Box(1000, 500, 1300, 800), Box(1000, 500, 1301, 801)])
def test_riser_pads_round_outward_about_the_exact_centre(contact):
    pads = riser_pads(contact)
    print(contact, pads)
    assert pads.left + pads.right >= contact.left + contact.right - 1
    assert pads.left + pads.right <= contact.left + contact.right + 1
    assert pads.width == 2 * pad_half("Metal2") + (contact.left + contact.right) % 2
    assert pads.height == 2 * pad_half("Metal2") + (contact.bottom + contact.top) % 2


@pytest.mark.parametrize("switch, dummy, message", [
    (Mos(NMOS, 0.45, 0.13, 3), DUMMY, "even finger count"),
    (SWITCH, Mos(NMOS, 0.3, 0.13, 2), "half of 2"),
    (SWITCH, Mos(NMOS, 0.2, 0.13, 1), "width and length"),
    (SWITCH, Mos(NMOS, 0.15, 0.15, 1), "width and length"),
    (SWITCH, Mos("sg13_lv_pmos", 0.15, 0.13, 1), "device type"),
])
def test_bad_pairs_are_refused(switch, dummy, message):
    print(f"refusing switch {switch} with dummy {dummy}")
    with pytest.raises(ValueError, match=message):
        check_pair(switch, dummy)


def test_pair_needs_sized_devices():
    with pytest.raises(TypeError):
        check_pair(SWITCH, (0.15, 0.13))


@pytest.mark.parametrize("change, message", [
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"nets": {"store": "store", "mid": "mid", "clock": "clock"}}, "no clock_n"),
    ({"nets": {**NETS, "mid": ""}}, "no mid"),
    ({"switch": Mos(NMOS, 0.45, 0.13, 3)}, "even finger count"),
    ({"dummy": Mos(NMOS, 0.3, 0.13, 2)}, "half of 2"),
    ({"left": 3}, "off the 5 nm placement grid"),
])
def test_bad_calls_are_refused(change, message):
    given = {"switch": SWITCH, "dummy": DUMMY, "left": 0, "bottom": 0, "nets": NETS, **change}
    print(f"refusing a pair with {change}")
    with pytest.raises(ValueError, match=message):
        switch_dummy(Drawing("pair_probe"), **given)


@pytest.fixture(scope="module")
def signed_off():
    print("drawing the switch_dummy cell")
    built = cell.build()
    return built, built.drawing.layout()


def test_cell_uses_the_memory_switch_and_dummy():
    sizes = {device.name: device.device for device in cell.devices()}
    print("cell devices", sizes)
    assert sizes == {"switch": SERIES, "dummy": FINGER}


def test_cell_dummy_is_half_the_switch_in_drawn_gates(signed_off):
    built, layout = signed_off
    top = layout.top_cell()
    gates = (db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
             & db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))).merged()

    # Sort the drawn gates by the device box that holds them
    found = {}
    for name in ("switch", "dummy"):
        box = db.Box(*map(int, built.drawing.design.instances[name].bbox.flatten()))
        found[name] = [polygon.bbox() for polygon in (gates & db.Region(box)).each()]
    print("drawn gates", found)

    # Compare the counts and the size of every gate
    assert len(found["switch"]) == 2 * len(found["dummy"]) == 2
    sizes = {(box.width(), box.height()) for boxes in found.values() for box in boxes}
    assert sizes == {(round(SERIES.l * 1000), round(SERIES.finger_width * 1000))}


def test_cell_labels_every_port(signed_off):
    _, layout = signed_off
    top = layout.top_cell()
    texts = {shape.text_string for shape in top.shapes(layout.layer(LAYERS["Metal1"][0], TEXT_DATATYPE)).each()
             if shape.is_text()}
    print("labels", sorted(texts))
    assert texts == set(cell.PORTS)


def test_cell_boundary_is_the_whole_cell(signed_off):
    built, layout = signed_off
    print("boundary", built.boundary, "drawn", layout.top_cell().bbox())
    assert layout.top_cell().bbox() == built.boundary.klayout()


def test_cell_dummy_strips_sit_on_store(signed_off):
    built, layout = signed_off
    nets = Nets(layout)

    # Read the net under the middle of each diffusion strip of both devices
    found = {}
    for name in ("switch", "dummy"):
        found[name] = [nets.at("Metal1", box.center_x / 1000, box.center_y / 1000)
                       for _, box in sorted(strips(built.drawing.design.instances[name]).items())]
    print("strip nets", found)

    # Hold both dummy strips on store, and the switch between mid and store
    assert found["dummy"] == ["store", "store"]
    assert sorted(set(found["switch"])) == ["mid", "store"]
