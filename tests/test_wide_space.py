"""Wide-line metal space check tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from baymem import build
from baymem.checks import wide_space
from baymem.tech import LAYERS, WIDE_SPACES
from planting import faulted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
KIT_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Metal5 around the hold capacitor's plate in dual_memory at 198d942, merged, in nm
FILL_198D942 = [(1150, -700), (1150, 11840), (13450, 11840), (13450, 7120), (5190, 7120), (5190, 4300),
                (13450, 4300), (13450, -700)]
HOLD_PLATE_198D942 = (5400, 4510, 11800, 6910)


def write_layout(folder, shapes, name="probe"):
    """Write a one-cell GDS of (layer, polygon or box) shapes and return its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, shape in shapes:
        number, datatype = LAYERS[layer]
        top.shapes(layout.layer(number, datatype)).insert(shape)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run_check(*arguments, cwd=ROOT):
    """Run the check as make does and return its exit status and output."""
    result = subprocess.run([sys.executable, "-m", "baymem.checks.wide_space", *map(str, arguments)], cwd=cwd,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def pair(layer, lower_width, upper_width, space, run, length=5000):
    """Two horizontal lines, one above the other, facing each other over the given run."""
    lower = db.Box(0, 0, length, lower_width)
    upper = db.Box(length - run, lower_width + space, 2 * length - run, lower_width + space + upper_width)
    return [(layer, lower), (layer, upper)]


# Layouts of the project

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every layout drawn from the project as it stands."""
    folder = tmp_path_factory.mktemp("drawn")
    print(f"drawing the layouts into {folder}")
    build.layouts(folder)
    return sorted(folder.glob("*.gds"))


def test_every_layout_of_the_project_passes(drawn):
    names = [path.stem for path in drawn]
    print("layouts:", ", ".join(names))
    assert "dual_memory" in names and "dual_memory_quad" in names
    status, output = run_check(*drawn)
    assert status == 0
    for path in drawn:
        assert f"wide space: PASS {path}" in output


def test_hold_fill_fault_is_caught(tmp_path):
    faulted(FAULTS / "hold_fill_narrow.patch", tmp_path)
    status, output = run_check("build/gds/dual_memory.gds", "build/gds/dual_memory_quad.gds", cwd=tmp_path)
    assert status == 1
    assert "M5.e: 1 place(s) where Metal5 stands under 0.240 um" in output
    assert "least 0.210 um, at (5.295, 5.710) um" in output
    assert "M5.e: 4 place(s) where Metal5 stands under 0.240 um" in output


def test_metal5_of_198d942_around_the_hold_plate_fails(tmp_path):
    fill = db.Polygon([db.Point(x, y) for x, y in FILL_198D942])
    gds = write_layout(tmp_path, [("Metal5", fill), ("Metal5", db.Box(*HOLD_PLATE_198D942))])
    status, output = run_check(gds)
    assert status == 1
    assert "M5.e: 3 place(s)" in output
    assert "least 0.210 um, at (5.295, 5.710), (8.600, 4.405), (8.600, 7.015) um" in output


# Each rule at its limits

LIMITS = [(name, rule) for name, rule in WIDE_SPACES.items()]


@pytest.mark.parametrize("name, rule", LIMITS, ids=[name for name, _ in LIMITS])
def test_space_just_under_the_rule_fails(tmp_path, name, rule):
    wide = rule.width + 5
    gds = write_layout(tmp_path, pair(rule.layer, wide, wide, rule.space - 5, rule.run + 5, rule.run + 5000))
    status, output = run_check(gds)
    assert status == 1
    assert f"{name}: 1 place(s) where {rule.layer} stands under" in output
    assert f"least {wide_space.um(rule.space - 5)} um" in output


@pytest.mark.parametrize("name, rule", LIMITS, ids=[name for name, _ in LIMITS])
def test_space_at_the_rule_passes(tmp_path, name, rule):
    wide = rule.width + 5
    gds = write_layout(tmp_path, pair(rule.layer, wide, wide, rule.space, rule.run + 5, rule.run + 5000))
    status, output = run_check(gds)
    assert status == 0, name


@pytest.mark.parametrize("name, rule", LIMITS, ids=[name for name, _ in LIMITS])
def test_lines_at_the_width_pass(tmp_path, name, rule):
    gds = write_layout(tmp_path, pair(rule.layer, rule.width, rule.width, rule.space - 5, rule.run + 5,
                                      rule.run + 5000))
    status, output = run_check(gds)
    assert status == 0, name


@pytest.mark.parametrize("name, rule", LIMITS, ids=[name for name, _ in LIMITS])
def test_run_at_the_limit_passes(tmp_path, name, rule):
    wide = rule.width + 5
    gds = write_layout(tmp_path, pair(rule.layer, wide, wide, rule.space - 5, rule.run, rule.run + 5000))
    status, output = run_check(gds)
    assert status == 0, name


@pytest.mark.parametrize("lower, upper", [(395, 200), (200, 395)])
def test_one_wide_line_in_either_order_fails(tmp_path, lower, upper):
    gds = write_layout(tmp_path, pair("Metal3", lower, upper, 235, 1005))
    status, output = run_check(gds)
    assert status == 1 and "M3.e: 1 place(s)" in output


@pytest.mark.parametrize("left, right", [(395, 200), (200, 395)])
def test_vertical_lines_in_either_order_fail(tmp_path, left, right):
    shapes = [("Metal2", db.Box(0, 0, left, 3000)), ("Metal2", db.Box(left + 230, 0, left + 230 + right, 3000))]
    gds = write_layout(tmp_path, shapes)
    status, output = run_check(gds)
    assert status == 1 and "M2.e: 1 place(s)" in output and "least 0.230 um" in output


def test_notch_between_two_wide_arms_fails(tmp_path):
    arms = db.Polygon([db.Point(x, y) for x, y in [(0, 0), (0, 1220), (3000, 1220), (3000, 720), (1000, 720),
                                                   (1000, 500), (3000, 500), (3000, 0)]])
    gds = write_layout(tmp_path, [("Metal4", arms)])
    status, output = run_check(gds)
    assert status == 1 and "M4.e: 1 place(s)" in output and "least 0.220 um" in output


@pytest.mark.parametrize("first, second", [(215, 225), (225, 215)])
def test_least_space_of_two_places_is_reported(tmp_path, first, second):
    shapes = pair("Metal5", 395, 395, first, 1005) + [(layer, box.moved(0, 10000))
                                                     for layer, box in pair("Metal5", 395, 395, second, 1005)]
    gds = write_layout(tmp_path, shapes)
    status, output = run_check(gds)
    assert status == 1 and "M5.e: 2 place(s)" in output and "least 0.215 um" in output


def test_metal1_takes_its_own_width(tmp_path):
    gds = write_layout(tmp_path, pair("Metal1", 305, 305, 215, 1005) + [
        (layer, box.moved(0, 10000)) for layer, box in pair("Metal2", 305, 305, 215, 1005)])
    status, output = run_check(gds)
    assert status == 1 and "M1.e: 1 place(s)" in output and "M2.e: " not in output


# Missing and garbled inputs

def test_missing_layout_fails(tmp_path):
    status, output = run_check(tmp_path / "absent.gds")
    assert status == 1 and "is missing" in output


def test_garbled_layout_fails():
    status, output = run_check(CASES / "garbled.gds")
    assert status == 1 and "can't read layout" in output


def test_layout_without_metal_fails(tmp_path):
    gds = write_layout(tmp_path, [("Activ", db.Box(0, 0, 1000, 1000))])
    status, output = run_check(gds)
    assert status == 1 and "holds no shape on Metal1" in output


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    status, output = run_check(gds)
    assert status == 1 and "has 2 top cells, not one" in output


def test_one_bad_layout_fails_the_run(tmp_path, drawn):
    status, output = run_check(drawn[0], tmp_path / "absent.gds")
    assert status == 1 and f"wide space: PASS {drawn[0]}" in output and "is missing" in output


# Rule table

def test_rule_table_is_the_kits():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / KIT_RULES
    print(f"reading {path}")
    kit = json.loads(path.read_text())["drc_rules"]
    for name, rule in WIDE_SPACES.items():
        key = "M1_" + name[-1] if name.startswith("M1") else "Mn_" + name[-1]
        print(name, rule, kit[key], kit[key + "_w"], kit[key + "_cr"])
        assert rule.layer == "Metal" + name[1]
        assert (rule.space, rule.width, rule.run) == (round(kit[key] * 1000), round(kit[key + "_w"] * 1000),
                                                      round(kit[key + "_cr"] * 1000))
