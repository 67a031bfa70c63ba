"""Sizing tests"""

import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from baymem.devices import Mim, Mos
from baymem.sizing import (
    CASCODE,
    CASCODE_BIAS_DIODE,
    CORNER_NAMES,
    FAST,
    FRAME_TIME,
    KIT,
    LARGEST_CURRENT,
    MEMORY,
    NOMINAL,
    PEDESTAL_CURRENT,
    SLOW,
    STORAGE,
    TABLE_FOLDER,
    Candidate,
    KitModelError,
    Point,
    Requirement,
    SimulationError,
    Sized,
    SizingError,
    TableError,
    choose,
    corner,
    greatest,
    least,
    load_table,
    load_tables,
    mim_capacitance,
    size,
    size_cascode,
    size_memory,
    vth_mismatch_coefficient,
    weigh,
)
from baymem.sizing import design, ngspice, operating
from baymem.sizing.operating import OperatingPoint

from kit_models import mim

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"

GM_TOLERANCE = 0.05
VGS_TOLERANCE = 0.010

# A direct operating point and the test's own deck solve the same device
DIRECT_GM_TOLERANCE = 0.01
DIRECT_VGS_TOLERANCE = 0.001

# Mm as the transistor-level simulation of the first-cut cell settled it
SIMULATED_MEMORY = Mos("sg13_lv_nmos", w=0.6, l=1.7)


def progress(message):
    print(message, flush=True)


@pytest.fixture(scope="module")
def tables():
    return load_tables()


@pytest.fixture(scope="module")
def memory(tmp_path_factory):
    """Mm sized afresh in a run folder of this module."""
    folder = tmp_path_factory.mktemp("memory")
    progress(f"sizing Mm by direct operating points in {folder}")
    sized = size_memory(folder=folder)
    for line in sized.report():
        progress(line)
    return sized


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    """One run folder for the Mm requirements that the tests move. Each deck reruns only when it changes."""
    return tmp_path_factory.mktemp("variants")


# Operating points against the test's own deck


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
def test_memory_point_matches_ngspice(tmp_path, memory, corner_name):
    device = memory.device
    current = memory.requirement.current
    progress(f"Mm sized to W {device.w:g} um, L {device.l:g} um, checking {corner_name} at {current * 1e6:g} uA"
             f" against the test's own deck in {tmp_path}")

    vgs, gm, drain = operating_point(device, current, design.DRAIN_VOLTAGE, tmp_path, corner_name)
    progress(f"  test deck: Vgs {vgs:.4f} V, gm {gm * 1e6:.3f} uS at {drain * 1e6:.4f} uA")
    progress(f"  sizing:    Vgs {memory.vgs(corner_name):.4f} V, gm {memory.gm(corner_name) * 1e6:.3f} uS")

    assert drain == pytest.approx(current, rel=1e-3)
    assert abs(memory.vgs(corner_name) - vgs) <= DIRECT_VGS_TOLERANCE
    assert abs(memory.gm(corner_name) / gm - 1) <= DIRECT_GM_TOLERANCE


@pytest.mark.parametrize("corner_name", CORNER_NAMES)
def test_cascode_table_point_matches_ngspice(tmp_path, tables, corner_name):
    sized = size_cascode(tables=tables)
    device = sized.device
    current = sized.requirement.current
    progress(f"Mc sized from the tables to W {device.w:g} um, L {device.l:g} um, checking {corner_name}"
             f" at {current * 1e6:g} uA against ngspice in {tmp_path}")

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


# Listed miss: the first-cut cell was simulated with Mm 0.6 um / 1.7 um. The sizing against the
# gate current moves Mm to another length, and no transistor-level run of the cell holds that Mm yet.
@pytest.mark.xfail(strict=True, reason="listed miss: the simulated cell used Mm 0.6 um / 1.7 um, the sizing"
                                       " against the gate current gives another size that no cell run holds yet")
