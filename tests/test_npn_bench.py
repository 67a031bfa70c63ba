"""npn bench tests"""

import math

import pytest

import deck_runs

# Boltzmann constant over the electron charge, in V/K
K_OVER_Q = 8.617333262e-5

# Stand-in
#
# Two ideal bipolar transistors, the array's saturation current ratio times the unit's, with no
# Early effect and no series resistance, so that delta Vbe at equal collector currents is
# (kT/q) ln ratio exactly. Base and emitter shifts move the loops' outputs by a known voltage.
# This stand-in serves this test only.

STAND_IN = """
.subckt npn_centroid collector_unit collector_array base emitter_unit emitter_array vss
Vbase_shift base base_inner {base_shift}
Vemitter_shift emitter_inner emitter_array {emitter_shift}
Qunit collector_unit base_inner emitter_unit ideal_unit
Qarray collector_array base_inner emitter_inner ideal_array
.model ideal_unit npn is=1e-16 bf=1e4
.model ideal_array npn is={ratio * 1e-16} bf=1e4
.ends npn_centroid
"""

# The same with the array's emitter left open, as a broken cell would leave it
OPEN_EMITTER = STAND_IN.replace("Qarray collector_array base_inner emitter_inner",
                                "Qarray collector_array base_inner floating")

# A cell line with one port missing
SHORT_PORTS = STAND_IN.replace("emitter_unit emitter_array vss\n", "emitter_unit emitter_array\n", 1)


def progress(message):
    print(message, flush=True)


def head(temperature, cell, ratio=8, base_shift=0, emitter_shift=0):
    """Corner lines as signoff writes them, then the given cell."""
    return (f".temp {temperature}\n.param vdd=1.2\n"
            f".param ratio={ratio} base_shift={base_shift} emitter_shift={emitter_shift}\n{cell}")


def thermal_voltage(temperature):
    return K_OVER_Q * (temperature + 273.15)


@pytest.mark.parametrize("temperature", [-20, 60])
@pytest.mark.parametrize("ratio", [4, 16])
def test_error_is_kt_over_q_ln_ratio_over_8(tmp_path, ratio, temperature):
    progress(f"npn: ideal stand-in with a saturation-current ratio of {ratio} at {temperature} C")
    figures = deck_runs.run_sound(tmp_path, "npn", deck_runs.with_head("npn", head(temperature, STAND_IN, ratio)))
    progress("npn: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))

    # Compare with the hand values; a factor of 2 or a swapped sense moves the error by 18 mV or more
    volts = thermal_voltage(temperature)
    expected = volts * math.log(ratio / 8) * 1000
    progress(f"npn: hand error {expected:.4f} mV, printed {figures['dvbe_error_signed_mv']:.4f} mV")
    assert figures["temperature_c"] == pytest.approx(temperature, abs=1e-9)
    assert figures["dvbe_mv"] == pytest.approx(volts * math.log(ratio) * 1000, abs=0.01)
    assert figures["ideal_mv"] == pytest.approx(volts * math.log(8) * 1000, abs=1e-4)
    assert figures["dvbe_error_signed_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["dvbe_error_mv"] == pytest.approx(abs(expected), abs=0.01)


@pytest.mark.parametrize("temperature", [-20, 60])
def test_equal_saturation_currents_give_no_delta(tmp_path, temperature):
    # Check that the error is minus the whole ideal value when the array is no larger than the unit
    figures = deck_runs.run_sound(tmp_path, "npn", deck_runs.with_head("npn", head(temperature, STAND_IN, 1)))
    ideal = thermal_voltage(temperature) * math.log(8) * 1000
    progress(f"npn: ratio 1 at {temperature} C, dvbe {figures['dvbe_mv']:.4f} mV, ideal {ideal:.4f} mV")
    assert figures["dvbe_mv"] == pytest.approx(0, abs=0.01)
    assert figures["dvbe_error_signed_mv"] == pytest.approx(-ideal, abs=0.01)


@pytest.mark.parametrize("loop, shift, printed", [("base", 9.3, True), ("base", 9.5, False),
                                                   ("emitter", 9.8, True), ("emitter", 10.2, False)])
def test_loop_miss_of_1_mv_voids_the_run(tmp_path, loop, shift, printed):
    # Shift a loop's output, so that its collector misses by about (shift + 0.56 V) / 1e4 on the base
    # loop and (shift - 54 mV) / 1e4 on the emitter loop, 1e4 being the deck's loop gain, just inside
    # 1 mV or just past it
    cell = head(27, STAND_IN, 8, **{f"{loop}_shift": shift})
    found, log, _ = deck_runs.run(tmp_path, "npn", deck_runs.with_head("npn", cell))
    progress(f"npn: {loop} loop shifted by {shift} V, figures {sorted(found)}")
    assert ("dvbe_error_mv" in found) == printed
    if not printed:
        assert "no figures" in log


def test_open_emitter_gives_no_figures(tmp_path):
    found, log, _ = deck_runs.run(tmp_path, "npn", deck_runs.with_head("npn", head(27, OPEN_EMITTER)))
    progress(f"npn: array emitter open, figures {sorted(found)}")
    assert "dvbe_error_mv" not in found


@pytest.mark.parametrize("cell", ["", SHORT_PORTS], ids=["missing cell", "cell with a port missing"])
def test_missing_or_garbled_cell_fails(tmp_path, cell):
    found, log, status = deck_runs.run(tmp_path, "npn", deck_runs.with_head("npn", head(27, cell)))
    progress(f"npn: exit status {status}, figures {sorted(found)}")
    assert "dvbe_error_mv" not in found
    assert status != 0 or "rror" in log
