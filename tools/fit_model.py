"""Behavioural model fit"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from baymem import decks  # noqa: E402

CONFIG = "signoff/dual_memory.toml"
CARD = REPOSITORY / "models" / "dual_memory_model.sp"
RUN_FOLDER = REPOSITORY / "build" / "fit"
BENCHES = ("cds", "droop")

# Parameter set of each signoff corner, named by its MOS process
SETS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}

# Process index from the kit's corner library: 0 at tt, 1 at ss (toxo 1.04), -1 at ff (toxo 0.96)
PROCESS_INDEX = "(sg13g2_lv_nmos_toxo - 1) / 0.04"

# Both decks measure each 200 ns read over its last 100 ns, centred 150 ns after the read starts
READ_CENTRE = 150e-9

# Held levels of the two ends of the input range
LOWEST = 1.0e-6
HIGHEST = 1.2e-6

# Figures each bench must print
CDS_FIGURES = ("offset_na", "offset_b_first_na", "offset_high_na", "offset_high_b_first_na", "cds_slope")
DROOP_FIGURES = ("droop_a_rising_na", "droop_b_rising_na", "droop_a_falling_na", "droop_b_falling_na")
DROOP_READS = ("early_read_a", "early_read_b")

# Model parameters in the order the card writes them
PARAMETERS = ("gain", "offset_a", "offset_b", "droop", "droop_level", "droop_track")

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)")


class FitError(RuntimeError):
    """A bench log or deck that the fit cannot use."""


def progress(message):
    print(f"fit: {message}", flush=True)


def deck_parameters(path, **given):
    """Values of a deck's .param lines, its included project files read, with given values in place."""
    try:
        return decks.parameters(decks.text_with_includes(path), **given)
    except decks.DeckError as error:
        raise FitError(str(error)) from None


def timing(benches=REPOSITORY / "benches"):
    """Hold times of the cds and droop decks that the fit needs, in seconds."""
    cds = deck_parameters(Path(benches) / "cds.sp", order=0)
    droop = deck_parameters(Path(benches) / "droop.sp")

    # Time each sample is held before the middle of its read, A sampled first
    held_first = cds["reading_a"] + READ_CENTRE - (cds["sample_a"] + cds["window"])
    held_second = cds["reading_b"] + READ_CENTRE - (cds["sample_b"] + cds["window"])

    # Time the droop deck's input stands away from the held level before each late read
    moved = droop["change"] + 5e-9
    return {
        "difference": held_first - held_second,
        "held_second": held_second,
        "signal_before_read": cds["reading_a"] + READ_CENTRE - cds["step"],
        "hold": droop["late_a"] - droop["early_a"],
        "early": droop["early_a"] + READ_CENTRE - (droop["sample_a"] + droop["window"]),
        "moved_a": droop["late_a"] + READ_CENTRE - moved,
        "moved_b": droop["late_b"] + READ_CENTRE - moved,
    }


def read_log(path):
    """Every name = value line of an ngspice log, each name with its values in printed order."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"log {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FitError(f"{path}:{number}: {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {name} is {text}")
        found.setdefault(name, []).append(value)
    return found


def need(found, names, count, path):
    """The values of names, each printed exactly count times."""
    values = {}
    for name in names:
        printed = found.get(name, [])
        if len(printed) != count:
            raise FitError(f"{path}: {name} printed {len(printed)} times, expected {count}")
        values[name] = printed if count > 1 else printed[0]
    return values


def fit_corner(cds_log, droop_log, times):
    """Model parameters from one corner's cds and droop logs."""
    cds = need(read_log(cds_log), CDS_FIGURES, 1, cds_log)
    droop_found = read_log(droop_log)
    droop = need(droop_found, DROOP_FIGURES, 1, droop_log)
    reads = need(droop_found, DROOP_READS, 2, droop_log)

    # Every read carries the gain, so the droop seen at the column is gain times the held droop.
    # The gain itself follows from the droop terms, so the two are found together.
    gain = cds["cds_slope"]
    for _ in range(4):

        # Droop rate and static difference at each end, from both sampling orders
        rates, statics = {}, {}
        for level, first, second in ((LOWEST, "offset_na", "offset_b_first_na"),
                                     (HIGHEST, "offset_high_na", "offset_high_b_first_na")):
            rates[level] = (cds[first] - cds[second]) * 1e-9 / (2 * times["difference"] * gain)
            statics[level] = (cds[first] + cds[second]) * 1e-9 / 2
        droop_rate = (rates[LOWEST] + rates[HIGHEST]) / 2
        droop_level = (rates[HIGHEST] - rates[LOWEST]) / (HIGHEST - LOWEST)

        # Tracking rate from the droop deck, each cell and direction
        tracks = []
        for cell in ("a", "b"):
            for direction, held, moved in (("rising", LOWEST, HIGHEST), ("falling", HIGHEST, LOWEST)):
                fallen = -droop[f"droop_{cell}_{direction}_na"] * 1e-9 / gain
                tracks.append((fallen - rates[held] * times["hold"]) / ((held - moved) * times[f"moved_{cell}"]))
        droop_track = sum(tracks) / len(tracks)

        # Gain that gives the deck's CDS slope once the model's own droop terms act
        gain = cds["cds_slope"] / (1 - droop_level * times["held_second"] - droop_track * times["signal_before_read"])

    # Read offsets centred on the droop deck's first reads, split by the CDS static difference
    centres = []
    for cell in ("a", "b"):
        for index, held in enumerate((LOWEST, HIGHEST)):
            held_now = held - rates[held] * times["early"]
            centres.append(reads[f"early_read_{cell}"][index] + 1e-6 - gain * held_now)
    centre = sum(centres) / len(centres)
    static = (statics[LOWEST] + statics[HIGHEST]) / 2
    return {
        "gain": gain,
        "offset_a": centre - static / 2,
        "offset_b": centre + static / 2,
        "droop": droop_rate,
        "droop_level": droop_level,
        "droop_track": droop_track,
        "level": (LOWEST + HIGHEST) / 2,
        "track_spread": max(tracks) - min(tracks),
    }