def test_memory_is_the_simulated_size(memory):
    progress(f"sizing gives Mm W {memory.device.w:g} um, L {memory.device.l:g} um")
    progress(f"cell simulation settled Mm at W {SIMULATED_MEMORY.w:g} um, L {SIMULATED_MEMORY.l:g} um")
    assert memory.device == SIMULATED_MEMORY


def test_cascode_and_bias_sizes(tables):
    cascode = size_cascode(tables=tables)
    for line in cascode.report():
        progress(line)
    progress(f"cascode_bias diode {CASCODE_BIAS_DIODE}")

    assert cascode.device.l == 1 and 0.85 <= cascode.device.w <= 1.1
    assert CASCODE_BIAS_DIODE == Mos("sg13_lv_nmos", w=0.3, l=4.6, fingers=2)


def test_memory_meets_its_requirements(memory):
    requirement = memory.requirement
    chosen = memory.chosen
    progress(f"Mm at {requirement.current * 1e6:g} uA: Vgs {chosen.vgs_slow:.4f} V at {SLOW} plus"
             f" {chosen.mismatch * 1e3:.1f} mV of mismatch is {chosen.headroom:.4f} V")
    progress(f"  worst gain {chosen.worst_gain}, gate current {chosen.gate_current_fast * 1e12:.3f} pA at {FAST},"
             f" age offset {memory.age_offset * 1e9:.3f} nA")

    assert requirement.current == LARGEST_CURRENT == pytest.approx(1.2e-6)
    assert requirement.mismatch_sigmas == 4 and requirement.max_vgs_slow == 0.45
    assert requirement.storage == STORAGE == Mim(w=11.1, l=3.5) and requirement.frame_time == 10e-6
    assert chosen.device == memory.device and chosen in memory.candidates
    assert chosen.headroom <= requirement.max_vgs_slow
    assert chosen.gate_current_fast <= requirement.max_gate_current_fast
    assert chosen.worst_gain[1] >= requirement.min_gain
    assert chosen.gm_fast <= requirement.max_gm_fast

    # Check that the gm bound keeps every size that reaches 1 nA out, so the least offset is taken
    assert requirement.max_age_offset_fast == 1e-9 < memory.age_offset
    assert "no candidate reaches" in memory.note
    reaching = [candidate for candidate in memory.candidates if candidate.meets_target]
    assert reaching and all(candidate.gm_fast > requirement.max_gm_fast for candidate in reaching)

    # Check that the sized points are the chosen candidate's
    assert memory.vgs(SLOW) == chosen.vgs_slow
    assert abs(memory.gate_current(FAST)) == pytest.approx(chosen.gate_current_fast, rel=1e-9)
    assert memory.gm(FAST) == pytest.approx(chosen.gm_fast, rel=1e-9)


def test_every_candidate_is_reported_with_its_figures(memory):
    requirement = memory.requirement
    coefficient = vth_mismatch_coefficient()
    storage = mim_capacitance(requirement.storage)
    lengths = [candidate.device.l for candidate in memory.candidates if candidate.origin != "asked for"]
    asked = [(candidate.device.w, candidate.device.l) for candidate in memory.candidates
             if candidate.origin == "asked for"]
    progress(f"{len(memory.candidates)} candidates, lengths {lengths}, asked for {asked}")

    # Check one candidate per length and every size asked for
    assert lengths == list(requirement.lengths)
    assert asked == [pair for pair in requirement.also_weigh
                     if Mos("sg13_lv_nmos", *pair) not in [c.device for c in memory.candidates if c.origin != "asked for"]]

    # Check each row's figures by hand
    for candidate in memory.candidates:
        device = candidate.device
        sigma = coefficient / math.sqrt(device.w * device.l)
        fast = candidate.points[FAST]
        hand = fast.gm * abs(fast.gate_current) * FRAME_TIME / storage
        assert candidate.mismatch == pytest.approx(4 * sigma, rel=1e-12)
        assert candidate.headroom == pytest.approx(candidate.points[SLOW].vgs + 4 * sigma, rel=1e-12)
        assert candidate.age_offset == pytest.approx(hand, rel=1e-12)

    # Check that the table has one line per candidate and marks one chosen
    report = memory.report()
    rows = [line for line in report if line.startswith("  ") and ("narrowest" in line or "asked for" in line
                                                                   or "widest" in line)]
    assert len(rows) == len(memory.candidates)
    assert sum(" chosen " in row for row in rows) == 1


