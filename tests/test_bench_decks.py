"""Mismatch, frame, droop and frame time bench tests"""

import os
from pathlib import Path

import pytest

import deck_runs

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

# Hand values of the nominal frame, from the plan
PEDESTAL = 1e-6
LARGEST = 1.2e-6
LOWEST = 1.0e-6
READ_LENGTH = 200e-9
FRAME = 10e-6
BIAS = 1.1e-6
COLUMN_PIXELS = 16
HOLD = 20e-6

# Stand-ins
#
# Each memory samples a buffered copy of v(iin) = 1 kohm x iin through a switch of R C = tau and reads
# it back as a current gain x v / 1 kohm + offset into col. A small current into a hold capacitor makes
# that cell's held current drift at a known rate while it holds, and a resistor from the hold capacitor
# to the buffered input makes it drift toward the present input, as the storage-side switch of the
# T-switch does once the input has moved. The bias diode is a resistor, so all of the bias current
# flows in it. The array bench test builds its pixels from the same stand-in.

STAND_INS = """
.subckt dual_memory vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park
Rsense iin vss 1k
Ecopy copy vss iin vss 1
Ssample_a copy held_a samp_a vss sampler_a
Chold_a held_a vss 1p
Idrift_a vss held_a {drift_a}
Rleak_a held_a copy {leak_a}
Bread_a col vss I = v(read_a) > {vdd / 2} ? {gain_a} * v(held_a) / 1k + {offset_a} : 0
Ssample_b copy held_b samp_b vss sampler_b
Chold_b held_b vss 1p
Idrift_b vss held_b {drift_b}
Rleak_b held_b copy {leak_b}
Bread_b col vss I = v(read_b) > {vdd / 2} ? {gain_b} * v(held_b) / 1k + {offset_b} : 0
.model sampler_a sw vt={vdd / 2} vh=0 ron={tau / 1p} roff=1e15
.model sampler_b sw vt={vdd / 2} vh=0 ron={tau / 1p} roff=1e15
.ends dual_memory
.subckt cascode_bias vcas vss
Rbias vcas vss 100k
.ends cascode_bias
"""

# Ideal values of the stand-ins
STAND_IN_VALUES = {"vdd": 1.2, "gain_a": 1, "gain_b": 1, "offset_a": 0, "offset_b": 0,
                   "drift_a": 0, "drift_b": 0, "leak_a": 1e18, "leak_b": 1e18, "tau": 1e-9}

def progress(message):
    print(message, flush=True)


