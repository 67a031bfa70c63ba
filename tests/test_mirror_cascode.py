"""Cascode mirror tests"""

import pytest

from baymem.devices import Mos
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Drawing
from baymem.netlist import Circuit
from baymem.primitives.mirror_cascode import interleaved, mirror_cascode, mirror_devices
from test_pair_interdigitated import channels, region

NMOS = "sg13_lv_nmos"
NETS = {"input": "input", "output": "output", "vcas": "vcas", "vss": "vss"}
LOWER = Mos(NMOS, 1.0, 2.0, 4)
UPPER = Mos(NMOS, 2.0, 0.5, 4)


def labelled_mirror(ratio, lower=LOWER, upper=UPPER):
    """A mirror drawn alone with its ports and inner nets labelled, as a layout."""
    drawing = Drawing("mirror_probe")
    mirror = mirror_cascode(drawing, lower, upper, 0, 0, NETS, ratio)
    low, high = mirror["lower"], mirror["upper"]
    drawing.label("input", "Metal1", high["drains"]["input"])
    drawing.label("output", "Metal1", high["drains"]["output"])
    drawing.label("vcas", "Metal1", high["gates"]["vcas"])
    drawing.label("vss", "Metal2", mirror["vss"])
    drawing.label("input_inner", "Metal1", low["drains"]["input_inner"])
    drawing.label("output_inner", "Metal1", low["drains"]["output_inner"])
    return mirror, drawing.layout()


def terminals(layout):
    """Each drawn gate with the nets of its poly and of the strips on either side."""
    nets = Nets(layout)
    diffusion = (region(layout, "Activ") - region(layout, "GatPoly")).merged()
    pieces = [polygon.bbox() for polygon in diffusion.each()]
    found = []
    # Match strips by their edge on the gate, since the PCell widens narrow diffusion at its contacts
    def beside(box, edge, side):
        return next(piece for piece in pieces if getattr(piece, side) == edge and piece.bottom <= box.bottom
                    and box.top <= piece.top)

    for gate, box in channels(layout):
        left, right = beside(box, box.left, "right"), beside(box, box.right, "left")
        sides = {nets.at("Metal1", piece.center().x / 1000, piece.center().y / 1000) for piece in (left, right)}
        found.append((gate, sides, box))
    return found


def drawn_width(found, gate, drain):
    """Gate width in nm of the fingers on a gate net with a strip on a drain net."""
    return sum(box.height for net, sides, box in found if net == gate and drain in sides)


@pytest.mark.parametrize("ratio", [1, 2])
def test_netlist_holds_four_devices(ratio):
    made = Circuit("mirror_probe", tuple(NETS))
    for device in mirror_devices(LOWER, UPPER, ratio, NETS):
        made.add(device)
    lines = [line for line in made.text().splitlines() if line.startswith("X")]
    print("\n".join(lines))
    assert [line.split()[0] for line in lines] == ["Xm1", "Xm2", "Xm3", "Xm4"]

    # Check the output devices ratio times the input ones, and the input on the lower gates
    m1, m2, m3, m4 = mirror_devices(LOWER, UPPER, ratio, NETS)
    assert m2.device.w == pytest.approx(ratio * m1.device.w) and m2.device.l == m1.device.l
    assert m4.device.w == pytest.approx(ratio * m3.device.w) and m4.device.l == m3.device.l
    assert m1.net["g"] == m2.net["g"] == m3.net["d"] == "input"
    assert m3.net["g"] == m4.net["g"] == "vcas"


@pytest.mark.parametrize("ratio", [1, 2, 3])
def test_drawn_output_is_ratio_times_the_input(ratio):
    mirror, layout = labelled_mirror(ratio)
    found = terminals(layout)
    lower_in, lower_out = drawn_width(found, "input", "input_inner"), drawn_width(found, "input", "output_inner")
    upper_in, upper_out = drawn_width(found, "vcas", "input"), drawn_width(found, "vcas", "output")
    print(f"ratio {ratio}: lower row {mirror['pattern']}, gate widths input {lower_in} nm output {lower_out} nm, "
          f"cascodes {upper_in} nm and {upper_out} nm")
    assert lower_in == round(LOWER.w * 1000) and upper_in == round(UPPER.w * 1000)
    assert lower_out == ratio * lower_in
    assert upper_out == ratio * upper_in