def test_storage_capacitance_from_the_kit(tmp_path):
    capacitance = mim_capacitance(STORAGE)
    hand = mim(STORAGE.w, STORAGE.l)
    progress(f"Cs of Mim({STORAGE.w:g}, {STORAGE.l:g}): {capacitance * 1e15:.3f} fF from the model files,"
             f" {hand * 1e15:.3f} fF from the tests' constants")
    assert capacitance == pytest.approx(hand, rel=1e-9)

    # Run the kit's cap_cmim in ngspice and read the capacitance from its current at 1 MHz
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    netlist = "\n".join([
        "* cap_cmim of the storage size",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        "v1 top 0 dc 0 ac 1",
        f"x1 top 0 cap_cmim w={STORAGE.w:g}u l={STORAGE.l:g}u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "ac lin 1 1meg 1meg",
        "let cs = -imag(i(v1)) / (2 * pi * 1e6)",
        "wrdata cs.txt cs",
        ".endc",
        ".end",
        "",
    ])
    (path,) = ngspice.run(netlist, tmp_path, ["cs.txt"])
    simulated = ngspice.read_columns(path, ["cs"])["cs"][0]
    progress(f"  ngspice on the kit's cap_cmim: {simulated * 1e15:.3f} fF")
    assert simulated == pytest.approx(capacitance, rel=1e-3)


def test_vth_mismatch_coefficient_from_the_kit():
    coefficient = vth_mismatch_coefficient()
    progress(f"sg13g2_lv_nmos_delvto_mm = {coefficient * 1e3:g} mV um")
    assert coefficient == pytest.approx(0.0039)


# Age offset by hand against the plan
#
# The plan works the first cut's offset at ff_hot as 2.65 pA x 10 us / 100 fF times gm of 12 uS,
# 3.2 nA, against 3.19 nA extracted. The sizing's figure for the same Mm on the first cut's
# 8.2 um x 8.2 um capacitor must land there. Of the plan's schematic levers, 0.35 um / 1.0 um
# fails the headroom.
PLAN_FIRST_CUT_NA = 3.2
PLAN_TOLERANCE = 0.05


def test_age_offset_of_the_first_cut_against_the_plan(memory):
    first_cut = next(candidate for candidate in memory.candidates if candidate.device == Mos("sg13_lv_nmos", 0.59, 1.7))
    fast = first_cut.points[FAST]
    old_storage = mim_capacitance(Mim(8.2, 8.2))
    drop = abs(fast.gate_current) * FRAME_TIME / old_storage
    offset = drop * fast.gm
    progress(f"first cut Mm 0.59 / 1.7 um at {FAST}: IG {abs(fast.gate_current) * 1e12:.3f} pA,"
             f" gm {fast.gm * 1e6:.2f} uS, Cs {old_storage * 1e15:.2f} fF")
    progress(f"  step {drop * 1e3:.3f} mV, age offset {offset * 1e9:.3f} nA, plan {PLAN_FIRST_CUT_NA} nA;"
             f" at the 15 um pitch's Cs {first_cut.age_offset * 1e9:.3f} nA")
    assert offset * 1e9 == pytest.approx(PLAN_FIRST_CUT_NA, rel=PLAN_TOLERANCE)
    assert first_cut.age_offset == pytest.approx(offset * old_storage / first_cut.storage, rel=1e-12)

    # Check the plan's smaller gates against the headroom
    for pair in ((0.42, 1.2), (0.35, 1.0)):
        lever = next(candidate for candidate in memory.candidates if candidate.device == Mos("sg13_lv_nmos", *pair))
        progress(f"  Mm {pair[0]} / {pair[1]} um: headroom {lever.headroom:.4f} V, age offset {lever.age_offset * 1e9:.3f} nA"
                 f" at Cs {lever.storage * 1e15:.2f} fF, {lever.age_offset * lever.storage / old_storage * 1e9:.3f} nA"
                 f" at {old_storage * 1e15:.2f} fF")
        assert lever.failures