def run_deck(folder, bench, head, start_file=None):
    """Run a bench deck with head put after its title, and return its printed figures."""
    figures = deck_runs.run_sound(folder, bench, deck_runs.with_head(bench, head), start_file)
    progress(f"{bench}: " + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    return figures


def run_on_stand_ins(folder, bench, **values):
    """Run a bench deck on the stand-ins with the given cell values."""
    settings = {**STAND_IN_VALUES, **values}
    line = " ".join(f"{name}={value:.6g}" for name, value in settings.items())
    progress(f"{bench}: ngspice on ideal stand-ins with {line}")
    return run_deck(folder, bench, f".param {line}\n{STAND_INS}")


def drift(droop_na):
    """Current into a 1 pF hold capacitor that moves its 1 kohm read by droop_na in 20 us."""
    return droop_na * 1e-9 * 1e3 * 1e-12 / HOLD


# Mismatch deck


@pytest.mark.parametrize("offset_a, offset_b", [(0, -3e-9), (-3e-9, 0)])
def test_mismatch_offset_is_b_minus_a(tmp_path, offset_a, offset_b):
    # Check the sign with the low cell first in one case and second in the other
    figures = run_on_stand_ins(tmp_path, "mismatch", offset_a=offset_a, offset_b=offset_b)
    assert figures["offset_na"] == pytest.approx((offset_b - offset_a) * 1e9, abs=0.01)
    assert figures["iin_max_v"] == pytest.approx(1.2e-3, rel=1e-3)


def test_mismatch_voids_a_dead_cell(tmp_path):
    # Check that a cell that reads nothing gives no figures, never an offset of zero
    figures = run_on_stand_ins(tmp_path, "mismatch", gain_a=0)
    assert not {"offset_na", "iin_max_v"} & set(figures)


# Frame deck


@pytest.mark.parametrize("gain", [1, 2])
def test_frame_sum_on_known_cells(tmp_path, gain):
    # Add the sensor at 1.2 uA, six reads of gain x 1.2 uA for 200 ns in 30 us, and the bias over 16 pixels
    figures = run_on_stand_ins(tmp_path, "frame", gain_a=gain, gain_b=gain)
    read = 2 * gain * LARGEST * READ_LENGTH / FRAME
    expected = LARGEST + read + BIAS / COLUMN_PIXELS
    progress(f"frame: gain {gain}, hand sum {expected * 1e6:.5f} uA at 1.2 uA")
    assert figures["sensor_ua"] == pytest.approx(LARGEST * 1e6, rel=1e-4)
    assert figures["read_ua"] == pytest.approx(read * 1e6, rel=1e-3)
    assert figures["bias_share_ua"] == pytest.approx(BIAS / COLUMN_PIXELS * 1e6, rel=1e-4)
    assert figures["supply_ua"] == pytest.approx(expected * 1e6, rel=1e-4)


def test_frame_voids_a_dead_cell(tmp_path):
    # Check that a cell that reads nothing gives no supply figure, which would read low
    figures = run_on_stand_ins(tmp_path, "frame", gain_b=0)
    assert "supply_ua" not in figures


def test_frame_matches_hand_sum_on_the_cell(tmp_path):
    # Run the transistor-level cell at tt on the schematic netlists that make builds
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("dual_memory", "cascode_bias")]
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, f"netlists missing, run make netlists first: {', '.join(missing)}"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit models cannot be found"
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    assert (models / ".spiceinit").is_file(), f"kit start-up file missing under {models}"

    # Write the corner header and the cells
    lines = [f".lib {models / 'models' / name} {section}" for name, section in deck_runs.TYPICAL_SECTIONS]
    lines += [f".include {models / 'models' / 'sg13g2_bondpad.lib'}", ".temp 27", ".param vdd=1.2"]
    lines += [f".include {path}" for path in netlists]
    progress("frame: transistor-level cell at tt, schematic netlists")
    figures = run_deck(tmp_path, "frame", "\n".join(lines), start_file=models / ".spiceinit")

    # Compare with the sensor at 1.2 uA plus two 1.2 uA reads of 200 ns per 10 us frame plus the bias
    # share, 1.317 uA. A read term doubled or of the wrong sign moves the sum by 3.6 % or 7 %, the bias
    # share doubled by 5 %, and a sensor left at 1 uA by 16 %.
    expected = LARGEST + 2 * LARGEST * READ_LENGTH / FRAME + BIAS / COLUMN_PIXELS
    progress(f"frame: printed {figures['supply_ua']:.5f} uA, hand sum {expected * 1e6:.5f} uA, both at 1.2 uA")
    assert figures["supply_ua"] == pytest.approx(expected * 1e6, rel=0.005)


# Droop deck


def droop_leak(droop_na):
    """Resistor from a 1 pF hold capacitor to the input that moves its read by droop_na in 20 us.

    The input moves by 0.2 uA, 0.2 mV on the 1 kohm copy, which is far from the hold
    capacitor's time constant, so the drift is nearly linear.
    """
    return HOLD / (abs(droop_na) * 1e-9 / 0.2e-6) / 1e-12


@pytest.mark.parametrize("droop_a, droop_b", [(-7, 5), (5, -7), (-2, -9), (10.2, 3)])
def test_droop_takes_the_larger_magnitude(tmp_path, droop_a, droop_b):
    # Check the larger magnitude in either cell and of either sign, and one case just past 10 nA
    figures = run_on_stand_ins(tmp_path, "droop", drift_a=drift(droop_a), drift_b=drift(droop_b))
    for direction in ("rising", "falling"):
        assert figures[f"droop_a_{direction}_na"] == pytest.approx(droop_a, abs=0.01)
        assert figures[f"droop_b_{direction}_na"] == pytest.approx(droop_b, abs=0.01)
    assert figures["droop_abs_na"] == pytest.approx(max(abs(droop_a), abs(droop_b)), abs=0.01)


