"""Metal coverage tests"""

import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from baymem.layout.coverage import FILLER_DATATYPE, LIMITS, SLIT_DATATYPE, coverage
from baymem.layout.drawing import Box
from baymem.tech import KIT, LAYERS

AREA = Box(0, 0, 10000, 10000)

# Rule names of the limits as the kit's rule table spells them
KIT_KEYS = {"M1.k": "M1_k", "Mn.k": "Mn_k", "MFil.k": "MFil_k", "TM1.d": "TM1_d", "TM2.d": "TM2_d"}


def plate(layer, width, datatype=None, outside=False):
    """A layout with one metal plate of the given width across AREA, and another outside it when asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    number, drawing = LAYERS[layer]
    shapes = top.shapes(layout.layer(number, drawing if datatype is None else datatype))
    shapes.insert(db.Box(0, 0, width, AREA.top))
    if outside:
        shapes.insert(db.Box(AREA.right, 0, AREA.right + 5000, AREA.top))
    return layout


@pytest.mark.parametrize("layer, rule", [("Metal5", "MFil.k"), ("TopMetal2", "TM2.d")])
def test_plate_at_and_past_the_limit(layer, rule):
    limit = LIMITS[rule]
    at = coverage(plate(layer, round(limit * AREA.width)), layer, AREA)
    past = coverage(plate(layer, round(limit * AREA.width) + 10), layer, AREA)
    print(f"{layer}: {100 * at:.2f} % at {rule}, {100 * past:.2f} % one step past it")
    assert at == pytest.approx(limit) and at <= limit
    assert past > limit


def test_filler_counts_and_slits_are_taken_away():
    layout = plate("Metal5", 6000)
    top = layout.top_cell()
    number, _ = LAYERS["Metal5"]
    top.shapes(layout.layer(number, FILLER_DATATYPE)).insert(db.Box(6000, 0, 7000, AREA.top))
    top.shapes(layout.layer(number, SLIT_DATATYPE)).insert(db.Box(0, 0, 500, AREA.top))
    measured = coverage(layout, "Metal5", AREA)
    print(f"6 um drawn, 1 um filler, 0.5 um slit: {100 * measured:.1f} %")
    assert measured == pytest.approx(0.65)


def test_metal_outside_the_area_is_not_counted():
    measured = coverage(plate("TopMetal2", 3000, outside=True), "TopMetal2", AREA)
    print(f"3 um inside, 5 um outside: {100 * measured:.1f} %")
    assert measured == pytest.approx(0.3)


def test_missing_or_garbled_input_fails():
    print("no layout, an empty layout, an unknown layer and no area")
    with pytest.raises(ValueError, match="no layout"):
        coverage(None, "Metal5", AREA)
    with pytest.raises(ValueError, match="no layout"):
        coverage(db.Layout(), "Metal5", AREA)
    with pytest.raises(ValueError, match="no coverage rule"):
        coverage(plate("Metal5", 1000), "Metal9", AREA)
    with pytest.raises(ValueError, match="no area"):
        coverage(plate("Metal5", 1000), "Metal5", None)


def test_limits_are_the_kit_values():
    table = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    rules = json.loads(table.read_text())["drc_rules"]
    for rule, key in KIT_KEYS.items():
        print(f"{rule}: {100 * LIMITS[rule]:.0f} % here, {100 * float(rules[key]):.0f} % in {table.name}")
        assert LIMITS[rule] == pytest.approx(float(rules[key]))