# Gate current share of the offset
#
# The cell sampled first holds 9.75 us longer before its read than the other one, A from the end
# of its sample at 1.2 us to the middle of its read average at 11.40 us, B from 11.20 us to
# 11.65 us. Mm's gate current drains the storage node over that time, and gm turns the step into
# held current. Both come from direct operating points at the held current, so that each hand
# figure can stand beside the cds offset with A first at the same level, offset_na at 1.0 uA and
# offset_high_na at 1.2 uA. The storage node carries Cs and Mm's own gate.
AGE_DIFFERENCE = 9.75e-6


def test_gate_current_share_at_both_ends_of_the_range(tmp_path, memory):
    device = memory.device
    storage = mim_capacitance(memory.requirement.storage)
    shares = {}
    for name in CORNER_NAMES:
        level = {}
        for current in (PEDESTAL_CURRENT, LARGEST_CURRENT):
            (point,) = operating.operating_points([device], name, current, design.DRAIN_VOLTAGE,
                                                  tmp_path / f"{name}_{current * 1e9:.0f}na")
            level[current] = abs(point.gate_current) * AGE_DIFFERENCE / (storage + point.cgg) * point.gm
        low, high = level[PEDESTAL_CURRENT], level[LARGEST_CURRENT]
        shares[name] = (low, high)
        progress(f"gate current share at {name}: {low * 1e9:.3f} nA at 1.0 uA, {high * 1e9:.3f} nA at 1.2 uA")

        # Check that the share rises with the held current
        assert 0 < low < high

        # Check the 1.2 uA point against the sizing's own figures, which are taken at that current
        by_sizing = (abs(memory.gate_current(name)) * AGE_DIFFERENCE / (storage + memory.gate_capacitance(name))
                     * memory.gm(name))
        assert high == pytest.approx(by_sizing, rel=1e-6)

    # Find the largest share at ff_hot, the leakiest corner, at both levels
    for level in (0, 1):
        assert greatest({name: shares[name][level] for name in shares})[0] == FAST


# Limits just past the sized Mm


def test_memory_width_is_the_narrowest_with_headroom(tmp_path, memory):
    device = memory.device
    coefficient = vth_mismatch_coefficient()
    narrower = Mos(device.model, round(device.w - design.FINGER_STEP_UM, 6), device.l)
    points = operating.operating_points([narrower, device], SLOW, LARGEST_CURRENT, design.DRAIN_VOLTAGE, tmp_path)
    sums = [point.vgs + 4 * coefficient / math.sqrt(point.device.gate_area) for point in points]
    progress(f"headroom at {SLOW}: W {narrower.w:g} um {sums[0]:.4f} V, W {device.w:g} um {sums[1]:.4f} V")
    assert sums[0] > memory.requirement.max_vgs_slow >= sums[1]


def candidate_at(memory, length):
    return next(candidate for candidate in memory.candidates
                if candidate.device.l == length and candidate.origin != "asked for")


def moved(memory, case):
    """A Mm requirement moved just past, or just inside, one limit of the sized Mm."""
    chosen = memory.chosen
    lengths = MEMORY.lengths
    shorter = candidate_at(memory, lengths[lengths.index(chosen.device.l) - 1])
    if case == "headroom just under Mm's own":
        return replace(MEMORY, max_vgs_slow=round(chosen.headroom - 1e-4, 6))
    if case == "gm bound just under Mm's own":
        return replace(MEMORY, max_gm_fast=chosen.gm_fast * (1 - 1e-4))
    if case == "gm bound just over the next shorter length's":
        return replace(MEMORY, max_gm_fast=shorter.gm_fast * (1 + 1e-4))
    if case == "gain just over Mm's worst":
        return replace(MEMORY, min_gain=chosen.worst_gain[1] * (1 + 1e-4))
    if case == "gate current just under Mm's own":
        return replace(MEMORY, max_gate_current_fast=chosen.gate_current_fast * (1 - 1e-4))
    if case == "age target just over Mm's own":
        return replace(MEMORY, max_age_offset_fast=chosen.age_offset * (1 + 1e-4))
    if case == "age target just under Mm's own":
        return replace(MEMORY, max_age_offset_fast=chosen.age_offset * (1 - 1e-4))
    raise ValueError(f"unknown case {case!r}")


