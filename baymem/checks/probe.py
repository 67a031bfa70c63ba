"""Coupling test structure and its hand calculation"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from baymem.checks import coupling, crosscheck
from baymem.layout.drawing import Box, Drawing
from baymem.layout.export import write_gds

ROOT = Path(__file__).resolve().parents[2]
NAME = "coupling_probe"
FOLDER = ROOT / "build" / "probe"

# Two minimum Metal2 lines at minimum space, in nm
LENGTH = 20000
WIDTH = 200
SPACING = 210
LAYER = "Metal2"
TOLERANCE = 0.30
MAGIC_MINUTES = 5

# Layer stack of the kit's typical interconnect corner
STACK = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
EPSILON_0 = 8.8541878128e-12


def stack_file():
    """The kit's stack file under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / STACK
    if not path.is_file():
        raise ValueError(f"no stack file at {path}")
    return path


def read_stack(path):
    """Layers of an ITF stack from the top down, each as (kind, name, thickness um, relative permittivity)."""
    layers = []
    pattern = re.compile(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        kind, name, body = match.groups()
        fields = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", body))
        if "THICKNESS" not in fields:
            raise ValueError(f"{name} has no THICKNESS in {path}")
        permittivity = float(fields["ER"]) if kind == "DIELECTRIC" else None
        layers.append((kind, name, float(fields["THICKNESS"]), permittivity))
    return layers


def metal(layers, name):
    """Thickness of a conductor and the permittivity of the dielectric just above it, where it sits."""
    names = [layer[1] for layer in layers]
    if names.count(name) != 1:
        raise ValueError(f"the stack holds {names.count(name)} conductors named {name}")
    index = names.index(name)
    above = layers[index - 1] if index > 0 else None
    below = layers[index + 1] if index + 1 < len(layers) else None
    if above is None or above[0] != "DIELECTRIC" or below is None or below[0] != "DIELECTRIC":
        raise ValueError(f"{name} is not between two dielectrics in the stack")
    if above[3] != below[3]:
        raise ValueError(f"{name} lies between permittivities {below[3]} and {above[3]}; the hand calculation needs one")
    return layers[index][2], above[3]


def elliptic_k(modulus):
    """Complete elliptic integral of the first kind, by the arithmetic-geometric mean."""
    a, b = 1.0, math.sqrt(1.0 - modulus * modulus)
    while abs(a - b) > 1e-15 * a:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def hand_coupling_af(length_um, width_um, spacing_um, thickness_um, permittivity):
    """Coupling of two equal parallel lines, as parallel plates plus fringe, in aF.

    The plates are the facing sidewalls. The fringe is that of two thin coplanar strips in one
    dielectric, from the conformal map of coplanar strips, capacitance per length
    eps K(k')/K(k) with k = s / (s + 2 w). The substrate, 2.4 um below Metal2, is left out, so
    the sum reads high. At the minimum space the plates give about 60 % of it.
    """
    epsilon = EPSILON_0 * permittivity
    plates = epsilon * thickness_um / spacing_um
    modulus = spacing_um / (spacing_um + 2 * width_um)
    fringe = epsilon * elliptic_k(math.sqrt(1 - modulus * modulus)) / elliptic_k(modulus)
    return (plates + fringe) * length_um * 1e-6 * 1e18


def draw(length=LENGTH, width=WIDTH, spacing=SPACING):
    """Two labelled Metal2 lines, clock below and store above."""
    drawing = Drawing(NAME)
    clock = drawing.rect(LAYER, 0, 0, length, width, "clock")
    store = drawing.rect(LAYER, 0, width + spacing, length, 2 * width + spacing, "store")
    drawing.label("clock", LAYER, Box(clock.left, clock.bottom, clock.left + width, clock.top))
    drawing.label("store", LAYER, Box(store.left, store.bottom, store.left + width, store.top))
    return drawing


def run_magic(gds, folder, cell=NAME):
    """Extract a layout with Magic and the kit's set-up, capacitance only, and return its netlist."""
    magic = shutil.which("magic")
    if magic is None:
        raise ValueError("magic is not on the PATH")
    rcfile = stack_file().parents[2] / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ValueError(f"no Magic set-up at {rcfile}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)

    # Write the extraction script
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop", "drc off", f"gds read {Path(gds).resolve()}", f"load {cell}", "select top cell",
        "expand", "extract do local", "extract no resistance", "extract all", "ext2spice hierarchy off",
        "ext2spice subcircuit top on", "ext2spice cthresh 0", f"ext2spice -o {netlist.name}", "quit -noprompt", ""]))

    # Run Magic without a console
    start = time.monotonic()
    with open(folder / "magic.log", "w") as log:
        try:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=MAGIC_MINUTES * 60)
        except subprocess.TimeoutExpired as error:
            raise ValueError(f"Magic took more than {MAGIC_MINUTES} minutes") from error
    if result.returncode != 0 or not netlist.is_file():
        raise ValueError(f"Magic wrote no netlist (exit {result.returncode}); see {folder / 'magic.log'}")
    return netlist, time.monotonic() - start


def extracted_af(netlist):
    """The coupling of clock to store in an extracted netlist of the probe, in aF."""
    text = Path(netlist).read_text()
    crosscheck.check_lines(text, Path(netlist).name)
    found, nodes = coupling.capacitors(text, NAME)
    for name in ("clock", "store"):
        if name not in nodes:
            raise ValueError(f"net {name} not found in {netlist}")
    total = [farads * 1e18 for first, second, farads in found if {first, second} == {"clock", "store"}]
    if not total:
        raise ValueError(f"no capacitor between clock and store in {netlist}")
    return sum(total)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baymem.checks.probe",
                                     description="Draw the coupling probe, extract it and compare with the hand calculation.")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--extractor", choices=("kpex", "magic"), default="kpex")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    try:
        # Read the stack and work out the hand figure
        path = stack_file()
        thickness, permittivity = metal(read_stack(path), LAYER)
        hand = hand_coupling_af(LENGTH / 1000, WIDTH / 1000, SPACING / 1000, thickness, permittivity)
        print(f"probe: {LAYER} {thickness} um thick in permittivity {permittivity}, from {path}")
        print(f"probe: hand calculation {hand:.1f} aF for {LENGTH / 1000:g} um at {SPACING / 1000:g} um")

        # Draw and extract
        gds = write_gds(draw().layout(), str(folder / f"{NAME}.gds"))
        print(f"probe: wrote {gds}")
        if arguments.extractor == "kpex":
            netlist, seconds = crosscheck.run_kpex(gds, folder / "kpex", NAME)
        else:
            netlist, seconds = run_magic(gds, folder / "magic")
        extracted = extracted_af(netlist)
    except (crosscheck.CrosscheckError, coupling.NetlistError, ValueError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1

    # Compare
    ratio = extracted / hand
    print(f"probe: {arguments.extractor} gives {extracted:.1f} aF in {seconds:.0f} s, {ratio:.3f} of the hand figure")
    print(f"probe_ratio = {ratio:.4f}")
    return 0 if abs(ratio - 1) <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
