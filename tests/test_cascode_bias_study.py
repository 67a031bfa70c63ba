"""Cascode bias study tool tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cascode_bias_study", ROOT / "tools" / "cascode_bias_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

# A cds run's printed figures, as ngspice writes them
CELL_LOG = """excess_first        =  -3.273933e-08 from=  1.135000e-05 to=  1.145001e-05
offset_abs_na = 1.9886000000e+00
cds_slope = 1.0017832400e+00
gain_error_pct = 1.7832400000e-01
iin_max_v = 3.2378080000e-01
"""


def progress(message):
    print(message, flush=True)


def write_cell_logs(folder, monkeypatch, corner_name, logs):
    """Cell run logs of one corner under a stand-in run folder."""
    monkeypatch.setattr(study, "RUN_FOLDER", folder)
    for vcas, text in logs.items():
        log = study.cell_log(corner_name, vcas)
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
        setting = f".param vcasv={vcas:g}\n"
        log.with_name("run.sp").write_text(f"* run\n{setting}Vvcas vcas 0 {{vcasv}}\n{setting}")


def test_read_curve_takes_every_figure_and_signs_the_error(tmp_path, monkeypatch):
    write_cell_logs(tmp_path, monkeypatch, "ff_hot", {0.43: CELL_LOG, 0.44: CELL_LOG.replace("1.00178324", "0.99670")})
    curve = study.read_curve("ff_hot", (0.43, 0.44))
    progress(f"cascode bias study: curve {curve}")
    assert curve[0.43]["signed_error_pct"] == pytest.approx(0.178324)
    assert curve[0.44]["signed_error_pct"] == pytest.approx(-0.33)
    assert curve[0.43]["iin_max_v"] == pytest.approx(0.3237808)
    assert study.cell_log("ff_hot", 0.43).parent.name == "ff_hot_vcasv_0.43"


@pytest.mark.parametrize("text, says", [
    (None, "is missing"),
    (CELL_LOG.replace("cds_slope = 1.0017832400e+00\n", ""), "lacks cds_slope"),
    ("no figures: a read carried under half the pedestal\n", "lacks cds_slope, gain_error_pct"),
    (CELL_LOG.replace("3.2378080000e-01", "3.23O7e-01"), "not a plain number"),
    (CELL_LOG.replace("1.9886000000e+00", "nan"), "offset_abs_na"),
    (CELL_LOG + "gain_error_pct = 0.2\n", "twice"),
])
def test_read_curve_refuses_a_missing_or_garbled_figure(tmp_path, monkeypatch, text, says):
    write_cell_logs(tmp_path, monkeypatch, "tt", {} if text is None else {0.5: text})
    progress(f"cascode bias study: a cell log that must fail with {says!r}")
    with pytest.raises(study.StudyError, match=says):
        study.read_curve("tt", (0.5,))


def test_read_curve_refuses_a_run_at_another_vcas(tmp_path, monkeypatch):
    write_cell_logs(tmp_path, monkeypatch, "tt", {0.5: CELL_LOG})
    deck = study.cell_log("tt", 0.5).with_name("run.sp")
    progress("cascode bias study: a run whose deck sets vcasv=0.52 in the 0.5 V folder must fail")
    deck.write_text(deck.read_text().replace("vcasv=0.5\n", "vcasv=0.52\n", 1))
    with pytest.raises(study.StudyError, match="sets vcasv to 0.52, 0.5, not 0.5"):
        study.read_curve("tt", (0.5,))
    deck.unlink()
    with pytest.raises(study.StudyError, match="run.sp is missing"):
        study.read_curve("tt", (0.5,))


def test_read_grid_refuses_a_missing_diode(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "RUN_FOLDER", tmp_path)
    diodes = study.grid_diodes()[:2]
    log = study.grid_log("ss_cold")
    log.parent.mkdir(parents=True)
    figures = {"vcas_product": 0.59, "vcas_old": 0.5656, "gmid_old": 5.5, "vth_old": 0.31,
               "vcas_f1_l1000": 0.5402, "gmid_f1_l1000": 6.1, "vth_f1_l1000": 0.27}
    log.write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items()))
    progress("cascode bias study: a grid log with every figure is read")
    assert study.read_grid(("ss_cold",), diodes)["ss_cold"] == pytest.approx(figures)

    # Refuse a diode without its threshold
    log.write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items() if name != "vth_f1_l1000"))
    with pytest.raises(study.StudyError, match="lacks vth_f1_l1000"):
        study.read_grid(("ss_cold",), diodes)


@pytest.mark.parametrize("points", [
    [(0.42, 0.73), (0.43, 0.18), (0.44, -0.33), (0.45, -0.79)],
    [(0.45, -0.79), (0.44, -0.33), (0.42, 0.73), (0.43, 0.18)],
])
def test_zero_crossing_of_a_falling_curve(points):
    zero = study.zero_crossing(points)
    progress(f"cascode bias study: falling curve crosses at {zero:.5f} V")
    assert zero == pytest.approx(0.43 + 0.01 * 0.18 / 0.51)


def test_zero_crossing_of_a_rising_curve():
    zero = study.zero_crossing([(0.50, -0.6), (0.52, -0.1), (0.54, 0.3), (0.56, 0.9)])
    progress(f"cascode bias study: rising curve crosses at {zero:.5f} V")
    assert zero == pytest.approx(0.52 + 0.02 * 0.1 / 0.4)


def test_zero_crossing_on_a_measured_point():
    zero = study.zero_crossing([(0.42, 0.5), (0.43, 0.0), (0.44, -0.4)])
    progress(f"cascode bias study: a measured zero at {zero} V")
    assert zero == 0.43


@pytest.mark.parametrize("points, says", [
    ([(0.42, 0.5), (0.43, 0.2), (0.44, 0.1)], "crosses zero 0 times"),
    ([(0.42, 0.5), (0.43, -0.2), (0.44, 0.1)], "crosses zero 2 times"),
    ([(0.42, 0.5)], "two points or more"),
    ([(0.42, 0.5), (0.42, -0.2)], "twice"),
])
def test_zero_crossing_refuses_no_crossing_two_crossings_and_a_short_curve(points, says):
    progress(f"cascode bias study: curve {points} must fail with {says!r}")
    with pytest.raises(study.StudyError, match=says):
        study.zero_crossing(points)


def test_on_curve_interpolates_inside_and_refuses_outside():
    points = [(0.56, 0.96), (0.58, 0.74), (0.60, 0.65)]
    value = study.on_curve(points, 0.59)
    progress(f"cascode bias study: 0.59 V on the curve gives {value:.4f} %")
    assert value == pytest.approx(0.695)
    assert study.on_curve(points, 0.60) == pytest.approx(0.65)
    for vcas in (0.5599, 0.6001):
        with pytest.raises(study.StudyError, match="outside the measured"):
            study.on_curve(points, vcas)


@pytest.mark.parametrize("fast, chosen", [
    ({4.4: 0.4290, 4.6: 0.4361, 4.8: 0.4430}, 4.6),
    ({4.4: 0.4290, 4.6: 0.4390, 4.8: 0.4430}, 4.4),
])
def test_choose_length_takes_the_nearest_in_both_orders(fast, chosen):
    slow = {4.4: 0.5847, 4.6: 0.5900, 4.8: 0.5952}
    length = study.choose_length(fast, slow, 0.4335)
    progress(f"cascode bias study: {fast} against a zero at 0.4335 V picks {length} um")
    assert length == chosen


@pytest.mark.parametrize("slow_vcas, passes", [(0.579, False), (0.580, True)])
def test_choose_length_holds_the_slow_corner_limit(slow_vcas, passes):
    fast, slow = {4.6: 0.4361, 4.8: 0.4430}, {4.6: slow_vcas, 4.8: 0.5952}
    progress(f"cascode bias study: vcas {slow_vcas} V at ss_cold must {'pass' if passes else 'fail'}")
    if passes:
        assert study.choose_length(fast, slow, 0.4335) == 4.6
    else:
        with pytest.raises(study.StudyError, match="under the least of 0.58 V"):
            study.choose_length(fast, slow, 0.4335)


@pytest.mark.parametrize("fast, slow, says", [
    ({4.4: 0.375, 4.6: 0.625}, {4.4: 0.59, 4.6: 0.60}, "equally near"),
    ({4.4: 0.43}, {4.6: 0.59}, "the grid gives lengths"),
    ({}, {}, "the grid gives lengths"),
])
def test_choose_length_refuses_a_tie_and_an_uneven_grid(fast, slow, says):
    progress(f"cascode bias study: {fast} and {slow} must fail with {says!r}")
    with pytest.raises(study.StudyError, match=says):
        study.choose_length(fast, slow, 0.5)


def test_frame_include_swaps_the_diode_for_a_source():
    text = study.frame_include(study.FRAME_INCLUDE.read_text())
    progress("cascode bias study: the study's frame drives vcas from a source")
    assert "Vvcas vcas 0 {vcasv}" in text
    assert "cascode_bias" not in text and "Ibias" not in text and "bias=" not in text
    with pytest.raises(study.StudyError, match="the Xbias line"):
        study.frame_include(study.FRAME_INCLUDE.read_text().replace("Xbias vcas 0 cascode_bias\n", ""))


def test_cds_deck_and_config_point_at_the_study_folder():
    deck = study.cds_deck(study.CDS_BENCH.read_text())
    config = study.study_config(study.CONFIG.read_text())
    progress("cascode bias study: the cds deck includes the study's frame, the configuration holds two benches")
    assert ".include $ROOT/build/studies/cascode_bias/nominal_frame_vcas.inc" in deck
    assert config.count("[[bench]]") == 2 and 'deck = "build/studies/cascode_bias/cds_vcas.sp"' in config
    assert "[[spec]]" not in config and "[[fault]]" not in config
    with pytest.raises(study.StudyError, match="frame include"):
        study.cds_deck("* title\n.include other.inc\n")
    with pytest.raises(study.StudyError, match="\\[spice\\]"):
        study.study_config(study.CONFIG.read_text().replace("[spice]", "[other]"))


def test_grid_deck_feeds_each_diode_and_names_its_figure():
    diodes = study.grid_diodes()
    deck = study.grid_deck(diodes)
    progress(f"cascode bias study: grid deck of {len(diodes)} diodes")
    assert len(diodes) == 1 + 2 * len(study.LENGTHS)
    assert "Xd0 d0 d0 0 0 sg13_lv_nmos w=0.5u l=8u ng=1" in deck
    assert "Xd19 d19 d19 0 0 sg13_lv_nmos w=0.3u l=4.6u ng=2" in deck
    assert deck.count("supply d") == len(diodes) and "print vcas_f2_l4600" in deck
    assert "let gmid_f2_l4600 = @n.xd19.nsg13_lv_nmos[gm] / @n.xd19.nsg13_lv_nmos[ids]" in deck
    assert len({study.diode_name(diode) for diode in diodes}) == len(diodes)


@pytest.mark.parametrize("status, printed, takes_missed, says", [
    (0, "", False, None),
    (1, "row gain_error, missed on the extracted netlist: 2.1 % (at most 2) at ff_hot\n", True, None),
    (1, "row gain_error, missed on the extracted netlist: 2.1 % (at most 2) at ff_hot\n", False, "exited with 1"),
    (1, "ngspice failed\n", True, "exited with 1"),
    (2, "", True, "exited with 2"),
])
def test_simulate_takes_a_missed_row_only_where_asked(monkeypatch, tmp_path, status, printed, takes_missed, says):
    class Result:
        returncode, stdout, stderr = status, printed, ""
    monkeypatch.setattr(study.subprocess, "run", lambda *arguments, **options: Result())
    progress(f"cascode bias study: exit status {status} with {printed.strip()!r}, missed rows taken: {takes_missed}")
    folder = tmp_path / "ff_hot"
    if says:
        with pytest.raises(study.StudyError, match=says):
            study.simulate(study.CONFIG, ["cds"], ["ff_hot"], folder, takes_missed=takes_missed)
    else:
        command, missed = study.simulate(study.CONFIG, ["cds"], ["ff_hot"], folder, takes_missed=takes_missed)
        assert command.endswith(f"--out {folder} -j 1")
        assert missed == (["gain_error"] if printed else [])