# Mm is the one size that meets every limit, so most limits moved just past it leave none. A
# tighter headroom widens Mm at its length, and the gm bound moved just over the next shorter
# length's takes that length, whose age offset is smaller
@pytest.mark.parametrize(
    "case, outcome",
    [
        ("headroom just under Mm's own", "wider"),
        ("gm bound just under Mm's own", "refused"),
        ("gain just over Mm's worst", "refused"),
        ("gate current just under Mm's own", "refused"),
        ("gm bound just over the next shorter length's", "shorter"),
    ],
)
def test_limit_just_past_moves_memory(memory, variants, case, outcome):
    baseline = memory.device
    requirement = moved(memory, case)
    progress(f"{case}: headroom {requirement.max_vgs_slow:.4f} V, gm {requirement.max_gm_fast * 1e6:.4f} uS,"
             f" gain {requirement.min_gain:.3f}, gate current {requirement.max_gate_current_fast * 1e12:.4f} pA")
    if outcome == "refused":
        with pytest.raises(SizingError, match="no candidate meets"):
            size(requirement, folder=variants)
        progress("  refused, no size left")
        return
    sized = size(requirement, folder=variants)
    progress(f"  moved from W {baseline.w:g} / L {baseline.l:g} um to W {sized.device.w:g} / L {sized.device.l:g} um,"
             f" age offset {sized.age_offset * 1e9:.3f} nA ({sized.note})")
    if outcome == "wider":
        assert sized.device.l == baseline.l and sized.device.w > baseline.w
    else:
        assert sized.device.l < baseline.l
        assert sized.age_offset < memory.age_offset


@pytest.mark.parametrize("case", ["age target just over Mm's own", "age target just under Mm's own"])
def test_age_target_on_either_side_keeps_memory(memory, variants, case):
    requirement = moved(memory, case)
    sized = size(requirement, folder=variants)
    progress(f"{case}, {requirement.max_age_offset_fast * 1e9:.4f} nA: W {sized.device.w:g} / L {sized.device.l:g} um"
             f" ({sized.note})")
    assert sized.device == memory.device


# Picks among candidates, on made-up operating points
#
# With gm 10 uS, a frame of 10 us and 100 fF, each pA of gate current at ff_hot is 1 nA of age
# offset. Each candidate's Vth sigma is 5 mV, so four sigma add 20 mV to its Vgs at ss_cold.
MADE_UP = replace(MEMORY, frame_time=10e-6)
MADE_UP_STORAGE = 100e-15


def made_up(length, vgs_slow, age_offset, gain=20.0, width=1.0, requirement=MADE_UP):
    """A candidate whose headroom and age offset are the given ones."""
    device = Mos("sg13_lv_nmos", width, length)
    gate_current = age_offset / 1e-9 * 1e-12
    points = {
        name: OperatingPoint(device, name, 1.2e-6, 0.2, vgs_slow if name == SLOW else 0.35, 10e-6, 10e-6 / gain,
                             gate_current if name == FAST else gate_current / 10, 3e-15)
        for name in CORNER_NAMES
    }
    return Candidate(requirement, device, "made up", points, 0.005, MADE_UP_STORAGE)


@pytest.mark.parametrize("offset, status", [(1e-9 * (1 + 1e-6), "over"), (1e-9 * (1 - 1e-6), "pass")])
def test_age_offset_just_past_the_target(offset, status):
    candidate = made_up(0.5, 0.42, offset)
    other = made_up(0.4, 0.42, 0.5e-9)
    chosen, note = choose([candidate, other], MADE_UP)
    shown, reason = design.verdict(candidate, chosen)
    progress(f"age offset {candidate.age_offset * 1e9:.7f} nA against 1 nA: {shown}, {reason}; taken L {chosen.device.l:g} ({note})")
    assert candidate.age_offset == pytest.approx(offset, rel=1e-12)
    assert shown == (status if status == "over" else "chosen")
    assert chosen is (other if status == "over" else candidate)


