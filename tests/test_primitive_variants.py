"""Primitive size variant tests"""

import re
import tomllib
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from baymem.cells import primitives
from baymem.cells.primitives import ring_ptap as ring_ptap_cell
from baymem.cells.primitives.variants import VARIANTS
from baymem.layout.connectivity import Nets
from baymem.layout.drawing import Box, Drawing
from baymem.layout.export import to_layout
from baymem.primitives.ring_nwell import ENCLOSURE, ring_nwell
from baymem.primitives.ring_ptap import cut_margins, ring_ptap, side_pieces
from baymem.tech import LAYERS, RULES

ROOT = Path(__file__).resolve().parents[1]
BY_NAME = {variant.NAME: variant for variant in VARIANTS}

# Devices that each variant's netlist must hold, as written on each device line
PAIR_MIN = "sg13_lv_nmos w=0.3u l=0.13u ng=2"
PAIR_LONG = "sg13_lv_nmos w=2u l=10u ng=4"
PAIR_WIDE = "sg13_lv_nmos w=30u l=0.5u ng=6"
CENTROID_MIN = "sg13_lv_nmos w=0.6u l=0.13u ng=4"
CENTROID_TWELVE = "sg13_lv_nmos w=6u l=0.5u ng=12"
GUARDED_N = "sg13_lv_nmos w=0.15u l=0.13u ng=1"
GUARDED_P = "sg13_lv_pmos w=0.15u l=0.13u ng=1"
ASKED = {
    "pair_interdigitated_min": {"a": PAIR_MIN, "b": PAIR_MIN},
    "pair_interdigitated_long": {"a": PAIR_LONG, "b": PAIR_LONG},
    "pair_interdigitated_wide": {"a": PAIR_WIDE, "b": PAIR_WIDE},
    "pair_centroid_min": {"a": CENTROID_MIN, "b": CENTROID_MIN},
    "pair_centroid_twelve": {"a": CENTROID_TWELVE, "b": CENTROID_TWELVE},
    "mirror_cascode_ratio2": {"m1": "sg13_lv_nmos w=0.5u l=1u ng=2", "m2": "sg13_lv_nmos w=1u l=1u ng=4",
                              "m3": "sg13_lv_nmos w=1u l=0.5u ng=2", "m4": "sg13_lv_nmos w=2u l=0.5u ng=4"},
    "mirror_cascode_ratio3": {"m1": "sg13_lv_nmos w=0.3u l=0.13u ng=2", "m2": "sg13_lv_nmos w=0.9u l=0.13u ng=6",
                              "m3": "sg13_lv_nmos w=0.3u l=0.13u ng=2", "m4": "sg13_lv_nmos w=0.9u l=0.13u ng=6"},
    "mim_pair_min": {"ca": "cap_cmim w=1.14u l=1.15u", "cb": "cap_cmim w=1.14u l=1.15u"},
    "mim_pair_tall": {"ca": "cap_cmim w=3u l=6u", "cb": "cap_cmim w=3u l=6u"},
    "mim_pair_long": {"ca": "cap_cmim w=12u l=5u", "cb": "cap_cmim w=12u l=5u"},
    "mim_pair_wide": {"ca": "cap_cmim w=11u l=11u", "cb": "cap_cmim w=11u l=11u"},
    "switch_dummy_four": {"switch": "sg13_lv_nmos w=0.6u l=0.13u ng=4", "dummy": "sg13_lv_nmos w=0.3u l=0.13u ng=2"},
    "ring_ptap_wide": {"guarded": GUARDED_N},
    "ring_nwell_tall": {"guarded": GUARDED_P},
}

# Ring insides asked for, in nm
INSIDES = {"ring_ptap_wide": (24000, 8000), "ring_nwell_tall": (10000, 24000)}

# Cut layer of the kit
CONT = LAYERS["Cont"]


