"""Sizing tests"""

import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from baymem.devices import Mos  # noqa: E402
from baymem.sizing import (  # noqa: E402
    CASCODE,
    CORNER_NAMES,
    KIT,
    NOMINAL,
    TABLE_FOLDER,
    Point,
    Requirement,
    SimulationError,
    Sized,
    SizingError,
    TableError,
    corner,
    greatest,
    least,
    load_table,
    load_tables,
    size,
    size_cascode,
    size_cascode_bias,
    size_memory,
)
from baymem.sizing import ngspice  # noqa: E402

GM_TOLERANCE = 0.05
VGS_TOLERANCE = 0.010


def progress(message):
    print(message, flush=True)


@pytest.fixture(scope="module")
def tables():
    return load_tables()


# Table against a direct operating point


def operating_point(device, current, vds, folder):
    """Run ngspice on one device at a forced drain current and return (Vgs, gm, ID)."""
    nominal = corner(NOMINAL)
    library = ngspice.model_library()

    # Force the drain current
    # fsense returns the drain current into the gate node and ibias draws the target out of it,
    # so the gate settles where the two match while vd holds the drain
    netlist = "\n".join(
        [
            f"* {device.model} at {current * 1e6:g} uA, corner {nominal.name}",
            f".lib {library} {nominal.section}",
            f".temp {nominal.temp:g}",
            f"vd d 0 {vds:g}",
            f"ibias g 0 {current:g}",
            "fsense g 0 vd 1",
            f"x1 d g 0 0 {device.model} w={device.w:g}u l={device.l:g}u ng={device.fingers}",
            ".nodeset v(g)=0.4",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            f"save all {ngspice.instance(1)}[gm] {ngspice.instance(1)}[ids]",
            "op",
            "let vgs = v(g)",
            f"let gm = {ngspice.instance(1)}[gm]",
            "let id = -i(vd)",
            "wrdata op.txt vgs gm id",
            ".endc",
            ".end",
            "",
        ]
    )
    (path,) = ngspice.run(netlist, folder, ["op.txt"])
    columns = ngspice.read_columns(path, ["vgs", "gm", "id"])
    return columns["vgs"][0], columns["gm"][0], columns["id"][0]


def test_memory_point_matches_ngspice(tmp_path, tables):
    sized = size_memory(tables=tables)
    device = sized.device
    current = sized.requirement.current
    progress(f"Mm sized to W {device.w:g} um, L {device.l:g} um, checking {NOMINAL} against ngspice in {tmp_path}")

    vgs, gm, drain = operating_point(device, current, tables[NOMINAL].vds, tmp_path)
    progress(f"  ngspice: Vgs {vgs:.4f} V, gm {gm * 1e6:.3f} uS at {drain * 1e6:.4f} uA")
    progress(f"  table:   Vgs {sized.vgs(NOMINAL):.4f} V, gm {sized.gm(NOMINAL) * 1e6:.3f} uS")

    assert drain == pytest.approx(current, rel=1e-3)
    assert abs(sized.vgs(NOMINAL) - vgs) <= VGS_TOLERANCE
    assert abs(sized.gm(NOMINAL) / gm - 1) <= GM_TOLERANCE


# Sizes of the three plan devices


def test_plan_devices_land_near_first_cut(tables):
    memory = size_memory(tables=tables)
    cascode = size_cascode(tables=tables)
    bias = size_cascode_bias(tables=tables)
    for sized in (memory, cascode, bias):
        for line in sized.report():
            progress(line)

    assert memory.device.l == 2 and 0.45 <= memory.device.w <= 0.6
    assert 0.9 <= memory.device.gate_area <= 1.2
    assert cascode.device.l == 1 and 0.85 <= cascode.device.w <= 1.1
    assert bias.device.l == 8 and 0.45 <= bias.device.w <= 0.55


def test_memory_meets_its_requirements(tables):
    sized = size_memory(tables=tables)
    requirement = sized.requirement
    progress(f"Mm worst gain {sized.worst_gain}, largest gate current {sized.largest_gate_current}")

    assert sized.worst_gain[1] >= requirement.min_gain
    assert abs(sized.gate_current("ff_hot")) <= requirement.max_gate_current_fast
    assert sized.vgs("ss_cold") <= requirement.max_vgs_slow
    assert sized.point(NOMINAL).gm_over_id == pytest.approx(requirement.gm_over_id, rel=0.02)


# Refusals