@pytest.mark.parametrize("bound, failing", [(10e-6 * (1 - 1e-6), True), (10e-6 * (1 + 1e-6), False)])
def test_gm_just_past_the_bound(bound, failing):
    requirement = replace(MADE_UP, max_gm_fast=bound)
    candidate = made_up(0.5, 0.42, 0.5e-9, requirement=requirement)
    progress(f"gm 10 uS against {bound * 1e6:.6f} uS: failures {candidate.failures}")
    assert bool(candidate.failures) is failing
    if failing:
        assert "gm 10.00 uS at ff_hot over" in candidate.failures[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_gm_bound_skips_the_smaller_offset_in_both_orders(reverse):
    requirement = replace(MADE_UP, max_gm_fast=12e-6)
    low_gm = made_up(1.7, 0.42, 2.5e-9, requirement=requirement)
    high_gm = made_up(0.55, 0.42, 0.9e-9, requirement=requirement)
    high_gm.points[FAST] = replace(high_gm.points[FAST], gm=19.5e-6)
    order = [high_gm, low_gm][::-1] if reverse else [high_gm, low_gm]
    chosen, note = choose(order, requirement)
    progress(f"order {[c.device.l for c in order]}: taken L {chosen.device.l:g}, {note}")
    assert chosen is low_gm and "no candidate reaches" in note


@pytest.mark.parametrize("vgs, failing", [(0.43 + 1e-6, True), (0.43 - 1e-6, False)])
def test_headroom_just_past_the_limit(vgs, failing):
    candidate = made_up(0.5, vgs, 0.5e-9)
    progress(f"Vgs {vgs:.6f} V plus 20 mV against 0.45 V: headroom {candidate.headroom:.6f} V, failures {candidate.failures}")
    assert bool(candidate.failures) is failing
    if failing:
        assert "headroom" in candidate.failures[0]
        with pytest.raises(SizingError, match="no candidate meets the headroom"):
            choose([candidate], MADE_UP)
    else:
        assert choose([candidate], MADE_UP)[0] is candidate


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_among_candidates_in_both_orders(reverse):
    order = (lambda items: list(reversed(items))) if reverse else list

    # Take the longest that reaches the target, the shortest when the pick says so
    reaching = order([made_up(0.45, 0.42, 0.8e-9), made_up(0.5, 0.42, 0.9e-9)])
    assert choose(reaching, MADE_UP)[0].device.l == 0.5
    assert choose(reaching, replace(MADE_UP, pick="shortest"))[0].device.l == 0.45

    # Take the least age offset when none reaches the target, whatever the length
    over = order([made_up(0.6, 0.42, 1.2e-9), made_up(0.7, 0.42, 1.1e-9), made_up(0.55, 0.42, 1.3e-9)])
    chosen, note = choose(over, MADE_UP)
    progress(f"order {[c.device.l for c in over]}: taken L {chosen.device.l:g}, {note}")
    assert chosen.device.l == 0.7 and "no candidate reaches" in note

    # Skip a smaller offset that breaks the headroom
    mixed = order([made_up(0.3, 0.44, 0.2e-9), made_up(0.6, 0.42, 1.2e-9)])
    assert choose(mixed, MADE_UP)[0].device.l == 0.6

    # Break a tie of equal offsets the same way in both orders
    tied = order([made_up(0.6, 0.425, 1.2e-9), made_up(0.7, 0.42, 1.2e-9)])
    assert choose(tied, MADE_UP)[0].device.l == 0.7


def test_longest_length_in_both_orders(variants):
    # Hold the storage at a size where 0.45 and 0.5 um reach the age offset target and 0.55 um does not
    progress("Mm with candidate lengths 0.45, 0.5, 0.55 um given rising and falling, Cs of an 11.46 um x 4.04 um MIM")
    storage = Mim(w=11.46, l=4.04)
    rising = replace(MEMORY, lengths=(0.45, 0.5, 0.55), also_weigh=(), max_gm_fast=None, storage=storage)
    falling = replace(MEMORY, lengths=(0.55, 0.5, 0.45), also_weigh=(), max_gm_fast=None, storage=storage)
    first, second = size(rising, folder=variants), size(falling, folder=variants)
    progress(f"  rising: W {first.device.w:g} / L {first.device.l:g} um, falling: W {second.device.w:g} / L {second.device.l:g} um")
    assert first.device == second.device
    assert first.device.l == 0.5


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


@pytest.mark.parametrize(
    "change, message",
    [
        ({"max_age_offset_fast": 0.0}, "age offset target must be positive"),
        ({"max_age_offset_fast": float("nan")}, "age offset target must be positive"),
        ({"frame_time": None}, "positive frame_time"),
        ({"frame_time": -10e-6}, "positive frame_time"),
        ({"storage": 71.75e-15}, "storage capacitor as a Mim"),
        ({"mismatch_sigmas": -4.0}, "mismatch sigmas"),
        ({"lengths": ()}, "candidate lengths"),
        ({"max_vgs_slow": None}, "max_vgs_slow"),
        ({"gm_over_id": 11.0}, "max_vgs_slow alone"),
        ({"also_weigh": ((0.42, 1.203),)}, "off the 5 nm grid"),
        ({"max_gm_fast": 0.0}, "gm limit must be positive"),
        ({"max_gm_fast": float("nan")}, "gm limit must be positive"),
    ],
)
def test_bad_age_offset_inputs_are_refused(change, message):
    progress(f"Mm requirement with {change}")
    with pytest.raises(ValueError, match=message):
        replace(MEMORY, **change)


@pytest.mark.parametrize("given", ["frame_time", "storage", "mismatch_sigmas", "also_weigh", "max_gm_fast"])
def test_age_offset_inputs_without_a_target_are_refused(given):
    value = {"frame_time": 10e-6, "storage": STORAGE, "mismatch_sigmas": 4.0, "also_weigh": ((0.42, 1.2),),
             "max_gm_fast": 14e-6}[given]
    progress(f"Mm requirement without an age offset target but with {given}")
    with pytest.raises(ValueError, match=f"{given} need max_age_offset_fast"):
        Requirement("Mm", 1.2e-6, max_vgs_slow=0.45, **{given: value})


def test_unknown_corner_is_refused(memory):
    progress("corner names ss and fast")
    with pytest.raises(ValueError, match="unknown corner 'ss'"):
        load_table("ss")
    with pytest.raises(ValueError, match="unknown corner 'fast'"):
        memory.vgs("fast")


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


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing", "capacitors_mod.lib is missing"),
        ("garbled_area", "can't read '1.5F-15'"),
        ("no_area", "sets cap_carea 0 times"),
        ("no_edge", "no CJSW edge term"),
    ],
)
def test_bad_capacitor_models_fail(case, message):
    progress(f"reading the storage capacitance from tests/cases/mim_models/{case}")
    with pytest.raises(KitModelError, match=message):
        mim_capacitance(STORAGE, folder=CASES / "mim_models" / case)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing", "sg13g2_moslv_mismatch.lib is missing"),
        ("garbled_threshold", "can't read '0.0039mv'"),
        ("no_mismatch_section", "no .LIB mos_tt_mismatch section"),
        ("unscaled_threshold", "draws \"delvto='agauss\\(0,sg13g2_lv_nmos_delvto_mm,"),
    ],
)
def test_bad_mismatch_models_fail(case, message):
    progress(f"reading the Vth mismatch from tests/cases/mismatch_models/{case}")
    with pytest.raises(KitModelError, match=message):
        vth_mismatch_coefficient(folder=CASES / "mismatch_models" / case)


