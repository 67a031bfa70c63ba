"""klayout-pex cross-check of the coupling table"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from baymem.checks import coupling

ROOT = Path(__file__).resolve().parents[2]
KPEX = ROOT / ".venv-kpex" / "bin" / "kpex"
CELL = "dual_memory"
THRESHOLD_AF = 5.0
RATIO_LIMIT = 1.5
KPEX_MINUTES = 20

# Line kinds that an extracted netlist may hold besides capacitors
KNOWN_STARTS = ("*", ".", "X", "x", "R", "r", "C", "c")


class CrosscheckError(ValueError):
    """A cross-check that can't be judged."""


def check_lines(text, source):
    """Fail on any line that is no comment, control line, device or capacitor."""
    for number, line in coupling.logical_lines(text):
        if line and not line.startswith(KNOWN_STARTS):
            raise CrosscheckError(f"{source}, line {number}: line not understood: {line}")


def couplings(path, cell=CELL):
    """Clock-to-storage coupling of one extracted netlist, in aF per pair of nets."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"no extracted netlist at {path}")
    text = path.read_text()
    check_lines(text, path.name)
    try:
        found, nodes = coupling.capacitors(text, cell)
        return coupling.table(found, nodes)
    except coupling.NetlistError as error:
        raise CrosscheckError(f"{path.name}: {error}") from error


def compare(magic, kpex):
    """Rows of both tables, the worst ratio of the entries judged, and what can't be judged."""
    rows = []
    failures = []
    worst = None
    for store in coupling.STORES:
        for clock in coupling.CLOCKS:
            key = (clock, store)
            first, second = magic.get(key), kpex.get(key)
            present = [entry for entry in (first, second) if entry is not None]
            if not present:
                continue

            # Judge only entries above the threshold on either side
            judged = max(present) > THRESHOLD_AF
            ratio = None
            if judged and len(present) < 2:
                failures.append(f"{clock} to {store}: missing in {'Magic' if first is None else 'klayout-pex'}")
            elif judged and min(present) <= 0:
                failures.append(f"{clock} to {store}: {min(present):g} aF can't be compared")
            elif judged:
                ratio = max(present) / min(present)
                worst = ratio if worst is None else max(worst, ratio)
            rows.append((clock, store, first, second, ratio))
    if worst is None and not failures:
        failures.append(f"no entry above {THRESHOLD_AF:g} aF to compare")
    return rows, worst, failures


def report(rows, worst):
    """The table of both extractors as printed lines."""
    def shown(entry):
        return f"{'none':>10}" if entry is None else f"{entry:>10.3f}"

    lines = [f"{'clock':<10} {'store':<8} {'Magic aF':>10} {'kpex aF':>10} {'ratio':>7}"]
    for clock, store, first, second, ratio in rows:
        judged = f"{ratio:>7.3f}" if ratio is not None else f"{'-':>7}"
        beyond = "  above the limit" if ratio is not None and ratio > RATIO_LIMIT else ""
        lines.append(f"{clock:<10} {store:<8} {shown(first)} {shown(second)} {judged}{beyond}")
    if worst is not None:
        verdict = "within" if worst <= RATIO_LIMIT else "above"
        lines.append(f"worst ratio over entries above {THRESHOLD_AF:g} aF: {worst:.3f}, {verdict} the limit of {RATIO_LIMIT}")
    return lines


