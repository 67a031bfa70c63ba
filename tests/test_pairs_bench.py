"""Pair balance bench tests"""

import math
import os
import re
from pathlib import Path

import pytest

import deck_runs


def deck_bias():
    """Tail, gate and load of the pairs deck, read from its parameter line."""
    text = (deck_runs.ROOT / "benches" / "pairs.sp").read_text()
    line = re.search(r"(?m)^\.param tail=(\S+)u gate=(\S+) load=(\S+)$", text)
    assert line, "the pairs deck has no .param line of tail, gate and load"
    return float(line[1]) * 1e-6, float(line[2]), float(line[3])


TAIL, GATE, LOAD = deck_bias()

# Every half has at least 1 mohm in its source, since ngspice takes no resistor of zero
BASE = 1e-3

# Stand-ins
#
# Each half is an ideal square-law transconductor, I = k (Vgs - threshold)^2, in series with a
# source resistor. k and the threshold give about 131 uS at 10 uA, as a kit sg13_lv_nmos of
# 4 um / 1 um has at tt. These stand-ins serve this test only.
K = 4.3e-4
THRESHOLD = 0.3

HALF = """Bhalf_{half} drain_{half} inner_{half} I = {{k}} * pow(max(v(gate_{half}, inner_{half}) - {{threshold}}, 0), 2)
Rsource_{half} inner_{half} source {{{pair}_{half}}}
"""


def stand_in(cell, pair, ports="drain_a drain_b gate_a gate_b source vss"):
    return (f".subckt {cell} {ports}\n" + HALF.format(half="a", pair=pair) + HALF.format(half="b", pair=pair)
            + f".ends {cell}\n")


STAND_INS = stand_in("pair_interdigitated", "inter") + stand_in("pair_centroid", "centroid")

# The same with the centroid pair's source port dropped
NO_SOURCE = (stand_in("pair_interdigitated", "inter")
             + stand_in("pair_centroid", "centroid", ports="drain_a drain_b gate_a gate_b vss"))

# Kit stand-ins, two sg13_lv_nmos of 4 um / 1 um in four fingers, with a known resistor in one
# half's source of the centroid pair. These stand-ins serve this test only.
KIT_SOURCE_RESISTANCE = 20
KIT_VDD = 1.2

KIT_HALF = "X{half} drain_{half} gate_{half} {source} vss sg13_lv_nmos w=4u l=1u ng=4"
KIT_STAND_INS = "\n".join([
    ".subckt pair_interdigitated drain_a drain_b gate_a gate_b source vss",
    KIT_HALF.format(half="a", source="source"), KIT_HALF.format(half="b", source="source"),
    ".ends pair_interdigitated",
    ".subckt pair_centroid drain_a drain_b gate_a gate_b source vss",
    KIT_HALF.format(half="a", source="source"), KIT_HALF.format(half="b", source="inner_b"),
    f"Rsource_b inner_b source {KIT_SOURCE_RESISTANCE}",
    ".ends pair_centroid",
])

FIGURES = {"inter_imbalance_pct", "centroid_imbalance_pct", "imbalance_pct"}


def progress(message):
    print(message, flush=True)


