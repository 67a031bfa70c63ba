"""Sizing tests"""

import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from baymem.devices import Mos
from baymem.sizing import (
    CASCODE,
    CORNER_NAMES,
    FAST,
    KIT,
    LARGEST_CURRENT,
    MEMORY,
    NOMINAL,
    PEDESTAL_CURRENT,
    SLOW,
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
from baymem.sizing import ngspice

from kit_models import mim

REPOSITORY = Path(__file__).resolve().parents[1]

GM_TOLERANCE = 0.05
VGS_TOLERANCE = 0.010

# Mm as the transistor-level simulation of the cell settled it
SIMULATED_MEMORY = Mos("sg13_lv_nmos", w=0.6, l=1.7)


def progress(message):
    print(message, flush=True)


@pytest.fixture(scope="module")
def tables():
    return load_tables()


# Table against a direct operating point


def operating_point(device, current, vds, folder, corner_name=NOMINAL):
    """Run ngspice on one device at a forced drain current and return (Vgs, gm, ID)."""
    chosen = corner(corner_name)
    library = ngspice.model_library()

    # Force the drain current
    # fsense returns the drain current into the gate node and ibias draws the target out of it,
    # so the gate settles where the two match while vd holds the drain
    netlist = "\n".join(
        [
            f"* {device.model} at {current * 1e6:g} uA, corner {chosen.name}",
            f".lib {library} {chosen.section}",
            f".temp {chosen.temp:g}",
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


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_memory_point_matches_ngspice(tmp_path, tables, corner_name):
    sized = size_memory(tables=tables)
    device = sized.device
    current = sized.requirement.current
    progress(
        f"Mm sized to W {device.w:g} um, L {device.l:g} um, checking {corner_name} at {current * 1e6:g} uA"
        f" against ngspice in {tmp_path}"
    )

    vgs, gm, drain = operating_point(device, current, tables[corner_name].vds, tmp_path, corner_name)
    progress(f"  ngspice: Vgs {vgs:.4f} V, gm {gm * 1e6:.3f} uS at {drain * 1e6:.4f} uA")
    progress(f"  table:   Vgs {sized.vgs(corner_name):.4f} V, gm {sized.gm(corner_name) * 1e6:.3f} uS")

    assert drain == pytest.approx(current, rel=1e-3)
    assert abs(sized.vgs(corner_name) - vgs) <= VGS_TOLERANCE
    assert abs(sized.gm(corner_name) / gm - 1) <= GM_TOLERANCE


# Sizes of the three plan devices


def test_tables_hold_the_generator_lengths(tables):
    generator = (REPOSITORY / "tools" / "gmid_tables.py").read_text()
    line = next(line for line in generator.splitlines() if line.startswith("LENGTHS_UM = "))
    lengths = tuple(float(value) for value in line.split("(", 1)[1].rstrip(")").split(","))
    progress(f"generator lengths {lengths}, table lengths {tables[NOMINAL].lengths}")
    for name in CORNER_NAMES:
        assert tables[name].lengths == lengths


# Listed miss: the headroom rule gives the narrowest width, 0.589 um, which snaps to 0.59 um, and no
# physical requirement was found that picks the 0.6 um of the cell's transistor-level runs
@pytest.mark.xfail(strict=True, reason="listed miss: sizing gives W 0.59 um, the simulated cell used 0.6 um")
def test_memory_is_the_simulated_size(tables):
    sized = size_memory(tables=tables)
    for line in sized.report():
        progress(line)
    progress(f"cell simulation settled Mm at W {SIMULATED_MEMORY.w:g} um, L {SIMULATED_MEMORY.l:g} um")
    assert sized.device == SIMULATED_MEMORY


def test_cascode_and_bias_sizes(tables):
    cascode = size_cascode(tables=tables)
    bias = size_cascode_bias(tables=tables)
    for sized in (cascode, bias):
        for line in sized.report():
            progress(line)

    assert cascode.device.l == 1 and 0.85 <= cascode.device.w <= 1.1
    assert bias.device.l == 8 and 0.45 <= bias.device.w <= 0.55


def test_memory_meets_its_requirements(tables):
    sized = size_memory(tables=tables)
    requirement = sized.requirement
    progress(f"Mm at {requirement.current * 1e6:g} uA: Vgs {sized.vgs(SLOW):.4f} V at {SLOW},")
    progress(f"  worst gain {sized.worst_gain}, gate current {sized.gate_current(FAST) * 1e12:.2f} pA at {FAST}")

    assert requirement.current == LARGEST_CURRENT == pytest.approx(1.2e-6)
    assert requirement.gm_over_id is None
    assert sized.vgs(SLOW) <= requirement.max_vgs_slow == 0.45
    assert abs(sized.gate_current(FAST)) <= requirement.max_gate_current_fast
    assert sized.worst_gain[1] >= requirement.min_gain


# Gate current share of the offset
#
# The cell sampled first holds 9.75 us longer before its read than the other one, A from the end
# of its sample at 1.2 us to the middle of its read average at 11.40 us, B from 11.20 us to
# 11.65 us. Mm's gate current drains the storage node over that time, and gm turns the step into
# held current. Both come from the tables at the held current, so that each hand figure stands
# beside the cds offset with A first at the same level, offset_na at 1.0 uA and offset_high_na
# at 1.2 uA.
AGE_DIFFERENCE = 9.75e-6


def gate_current_share(tables, sized, corner_name, current):
    """Offset by hand from Mm's gate current over the age difference, in A."""
    device = sized.device
    point = tables[corner_name].at_current_density(device.l, current / device.w)
    storage = mim(8.2, 8.2) + point.cgg_per_w * device.w
    return point.ig_per_area * device.gate_area * AGE_DIFFERENCE / storage * point.gm_over_id * current


def test_gate_current_share_at_both_ends_of_the_range(tables):
    sized = size_memory(tables=tables)
    shares = {}
    for name in CORNER_NAMES:
        low = gate_current_share(tables, sized, name, PEDESTAL_CURRENT)
        high = gate_current_share(tables, sized, name, LARGEST_CURRENT)
        shares[name] = (low, high)
        progress(f"gate current share at {name}: {low * 1e9:.3f} nA at 1.0 uA, {high * 1e9:.3f} nA at 1.2 uA")

        # Check that the share rises with the held current
        assert 0 < low < high

        # Check the 1.2 uA point against the sizing's own figures, which are taken at that current
        storage = mim(8.2, 8.2) + sized.gate_capacitance(name)
        by_sizing = sized.gate_current(name) * AGE_DIFFERENCE / storage * sized.gm(name)
        assert high == pytest.approx(by_sizing, rel=1e-3)

    # Find the largest share at ff_hot, the leakiest corner, at both levels
    for level in (0, 1):
        assert greatest({name: shares[name][level] for name in shares})[0] == FAST


def test_memory_width_is_the_narrowest_with_headroom(tables):
    sized = size_memory(tables=tables)
    device = sized.device
    narrower = Mos(device.model, round(device.w - 0.01, 6), device.l)
    point = tables[SLOW].at_current_density(device.l, sized.requirement.current / narrower.w)
    progress(f"Mm at W {narrower.w:g} um would sit at {point.vgs:.4f} V at {SLOW}")
    assert point.vgs > sized.requirement.max_vgs_slow


# Requirements just past their limits


def memory_beside(tables, length):
    """Mm at one other table length with its headroom width, gate current left unchecked."""
    return size(replace(MEMORY, lengths=(length,), max_gate_current_fast=None), tables=tables)


def tightened(tables, case):
    """A Mm requirement moved just past the point where the sized Mm sits at its edge."""
    sized = size_memory(tables=tables)
    lengths = tables[NOMINAL].lengths
    longer = lengths[lengths.index(sized.device.l) + 1]
    if case == "Vgs limit 0.44 V":
        return replace(MEMORY, max_vgs_slow=0.44)
    if case == "gate current just under Mm's own":
        return replace(MEMORY, max_gate_current_fast=0.98 * abs(sized.gate_current(FAST)))
    if case == "gate current just over the next longer length's":
        return replace(MEMORY, max_gate_current_fast=1.02 * abs(memory_beside(tables, longer).gate_current(FAST)))
    if case == "gain just over Mm's worst":
        return replace(MEMORY, min_gain=1.02 * sized.worst_gain[1])
    raise ValueError(f"unknown case {case!r}")


@pytest.mark.parametrize(
    "case",
    [
        "Vgs limit 0.44 V",
        "gate current just under Mm's own",
        "gate current just over the next longer length's",
        "gain just over Mm's worst",
    ],
)
def test_requirement_past_its_limit_moves_memory(tables, case):
    baseline = size_memory(tables=tables).device
    requirement = tightened(tables, case)
    progress(f"{case}: Vgs {requirement.max_vgs_slow:g} V, gain {requirement.min_gain:.2f},"
             f" gate current {requirement.max_gate_current_fast * 1e12:.3f} pA")
    try:
        moved = size(requirement, tables=tables)
    except SizingError as error:
        progress(f"  refused: {str(error).splitlines()[0]}")
        return
    progress(f"  moved from W {baseline.w:g} / L {baseline.l:g} um to W {moved.device.w:g} / L {moved.device.l:g} um")
    assert moved.device != baseline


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


def test_longest_length_in_both_orders(tables):
    progress("Mm with candidate lengths 1.4, 1.7, 2 um given rising and falling")
    rising = replace(MEMORY, lengths=(1.4, 1.7, 2))
    falling = replace(MEMORY, lengths=(2, 1.7, 1.4))
    assert size(rising, tables=tables).device == size(falling, tables=tables).device
    assert size(rising, tables=tables).device.l == 1.7


def test_unknown_pick_is_refused():
    progress("pick 'widest'")
    with pytest.raises(ValueError, match="pick must be one of shortest, longest"):
        Requirement("Mm", 1.2e-6, max_vgs_slow=0.45, pick="widest")