def labelled_copy(gds, path):
    """Copy the layout with the storage nets labelled, so that klayout-pex names them."""
    import klayout.db as db

    from baymem.cells import dual_memory_layout
    from baymem.layout.connectivity import Nets, read
    from baymem.layout.export import rect_box
    from baymem.tech import LAYERS, TEXT_DATATYPE

    # Find each storage plate in the drawing
    drawn = dual_memory_layout.build()
    plates = {}
    for rect in drawn.drawing.design.rects.values():
        if rect.netname in coupling.STORES and rect.layer[0] == "TopMetal1":
            plates[rect.netname] = rect_box(rect).center()
    for store in coupling.STORES:
        if store not in plates:
            raise CrosscheckError(f"the drawing has no TopMetal1 plate of {store}")

    # Label the plates in a copy
    layout = read(gds)
    top = layout.top_cell()
    number, _ = LAYERS["TopMetal1"]
    texts = top.shapes(layout.layer(number, TEXT_DATATYPE))
    for store, point in plates.items():
        texts.insert(db.Text(store, db.Trans(point.x, point.y)))

    # Check that each label names a net of its own
    nets = Nets(layout)
    for store, point in plates.items():
        found = nets.at("TopMetal1", point.x * layout.dbu, point.y * layout.dbu)
        if found != store:
            raise CrosscheckError(f"the label {store} lands on {found}, not on a storage plate of its own")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def run_kpex(gds, folder, cell=CELL, kpex=KPEX):
    """Extract a layout with the 2.5D engine of klayout-pex and return its SPICE netlist."""
    if not Path(kpex).is_file():
        raise CrosscheckError(f"klayout-pex is not installed at {kpex}; run make kpex")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove netlists of earlier runs, so that only this run's can be read
    for stale in folder.glob(f"*/{cell}_k25d_pex_netlist.spice"):
        stale.unlink()

    # Run klayout-pex on one thread, coupling capacitors only
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--threads", "1",
               "--gds", str(gds), "--cell", cell, "--out-dir", str(folder)]
    start = time.monotonic()
    with open(folder / "kpex.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=KPEX_MINUTES * 60)
        except subprocess.TimeoutExpired as error:
            raise CrosscheckError(f"klayout-pex took more than {KPEX_MINUTES} minutes") from error
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise CrosscheckError(f"klayout-pex exited with {result.returncode}; see {folder / 'kpex.log'}")
    netlists = sorted(folder.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if len(netlists) != 1:
        raise CrosscheckError(f"klayout-pex left {len(netlists)} netlists of {cell} in {folder}")
    return netlists[0], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baymem.checks.crosscheck",
                                     description="Compare klayout-pex's clock-to-storage coupling with Magic's.")
    parser.add_argument("--magic", help="Magic's extracted netlist, $SIGNOFF_NETLIST by default")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    parser.add_argument("--kpex-netlist", help="a netlist that klayout-pex wrote already, in place of a run")
    parser.add_argument("--folder", help="working folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)

    magic = arguments.magic or os.environ.get("SIGNOFF_NETLIST") or str(ROOT / "build" / "extracted" / f"{CELL}.spice")
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "crosscheck")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # Read Magic's table first, so that a bad netlist fails before the long run
        print(f"crosscheck: Magic's netlist {magic}")
        magic_pairs = couplings(magic)

        # Extract the labelled layout unless a netlist is given
        if arguments.kpex_netlist:
            netlist = Path(arguments.kpex_netlist)
        else:
            labelled = labelled_copy(arguments.gds, folder / f"{CELL}_labelled.gds")
            print(f"crosscheck: klayout-pex 2.5D on {labelled}")
            netlist, seconds = run_kpex(labelled, folder / "kpex")
            print(f"crosscheck: klayout-pex took {seconds:.0f} s")
        print(f"crosscheck: klayout-pex's netlist {netlist}")
        kpex_pairs = couplings(netlist)
    except (CrosscheckError, ValueError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1

    # Compare entry by entry
    rows, worst, failures = compare(magic_pairs, kpex_pairs)
    print("\n".join(report(rows, worst)))

    # Show the own-edge difference of both for comparison
    differences = [sums["a"] - sums["b"] for sums in (coupling.own_sums(magic_pairs), coupling.own_sums(kpex_pairs))]
    print(f"own-edge difference A minus B: Magic {differences[0]:.3f} aF, klayout-pex {differences[1]:.3f} aF")
    for failure in failures:
        print(f"crosscheck: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"worst_ratio = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