def interpolated(name, sets):
    """A .param expression of one parameter over the process index."""
    tt = sets["tt"][name]
    if set(sets) == {"tt"}:
        return f"{tt:.6g}"
    for needed in ("ss", "ff"):
        if needed not in sets:
            raise FitError(f"a card with corner sets needs tt, ss and ff, and {needed} is missing")
    ss, ff = sets["ss"][name], sets["ff"][name]
    return (f"{{dual_memory_process >= 0 ? {tt:.6g} + dual_memory_process * ({ss - tt:.6g})"
            f" : {tt:.6g} - dual_memory_process * ({ff - tt:.6g})}}")


def card_text(sets, source):
    """The model card: the fitted sets, the process index and the wrapper subcircuit."""
    ports = "vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park"
    lines = [
        "* Dual memory behavioural model card",
        "*",
        "* Generated by tools/fit_model.py (make model-fit); do not edit.",
        f"* Fitted from {source}.",
        "*",
        "* Each set is fitted at one signoff corner. The card picks the set from the kit's NMOS oxide",
        "* parameter, so include it after the kit's cornerMOSlv.lib section.",
        "*",
        "* set " + " ".join(f"{name:>12}" for name in PARAMETERS) + "  track spread",
    ]
    for name, values in sets.items():
        lines.append(f"* {name:<3} " + " ".join(f"{values[key]:12.5g}" for key in PARAMETERS)
                     + f"  {values['track_spread']:10.3g}")
    lines.append("")
    if set(sets) != {"tt"}:
        lines.append(f".param dual_memory_process = {{{PROCESS_INDEX}}}")
    for name in PARAMETERS:
        lines.append(f".param dual_memory_{name} = {interpolated(name, sets)}")
    assignments = " ".join(f"{name}={{dual_memory_{name}}}" for name in PARAMETERS)
    lines += [
        f".model dual_memory_fit dual_memory_va {assignments} level={sets['tt']['level']:.6g}",
        "",
        f".subckt dual_memory_model {ports}",
        f"Nmodel {ports} dual_memory_fit",
        ".ends dual_memory_model",
        "",
    ]
    return "\n".join(lines)


def commit():
    """The commit the benches ran on, and whether the tree had changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPOSITORY, capture_output=True, text=True)
    if head.returncode != 0:
        raise FitError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                            capture_output=True, text=True)
    return head.stdout.strip(), bool(status.stdout.strip())


def run_bench(bench, corner, folder):
    """Run one bench at one corner with signoff sim, and return its log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    progress(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    (Path(folder) / "sim.txt").parent.mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sim.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitError(f"{' '.join(command)} failed with status {done.returncode}: {done.stderr.strip()[-400:]}")
    return Path(folder) / "spec" / bench / corner / "run.log"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the dual memory model card to the transistor benches")
    parser.add_argument("--corners", nargs="+", default=list(SETS), choices=list(SETS))
    parser.add_argument("--runs", type=Path, help="a signoff run folder to read instead of running the benches")
    parser.add_argument("--card", type=Path, default=CARD)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        times = timing()
        progress("deck timing " + ", ".join(f"{name} {value * 1e6:.3f} us" for name, value in times.items()))

        # Find or make each corner's logs
        logs = {}
        if arguments.runs:
            for corner in arguments.corners:
                logs[corner] = [arguments.runs / "spec" / bench / corner / "run.log" for bench in BENCHES]
            source = f"the cds and droop runs in {arguments.runs}"
        else:
            head, dirty = commit()
            with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
                futures = {(corner, bench): pool.submit(run_bench, bench, corner, RUN_FOLDER / f"{bench}_{corner}")
                           for corner in arguments.corners for bench in BENCHES}
                for corner in arguments.corners:
                    logs[corner] = [futures[(corner, bench)].result() for bench in BENCHES]
            state = "with uncommitted changes" if dirty else "clean"
            source = (f"signoff sim {CONFIG} cds and droop on the extracted cell at "
                      f"{', '.join(arguments.corners)}, commit {head} ({state} tree)")

        # Fit each corner
        sets = {}
        for corner in arguments.corners:
            values = fit_corner(*logs[corner], times)
            sets[SETS[corner]] = values
            progress(f"{corner}: " + ", ".join(f"{name} {values[name]:.5g}" for name in PARAMETERS))
        if "tt" not in sets:
            raise FitError("the typical corner tt must be among the fitted corners")
        arguments.card.write_text(card_text(sets, source))
        progress(f"wrote {arguments.card}")
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
