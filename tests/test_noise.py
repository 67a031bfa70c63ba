"""Noise bench tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import deck_runs
from kit_models import mim
from baymem import build
from baymem.cells.dual_memory import HOLD, STORAGE
from baymem.sizing import NOMINAL, size_memory
from baymem.sizing import ngspice
from baymem.sizing.memory import LARGEST_CURRENT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise.sp"

BOLTZMANN = 1.380649e-23
ROOM = 300.15

# Long-channel thermal noise factor of a saturated MOSFET
GAMMA = 2 / 3

# The hand figures allow 40 % either way, so a factor of 2 fails
HAND_RATIO = 1.4


def progress(message):
    print(message, flush=True)


def deck_body(runs):
    """The noise deck below its title, with the number of noise runs set."""
    title, body = DECK.read_text().split("\n", 1)
    body, found = re.subn(r"(?m)^\.param runs=\d+", f".param runs={runs}", body)
    assert found == 1, "benches/noise.sp must set runs in exactly one .param line"
    return title, body


# Sizing of the cell against kT/C
#
# The deck runs with no noise transient on the schematic netlists at tt. Its white density is
# compared with 4 kT gamma gm, and its noise per sample with gamma kT gm^2 / C, where gm comes
# from the gm/ID tables at 1.2 uA, the level the deck runs at, and C is the storage capacitor,
# the hold capacitor and Mm's gate, all by hand from kit values.

def test_sizing_against_kt_over_c(tmp_path):
    # Write the schematic netlists
    folder = tmp_path / "netlist"
    build.netlists(folder)

    # Assemble the deck at tt as signoff would
    library = ngspice.kit_folder() / "libs.tech" / "ngspice" / "models"
    title, body = deck_body(0)
    header = "\n".join([
        f".lib {library / 'cornerMOSlv.lib'} mos_tt",
        f".lib {library / 'cornerCAP.lib'} cap_typ",
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.2",
        f".include {folder / 'dual_memory.spice'}",
        f".include {folder / 'cascode_bias.spice'}",
    ])
    progress("noise: .noise sizing of the schematic cell at tt")
    ngspice.run(f"{title}\n{header}\n{body}", tmp_path / "run", [])
    figures = deck_runs.figures((tmp_path / "run" / ngspice.LOG).read_text())
    progress("noise: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    assert "cds_noise_na" not in figures

    # Work out gm and the loop capacitance by hand, at the deck's 1.2 uA
    memory = size_memory()
    assert memory.requirement.current == LARGEST_CURRENT
    gm = memory.gm(NOMINAL)
    capacitance = mim(STORAGE.w, STORAGE.l) + mim(HOLD.w, HOLD.l) + memory.gate_capacitance(NOMINAL)
    kt = BOLTZMANN * ROOM
    white_hand = 4 * kt * GAMMA * gm
    sample_hand = math.sqrt(GAMMA * kt / capacitance) * gm
    progress(f"hand at {LARGEST_CURRENT * 1e6:g} uA: gm {gm * 1e6:.2f} uS, C {capacitance * 1e15:.1f} fF, white {math.sqrt(white_hand) * 1e12:.4f} pA/rtHz,"
             f" {sample_hand * 1e9:.3f} nA per sample")

    # Compare the deck's gm with the tables
    assert figures["gm_us"] * 1e-6 == pytest.approx(gm, rel=0.1)

    # Compare the white density and the noise per sample with the hand figures, as powers
    white_ratio = (figures["white_pa_rthz"] * 1e-12) ** 2 / white_hand
    sample_ratio = (figures["sample_noise_na"] * 1e-9 / sample_hand) ** 2
    progress(f"deck over hand: white density {white_ratio:.3f}, noise power per sample {sample_ratio:.3f}")
    assert 1 / HAND_RATIO < white_ratio < HAND_RATIO
    assert 1 / HAND_RATIO < sample_ratio < HAND_RATIO


# Bench arithmetic on a known cell
#
# The stand-in copier takes the sensor current through a resistor of noise_ohm, whose white
# noise 4 kT / R and 1/f noise kf I^2 / f the .noise analysis sees. A noiseless sampler, a
# resistance of sampler_ohm into 1 pF with time constant tau, copies v(iin) onto each storage
# node while its cell samples, and the cell reads v / R back into col. The transients carry
# only the deck's own sources, so the held samples and the reads take white noise of density S
# through 1 / (4 tau) and 1 / (2 x 100 ns).
#
# The sampler's resistance is passed as a number, since ngspice 45 gave {tau / 1e-12} inside
# the B-source expression a value that left the sampler without any bandwidth limit.

STAND_INS = """
.subckt dual_memory vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park
Rnoise iin vss rflicker r={noise_ohm} noisy={noisy}
Bsample_a vss store_a I = v(samp_a) > {vdd / 2} ? (v(iin) - v(store_a)) / {sampler_ohm} : 0
Cstore_a store_a vss 1p
Bread_a col vss I = v(read_a) > {vdd / 2} ? {gain} * v(store_a) / {noise_ohm} : 0
Bsample_b vss store_b I = v(samp_b) > {vdd / 2} ? (v(iin) - v(store_b)) / {sampler_ohm} : 0
Cstore_b store_b vss 1p
Bread_b col vss I = v(read_b) > {vdd / 2} ? {gain} * v(store_b) / {noise_ohm} : 0
.model rflicker r (kf={kf} af=2)
.ends dual_memory
.subckt cascode_bias vcas vss
Rbias vcas vss 100k
.ends cascode_bias
"""

NOISE_OHM = 100e3
TAU = 40e-9
KF = 1e-9
READ_WINDOW = 100e-9


def run_stand_ins(tmp_path, runs, stand_ins=STAND_INS, **values):
    """Run the noise deck on the stand-ins and return its printed figures and its log."""
    title, body = deck_body(runs)
    settings = {"vdd": 1.2, "noise_ohm": NOISE_OHM, "noisy": 1, "sampler_ohm": TAU / 1e-12, "kf": KF, "gain": 1, **values}
    line = " ".join(f"{name}={value}" for name, value in settings.items())

    # Put the settings and the stand-ins after the title, as signoff puts the cells
    progress(f"noise: ngspice on stand-ins, {runs} runs, {line}")
    figures, log, status = deck_runs.run(tmp_path, "noise", f"{title}\n.option seed=1\n.param {line}\n{stand_ins}\n{body}")
    progress("noise: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    return figures, log, status


def test_known_cell_sizing_and_spread(tmp_path):
    figures, log, code = run_stand_ins(tmp_path, 200)
    assert code == 0, log[-2000:]

    # Check the split into white and 1/f parts against the resistor
    white = 4 * BOLTZMANN * ROOM / NOISE_OHM
    flicker = KF * LARGEST_CURRENT ** 2
    assert (figures["white_pa_rthz"] * 1e-12) ** 2 == pytest.approx(white, rel=0.01)
    assert figures["flicker_corner_khz"] * 1e3 == pytest.approx(flicker / white, rel=0.01)

    # Check the noise per sample against the sampler's bandwidth of 1 / (4 tau)
    sample = math.sqrt(white / (4 * TAU))
    assert figures["sample_noise_na"] * 1e-9 == pytest.approx(sample, rel=0.03)

    # Check the spread of 200 runs, whose own sampling error is about 5 %, against two held samples
    # and two reads, with the 1/f part left out by hand since it adds under 1 %
    read = math.sqrt(white / (2 * READ_WINDOW))
    expected = math.sqrt(2 * sample ** 2 + 2 * read ** 2)
    progress(f"hand: {sample * 1e9:.3f} nA per sample, {read * 1e9:.3f} nA per read, {expected * 1e9:.3f} nA after CDS")
    assert figures["noise_runs"] == 200
    assert figures["cds_noise_na"] * 1e-9 == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("runs, reported", [(1, False), (2, True)])
def test_two_runs_are_the_fewest_that_give_a_spread(tmp_path, runs, reported):
    figures, log, code = run_stand_ins(tmp_path, runs)
    assert code == 0, log[-2000:]
    assert ("cds_noise_na" in figures) == reported


def test_noiseless_cell_gives_no_figure(tmp_path):
    # No white noise means the .noise analysis found nothing to size, never a zero
    figures, log, code = run_stand_ins(tmp_path, 2, noisy=0, kf=0)
    assert "no figures: the noise analysis gave no usable density" in log
    assert not {"white_pa_rthz", "cds_noise_na"} & set(figures)


@pytest.mark.parametrize("gain, reported", [(0.41, False), (0.43, True)])
def test_reads_under_half_the_pedestal_give_no_figure(tmp_path, gain, reported):
    # A cell that reads under half the 1 uA pedestal is dead, and its spread is no noise figure.
    # At the deck's 1.2 uA the bound of 0.5 uA lies at a gain of 0.417.
    figures, log, code = run_stand_ins(tmp_path, 2, gain=gain)
    assert code == 0, log[-2000:]
    assert "white_pa_rthz" in figures
    assert ("cds_noise_na" in figures) == reported


def test_missing_storage_node_fails(tmp_path):
    # A cell without the storage node that the .noise analysis reads gives an error and no figure
    stand_ins = STAND_INS.replace("store_a", "kept_a")
    figures, log, code = run_stand_ins(tmp_path, 2, stand_ins=stand_ins)
    assert re.search(r"(?mi)^\s*error", log)
    assert not {"white_pa_rthz", "cds_noise_na"} & set(figures)


# Seeds of the noise sources
#
# The deck says that its white points follow the seed and its trnoise 1/f source does not.

SEED_DECK = """Seed check
.option seed=1
Vwhite white 0 dc 0 PWL(0 0 1 0)
Vflicker flicker 0 dc 0 trnoise(0 10n 1 1)
Rwhite white 0 1k
Rflicker flicker 0 1k
.control
let position = vector(8)
let odd = position - 2 * floor(position / 2)
let list = (1 - odd) * (position * 10n + 10n) + odd * sgauss(position)
alter @vwhite[pwl] = list
tran 1n 100n
meas tran white_value find v(white) at=20n
meas tran flicker_value find v(flicker) at=50n
.endc
.end
"""


def test_seed_pins_white_points_but_not_trnoise(tmp_path):
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is not on the PATH"
    (tmp_path / "seed.sp").write_text(SEED_DECK)

    # Run the same deck twice with the same seed
    sessions = []
    for number in range(2):
        done = subprocess.run([simulator, "-b", "-n", "seed.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout[-2000:]
        values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_value)\s+=\s+(\S+)", done.stdout)}
        progress(f"session {number + 1}: {values}")
        sessions.append(values)
    assert sessions[0]["white_value"] == sessions[1]["white_value"] != 0
    assert sessions[0]["flicker_value"] != sessions[1]["flicker_value"]
