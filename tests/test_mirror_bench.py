"""Mirror ratio bench tests"""

import pytest

import deck_runs

REFERENCE = 1e-6
LOWEST = 0.4

# Output voltage of the signed figure that the mismatch rows read
PROBE_V = 0.6

# Stand-ins
#
# The input is a resistor to vss, and the output an ideal current source of gain times the input
# current with an output conductance about 0.4 V. The kit's bias diode is a 500 kohm resistor, which
# puts vcas at 0.5 V. These stand-ins serve this test only.
INPUT_RESISTANCE = 300e3

MIRROR = """
.subckt mirror_cascode input output vcas vss
Rinput input vss {input_resistance}
Boutput output vss I = {gain} * v(input, vss) / {input_resistance} + {conductance} * (v(output, vss) - 0.4)
.ends mirror_cascode
"""

DIODE = """
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
Rdiode d s 500k
.ends sg13_lv_nmos
"""

# The same mirror with its vcas port dropped
NO_VCAS = """
.subckt mirror_cascode input output vss
Rinput input vss {input_resistance}
Boutput output vss I = {gain} * v(input, vss) / {input_resistance}
.ends mirror_cascode
"""

FIGURES = {"ratio_error_pct", "worst_output_v", "worst_error_pct"}


def progress(message):
    print(message, flush=True)


def run_on_stand_in(folder, mirror=MIRROR, **values):
    """Run the mirror deck on the stand-ins and return its figures and log."""
    settings = {"vdd": 1.2, "gain": 1, "conductance": 0, "input_resistance": INPUT_RESISTANCE, **values}
    line = " ".join(f"{name}={value:.6g}" for name, value in settings.items())
    progress(f"mirror: ngspice on ideal stand-ins with {line}")
    head = f".param {line}\n{mirror}{DIODE}"
    found, log, status = deck_runs.run(folder, "mirror", deck_runs.with_head("mirror", head))
    progress("mirror: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found, log, status


def hand_errors(vdd, gain, conductance):
    """Ratio errors in % at 0.4 V and at vdd."""
    lowest = 100 * (gain - 1)
    highest = 100 * (gain - 1 + conductance * (vdd - LOWEST) / REFERENCE)
    return lowest, highest


@pytest.mark.parametrize("vdd, gain, conductance, at", [(1.2, 1.004, 5e-9, "vdd"), (1.2, 0.99, 5e-9, "lowest"),
                                                         (1.32, 1.002, -2e-9, "lowest"), (1.08, 0.998, -4e-9, "vdd")])
def test_ratio_error_is_the_hand_value(tmp_path, vdd, gain, conductance, at):
    # Check the worst end of the sweep, low in some cases and high in others, and either sign
    found, log, status = run_on_stand_in(tmp_path, vdd=vdd, gain=gain, conductance=conductance)
    lowest, highest = hand_errors(vdd, gain, conductance)
    progress(f"mirror: hand errors {lowest:.4f} % at 0.4 V, {highest:.4f} % at {vdd} V")
    assert status == 0, log[-2000:]
    assert found["error_lowest_pct"] == pytest.approx(lowest, abs=1e-4)
    assert found["error_highest_pct"] == pytest.approx(highest, abs=1e-4)
    worst, where = (lowest, LOWEST) if at == "lowest" else (highest, vdd)
    assert abs(worst) > min(abs(lowest), abs(highest))
    assert found["ratio_error_pct"] == pytest.approx(abs(worst), abs=1e-4)
    assert found["worst_error_pct"] == pytest.approx(worst, abs=1e-4)
    assert found["worst_output_v"] == pytest.approx(where, abs=1e-6)


def test_ratio_error_just_past_the_limit(tmp_path):
    # Take 1.01 % at vdd, which the 1 % row must refuse
    found, log, status = run_on_stand_in(tmp_path, gain=1.0061, conductance=5e-9)
    assert status == 0, log[-2000:]
    assert found["ratio_error_pct"] == pytest.approx(1.01, abs=1e-4)
    assert found["ratio_error_pct"] > 1


def test_bias_and_input_are_reported(tmp_path):
    # Check that the input sits at 1 uA times its resistor and vcas at the diode's 0.5 V
    found, log, status = run_on_stand_in(tmp_path)
    assert status == 0, log[-2000:]
    assert found["input_v"] == pytest.approx(REFERENCE * INPUT_RESISTANCE, rel=1e-6)
    assert found["vcas_v"] == pytest.approx(0.5, rel=1e-6)


def test_dropped_port_gives_no_figure(tmp_path):
    # Check that a stand-in without vcas stops ngspice before any figure
    found, log, status = run_on_stand_in(tmp_path, mirror=NO_VCAS)
    assert not FIGURES & set(found)
    assert status != 0 or "rror" in log


def test_input_in_the_supply_gives_no_figure(tmp_path):
    # Check that an input pushed to 2 V voids the run, where the copy would be meaningless
    found, log, status = run_on_stand_in(tmp_path, input_resistance=2e6)
    assert not FIGURES & set(found)
    assert "input node runs within 0.1 V of the supply" in log


def test_lost_copy_gives_no_figure(tmp_path):
    # Check that an output carrying nothing voids the run rather than reading 100 %
    found, log, status = run_on_stand_in(tmp_path, gain=0)
    assert not FIGURES & set(found)
    assert "under half the input" in log


# Signed mirror figure


@pytest.mark.parametrize("vdd, gain, conductance", [(1.2, 1.004, 5e-9), (1.08, 0.99, -4e-9), (1.32, 1.002, 2e-9)])
def test_mirror_error_at_600mv_is_the_hand_value(tmp_path, vdd, gain, conductance):
    # Check the signed error where the output passes 0.6 V, off the sweep's grid at 1.08 V and 1.32 V
    found, log, status = run_on_stand_in(tmp_path, vdd=vdd, gain=gain, conductance=conductance)
    assert status == 0, log[-2000:]
    hand = 100 * (gain - 1 + conductance * (PROBE_V - LOWEST) / REFERENCE)
    progress(f"mirror: printed {found['error_600mv_pct']:.5f} %, hand {hand:.5f} %")
    assert found["error_600mv_pct"] == pytest.approx(hand, abs=1e-5)


def test_mirror_error_at_600mv_voids_with_the_run(tmp_path):
    # Check that a lost copy prints no signed figure either
    found, log, status = run_on_stand_in(tmp_path, gain=0)
    assert "error_600mv_pct" not in found