@pytest.mark.parametrize("drift_na, held_ua", [(5, 1.0), (-5, 1.2)])
def test_droop_takes_the_worse_end_of_the_range(tmp_path, drift_na, held_ua):
    # A leak toward the input adds 2 nA in 20 us while the input rises from 1.0 uA and takes 2 nA
    # away while it falls from 1.2 uA. On top of a drift of 5 nA the rising case is the worse,
    # and on top of -5 nA the falling one. The input moves 0.575 us after A's first read, so the
    # leak acts on A for 19.425 us of the 20 us.
    figures = run_on_stand_ins(tmp_path, "droop", drift_a=drift(drift_na), leak_a=droop_leak(2))
    share = 2 * 19.425 / 20
    progress(f"droop: drift {drift_na} nA, leak share {share:.4f} nA by hand, "
             f"worst at {figures['droop_worst_held_ua']} uA held")
    assert figures["droop_a_rising_na"] == pytest.approx(drift_na + share, abs=0.05)
    assert figures["droop_a_falling_na"] == pytest.approx(drift_na - share, abs=0.05)
    assert figures["droop_b_rising_na"] == pytest.approx(0, abs=0.01)
    assert figures["droop_abs_na"] == pytest.approx(abs(drift_na) + share, abs=0.05)
    assert figures["droop_worst_held_ua"] == pytest.approx(held_ua)


def test_droop_voids_a_dead_cell(tmp_path):
    # Check that a cell that reads nothing gives no droop, never a droop of zero
    figures = run_on_stand_ins(tmp_path, "droop", gain_a=0)
    assert "droop_abs_na" not in figures


# Frame time deck

FRAME_TIMES_US = (2, 5, 10, 20)

# Cell A's sample ends 201 ns after t0 and its read window is centred 400 ns after the second
# sample starts, so A holds for the frame plus 199 ns. B holds from 201 ns to 650 ns after
# the second sample starts, 449 ns in every frame.
HOLD_A_BEYOND_FRAME_US = 0.199
HOLD_B_US = 0.449


@pytest.mark.parametrize("cell", ["a", "b"])
def test_frame_time_reads_move_with_the_frame(tmp_path, cell):
    # A drift of 5 nA in 20 us in one cell moves the offset by 0.25 nA a microsecond of its hold
    rate = 5 / 20
    figures = run_on_stand_ins(tmp_path, "frame_time", **{f"drift_{cell}": drift(5)})
    for frame in FRAME_TIMES_US:
        if cell == "a":
            expected = -rate * (frame + HOLD_A_BEYOND_FRAME_US)
        else:
            expected = rate * HOLD_B_US
        progress(f"frame_time: drift in {cell}, {frame} us, printed {figures[f'offset_{frame}us_na']:.4f} nA, "
                 f"hand {expected:.4f} nA")
        assert figures[f"offset_{frame}us_na"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("offset_a, offset_b", [(0, -3e-9), (-3e-9, 0)])
def test_frame_time_offset_is_b_minus_a(tmp_path, offset_a, offset_b):
    # Check the sign with the low cell first in one case and second in the other
    figures = run_on_stand_ins(tmp_path, "frame_time", offset_a=offset_a, offset_b=offset_b)
    for frame in FRAME_TIMES_US:
        assert figures[f"offset_{frame}us_na"] == pytest.approx((offset_b - offset_a) * 1e9, abs=0.01)


def test_frame_time_ten_microseconds_is_the_cds_run(tmp_path):
    # Run both decks on the same drifting cells; the 10 us frame is the cds run at 1.2 uA, A first
    values = {"drift_a": drift(5), "drift_b": drift(-2), "offset_b": 1e-9}
    frame_time = run_on_stand_ins(tmp_path, "frame_time", **values)
    cds = run_on_stand_ins(tmp_path, "cds", **values)
    progress(f"frame_time: 10 us offset {frame_time['offset_10us_na']:.5f} nA, "
             f"cds offset_high_na {cds['offset_high_na']:.5f} nA")
    assert frame_time["offset_10us_na"] == pytest.approx(cds["offset_high_na"], abs=1e-4)


def test_frame_time_voids_a_dead_cell(tmp_path):
    # Check that a cell that reads nothing gives no offsets, never offsets of zero
    figures = run_on_stand_ins(tmp_path, "frame_time", gain_b=0)
    assert not {f"offset_{frame}us_na" for frame in FRAME_TIMES_US} & set(figures)
