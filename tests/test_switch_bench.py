"""Switch residual bench tests"""

import pytest

import deck_runs

HOLD = 100e-15
RISE = 1e-9
SKEW = 0.2e-9

# Stand-in
#
# An ideal switch from mid to store that opens 1 mV into the clock's fall, with known capacitors
# from clock and clock_n to store and no other coupling. This stand-in serves this test only.
OPENING = 1e-3

STAND_IN = """
.subckt switch_dummy store mid clock clock_n vss
Sswitch mid store clock vss opener
Ccoupling clock store {coupling}
Cdummy clock_n store {dummy}
.model opener sw vt={threshold} vh=0 ron=1 roff=1e15
.ends switch_dummy
"""

# The same with the dummy's clock port dropped
NO_CLOCK_N = """
.subckt switch_dummy store mid clock vss
Sswitch mid store clock vss opener
Ccoupling clock store {coupling}
.model opener sw vt={threshold} vh=0 ron=1 roff=1e15
.ends switch_dummy
"""

FIGURES = {"step_early_mv", "step_late_mv", "step_mv"}


def progress(message):
    print(message, flush=True)


def run_on_stand_in(folder, stand_in=STAND_IN, **values):
    """Run the switch deck on a stand-in and return its figures and log."""
    settings = {"vdd": 1.2, "coupling": 0, "dummy": 0, **values}
    settings.setdefault("threshold", settings["vdd"] - OPENING)
    line = " ".join(f"{name}={value:.6g}" for name, value in settings.items())
    progress(f"switch: ngspice on an ideal stand-in with {line}")
    found, log, status = deck_runs.run(folder, "switch", deck_runs.with_head("switch", f".param {line}\n{stand_in}"))
    progress("switch: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found, log, status


def hand_steps(vdd, coupling, dummy):
    """Steps in mV of store in the early and the late instance.

    Once the switch opens, store takes the rest of the clock's fall through the coupling and the
    part of each dummy edge that is still to come through the dummy's capacitor.
    """
    opened = OPENING / vdd
    total = HOLD + coupling + dummy
    clock_part = -(vdd - OPENING) * coupling
    early = (clock_part + vdd * (1 - SKEW / RISE - opened) * dummy) / total
    late = (clock_part + vdd * dummy) / total
    return early * 1e3, late * 1e3


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_coupling_alone_gives_the_hand_step(tmp_path, vdd):
    # Compare with -vdd Cc / (Cc + 100 fF), which sets size and sign
    coupling = 1e-15
    found, log, status = run_on_stand_in(tmp_path, vdd=vdd, coupling=coupling)
    expected = -vdd * coupling / (coupling + HOLD) * 1e3
    progress(f"switch: hand step {expected:.4f} mV at vdd {vdd} V")
    assert status == 0, log[-2000:]
    assert found["step_early_mv"] == pytest.approx(expected, rel=0.01)
    assert found["step_late_mv"] == pytest.approx(expected, rel=0.01)
    assert found["step_mv"] == pytest.approx(abs(expected), rel=0.01)


@pytest.mark.parametrize("coupling, dummy, larger", [(1e-15, 0.5e-15, "early"), (0, 1e-15, "late")])
def test_larger_step_in_either_instance(tmp_path, coupling, dummy, larger):
    # Check the larger magnitude with the early instance worse in one case and the late one in the other
    found, log, status = run_on_stand_in(tmp_path, coupling=coupling, dummy=dummy)
    early, late = hand_steps(1.2, coupling, dummy)
    progress(f"switch: hand steps early {early:.4f} mV, late {late:.4f} mV")
    assert status == 0, log[-2000:]
    assert found["step_early_mv"] == pytest.approx(early, rel=0.01)
    assert found["step_late_mv"] == pytest.approx(late, rel=0.01)
    assert found["step_mv"] == pytest.approx(max(abs(early), abs(late)), rel=0.01)
    assert found["step_mv"] == pytest.approx(abs(found[f"step_{larger}_mv"]), rel=1e-5)


def test_step_just_past_the_limit(tmp_path):
    # Size the coupling for 0.51 mV, which the 0.5 mV row must refuse
    coupling = 0.51e-3 * HOLD / (1.2 - OPENING - 0.51e-3)
    found, log, status = run_on_stand_in(tmp_path, coupling=coupling)
    assert status == 0, log[-2000:]
    assert found["step_mv"] == pytest.approx(0.51, rel=0.01)
    assert found["step_mv"] > 0.5


def test_dropped_port_gives_no_figure(tmp_path):
    # Check that a stand-in without clock_n stops ngspice before any figure
    found, log, status = run_on_stand_in(tmp_path, stand_in=NO_CLOCK_N, coupling=1e-15)
    assert not FIGURES & set(found)
    assert status != 0 or "rror" in log


def test_switch_that_never_opens_gives_no_figure(tmp_path):
    # Check that a switch left closed voids the run, where its step would read as zero
    found, log, status = run_on_stand_in(tmp_path, coupling=1e-15, threshold=-1)
    assert not FIGURES & set(found)
    assert "switch did not open" in log