@pytest.mark.parametrize("ratio", [1, 2])
def test_cascode_gates_are_joined_and_the_input_drives_the_lower_gates(ratio):
    mirror, layout = labelled_mirror(ratio)
    found = terminals(layout)
    rows = sorted({box.bottom for _, _, box in found})
    lower = [(gate, sides) for gate, sides, box in found if box.bottom == rows[0]]
    upper = [(gate, sides) for gate, sides, box in found if box.bottom == rows[1]]
    print(f"ratio {ratio}: lower gates {sorted({gate for gate, _ in lower})}, "
          f"upper gates {sorted({gate for gate, _ in upper})}")

    # Check the gates of each row, dummies left out, on one net
    assert {gate for gate, sides in upper if len(sides) == 2} == {"vcas"}
    assert {gate for gate, sides in lower if len(sides) == 2} == {"input"}

    # Check each cascode on its own lower drain
    assert {frozenset(sides) for gate, sides in upper if gate == "vcas"} == {
        frozenset({"input", "input_inner"}), frozenset({"output", "output_inner"})}


def test_signed_off_cell_joins_its_cascode_gates_on_vcas():
    from baymem.cells.primitives import mirror_cascode as cell
    found = channels(cell.build().drawing.layout())
    top = max(box.bottom for _, box in found)
    gates = [gate for gate, box in found if box.bottom == top]
    print(f"cell {cell.NAME}: cascode row gates {gates}")

    # Check every cascode finger on vcas, the two dummies of each diffusion on their unlabelled sources
    assert gates.count("vcas") == cell.UPPER.fingers * (1 + cell.RATIO)
    assert len(gates) - gates.count("vcas") == 4


@pytest.mark.parametrize("counts, expected", [
    ({"I": 2, "O": 2}, "IOOI"),
    ({"O": 2, "I": 2}, "OIIO"),
    ({"I": 2, "O": 4}, "OIOOIO"),
    ({"O": 4, "I": 2}, "OIOOIO"),
    ({"I": 1, "O": 2}, "OIO"),
    ({"I": 1, "O": 1}, "IO"),
])
def test_interleaving_spreads_each_device(counts, expected):
    pattern = interleaved(counts)
    print(counts, pattern)
    assert pattern == expected
    assert {name: pattern.count(name) for name in counts} == counts


@pytest.mark.parametrize("ratio", [0, -1, 1.5, True, "2"])
def test_bad_ratios_are_refused(ratio):
    print(f"refusing ratio {ratio!r}")
    with pytest.raises(ValueError, match="whole number"):
        mirror_cascode(Drawing("mirror_probe"), LOWER, UPPER, 0, 0, NETS, ratio)
    with pytest.raises(ValueError, match="whole number"):
        mirror_devices(LOWER, UPPER, ratio, NETS)


@pytest.mark.parametrize("lower, upper, message", [
    (Mos(NMOS, 1.5, 2.0, 3), UPPER, "even finger count"),
    (LOWER, Mos(NMOS, 0.5, 0.5, 1), "even finger count"),
    (Mos("sg13_lv_pmos", 1.0, 2.0, 4), UPPER, "give an sg13_lv_nmos"),
])
def test_bad_devices_are_refused(lower, upper, message):
    print(f"refusing {lower} under {upper}")
    with pytest.raises(ValueError, match=message):
        mirror_cascode(Drawing("mirror_probe"), lower, upper, 0, 0, NETS)


def test_wrong_kit_is_refused():
    print("refusing kit nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mirror_cascode(Drawing("mirror_probe"), LOWER, UPPER, 0, 0, NETS, kit="nokit")


def test_signed_off_cell_labels_every_port():
    from baymem.cells.primitives import mirror_cascode as cell
    built = cell.build()
    labels = Nets(built.drawing.layout()).labels()
    print(f"{cell.NAME}: ports {cell.PORTS}, labels {labels}")
    assert built.drawing.name == cell.NAME
    assert sorted(labels) == sorted(cell.PORTS) == sorted(cell.circuit().ports)
    assert len(cell.devices()) == 4