def run_on_stand_ins(folder, stand_ins=STAND_INS, **added):
    """Run the pairs deck with added source resistance in ohms on the named halves."""
    resistors = {f"{pair}_{half}": BASE + added.get(f"{pair}_{half}", 0)
                 for pair in ("inter", "centroid") for half in "ab"}
    settings = {"vdd": 1.2, "k": K, "threshold": THRESHOLD, **resistors}
    line = " ".join(f"{name}={value:.6g}" for name, value in settings.items())
    progress(f"pairs: ngspice on ideal stand-ins with {line}")
    found, log, status = deck_runs.run(folder, "pairs", deck_runs.with_head("pairs", f".param {line}\n{stand_ins}"))
    progress("pairs: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found, log, status


def hand_imbalance(resistance_a, resistance_b):
    """Signed imbalance in % of two square-law halves whose gates and tail are shared.

    Both halves see one gate-to-tail voltage, sqrt(I / k) + I R in each, and their currents add
    to the tail. Bisection on the current of half A finds the balance.
    """
    def excess(current_a):
        current_b = TAIL - current_a
        drop_a = math.sqrt(current_a / K) + current_a * resistance_a
        drop_b = math.sqrt(current_b / K) + current_b * resistance_b
        return drop_a - drop_b

    low, high = 1e-12, TAIL - 1e-12
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    current_a = (low + high) / 2
    return 100 * (current_a - (TAIL - current_a)) / (TAIL / 2)


def transconductance():
    """gm of a half at half the tail."""
    return 2 * math.sqrt(K * TAIL / 2)


@pytest.mark.parametrize("added, larger", [({"inter_a": 100, "centroid_b": 40}, "inter"),
                                           ({"inter_b": 40, "centroid_a": 100}, "centroid")])
def test_source_resistor_gives_the_hand_imbalance(tmp_path, added, larger):
    # Compare each pair with the exact hand figure and with gm R, the larger pair first in one case and second in the other
    found, log, status = run_on_stand_ins(tmp_path, **added)
    assert status == 0, log[-2000:]
    for pair in ("inter", "centroid"):
        resistance_a = BASE + added.get(f"{pair}_a", 0)
        resistance_b = BASE + added.get(f"{pair}_b", 0)
        exact = hand_imbalance(resistance_a, resistance_b)
        first_order = -100 * transconductance() * (resistance_a - resistance_b)
        printed = found[f"{pair}_imbalance_pct"]
        progress(f"pairs: {pair} printed {printed:.5f} %, exact hand {exact:.5f} %, gm R {first_order:.5f} %")
        assert printed == pytest.approx(exact, rel=0.01)
        assert printed == pytest.approx(first_order, rel=0.2)

    # Check that the half with the resistor carries less and the larger magnitude is taken
    assert found["inter_imbalance_pct"] * found["centroid_imbalance_pct"] < 0
    assert found["imbalance_pct"] == pytest.approx(abs(found[f"{larger}_imbalance_pct"]), rel=1e-5)
    assert found["imbalance_pct"] > abs(found[f"{'centroid' if larger == 'inter' else 'inter'}_imbalance_pct"])


def test_imbalance_just_past_the_limit(tmp_path):
    # Size the resistor for 0.21 %, which the 0.2 % row must refuse
    resistance = 0.0021 / transconductance()
    found, log, status = run_on_stand_ins(tmp_path, centroid_a=resistance)
    assert status == 0, log[-2000:]
    assert found["imbalance_pct"] == pytest.approx(0.21, rel=0.02)
    assert found["imbalance_pct"] > 0.2


def test_dropped_port_gives_no_figure(tmp_path):
    # Check that a stand-in without its source port stops ngspice before any figure
    found, log, status = run_on_stand_ins(tmp_path, stand_ins=NO_SOURCE)
    assert not FIGURES & set(found)
    assert status != 0 or "rror" in log


def test_starved_half_gives_no_figure(tmp_path):
    # Check that a half cut off by 1 Gohm voids the run, where the pair would read as badly off balance
    found, log, status = run_on_stand_ins(tmp_path, inter_b=1e9)
    assert not FIGURES & set(found)
    assert "under a quarter of its tail" in log


def kit_head():
    """Corner header of a typical-corner run, as signoff writes it, and the kit's start-up file."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit models cannot be found"
    models = Path(root) / deck_runs.KIT / "libs.tech" / "ngspice"
    assert (models / ".spiceinit").is_file(), f"kit start-up file missing under {models}"
    lines = [f".lib {models / 'models' / name} {section}" for name, section in deck_runs.TYPICAL_SECTIONS]
    lines += [".temp 27", f".param vdd={KIT_VDD}"]
    return "\n".join(lines), models / ".spiceinit"


def test_kit_pair_matches_gm_r(tmp_path):
    # Read gm and gmb of a kit half at the deck's bias, from the operating point
    head, start_file = kit_head()
    tail, gate, drain = TAIL, GATE, KIT_VDD - LOAD
    probe = "\n".join([
        "Transconductance of a kit half at the pairs bias", head, KIT_STAND_INS,
        f"Vgate gate 0 {gate}", f"Vdrain drain 0 {drain}",
        "Xpair drain drain gate gate source 0 pair_interdigitated", f"Itail source 0 {tail}",
        ".control", "op", "let gm_half = @n.xpair.xa.nsg13_lv_nmos[gm]",
        "let gmb_half = @n.xpair.xa.nsg13_lv_nmos[gmb]", "print gm_half gmb_half", ".endc", ".end", ""])
    progress(f"pairs: operating point of a kit half at a {tail * 1e6:g} uA tail, gate {gate} V, drain {drain} V")
    point = deck_runs.run_sound(tmp_path, "probe", probe, start_file)
    progress(f"pairs: gm {point['gm_half'] * 1e6:.2f} uS, gmb {point['gmb_half'] * 1e6:.2f} uS")

    # Run the deck on the kit stand-ins at tt
    progress(f"pairs: kit stand-ins at tt, {KIT_SOURCE_RESISTANCE} ohm in half B of the centroid pair")
    found = deck_runs.run_sound(tmp_path, "pairs", deck_runs.with_head("pairs", f"{head}\n{KIT_STAND_INS}"), start_file)
    progress("pairs: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()))

    # Compare with (gm + gmb) R, since the resistor lifts half B's source above its bulk as well.
    # Half B carries less, so the figure is positive.
    expected = 100 * (point["gm_half"] + point["gmb_half"]) * KIT_SOURCE_RESISTANCE
    progress(f"pairs: printed {found['centroid_imbalance_pct']:.4f} %, hand (gm + gmb) R {expected:.4f} %")
    assert found["centroid_imbalance_pct"] == pytest.approx(expected, rel=0.1)
    assert abs(found["inter_imbalance_pct"]) < 0.01
    assert found["imbalance_pct"] == pytest.approx(found["centroid_imbalance_pct"], rel=1e-5)