def kit_without(root, missing):
    """A kit under root that links every file of the real one but the missing model file."""
    real = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    for part in ("models", "osdi"):
        folder = root / KIT / "libs.tech" / "ngspice" / part
        folder.mkdir(parents=True)
        for path in (real / part).iterdir():
            if path.name != missing:
                (folder / path.name).symlink_to(path)
    return root


@pytest.mark.parametrize("missing", ["sg13g2_moslv_mismatch.lib", "capacitors_mod.lib"])
def test_memory_sizing_fails_without_a_kit_model(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("PDK_ROOT", str(kit_without(tmp_path / "pdk", missing)))
    progress(f"sizing Mm with a kit that lacks {missing}")
    with pytest.raises(KitModelError, match=f"{missing} is missing"):
        size_memory(folder=tmp_path / "run")


OPERATING_DEVICES = [Mos("sg13_lv_nmos", 0.76, 0.5), Mos("sg13_lv_nmos", 0.64, 1.0)]
def with_field(text, index, value):
    """The wrdata text with one field of its data row replaced. Field 0 is the scale column."""
    header, row = text.splitlines()[:2]
    fields = row.split()
    fields[index] = value
    return f"{header}\n{' '.join(fields)}\n"


# Fields 1 and 2 are v(g0) and i(vd0), field 3 is the drain current of x0 that ngspice reports
OPERATING_GARBLES = {
    "header renamed": (lambda text: text.replace("v(g1)", "v(gate1)", 1), "columns"),
    "text in a number": (lambda text: with_field(text, 1, "0.26l3"), "'0.26l3' for v\\(g0\\)"),
    "not a number": (lambda text: with_field(text, 3, "nan"), "'nan'"),
    "field dropped": (lambda text: text.replace(text.splitlines()[1].split()[4], "", 1), "fields"),
    "no rows": (lambda text: text.splitlines()[0] + "\n", "no data"),
    "false solution": (lambda text: with_field(text, 1, "2.319610e+03"), "outside 0.05 to 1.2 V"),
    "current missed": (lambda text: with_field(text, 2, "-1.20237e-06"), "not the forced"),
}


@pytest.mark.parametrize("garble", sorted(OPERATING_GARBLES))
def test_garbled_operating_point_output_fails(tmp_path, garble):
    change, message = OPERATING_GARBLES[garble]
    points = operating.operating_points(OPERATING_DEVICES, FAST, 1.2e-6, 0.2, tmp_path)
    path = tmp_path / operating.OUTPUT
    original = path.read_text()
    changed = change(original)
    assert changed != original, f"garble {garble!r} did not change the file"
    path.write_text(changed)
    progress(f"{garble}: first read Vgs {points[0].vgs:.4f} V, now reading the garbled {path.name} again")

    # Check that the cached output is read again, and refused
    with pytest.raises(SimulationError, match=message):
        operating.operating_points(OPERATING_DEVICES, FAST, 1.2e-6, 0.2, tmp_path)


def test_operating_points_rerun_only_on_a_changed_deck(tmp_path):
    progress(f"two runs of the same deck and one of a changed deck in {tmp_path}")
    first = operating.operating_points(OPERATING_DEVICES[:1], SLOW, 1.2e-6, 0.2, tmp_path)
    stamp = (tmp_path / operating.OUTPUT).stat().st_mtime_ns
    second = operating.operating_points(OPERATING_DEVICES[:1], SLOW, 1.2e-6, 0.2, tmp_path)
    assert (tmp_path / operating.OUTPUT).stat().st_mtime_ns == stamp
    assert second == first

    # Check that a failed run leaves no mark that a later call could reuse
    (tmp_path / operating.PASSED).write_text("stale\n")
    third = operating.operating_points(OPERATING_DEVICES[:1], SLOW, 1.0e-6, 0.2, tmp_path)
    progress(f"  Vgs {first[0].vgs:.4f} V at 1.2 uA twice, {third[0].vgs:.4f} V at 1.0 uA after a rerun")
    assert third[0].vgs < first[0].vgs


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


def test_unknown_pick_is_refused():
    progress("pick 'widest'")
    with pytest.raises(ValueError, match="pick must be one of shortest, longest"):
        Requirement("Mm", 1.2e-6, max_vgs_slow=0.45, pick="widest")
