"""klayout-pex cross-check and coupling probe tests"""

import math
from pathlib import Path

import pytest

from baymem.checks import crosscheck, probe

CASES = Path(__file__).resolve().parent / "cases"


def tables(magic, kpex):
    """Coupling tables of a Magic case and a klayout-pex case."""
    return crosscheck.couplings(CASES / magic), crosscheck.couplings(CASES / kpex)


def test_agreeing_tables_pass(capsys):
    rows, worst, failures = crosscheck.compare(*tables("crosscheck_magic.spice", "crosscheck_kpex_agree.spice"))
    print("\n".join(crosscheck.report(rows, worst)))
    assert failures == []
    assert worst == pytest.approx(1.2)

    # Check that an entry below 5 aF on both sides is shown but not judged
    small = [row for row in rows if row[:2] == ("read_b", "store_a")]
    assert small == [("read_b", "store_a", pytest.approx(3.0), pytest.approx(4.8), None)]


@pytest.mark.parametrize("case", ["crosscheck_kpex_high.spice", "crosscheck_kpex_low.spice"])
def test_ratio_just_past_the_limit_either_way(capsys, tmp_path, case):
    assert crosscheck.main(["--magic", str(CASES / "crosscheck_magic.spice"), "--kpex-netlist", str(CASES / case),
                            "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "worst_ratio = 1.51" in out
    assert "above the limit of 1.5" in out


@pytest.mark.parametrize("magic, kpex, side", [
    ("crosscheck_magic.spice", "crosscheck_kpex_missing.spice", "klayout-pex"),
    ("crosscheck_magic_missing.spice", "crosscheck_kpex_agree.spice", "Magic"),
])
def test_missing_entry_fails(capsys, tmp_path, magic, kpex, side):
    rows, worst, failures = crosscheck.compare(*tables(magic, kpex))
    print(failures)
    assert len(failures) == 1 and f"missing in {side}" in failures[0]
    assert crosscheck.main(["--magic", str(CASES / magic), "--kpex-netlist", str(CASES / kpex),
                            "--folder", str(tmp_path)]) == 1
    assert "worst_ratio" not in capsys.readouterr().out


def test_garbled_capacitor_line_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="0.0096ff"):
        crosscheck.couplings(CASES / "crosscheck_kpex_garbled.spice")


def test_stray_line_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="Vstray"):
        crosscheck.couplings(CASES / "crosscheck_magic_stray.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="no extracted netlist"):
        crosscheck.couplings(tmp_path / "absent.spice")


def test_missing_kpex_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="not installed"):
        crosscheck.run_kpex(tmp_path / "any.gds", tmp_path, kpex=tmp_path / "kpex")


def test_nothing_to_compare_fails():
    rows, worst, failures = crosscheck.compare({("park", "store_a"): 2.0}, {("park", "store_a"): 3.0})
    assert worst is None and failures == ["no entry above 5 aF to compare"]


def test_kit_stack_gives_metal2():
    path = probe.stack_file()
    thickness, permittivity = probe.metal(probe.read_stack(path), "Metal2")
    print(f"{path}: Metal2 {thickness} um in permittivity {permittivity}")
    assert (thickness, permittivity) == (0.49, 4.1)


def test_garbled_stack_fails(tmp_path):
    stack = tmp_path / "broken.itf"
    stack.write_text("DIELECTRIC ox2 {THICKNESS=1.03 ER=4.1}\nCONDUCTOR Metal2 {WMIN=0.2}\n")
    with pytest.raises(ValueError, match="no THICKNESS"):
        probe.read_stack(stack)
    stack.write_text("DIELECTRIC ox2 {THICKNESS=1.03 ER=4.1}\nCONDUCTOR Metal2 {THICKNESS=0.49}\n")
    with pytest.raises(ValueError, match="not between two dielectrics"):
        probe.metal(probe.read_stack(stack), "Metal2")


def test_hand_calculation_parts():
    assert probe.elliptic_k(0.5) == pytest.approx(1.685750355, rel=1e-9)

    # Check the plate term alone on lines far apart against eps t / s
    epsilon = probe.EPSILON_0 * 4.1
    total = probe.hand_coupling_af(1.0, 0.2, 0.21, 0.49, 4.1)
    plates = epsilon * 0.49 / 0.21 * 1e-6 * 1e18
    print(f"hand calculation {total:.2f} aF/um, plates {plates:.2f} aF/um")
    assert 0.5 < plates / total < 0.7
    assert math.isclose(probe.hand_coupling_af(2.0, 0.2, 0.21, 0.49, 4.1), 2 * total)


def probe_ratio(extractor, tmp_path):
    """Draw, extract and compare the probe; return extracted over hand."""
    thickness, permittivity = probe.metal(probe.read_stack(probe.stack_file()), probe.LAYER)
    hand = probe.hand_coupling_af(probe.LENGTH / 1000, probe.WIDTH / 1000, probe.SPACING / 1000, thickness, permittivity)
    gds = probe.write_gds(probe.draw().layout(), str(tmp_path / f"{probe.NAME}.gds"))
    if extractor == "kpex":
        netlist, seconds = crosscheck.run_kpex(gds, tmp_path / "kpex", probe.NAME)
    else:
        netlist, seconds = probe.run_magic(gds, tmp_path / "magic")
    extracted = probe.extracted_af(netlist)
    print(f"probe: {extractor} {extracted:.1f} aF in {seconds:.0f} s against {hand:.1f} aF by hand")
    return extracted / hand


def test_probe_kpex_against_hand_calculation(tmp_path):
    ratio = probe_ratio("kpex", tmp_path)
    assert abs(ratio - 1) <= probe.TOLERANCE


@pytest.mark.xfail(strict=True, reason="listed miss: Magic 8.3.629, which signoff runs, reads the probe's Metal2 "
                   "sidewall coupling at about 1.6 times the hand calculation; klayout-pex refuses this Magic, "
                   "saying that versions before 8.3.679 count each sidewall twice")
def test_probe_magic_against_hand_calculation(tmp_path):
    ratio = probe_ratio("magic", tmp_path)
    assert abs(ratio - 1) <= probe.TOLERANCE
