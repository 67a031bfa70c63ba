"""npn study tool tests"""

import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("npn_study", ROOT / "tools" / "npn_study.py")
npn_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(npn_study)

# Log of a sound run, as ngspice prints the bench's figures
SOUND_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
temperature_c = 2.700000e+01
vbe_unit_v = 6.334417e-01
dvbe_mv = 5.503759e+01
ideal_mv = 5.378460e+01
dvbe_error_signed_mv = 1.252992e+00
dvbe_error_mv = 1.252992e+00
Note: Simulation executed from .control section
"""

# A card with the lines the study edits, in the kit's layout
CARD = """* card
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ nf = 1.018
+ tnf = 0.00015
+ ver = 5.3
.ends npn13G2
"""

CELL = "* npn_centroid, extracted by Magic\n.subckt npn_centroid c_u c_a b e_u e_a vss\n{devices}.ends npn_centroid\n"


def progress(message):
    print(message, flush=True)


def write_log(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return path


@pytest.mark.parametrize("celsius", [-20, 27, 60])
def test_emission_share_is_zero_at_nf_1(celsius):
    share = npn_study.emission_share(1.0, 0.0, celsius)
    progress(f"npn study: emission share at nf = 1, {celsius} C is {share * 1000:.6f} mV")
    assert share == pytest.approx(0, abs=1e-12)


def test_emission_share_at_nominal_temperature_ignores_the_slope():
    # 27 C is the card's 300.15 K, where tnf has no effect
    share = npn_study.emission_share(1.0, 1.5e-4, 27)
    progress(f"npn study: emission share at nf = 1, tnf = 1.5e-4, 27 C is {share * 1000:.6f} mV")
    assert share == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("celsius, expected_mv", [(27, 0.9681), (60, 1.3754)])
def test_emission_share_by_hand(celsius, expected_mv):
    # By hand at 60 C: nf(T) = 1.018 (1 + 1.5e-4 x 33) = 1.023039, Vt ln 8 = 28.7086 mV x 2.07944
    # = 59.698 mV, share 0.023039 x 59.698 = 1.3754 mV. At 27 C: 0.018 x 53.785 mV = 0.9681 mV.
    share = npn_study.emission_share(1.018, 1.5e-4, celsius) * 1000
    progress(f"npn study: emission share at {celsius} C is {share:.4f} mV, hand {expected_mv} mV")
    assert share == pytest.approx(expected_mv, abs=2e-4)


def test_emission_coefficient_follows_its_slope():
    kelvin = 60 + 273.15
    assert npn_study.nf_at(1.018, 1.5e-4, kelvin) == pytest.approx(1.023039, abs=1e-6)
    assert npn_study.nf_at(1.018, 1.5e-4, 273.15 - 20) == pytest.approx(1.010823, abs=1e-6)


def early_card():
    return {"nf": 1.018, "tnf": 1.5e-4, "ver": 5.3, "vef": 189.0, "pe": 0.92, "me": 0.12, "pc": 0.558,
            "mc": 0.12, "eaie": 1.056, "eaic": 1.12}


def test_early_share_is_zero_at_equal_vbe():
    share, _, q1_unit, q1_array = npn_study.early_share(early_card(), 27, 1.2, 0.1, 0.63, 0.63)
    progress(f"npn study: Early share at equal Vbe {share * 1000:.6f} mV, q1 {q1_unit:.5f} and {q1_array:.5f}")
    assert share == pytest.approx(0, abs=1e-12)


def test_early_share_sign_follows_the_higher_vbe():
    # Check that the share swaps sign when the two Vbe swap
    higher, *_ = npn_study.early_share(early_card(), 27, 1.2, 0.1, 0.63344, 0.57840)
    lower, *_ = npn_study.early_share(early_card(), 27, 1.2, 0.1, 0.57840, 0.63344)
    progress(f"npn study: Early share {higher * 1000:.4f} mV with the unit higher, {lower * 1000:.4f} mV swapped")
    assert 0.25e-3 < higher < 0.31e-3
    assert lower == pytest.approx(-higher, rel=0.02)


def test_junction_potential_is_unchanged_at_nominal_temperature():
    assert npn_study.potential(0.92, npn_study.NOMINAL_KELVIN, 1.056) == pytest.approx(0.92, abs=1e-6)


def test_trim_residue_by_hand():
    # 333.15 K x (1.028935 / 1.023296 - 1) = 1.836 K, and the sign swaps with the two gains
    progress("npn study: trim residue at 60 C from the gains 1.028935 and 1.023296")
    assert npn_study.trim_residue(60, 1.028935, 1.023296) == pytest.approx(1.836, abs=0.001)
    assert npn_study.trim_residue(60, 1.023296, 1.028935) == pytest.approx(-1.826, abs=0.001)
    assert npn_study.trim_residue(27, 1.023296, 1.023296) == 0


def test_sound_log_is_read(tmp_path):
    figures = npn_study.read_figures(write_log(tmp_path, SOUND_LOG))
    progress(f"npn study: read {figures}")
    assert figures["dvbe_error_signed_mv"] == pytest.approx(1.252992)
    assert figures["vbe_unit_v"] == pytest.approx(0.6334417)
    assert set(figures) == set(npn_study.FIGURES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(npn_study.StudyError, match="missing"):
        npn_study.read_figures(tmp_path / "ngspice.log")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("1.252992e+00\ndvbe_error_mv", "1.25x2e+00\ndvbe_error_mv"), "not a number"),
    (lambda text: text.replace("dvbe_mv = 5.503759e+01", "dvbe_mv = nan"), "dvbe_mv"),
    (lambda text: text.replace("vbe_unit_v = 6.334417e-01\n", ""), "lacks vbe_unit_v"),
    (lambda text: text + "dvbe_mv = 5.5e+01\n", "twice"),
    (lambda text: "no figures: a collector missed its target by 1 mV or more\n", "lacks"),
    (lambda text: "", "lacks"),
])
def test_garbled_log_fails(tmp_path, garble, message):
    text = garble(SOUND_LOG)
    progress(f"npn study: garbled log, expecting {message!r}")
    with pytest.raises(npn_study.StudyError, match=message):
        npn_study.read_figures(write_log(tmp_path, text))


def test_card_is_renamed_and_edited():
    card = npn_study.study_card(CARD, {"nf": "1", "ver": "1e6"})
    progress("npn study: card with nf = 1 and ver = 1e6")
    assert ".subckt npn13g2_study c b e bn" in card
    assert ".ends npn13g2_study" in card
    assert "npn13g2_study_vbic" in card and "npn13G2_NX_vbic" not in card
    assert "+ nf = 1\n" in card and "+ ver = 1e6\n" in card and "+ tnf = 0.00015\n" in card


def test_card_edit_of_an_absent_parameter_fails():
    with pytest.raises(npn_study.StudyError, match="found 0 times"):
        npn_study.study_card(CARD, {"xtf": "0"})


def test_file_without_the_card_fails():
    with pytest.raises(npn_study.StudyError, match="no npn13G2 subcircuit"):
        npn_study.study_card(CARD.replace(".subckt npn13G2", ".subckt npn13G2_other"), {})


def test_extracted_array_of_nine_is_read(tmp_path):
    path = tmp_path / "npn_centroid.spice"
    devices = "".join(f"X{index} c_a b e_a vss npn13g2 nx=1\n" for index in range(8))
    devices += "Xq_unit c_u b e_u vss npn13g2 nx=1\n"
    path.write_text(CELL.format(devices=devices))
    _, names = npn_study.extracted_cells(path, tmp_path / "none.gds")
    progress(f"npn study: devices {names}")
    assert names == [f"x{index}" for index in range(8)] + ["xq_unit"]


def test_extracted_array_of_eight_fails(tmp_path):
    path = tmp_path / "npn_centroid.spice"
    path.write_text(CELL.format(devices="".join(f"X{index} c_a b e_a vss npn13g2 nx=1\n" for index in range(8))))
    with pytest.raises(npn_study.StudyError, match="holds 8 npn13g2"):
        npn_study.extracted_cells(path, tmp_path / "none.gds")


def test_missing_extraction_names_the_command(tmp_path):
    with pytest.raises(npn_study.StudyError, match="signoff extract signoff/primitives.toml npn_centroid"):
        npn_study.extracted_cells(tmp_path / "npn_centroid.spice", tmp_path / "none.gds")


def test_extraction_older_than_the_layout_fails(tmp_path):
    path = tmp_path / "npn_centroid.spice"
    path.write_text(CELL.format(devices=""))
    layout = tmp_path / "npn_centroid.gds"
    layout.write_text("")

    # Stamp the layout after the extraction
    stamp = path.stat().st_mtime
    os.utime(layout, (stamp + 10, stamp + 10))
    with pytest.raises(npn_study.StudyError, match="older than"):
        npn_study.extracted_cells(path, layout)


def test_locked_corners_are_read():
    corners = npn_study.load_corners()
    progress(f"npn study: corners {corners}")
    assert corners["tt"] == ("hbt_typ", 27, 1.2)
    assert corners["ss_cold"] == ("hbt_wcs", -20, 1.08)
    assert corners["ff_hot"] == ("hbt_bcs", 60, 1.32)


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(npn_study.StudyError, match="lacks vdd"):
        npn_study.load_corners(path)


def test_emitter_resistance_is_read_from_the_card():
    card = CARD.replace("+ ver = 5.3\n", "+ ver = 5.3\n+ re = '7.13E+00*(4/Nx)**1*vbic_re'\n")
    values = {"vef": "189", "pe": "0.92", "me": "0.12", "pc": "0.558", "mc": "0.12", "eaie": "1.056", "eaic": "1.12"}
    card = card.replace(".ends", "".join(f"+ {name} = {value}\n" for name, value in values.items()) + ".ends")
    read = npn_study.card_values(card)
    progress(f"npn study: card values {read}")
    assert read["re_nx1"] == pytest.approx(28.52)
    assert read["nf"] == 1.018 and read["eaic"] == 1.12
    assert math.isclose(read["tnf"], 1.5e-4)


def test_bench_headroom_is_read():
    assert npn_study.bench_headroom(".param bias=0.3u headroom=0.1\n") == 0.1


@pytest.mark.parametrize("text", [".param bias=0.3u\n", ".param bias=0.3u headroom=0.1v\n"])
def test_bench_without_a_headroom_in_volts_fails(text):
    with pytest.raises(npn_study.StudyError, match="headroom"):
        npn_study.bench_headroom(text)


def test_card_value_that_is_no_number_fails():
    with pytest.raises(npn_study.StudyError, match="parameter nf of the npn13G2 card"):
        npn_study.card_values(CARD.replace("+ nf = 1.018", "+ nf = 'nf_scale*1.018'"))


def test_unknown_study_is_refused():
    with pytest.raises(SystemExit, match="unknown study shear"):
        npn_study.main(["shear"])