def test_impossible_gain_is_refused(tables):
    progress("asking for gm/gds of 1000 at 1.1 uA")
    requirement = Requirement("Mm", 1.1e-6, gm_over_id=11.0, min_gain=1000.0)
    with pytest.raises(SizingError, match="gm/gds"):
        size(requirement, tables=tables)


@pytest.mark.parametrize("gain", [0.0, 1.0, -20.0])
def test_gain_at_or_under_one_is_refused(gain):
    progress(f"minimum gain {gain}")
    with pytest.raises(ValueError, match="gain"):
        Requirement("Mm", 1.1e-6, gm_over_id=11.0, min_gain=gain)


@pytest.mark.parametrize("current", [0.0, -1.1e-6, float("nan")])
def test_current_not_positive_is_refused(current):
    progress(f"drain current {current}")
    with pytest.raises(ValueError, match="drain current must be positive"):
        Requirement("Mm", current, gm_over_id=11.0)


def test_missing_width_setter_is_refused():
    progress("neither gm/ID nor a Vgs limit")
    with pytest.raises(ValueError, match="gm_over_id or max_vgs_slow"):
        Requirement("Mm", 1.1e-6, min_gain=15.0)


def test_unknown_corner_is_refused(tables):
    progress("corner names ss and fast")
    with pytest.raises(ValueError, match="unknown corner 'ss'"):
        load_table("ss")
    sized = size_memory(tables=tables)
    with pytest.raises(ValueError, match="unknown corner 'fast'"):
        sized.vgs("fast")