def device_lines(text):
    """Each device line of a netlist as its name and the model and sizes after the nodes."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"X(\w+) (?:\w+ )+?((?:sg13_lv_[np]mos|cap_cmim) .*)", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


@lru_cache(maxsize=None)
def built(name):
    """A variant drawn once for the tests that read its layout."""
    return BY_NAME[name].build()


def cut_spaces(layout):
    """Pairs of cuts closer than Cnt.b in a layout."""
    cuts = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*CONT))).merged()
    return cuts.space_check(RULES["Cont.space"]).count()


def taps(layout):
    """Number of tap PCells placed in a layout."""
    return sum(1 for inst in layout.top_cell().each_inst() if inst.cell.name.startswith(("ntap1", "ptap1")))


def test_every_variant_is_asked_for_here():
    print(f"variants: {len(VARIANTS)}, {', '.join(BY_NAME)}")
    assert sorted(BY_NAME) == sorted(ASKED)
    assert len(BY_NAME) == len(VARIANTS)


def test_variants_stay_out_of_the_primitive_names():
    print("variants: none named as a primitive, each named after one")
    for name in BY_NAME:
        assert name not in primitives.NAMES
        assert any(name.startswith(f"{primitive}_") for primitive in primitives.NAMES)


@pytest.mark.parametrize("name", sorted(ASKED))
def test_netlist_holds_the_sizes_asked_for(name, tmp_path):
    variant = BY_NAME[name]
    path = variant.circuit().write(tmp_path / f"{name}.spice", "tests/test_primitive_variants.py")
    text = path.read_text()
    lines = device_lines(text)
    print(f"{name}: {len(lines)} devices, {lines}")

    # Check the subcircuit's name and ports
    assert f".subckt {name} {' '.join(variant.PORTS)}" in text

    # Check each asked device, and that every MIM dummy is the inner capacitors' size
    for device, written in ASKED[name].items():
        assert lines.pop(device) == written
    for device, written in lines.items():
        assert device.startswith("cd_") and written == ASKED[name]["ca"]


@pytest.mark.parametrize("name", sorted(ASKED))
def test_labels_name_every_port(name):
    cell = built(name)
    labels = Nets(cell.drawing.layout()).labels()
    box = cell.boundary
    print(f"{name}: {box.width / 1000:.2f} um x {box.height / 1000:.2f} um, labels {sorted(labels)}")
    assert cell.drawing.name == name
    assert sorted(labels) == sorted(BY_NAME[name].PORTS)


def test_centroid_twelve_rows_are_not_palindromes():
    lower = built("pair_centroid_twelve").pair["lower"]
    upper = built("pair_centroid_twelve").pair["upper"]
    print("lower row units", len(lower["drain_strips"]["A"]), "of A")

    # Read each row's pattern from its drain strips, left to right
    patterns = []
    for row in (lower, upper):
        strips = [(box.left, "A") for box in row["drain_strips"]["A"]]
        strips += [(box.left, "B") for box in row["drain_strips"]["B"]]
        patterns.append("".join(name for _, name in sorted(strips)))
    print("rows", patterns)
    assert patterns == ["ABBAAB", "BAABBA"]
    assert patterns[0] != patterns[0][::-1]


@pytest.mark.parametrize("name, ratio", [("mirror_cascode_ratio2", 2), ("mirror_cascode_ratio3", 3)])
def test_mirror_variants_draw_their_ratio(name, ratio):
    pattern = built(name).mirror["pattern"]
    print(f"{name}: lower row {pattern}")
    assert pattern.count("O") == ratio * pattern.count("I")


@pytest.mark.parametrize("name", sorted(INSIDES))
def test_rings_hold_the_box_asked_for(name):
    ring = built(name).ring
    bars = ring["bars"]
    inside = Box(bars[2].right, bars[0].top, bars[3].left, bars[1].bottom)
    if "hole" in ring:
        inside = inside.grown(-ENCLOSURE)
        assert (inside.left, inside.bottom, inside.right, inside.top) == (ring["hole"].left, ring["hole"].bottom,
                                                                          ring["hole"].right, ring["hole"].top)
    print(f"{name}: inside {inside.width} nm x {inside.height} nm")
    assert (inside.width, inside.height) == INSIDES[name]


@pytest.mark.parametrize("inside, message", [((3.0, 2.0), "give a larger box"), ((2.0, 3.0), "give a larger box"),
                                             ((24.005, 8.0), "off the 10 nm grid")])
def test_bad_ring_insides_are_refused(inside, message):
    print(f"ring_ptap cell: inside {inside} um is refused")
    with pytest.raises(ValueError, match=message):
        ring_ptap_cell.Layout("ring_probe", inside=inside).draw()


def test_signoff_lists_every_variant():
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    cells = configuration["library"]["cells"]
    capacitance_only = {entry["name"] for entry in configuration.get("cell", []) if entry.get("parasitics") == "c"}
    print(f"signoff/primitives.toml: {len(cells)} cells, capacitance only {sorted(capacitance_only)}")
    for name in BY_NAME:
        assert name in cells
        assert (name in capacitance_only) == name.startswith("mim_pair")


# Side bars of a 1 um ntap1 ring: an inside of 2.6 um leaves the side's end cuts 100 nm from its
# ends, which with the end bars' 80 nm meets Cnt.b exactly, and one of 2.59 um leaves 95 nm
@pytest.mark.parametrize("height, pieces", [(2600, 4), (2590, 6)])
def test_ntap_side_bar_is_split_just_past_cnt_b(height, pieces):
    drawing = Drawing("ring_probe")
    ring = ring_nwell(drawing, Box(0, 0, 3000, height))
    layout = to_layout(drawing.design, {})
    side = ring["bars"][2]
    margins = cut_margins("ntap1", side), cut_margins("ntap1", ring["bars"][0])
    print(f"inside height {height} nm: side margins {margins[0]}, end margins {margins[1]}, {taps(layout)} taps")
    assert taps(layout) == pieces
    assert cut_spaces(layout) == 0

    # Check that the split bars still close one active loop
    active = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    assert active.count() == 1 and next(active.each()).holes() == 1


def test_ntap_rings_keep_cnt_b_over_a_cut_pitch():
    print("ntap1 rings: insides 3 um to 3.34 um tall in 10 nm steps, no cut pair under Cnt.b")
    split = []
    for height in range(3000, 3350, 10):
        drawing = Drawing("ring_probe")
        ring_nwell(drawing, Box(0, 0, 3000, height))
        layout = to_layout(drawing.design, {})
        assert cut_spaces(layout) == 0, f"inside height {height} nm"
        if taps(layout) == 6:
            split.append(height)
    print(f"  split at {split}")
    assert split and len(split) < 35


@pytest.mark.parametrize("width", [780, 1000])
def test_ptap_rings_keep_cnt_b_over_a_cut_pitch(width):
    print(f"ptap1 rings {width} nm wide: insides 2 um to 2.34 um tall in 10 nm steps, no cut pair under Cnt.b")
    for height in range(2000, 2350, 10):
        drawing = Drawing("ring_probe")
        ring_ptap(drawing, Box(0, 0, 2000, height), width=width)
        assert cut_spaces(to_layout(drawing.design, {})) == 0, f"inside height {height} nm"


def test_side_bar_too_short_to_split_is_refused():
    print("side bar: 1 um of 1 um ptap1, which crowds the end bars and can't be split, is refused")
    side, end = Box(0, 1000, 1000, 2000), Box(0, 0, 3000, 1000)
    with pytest.raises(ValueError, match="make the ring's inside taller"):
        side_pieces("ptap1", side, end)


def test_side_bar_that_keeps_cnt_b_stays_whole():
    side, end = Box(0, 1000, 1000, 3600), Box(0, 0, 3000, 1000)
    print("side bar: 2.6 um of 1 um ntap1 keeps Cnt.b and stays one PCell")
    assert side_pieces("ntap1", side, end) == [side]
