"""Behavioural model, its fit and its bench"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import deck_runs
from test_bench_decks import STAND_INS, progress, run_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fit_model  # noqa: E402

SOURCE = ROOT / "models" / "dual_memory.va"
CARD = ROOT / "models" / "dual_memory_model.sp"
CASES = Path(__file__).resolve().parent / "cases" / "model_fit"

# Integrator of the model deck
INTEGRATION = 100e-9
CAPACITANCE = 1e-12
VREF = 0.4


def compile_model(folder):
    """Compile the model source into folder with the Makefile's own rule."""
    done = subprocess.run(["make", "--no-print-directory", "models", f"MODEL_SOURCES={SOURCE}",
                           f"MODEL_FOLDER={folder}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return Path(folder) / "dual_memory.osdi"


# Build


def test_a_compile_failure_fails_the_build(tmp_path):
    # Plant a source with a contribution that has no right-hand side
    broken = tmp_path / "broken.va"
    broken.write_text('`include "disciplines.vams"\nmodule broken(a);\ninout a;\nelectrical a;\n'
                      "analog begin\nI(a) <+ ;\nend\nendmodule\n")
    progress("model: make models on a broken source")
    done = subprocess.run(["make", "--no-print-directory", "models", f"MODEL_SOURCES={broken}",
                           f"MODEL_FOLDER={tmp_path / 'out'}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0, done.stdout
    assert not (tmp_path / "out" / "broken.osdi").exists()


def test_no_source_fails_the_build(tmp_path):
    done = subprocess.run(["make", "--no-print-directory", "models", "MODEL_SOURCES=",
                           f"MODEL_FOLDER={tmp_path}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no Verilog-A source" in done.stderr


# Model against hand figures

HOLD_DECK = """Model hold and read
.model card dual_memory_va gain={gain} offset_a={offset_a} offset_b={offset_b} droop={droop}
+ droop_level={droop_level} droop_track={droop_track} level=1.1u
Nmodel 0 iin col 0 samp_a 0 samp_b 0 0 0 read_a read_b 0 card
Isensor 0 iin PWL(0 1u 1.2u 1u 1.21u {moved})
Vcolumn col 0 0.4
Vsamp_a samp_a 0 PWL(0 1.2 1u 1.2 1.001u 0)
Vsamp_b samp_b 0 PWL(0 0 1.5u 0 1.501u 1.2 1.7u 1.2 1.701u 0)
Vread_a read_a 0 PWL(0 0 11u 0 11.001u 1.2 11.2u 1.2 11.201u 0)
Vread_b read_b 0 PWL(0 0 12u 0 12.001u 1.2 12.2u 1.2 12.201u 0)
.control
set num_threads=1
pre_osdi {osdi}
tran 1n 12.3u 0 10n
meas tran read_a avg i(vcolumn) from=11.05u to=11.15u
meas tran read_b avg i(vcolumn) from=12.05u to=12.15u
let read_a_na = -read_a * 1e9
let read_b_na = -read_b * 1e9
print read_a_na read_b_na
.endc
.end
"""


@pytest.mark.parametrize("droop_track, moved", [(0, 1e-6), (150, 1.2e-6)])
def test_model_holds_and_reads_as_by_hand(tmp_path, droop_track, moved):
    osdi = compile_model(tmp_path / "osdi")
    values = {"gain": 0.99, "offset_a": -3e-9, "offset_b": 2e-9, "droop": 2e-4, "droop_level": 300,
              "droop_track": droop_track, "moved": moved}
    deck = HOLD_DECK.format(osdi=osdi, **values)
    progress(f"model: hold and read with {values}")
    figures = deck_runs.run_sound(tmp_path, "hold", deck)

    # A holds 1 uA from 1.0005 us to the middle of its read at 11.1 us, and the input moves at 1.205 us, before B samples
    held = 1e-6
    rate = values["droop"] + values["droop_level"] * (held - 1.1e-6)
    fallen = rate * (11.1e-6 - 1.0005e-6) + droop_track * (held - moved) * (11.1e-6 - 1.205e-6)
    expected_a = values["gain"] * (held - fallen) + values["offset_a"]

    # B samples the moved input and holds it from 1.7005 us to 12.1 us
    rate_b = values["droop"] + values["droop_level"] * (moved - 1.1e-6)
    expected_b = values["gain"] * (moved - rate_b * (12.1e-6 - 1.7005e-6)) + values["offset_b"]
    progress(f"model: read A {figures['read_a_na']:.4f} nA against {expected_a * 1e9:.4f} nA by hand, "
             f"B {figures['read_b_na']:.4f} nA against {expected_b * 1e9:.4f} nA")
    assert figures["read_a_na"] == pytest.approx(expected_a * 1e9, abs=0.02)
    assert figures["read_b_na"] == pytest.approx(expected_b * 1e9, abs=0.02)


# Column integrator


def integrator_deck(first, second):
    """The model deck's integrators and window sources, read by ideal currents in place of both cells."""
    frame = (ROOT / "benches" / "nominal_frame.inc").read_text().splitlines()
    model = (ROOT / "benches" / "model.sp").read_text().splitlines()
    params = [line for line in frame + model if line.startswith(".param")]

    # Take each integrator element with its continuation lines
    elements, taking = [], False
    for line in model:
        if line.startswith(("Bcharge", "Breset", "Cintegrate", "Vreference", "Vsign", "Vreset")):
            taking = True
        elif not line.startswith("+"):
            taking = False
        if taking:
            elements.append(line)
    assert len([line for line in elements if not line.startswith("+")]) == 9, elements
    body = "\n".join(params + elements)
    return f"""Integrator test
.param vdd=1.2
{body}
Vcolumn col 0 {{vref}}
Vcolumn_model col_model 0 {{vref}}
Iread col 0 PWL(0 0 {{reading_a}} 0 {{reading_a+1n}} {first} {{reading_a+200n}} {first} {{reading_a+201n}} 0
+ {{reading_b}} 0 {{reading_b+1n}} {second} {{reading_b+200n}} {second} {{reading_b+201n}} 0)
Iread_model col_model 0 0
.control
set num_threads=1
tran 1n 11.75u 0 5n
meas tran output find v(out) at=11.72u
print output
.endc
.end
"""


@pytest.mark.parametrize("first, second", [(1.0e-6, 1.05e-6), (1.2e-6, 1.0e-6)])
def test_integrator_gives_the_hand_value(tmp_path, first, second):
    # Vout = vref + dI T / C with T = 100 ns and C = 1 pF, 5 mV for 50 nA
    figures = deck_runs.run_sound(tmp_path, "integrator", integrator_deck(first, second))
    expected = VREF + (second - first) * INTEGRATION / CAPACITANCE
    progress(f"integrator: reads {first * 1e6} uA then {second * 1e6} uA, output {figures['output']:.6f} V, "
             f"hand {expected:.6f} V")
    assert figures["output"] == pytest.approx(expected, abs=1e-6)


# Model deck on stand-ins


def model_stand_in():
    """The stand-in cell renamed as the model, with parameters of its own."""
    cell = re.search(r"(?ms)^\.subckt dual_memory .*?^\.ends dual_memory$", STAND_INS).group(0)
    cell = cell.replace("dual_memory", "dual_memory_model")
    return re.sub(r"\{(gain|offset|drift|leak)_(a|b)\}", r"{model_\1_\2}", cell)


def run_model_deck(folder, cell=None, model=None):
    settings = {"vdd": 1.2, "gain_a": 1, "gain_b": 1, "offset_a": 0, "offset_b": 0, "drift_a": 0, "drift_b": 0,
                "leak_a": 1e18, "leak_b": 1e18, "tau": 1e-9}
    for name in ("gain_a", "gain_b", "offset_a", "offset_b", "drift_a", "drift_b", "leak_a", "leak_b"):
        settings[f"model_{name}"] = settings[name]
    settings.update(cell or {})
    settings.update({f"model_{name}": value for name, value in (model or {}).items()})
    line = " ".join(f"{name}={value:.6g}" for name, value in settings.items())
    progress(f"model deck: ngspice on ideal stand-ins with {line}")
    return run_deck(folder, "model", f".param {line}\n{STAND_INS}\n{model_stand_in()}")


@pytest.mark.parametrize("model_gain, signed", [(1.0205, -2.05), (0.9795, 2.05)])
def test_model_deck_error_just_past_the_limit(tmp_path, model_gain, signed):
    # A model gain 2.05 % off gives 2.05 % at every signal, in either sense. The stand-ins leave
    # a common 0.12 nA in each CDS output, which moves the figure by under 0.01 %.
    figures = run_model_deck(tmp_path, model={"gain_a": model_gain, "gain_b": model_gain})
    assert figures["error_signed_pct"] == pytest.approx(signed, abs=0.01)
    assert figures["error_pct"] == pytest.approx(abs(signed), abs=0.01)


@pytest.mark.parametrize("gain, offset, worst_signal, worst_pct", [(1.01, -0.6e-9, 200, 0.7), (0.998, 1e-9, 50, 1.8)])
def test_model_deck_takes_the_worst_signal(tmp_path, gain, offset, worst_signal, worst_pct):
    # The error is (g - 1) + d / S, largest at 200 nA in one case and at 50 nA in the other
    figures = run_model_deck(tmp_path, cell={"gain_a": gain, "gain_b": gain, "offset_b": offset})
    for signal in (50, 100, 200):
        expected = (gain - 1) * signal + offset * 1e9
        progress(f"model deck: {signal} nA, cell less model {expected:.4f} nA by hand")
        assert figures[f"cell_{signal}_on_1000_na"] - figures[f"model_{signal}_on_1000_na"] == pytest.approx(
            expected, abs=0.005)
    assert figures["error_worst_signal_na"] == worst_signal
    assert figures["error_pct"] == pytest.approx(worst_pct, abs=0.005)


@pytest.mark.parametrize("side", ["cell", "model"])
def test_model_deck_voids_a_dead_read(tmp_path, side):
    # A cell or model that reads nothing gives no figure, never an error of zero
    figures = run_model_deck(tmp_path, **{side: {"gain_a": 0}})
    assert "error_pct" not in figures


# Fit


def printed(name, value):
    return f"{name} = {value:.10e}"


def bench_logs(folder, parameters, times):
    """The cds and droop logs that a cell behaving exactly as the model would print."""
    gain, offset_a, offset_b = parameters["gain"], parameters["offset_a"], parameters["offset_b"]

    def rate(held, present):
        return (parameters["droop"] + parameters["droop_level"] * (held - 1.1e-6)
                + parameters["droop_track"] * (held - present))

    # Equal-input offsets, B less A, in both orders at each end
    cds = []
    for name_first, name_second, level in (("offset_na", "offset_b_first_na", 1.0e-6),
                                           ("offset_high_na", "offset_high_b_first_na", 1.2e-6)):
        droop = gain * rate(level, level) * times["difference"]
        cds.append(printed(name_first, (droop + offset_b - offset_a) * 1e9))
        cds.append(printed(name_second, (-droop + offset_b - offset_a) * 1e9))
    slope = gain * (1 - parameters["droop_level"] * times["held_second"]
                    - parameters["droop_track"] * times["signal_before_read"])
    cds.append(printed("cds_slope", slope))

    # Droop runs, each cell holding one end while the input moves to the other
    droop, reads = [], {"a": [], "b": []}
    for direction, held, moved in (("rising", 1.0e-6, 1.2e-6), ("falling", 1.2e-6, 1.0e-6)):
        for cell, offset in (("a", offset_a), ("b", offset_b)):
            early = gain * (held - rate(held, held) * times["early"]) + offset
            reads[cell].append(early)
            fallen = rate(held, held) * times["hold"] + parameters["droop_track"] * (held - moved) * times[f"moved_{cell}"]
            droop.append(printed(f"droop_{cell}_{direction}_na", -gain * fallen * 1e9))
    droop_lines = [f"early_read_{cell}        =  {(reads[cell][index] - 1e-6):.6e} from=  1.35e-06 to=  1.45e-06"
                   for index in range(2) for cell in ("a", "b")]
    cds_log, droop_log = Path(folder) / "cds.log", Path(folder) / "droop.log"
    cds_log.write_text("\n".join(cds) + "\n")
    droop_log.write_text("\n".join(droop_lines + droop) + "\n")
    return cds_log, droop_log


KNOWN = {"gain": 0.995, "offset_a": -3.3e-9, "offset_b": -2.9e-9, "droop": 1.8e-4, "droop_level": 260,
         "droop_track": 130}


def test_deck_timing_by_hand():
    # Hold times of the nominal frame and of the droop deck, read from the decks' own .param lines
    times = fit_model.timing()
    progress("fit: " + ", ".join(f"{name} {value * 1e6:.3f} us" for name, value in times.items()))
    expected = {"difference": 9.75e-6, "held_second": 0.45e-6, "signal_before_read": 5.4e-6, "hold": 20e-6,
                "early": 0.2e-6, "moved_a": 19.425e-6, "moved_b": 19.925e-6}
    for name, value in expected.items():
        assert times[name] == pytest.approx(value, abs=1e-12), name


def test_deck_timing_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Deck\n.include $ROOT/benches/absent_frame.inc\n.param t0=1u\n.end\n")
    with pytest.raises(fit_model.FitError, match="absent_frame.inc is missing"):
        fit_model.deck_parameters(deck)


def test_fit_recovers_known_parameters(tmp_path):
    # Logs written from known parameters through the model's own equations must give them back
    times = fit_model.timing()
    values = fit_model.fit_corner(*bench_logs(tmp_path, KNOWN, times), times)
    for name, value in KNOWN.items():
        progress(f"fit: {name} {values[name]:.6g} against {value:.6g}")
        assert values[name] == pytest.approx(value, rel=2e-3, abs=2e-12), name


def test_fit_of_a_real_run_is_close_to_the_committed_tt_set():
    # The tt logs of a signoff run, cut to the lines the fit reads
    times = fit_model.timing()
    values = fit_model.fit_corner(CASES / "cds_tt.log", CASES / "droop_tt.log", times)
    progress("fit: tt case " + ", ".join(f"{name} {values[name]:.5g}" for name in fit_model.PARAMETERS))
    assert values["gain"] == pytest.approx(0.99694, abs=1e-4)
    assert values["droop"] == pytest.approx(1.807e-4, rel=0.01)
    assert values["droop_track"] > 0


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("cds_slope", "cds_slant"), "cds_slope printed 0 times"),
    (lambda text: text.replace("offset_na = ", "offset_na = nine", 1), "has no number"),
    (lambda text: text + "cds_slope = 1.0\n", "cds_slope printed 2 times"),
    (lambda text: text.replace("offset_high_na = ", "offset_high_na = nan #", 1), "offset_high_na is nan"),
])
def test_fit_refuses_a_damaged_log(tmp_path, damage, message):
    times = fit_model.timing()
    cds_log, droop_log = bench_logs(tmp_path, KNOWN, times)
    cds_log.write_text(damage(cds_log.read_text()))
    with pytest.raises(fit_model.FitError, match=message):
        fit_model.fit_corner(cds_log, droop_log, times)


def test_fit_refuses_a_missing_log(tmp_path):
    times = fit_model.timing()
    cds_log, droop_log = bench_logs(tmp_path, KNOWN, times)
    droop_log.unlink()
    with pytest.raises(fit_model.FitError, match="is missing"):
        fit_model.fit_corner(cds_log, droop_log, times)


def test_fit_refuses_a_droop_log_with_one_run(tmp_path):
    # The early reads of each cell come once from each run, so a log of one run is refused
    times = fit_model.timing()
    cds_log, droop_log = bench_logs(tmp_path, KNOWN, times)
    lines = droop_log.read_text().splitlines()
    droop_log.write_text("\n".join(lines[:2] + lines[4:]) + "\n")
    with pytest.raises(fit_model.FitError, match="early_read_a printed 1 times"):
        fit_model.fit_corner(cds_log, droop_log, times)


def test_card_with_corner_sets_needs_all_three(tmp_path):
    fitted = dict(KNOWN, level=1.1e-6, track_spread=0)
    with pytest.raises(fit_model.FitError, match="ff is missing"):
        fit_model.card_text({"tt": fitted, "ss": fitted}, "a test")


# Committed card in ngspice

CARD_DECK = """Card at one process
.param sg13g2_lv_nmos_toxo = {toxo}
.include {card}
{sources}
.control
op
{prints}
.endc
.end
"""


def card_sets():
    """The fitted sets that the committed card lists in its table."""
    sets = {}
    for line in CARD.read_text().splitlines():
        fields = line.split()
        if len(fields) == len(fit_model.PARAMETERS) + 3 and fields[0] == "*" and fields[1] in ("tt", "ss", "ff"):
            sets[fields[1]] = dict(zip(fit_model.PARAMETERS, map(float, fields[2:-1])))
    return sets


@pytest.mark.parametrize("toxo, expected_set", [(1.0, "tt"), (1.04, "ss"), (0.96, "ff"), (1.02, None)])
def test_committed_card_picks_the_set_of_the_process(tmp_path, toxo, expected_set):
    sets = card_sets()
    assert set(sets) == {"tt", "ss", "ff"}, f"the card's table lists {sorted(sets)}"

    # Show each parameter as the voltage of a source, at the given oxide factor
    sources = "\n".join(f"Vshown_{name} shown_{name} 0 {{dual_memory_{name}}}" for name in fit_model.PARAMETERS)
    prints = "\n".join(f"print v(shown_{name})" for name in fit_model.PARAMETERS)
    deck = CARD_DECK.format(toxo=toxo, card=CARD, sources=sources, prints=prints)
    log = deck_runs.run(tmp_path, "card", deck)[1]
    found = dict(re.findall(r"(?m)^v\(shown_(\w+)\) = (\S+)$", log))
    assert set(found) == set(fit_model.PARAMETERS), log[-2000:]

    # Compare with the set, or with halfway between tt and ss for a process between them
    for name in fit_model.PARAMETERS:
        value = float(found[name])
        if expected_set:
            wanted = sets[expected_set][name]
        else:
            wanted = (sets["tt"][name] + sets["ss"][name]) / 2
        progress(f"card: toxo {toxo}, {name} {value:.6g} against {wanted:.6g}")
        assert value == pytest.approx(wanted, rel=2e-4, abs=1e-14), name
