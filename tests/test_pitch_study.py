"""Pitch study tool tests"""

import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pitch_study", ROOT / "tools" / "pitch_study.py")
pitch_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pitch_study)

# The kit's cmim lines that the study reads
CARD = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"
LIBRARY = """.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""

# A rule table with every value that the study reads
KIT_RULES = {"TM1_a": 1.64, "TM1_b": 1.64, "TM1_c": 0.25, "TM1_d": 0.7, "TM2_a": 2.0, "TM2_b": 2.0, "TM2_c": 0.25,
             "TM2_d": 0.7, "MFil_k": 0.75, "Mn_k": 0.6, "Mn_b": 0.21, "Mim_c": 0.6, "Mim_gR": 174800.0,
             "TV1_a": 0.42, "TV1_c": 0.1, "TV1_d": 0.42, "TV2_a": 0.9, "TV2_c": 0.5, "TV2_d": 0.5}

VALUES = "row,where,value,unit,netlist\n{rows}"
GOOD_ROWS = ("offset,tt,2.1622,nA,schematic\ngain_error,tt,0.146008,%,schematic\n"
             "input_headroom,tt,0.3945255,V,schematic\ndroop,tt,3.3,nA,schematic\n")


def progress(message):
    print(message, flush=True)


def test_floorplan_bounds_the_storage_mim_by_hand():
    plan = pitch_study.floorplan()
    progress(f"pitch study: MIM bound {plan['width']} x {plan['height']} nm, left edge {plan['mim_left']} nm")
    assert plan["height"] == (15000 - 1640 - 1640) // 2 == 5860
    assert plan["tab"] == 600 + 210 + 100 + 420 + 420 == 1750
    assert plan["mim_left"] == 2570
    assert plan["column"] == 1900
    assert plan["width"] == 15000 - 820 - 1750 - 1640 - 1900 - 820 == 8070


def test_floorplan_coverage_by_hand():
    plan = pitch_study.floorplan()
    metal5 = 2 * 9.25 * 7.05 + 2 * 0.62 ** 2 + 3.1 * 4.5
    topmetal1 = 2 * 8.05 * 5.85 + 2 * 1.75 * 1.64 + 1.9 * 13.36
    topmetal2 = 8.05 * 15 + (14.18 - 10.62) * 3.3
    progress(f"pitch study: coverage {metal5 / 225:.4f}, {topmetal1 / 225:.4f}, {topmetal2 / 225:.4f}")
    assert pitch_study.coverage(plan["metal5"]) == pytest.approx(metal5 / 225)
    assert pitch_study.coverage(plan["topmetal1"]) == pytest.approx(topmetal1 / 225)
    assert pitch_study.coverage(plan["topmetal2"]) == pytest.approx(topmetal2 / 225)


@pytest.mark.parametrize("storage", [(8075, 5850), (8050, 5865)])
def test_floorplan_refuses_a_mim_just_past_its_bound(storage):
    progress(f"pitch study: storage MIM {storage} nm must be refused")
    with pytest.raises(pitch_study.StudyError, match="exceeds the bound"):
        pitch_study.floorplan(storage_drawn=storage)


def test_floorplan_takes_the_bound_itself():
    plan = pitch_study.floorplan(storage_drawn=(8070, 5860))
    progress(f"pitch study: the bound itself leaves {plan['width'] - 8070} nm")
    assert plan["mim_right"] == 2570 + 8070


@pytest.mark.parametrize("width", [1500, 2100])
def test_hold_column_is_the_wider_of_via_stack_and_topmetal1_width(width):
    rules = dict(pitch_study.RULES, **{"TopMetal1.width": width})
    plan = pitch_study.floorplan(storage_drawn=(7000, 5850), rules=rules)
    progress(f"pitch study: TopMetal1 width {width} nm gives a column of {plan['column']} nm")
    assert plan["column"] == max(width, 1900)


def test_capacitance_from_the_card_by_hand():
    areal, perimeter = pitch_study.capacitor_card(CARD, LIBRARY)
    value = pitch_study.capacitance(pitch_study.Mim(8.2, 8.2), areal["tt"], perimeter)
    progress(f"pitch study: 8.2 x 8.2 um at cap_typ is {value * 1e15:.3f} fF")
    assert value == pytest.approx(1.5e-15 * 67.24 + 40e-18 * 32.8)
    assert areal["ff_hot"] == pytest.approx(0.9 * 1.5e-15)
    assert areal["ss_cold"] == pytest.approx(1.1 * 1.5e-15)


@pytest.mark.parametrize("card, library, says", [
    ("* no model\n", LIBRARY, "no '.model cmim_core"),
    (CARD.replace("CJ=cap_carea", "CJ=1e-15"), LIBRARY, "not CJ=cap_carea"),
    (CARD, LIBRARY.replace(".LIB cap_bcs", ".LIB cap_other"), "no section cap_bcs"),
    (CARD, LIBRARY.replace("0.9*1.5E-15", "0.9*lots"), "not a plain number"),
])
def test_capacitor_card_refuses_missing_or_garbled_input(card, library, says):
    progress(f"pitch study: a card that must fail with {says!r}")
    with pytest.raises(pitch_study.StudyError, match=says):
        pitch_study.capacitor_card(card, library)


def test_kit_rules_read_and_refuse(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": KIT_RULES}))
    progress("pitch study: a complete rule table is read")
    assert pitch_study.kit_rules(path)["MFil_k"] == 0.75

    # Refuse a missing value, a garbled one and a garbled file
    path.write_text(json.dumps({"drc_rules": {key: value for key, value in KIT_RULES.items() if key != "TM2_d"}}))
    with pytest.raises(pitch_study.StudyError, match="lacks TM2_d"):
        pitch_study.kit_rules(path)
    path.write_text(json.dumps({"drc_rules": dict(KIT_RULES, MFil_k="0.75")}))
    with pytest.raises(pitch_study.StudyError, match="not a number"):
        pitch_study.kit_rules(path)
    path.write_text("{garbled")
    with pytest.raises(pitch_study.StudyError, match="no readable"):
        pitch_study.kit_rules(path)


def test_kit_rules_disagreeing_with_baymem_fail():
    progress("pitch study: a kit TopMetal1 space of 1.5 um must be refused")
    with pytest.raises(pitch_study.StudyError, match="TopMetal1.space"):
        pitch_study.check_rules_agree(dict(KIT_RULES, TM1_b=1.5))


def test_age_offset_and_noise_by_hand():
    age = pitch_study.age_offset(12e-6, 2.65e-12, 100e-15)
    one, difference = pitch_study.sample_noise(12e-6, 100e-15, 27)
    progress(f"pitch study: age offset {age * 1e9:.3f} nA, kT/C {one * 1e9:.3f} nA, CDS {difference * 1e9:.3f} nA")
    assert age == pytest.approx(3.18e-9)
    assert one == pytest.approx(12e-6 * math.sqrt(1.380649e-23 * 300.15 / 100e-15))
    assert difference == pytest.approx(math.sqrt(2) * one)
    for function, arguments in ((pitch_study.age_offset, (12e-6, 2.65e-12, 0)),
                                (pitch_study.sample_noise, (12e-6, -1e-15, 27))):
        with pytest.raises(pitch_study.StudyError, match="not positive"):
            function(*arguments)


def test_read_values_good_missing_and_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.format(rows=GOOD_ROWS))
    values = pitch_study.read_values(path)
    progress(f"pitch study: read {values}")
    assert values == {"offset_abs_na": 2.1622, "gain_error_pct": 0.146008, "iin_max_v": 0.3945255,
                      "droop_abs_na": 3.3}

    # Refuse a missing file, a missing row, a garbled value, a doubled row and an extracted figure
    cases = {
        "is missing": None,
        "lacks droop": GOOD_ROWS.rsplit("droop", 1)[0],
        "not a plain number": GOOD_ROWS.replace("2.1622", "n/a"),
        "twice": GOOD_ROWS + "offset,tt,2.0,nA,schematic\n",
        "not the schematic": GOOD_ROWS.replace("0.146008,%,schematic", "0.146008,%,extracted"),
    }
    for says, rows in cases.items():
        path.unlink(missing_ok=True)
        if rows is not None:
            path.write_text(VALUES.format(rows=rows))
        with pytest.raises(pitch_study.StudyError, match=says):
            pitch_study.read_values(path)


def test_candidate_config_points_at_its_own_netlists():
    folder = pitch_study.RUN_FOLDER / "candidates" / "square_042"
    text = pitch_study.candidate_config(folder, pitch_study.CONFIG.read_text())
    progress("pitch study: the candidate's configuration names build/studies/pitch/candidates/square_042/netlist")
    assert 'schematic = "build/studies/pitch/candidates/square_042/netlist/{cell}.spice"' in text
    with pytest.raises(pitch_study.StudyError, match="does not hold the line"):
        pitch_study.candidate_config(folder, "[library]\n")


def test_candidate_circuit_changes_only_the_named_devices():
    candidate = pitch_study.CANDIDATES[3]
    changed = {item.name: item for item in pitch_study.candidate_circuit(candidate).members}
    product = {item.name: item for item in pitch_study.dual_memory.devices()}
    progress(f"pitch study: {candidate.name} against the product's {len(product)} devices")
    assert changed.keys() == product.keys()
    for name, item in product.items():
        if name in pitch_study.MEMORY_NAMES:
            assert changed[name].device == candidate.memory and changed[name].nets == item.nets
        elif name in pitch_study.STORAGE_NAMES:
            assert changed[name].device == candidate.storage and changed[name].nets == item.nets
        elif name in pitch_study.STORE_SWITCH_NAMES:
            assert changed[name].device == candidate.store_switch and changed[name].nets == item.nets
        elif name in pitch_study.DUMMY_NAMES:
            assert changed[name].device == candidate.dummy and changed[name].nets == item.nets
        elif name == "hold_cap":
            assert changed[name].net == {"top": "vss", "bottom": "vhold"}
        else:
            assert changed[name] == item


@pytest.mark.parametrize("status, printed, says", [
    (0, "", None),
    (1, "row input_headroom, missed on the schematic: 0.86 V (at most 0.75) at ss_cold\n", None),
    (1, "ngspice failed\n", "exited with 1"),
    (0, "row input_headroom, missed on the schematic: 0.86 V (at most 0.75) at ss_cold\n", "exited with 0"),
    (2, "", "exited with 2"),
    (0, "row droop, missed on the schematic: 11.6 nA (at most 10) at ff_hot\n", None),
    (1, "row droop, missed on the schematic: 11.6 nA (at most 10) at ff_hot\n", "exited with 1"),
])
def test_simulate_takes_a_missed_row_but_no_failed_run(monkeypatch, tmp_path, status, printed, says):
    folder = tmp_path / "tt"
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(VALUES.format(rows=GOOD_ROWS))

    # Stand in for signoff with a fixed exit status and output
    class Result:
        returncode, stdout, stderr = status, printed, ""
    monkeypatch.setattr(pitch_study.subprocess, "run", lambda *arguments, **options: Result())
    progress(f"pitch study: exit status {status} with {printed.strip()!r}")
    if says:
        with pytest.raises(pitch_study.StudyError, match=says):
            pitch_study.simulate(pitch_study.CONFIG, "tt", folder)
    else:
        _, values, missed = pitch_study.simulate(pitch_study.CONFIG, "tt", folder)
        assert values["offset_abs_na"] == 2.1622
        assert missed == re.findall(r"row (\w+), missed", printed)


@pytest.mark.parametrize("status, printed, says", [
    (0, "", None),
    (1, "row input_headroom_mismatch, missed on the schematic: 1.44 V (at most 0.75) at ss_cold sample 6\n", None),
    (1, "ngspice failed\n", "exited with 1"),
    (2, "", "exited with 2"),
])
def test_simulate_mismatch_takes_a_missed_row_but_no_failed_run(monkeypatch, tmp_path, status, printed, says):
    folder = tmp_path / "mismatch_ss_cold"
    for index in range(pitch_study.MISMATCH_SAMPLES):
        sample = folder / "spec" / "mismatch" / f"ss_cold_sample_{index + 1}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text("iin_max_v = 0.5\n")

    # Stand in for signoff with a fixed exit status and output
    class Result:
        returncode, stdout, stderr = status, printed, ""
    monkeypatch.setattr(pitch_study.subprocess, "run", lambda *arguments, **options: Result())
    progress(f"pitch study: mismatch exit status {status} with {printed.strip()!r}")
    if says:
        with pytest.raises(pitch_study.StudyError, match=says):
            pitch_study.simulate_mismatch(pitch_study.CONFIG, "ss_cold", folder)
    else:
        _, peaks = pitch_study.simulate_mismatch(pitch_study.CONFIG, "ss_cold", folder)
        assert peaks == [0.5] * pitch_study.MISMATCH_SAMPLES


def test_read_samples_good_missing_and_garbled(tmp_path):
    for index in range(3):
        folder = tmp_path / "spec" / "mismatch" / f"ss_cold_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_na = 1.0\niin_max_v = 0.{5 + index}\n")
    peaks = pitch_study.read_samples(tmp_path, "ss_cold", 3)
    progress(f"pitch study: sample peaks {peaks}")
    assert peaks == [0.5, 0.6, 0.7]

    # Refuse a missing sample and a garbled figure
    with pytest.raises(pitch_study.StudyError, match="ss_cold_sample_4"):
        pitch_study.read_samples(tmp_path, "ss_cold", 4)
    (tmp_path / "spec" / "mismatch" / "ss_cold_sample_2" / "run.log").write_text("iin_max_v = nan\n")
    with pytest.raises(pitch_study.StudyError, match="iin_max_v"):
        pitch_study.read_samples(tmp_path, "ss_cold", 3)