def test_unknown_kit_is_refused(tables):
    progress("kit name nokit")
    with pytest.raises(ValueError, match="nokit"):
        load_tables(kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        size_memory(kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        ngspice.kit_folder("nokit")


def test_length_outside_table_is_refused(tables):
    progress("candidate length 3 um, which the tables do not hold")
    requirement = Requirement("Mm", 1.1e-6, gm_over_id=11.0, lengths=(3,))
    with pytest.raises(SizingError, match="not in gmid_tt.csv"):
        size(requirement, tables=tables)


def test_current_density_outside_table_is_refused(tables):
    progress("current density far above the table")
    with pytest.raises(TableError, match="outside"):
        tables[NOMINAL].at_current_density(2, 1.0)


# Broken table files


def copy_tables(folder):
    for name in CORNER_NAMES:
        shutil.copy(TABLE_FOLDER / f"gmid_{name}.csv", folder / f"gmid_{name}.csv")
    return folder / f"gmid_{NOMINAL}.csv"


def test_missing_table_fails(tmp_path):
    path = copy_tables(tmp_path)
    path.unlink()
    progress(f"removed {path.name}")
    with pytest.raises(TableError, match="missing"):
        load_tables(folder=tmp_path)


GARBLES = {
    "text in a number": (lambda text: text.replace(",0.100,", ",0.1OO,", 1), "not numeric"),
    "field dropped": (lambda text: text.replace(",0.120,", ",", 1), "fields"),
    "not a number": (lambda text: text.replace(",0.140,", ",nan,", 1), "not finite"),
    "column renamed": (lambda text: text.replace("gm/ID[1/V]", "gmid", 1), "column header"),
    "no provenance": (lambda text: text.replace("tools/gmid_tables.py", "somewhere", 1), "generated by"),
    "wrong corner": (lambda text: text.replace("# corner tt,", "# corner ff_hot,", 1), "name corner"),
    "no drain voltage": (lambda text: text.replace("# VDS ", "# drain ", 1), "drain-source voltage"),
    "no data": (lambda text: "\n".join(line for line in text.splitlines() if line.startswith(("#", "L["))), "no data"),
    "truncated line": (lambda text: text[: text.index(",0.160,") + 3], "fields"),
    "duplicated row": (lambda text: text + text.splitlines()[-1] + "\n", "distinct gate voltages"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_table_fails(tmp_path, garble):
    path = copy_tables(tmp_path)
    change, message = GARBLES[garble]
    original = path.read_text()
    changed = change(original)
    assert changed != original, f"garble {garble!r} did not change the file"
    path.write_text(changed)
    progress(f"garbled {path.name}: {garble}")
    with pytest.raises(TableError, match=message):
        load_tables(folder=tmp_path)


# Broken ngspice output


def test_garbled_simulator_output_fails(tmp_path):
    progress("wrdata files with a wrong header, a bad number and no rows")
    path = tmp_path / "out.txt"
    path.write_text(" v-sweep ids_0 gm_0\n 1.0 2.0 3.0\n")
    with pytest.raises(SimulationError, match="columns"):
        ngspice.read_columns(path, ["ids_0", "gds_0"])
    path.write_text(" v-sweep ids_0\n 1.0 nan\n")
    with pytest.raises(SimulationError, match="nan"):
        ngspice.read_columns(path, ["ids_0"])
    path.write_text(" v-sweep ids_0\n")
    with pytest.raises(SimulationError, match="no data"):
        ngspice.read_columns(path, ["ids_0"])


def test_generator_fails_without_kit(tmp_path):
    before = {name: (TABLE_FOLDER / f"gmid_{name}.csv").read_bytes() for name in CORNER_NAMES}
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    progress(f"running tools/gmid_tables.py with PDK_ROOT={tmp_path}, which holds no kit")
    result = subprocess.run(
        [sys.executable, str(REPOSITORY / "tools" / "gmid_tables.py")],
        cwd=REPOSITORY,
        env=environment,
        capture_output=True,
        text=True,
        timeout=ngspice.HANG_LIMIT_S,
    )
    progress(result.stdout + result.stderr)

    assert result.returncode != 0
    assert "No table was written" in result.stderr
    for name in CORNER_NAMES:
        assert (TABLE_FOLDER / f"gmid_{name}.csv").read_bytes() == before[name]


def test_failed_ngspice_run_fails(tmp_path):
    progress("netlist that writes a vector it never made")
    netlist = "* broken\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrdata out.txt nosuch\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="no such vector nosuch"):
        ngspice.run(netlist, tmp_path / "vector", ["out.txt"], kit=KIT)

    progress("netlist that calls a subcircuit nobody defined")
    netlist = "* broken\nr1 a 0 1k\nv1 a 0 1\nx1 a 0 missing\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="exited with"):
        ngspice.run(netlist, tmp_path / "subcircuit", ["out.txt"], kit=KIT)


# Picks over corners and lengths


@pytest.mark.parametrize(
    "values, low, high",
    [
        ({"tt": 1.0, "ff_hot": 2.0}, "tt", "ff_hot"),
        ({"ff_hot": 2.0, "tt": 1.0}, "tt", "ff_hot"),
        ({"tt": 2.0, "ff_hot": 1.0}, "ff_hot", "tt"),
        ({"ff_hot": 1.0, "tt": 2.0}, "ff_hot", "tt"),
        ({"tt": 1.0, "ff_hot": 1.0}, "tt", "tt"),
        ({"ff_hot": 1.0, "tt": 1.0}, "tt", "tt"),
    ],
)
def test_least_and_greatest_in_both_orders(values, low, high):
    progress(f"least and greatest of {values}")
    assert least(values) == (low, values[low])
    assert greatest(values) == (high, values[high])


def synthetic(gains, vgs, gate_densities):
    """A Sized whose corner points carry the given gains, Vgs and gate current densities."""
    requirement = Requirement("Mm", 1.0e-6, gm_over_id=10.0)
    device = Mos("sg13_lv_nmos", 1.0, 1.0)
    points = {
        name: Point(name, 1.0, 1.0e-6, vgs[name], 10.0, 10.0 / gains[name], 1e-15, gate_densities[name])
        for name in gains
    }
    return Sized(requirement, device, points)


@pytest.mark.parametrize("reverse", [False, True])
def test_sized_picks_in_both_orders(reverse):
    order = ["tt", "ss_cold", "ff_hot"]
    if reverse:
        order.reverse()
    gains = {name: {"tt": 20.0, "ss_cold": 25.0, "ff_hot": 15.0}[name] for name in order}
    vgs = {name: {"tt": 0.39, "ss_cold": 0.45, "ff_hot": 0.33}[name] for name in order}
    densities = {name: {"tt": 1e-12, "ss_cold": -4e-12, "ff_hot": 3e-12}[name] for name in order}
    sized = synthetic(gains, vgs, densities)
    progress(f"corner order {order}")

    assert sized.worst_gain == ("ff_hot", pytest.approx(15.0))
    assert sized.lowest_vgs == ("ff_hot", 0.33)
    assert sized.highest_vgs == ("ss_cold", 0.45)
    assert sized.largest_gate_current == ("ss_cold", pytest.approx(4e-12))


def test_shortest_length_in_both_orders(tables):
    progress("Mc with candidate lengths 0.5, 1, 2, 4 um given rising and falling")
    rising = replace(CASCODE, lengths=(0.5, 1, 2, 4))
    falling = replace(CASCODE, lengths=(4, 2, 1, 0.5))
    assert size(rising, tables=tables).device == size(falling, tables=tables).device
    assert size(rising, tables=tables).device.l == 1
