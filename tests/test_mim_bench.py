"""MIM bench tests"""

import re
from pathlib import Path

import pytest

import deck_runs
from kit_models import models_folder, number, section
from baymem.cells.primitives import mim_pair as cell
from baymem.checks import probe
from baymem.layout.export import write_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim_models"

# The drawn capacitor may sit this far from the kit's area and edge terms, which leaves room for
# the wiring between top and bottom (about 1.5 % on the 5 um cell) and fails a factor of 2
HAND_TOLERANCE = 0.03

# Stand-in
#
# Two ideal capacitors from each top to bottom, with unequal coupling from top to top and from
# each top to vss, so that a deck that reads a whole top in place of its plate capacitance, or
# the wrong top, gives the wrong figure. This stand-in serves this test only.

STAND_IN = """
.subckt mim_pair top_a top_b bottom vss
Ca top_a bottom {ca}
Cb top_b bottom {cb}
Ctops top_a top_b 1f
Ca_vss top_a vss 3f
Cb_vss top_b vss 2f
.ends mim_pair
"""


def progress(message):
    print(message, flush=True)


# Kit coefficients


def mim_coefficients(folder, corner="cap_typ"):
    """Area capacitance in F/um2 and edge capacitance in F/um of cap_cmim at one corner.

    The area term is cap_carea of the corner section of cornerCAP.lib, the edge term CJSW of the
    cmim_core model in capacitors_mod.lib. The model takes w and l in um as plain numbers.
    """
    folder = Path(folder)
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        if not (folder / name).is_file():
            raise ValueError(f"model file {folder / name} is missing")
    body = section((folder / "cornerCAP.lib").read_text(), corner)
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", body)
    if not area:
        raise ValueError(f"section {corner} sets no cap_carea")
    model = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*?)\)", (folder / "capacitors_mod.lib").read_text())
    if not model:
        raise ValueError("capacitors_mod.lib has no cmim_core model")
    edge = re.search(r"(?i)\bcjsw\s*=\s*(\S+)", model.group(1))
    if not edge:
        raise ValueError("the cmim_core model has no CJSW")
    return number(area.group(1)), number(edge.group(1))


def hand_capacitance(width_um, length_um, area, edge):
    return area * width_um * length_um + edge * 2 * (width_um + length_um)


def test_coefficients_of_the_kit():
    area, edge = mim_coefficients(models_folder())
    progress(f"cap_cmim at typical: {area * 1e15:.3f} fF/um2, {edge * 1e18:.1f} aF/um")

    # Compare with the values that the plan's noise test takes from the same files
    assert area == pytest.approx(1.5e-15, rel=1e-9)
    assert edge == pytest.approx(40e-18, rel=1e-9)


def test_coefficients_follow_the_corner():
    # Check that the slow corner's product is read, so corners can't be mixed up
    typical, _ = mim_coefficients(models_folder())
    worst, _ = mim_coefficients(models_folder(), "cap_wcs")
    assert worst == pytest.approx(1.1 * typical, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("no_area", "sets no cap_carea"),
    ("garbled_area", "as a number"),
    ("no_edge", "has no CJSW"),
    ("missing", "is missing"),
])
def test_bad_model_files_fail(case, message):
    progress(f"reading the coefficients of tests/cases/mim_models/{case}")
    with pytest.raises(ValueError, match=message):
        mim_coefficients(CASES / case)


# Deck on the stand-in


def run_on_stand_in(folder, ca, cb):
    """Run the deck on two ideal capacitors of ca and cb farads."""
    progress(f"mim: ngspice on the stand-in with A {ca * 1e15:.3f} fF and B {cb * 1e15:.3f} fF")
    head = f".param vdd=1.2 ca={ca:.6g} cb={cb:.6g}\n{STAND_IN}"
    figures = deck_runs.run_sound(folder, "mim", deck_runs.with_head("mim", head))
    progress("mim: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


@pytest.mark.parametrize("ca, cb", [(40e-15, 40.205e-15), (40.205e-15, 40e-15)])
def test_deck_reads_each_plate_capacitance(tmp_path, ca, cb):
    # Check unequal capacitors in both orders, just past the 0.5 % limit
    figures = run_on_stand_in(tmp_path, ca, cb)
    difference = (cb - ca) / ((ca + cb) / 2) * 100
    progress(f"hand: difference {difference:.4f} %")
    assert figures["cap_a_ff"] == pytest.approx(ca * 1e15, rel=1e-5)
    assert figures["cap_b_ff"] == pytest.approx(cb * 1e15, rel=1e-5)
    assert figures["difference_pct"] == pytest.approx(difference, abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(abs(difference), abs=1e-4)
    assert figures["ratio_error_pct"] > 0.5

    # Check that each whole top holds its plate, the other top and its own coupling to vss
    assert figures["cap_a_total_ff"] == pytest.approx(ca * 1e15 + 1 + 3, rel=1e-5)
    assert figures["cap_b_total_ff"] == pytest.approx(cb * 1e15 + 1 + 2, rel=1e-5)


def test_deck_voids_an_open_top(tmp_path):
    # Check that a top with almost nothing to bottom gives no figures, never a large difference
    figures = run_on_stand_in(tmp_path, 40e-15, 0.5e-15)
    assert not {"cap_a_ff", "cap_b_ff", "ratio_error_pct"} & set(figures)


def test_deck_fails_without_the_cell(tmp_path):
    # Check that a deck with no mim_pair ends in an error and prints nothing
    progress("mim: ngspice with no cell")
    figures, log, status = deck_runs.run(tmp_path, "mim", deck_runs.with_head("mim", ".param vdd=1.2"))
    assert status != 0 or re.search(r"(?m)^\s*Error", log)
    assert "ratio_error_pct" not in figures


# Deck on the drawn cell


def test_drawn_capacitor_matches_the_kit_terms(tmp_path):
    # Draw the cell and extract it with Magic, capacitance only
    drawn = cell.build()
    gds = write_gds(drawn.drawing.layout(), str(tmp_path / f"{cell.NAME}.gds"))
    netlist, seconds = probe.run_magic(gds, tmp_path / "magic", cell.NAME)
    progress(f"mim: Magic extracted {cell.NAME} in {seconds:.1f} s")

    # Write the corner header and the extracted cell
    models = models_folder()
    lines = [f".lib {models / name} {corner}" for name, corner in deck_runs.TYPICAL_SECTIONS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".temp 27", ".param vdd=1.2", f".include {netlist}"]
    start_file = models.parent / ".spiceinit"
    assert start_file.is_file(), f"kit start-up file missing at {start_file}"
    figures = deck_runs.run_sound(tmp_path, "mim", deck_runs.with_head("mim", "\n".join(lines)), start_file)
    progress("mim: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))

    # Compare each plate capacitance with the kit's area and edge terms
    area, edge = mim_coefficients(models)
    hand = hand_capacitance(cell.CAPACITOR.w, cell.CAPACITOR.l, area, edge) * 1e15
    progress(f"hand: {hand:.3f} fF for {cell.CAPACITOR.w} um x {cell.CAPACITOR.l} um; "
             f"deck A {figures['cap_a_ff']:.3f} fF, B {figures['cap_b_ff']:.3f} fF")
    assert figures["cap_a_ff"] == pytest.approx(hand, rel=HAND_TOLERANCE)
    assert figures["cap_b_ff"] == pytest.approx(hand, rel=HAND_TOLERANCE)
