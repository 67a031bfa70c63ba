"""Coupling table tests"""

from pathlib import Path

import pytest

from baymem.checks import coupling

CASES = Path(__file__).resolve().parent / "cases"


def figures(text):
    """Printed figures as a dictionary."""
    found = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name] = float(number)
    return found


def test_values_take_spice_suffixes():
    assert coupling.value("8a") == pytest.approx(8e-18)
    assert coupling.value("0.01f") == pytest.approx(1e-17)
    assert coupling.value("1.44575e-17") == pytest.approx(1.44575e-17)
    assert coupling.value("2MEG") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        coupling.value("50e-18x")


def test_pieces_and_both_orders_are_summed():
    pairs, sums = coupling.read(CASES / "coupling_matched.spice")
    print("pairs", pairs)
    print("sums", sums)

    # Check that the pieces of samp_b and store_b add up in either order
    assert pairs[("samp_b", "store_b")] == pytest.approx(60.0)
    assert pairs[("samp_a", "store_a")] == pytest.approx(60.0)
    assert pairs[("park", "store_b")] == pytest.approx(6.5)
    assert pairs[("samp_a", "store_b")] == pytest.approx(11.0)
    assert ("samp_a_n", "samp_a") not in pairs

    # Check the signs of the own edges
    assert sums["a"] == pytest.approx(-60.0 + 50.0 - 8.0 + 9.0)
    assert sums["b"] == pytest.approx(sums["a"])


def test_difference_just_inside_the_budget(capsys):
    assert coupling.main([str(CASES / "coupling_inside.spice")]) == 0
    out = capsys.readouterr().out
    print(out)
    printed = figures(out)
    assert printed["own_difference_signed_af"] == pytest.approx(19.5)
    assert printed["own_difference_af"] == pytest.approx(19.5)
    assert "within the 20 aF budget" in out


@pytest.mark.parametrize("case, signed", [("coupling_past_b.spice", 20.5), ("coupling_past_a.spice", -20.5)])
def test_difference_just_past_the_budget_in_both_orders(capsys, case, signed):
    assert coupling.main([str(CASES / case)]) == 0
    out = capsys.readouterr().out
    print(out)
    printed = figures(out)
    assert printed["own_difference_signed_af"] == pytest.approx(signed)
    assert printed["own_difference_af"] == pytest.approx(20.5)
    assert printed["own_difference_af"] > coupling.LIMIT_AF
    assert "above the 20 aF budget" in out


def test_garbled_capacitor_line_fails(capsys):
    assert coupling.main([str(CASES / "coupling_garbled.spice")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "line 16" in err and "50e-18x" in err


def test_missing_storage_net_fails(capsys):
    assert coupling.main([str(CASES / "coupling_no_store_b.spice")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "store_b not found" in err


def test_missing_netlist_fails(capsys, tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_no_netlist_named_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main([]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_other_cell_is_not_read():
    with pytest.raises(coupling.NetlistError, match="no whole subcircuit cascode_bias"):
        coupling.read(CASES / "coupling_matched.spice", "cascode_bias")
