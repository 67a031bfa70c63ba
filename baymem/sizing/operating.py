"""Direct operating points"""

import fcntl
import hashlib
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .corners import REPOSITORY, corner

RUN_FOLDER = REPOSITORY / "build" / "sizing"
OUTPUT = "op.txt"
PASSED = "passed"
LOCK = ".lock"

# Kit files whose content decides every operating point, beside the corner library
MODEL_FILES = ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")

# Quantities of each PSP instance, net gate current and the three gate capacitances among them
QUANTITIES = ("ids", "gm", "gds", "ige", "cgg", "cgsol", "cgdol")

# A forced current that the solution misses by more than this means the loop did not settle
CURRENT_TOLERANCE = 1e-4

# Start each gate above its solution. From 0.4 V the loop of a narrow short device at ss_cold
# settled at a gate of 2.3 kV, where PSP's mobility reduction also gives the forced current.
GATE_START_V = 0.6

# A gate outside this window is such a false solution
GATE_WINDOW_V = (0.05, 1.2)


@dataclass(frozen=True)
class OperatingPoint:
    """One device at a forced drain current and a held drain voltage, in A, V, S and F."""

    device: object
    corner: str
    current: float
    vds: float
    vgs: float
    gm: float
    gds: float
    gate_current: float
    cgg: float


def kit_digest(kit=ngspice.KIT):
    """Digest of the kit files and the simulator that an operating point depends on."""
    library = ngspice.model_library(kit)
    osdi = ngspice.kit_folder(kit) / "libs.tech" / "ngspice" / "osdi"
    paths = [library, *(library.parent / name for name in MODEL_FILES), *(osdi / name for name in ngspice.OSDI_FILES)]
    digest = hashlib.sha256()
    for path in paths:
        if not path.is_file():
            raise ngspice.SimulationError(f"kit file {path} is missing")
        digest.update(path.name.encode() + b"\0" + path.read_bytes())

    # Count the simulator binary by its place, size and time, a cheap stand-in for its version
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise ngspice.SimulationError("ngspice is not on PATH")
    status = Path(simulator).resolve().stat()
    digest.update(f"{simulator} {status.st_size} {status.st_mtime_ns}".encode())
    return digest.hexdigest()


def netlist(devices, corner_name, current, vds, full=True, kit=ngspice.KIT):
    """One deck that forces current through every device at its own gate.

    A deck that is not full writes only each gate voltage and drain current, which keeps a
    search over hundreds of devices fast.
    """
    chosen = corner(corner_name)
    library = ngspice.model_library(kit)
    lines = [
        f"* Direct operating points of {len(devices)} devices at {current * 1e6:g} uA, corner {chosen.name}",
        f"* kit {kit_digest(kit)}",
        f".lib {library} {chosen.section}",
        f".temp {chosen.temp:g}",
    ]

    # Force each drain current
    # fsense returns the drain current into the gate node and ibias draws the target out of it,
    # so the gate settles where the two match while vd holds the drain
    for index, device in enumerate(devices):
        lines += [
            f"vd{index} d{index} 0 {vds:g}",
            f"ibias{index} g{index} 0 {current:g}",
            f"fsense{index} g{index} 0 vd{index} 1",
            f"x{index} d{index} g{index} 0 0 {device.model} w={device.w:g}u l={device.l:g}u ng={device.fingers}",
            f".nodeset v(g{index})={GATE_START_V:g}",
        ]

    # Write the vectors under their own names
    # wrdata and let each look an instance quantity up among all instances, so hundreds of
    # them take seconds. Gate voltages and source currents are cheap.
    names = vector_names(len(devices), full)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        # Tighten the tolerance so that the forced current holds to 1 ppm, not the default 0.1 %
        "option reltol=1e-6",
        "save " + " ".join(names),
        "op",
        f"wrdata {OUTPUT} " + " ".join(names),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def vector_names(count, full=True):
    """Gate voltage, drain source current and, when full, the PSP quantities of each device."""
    names = []
    for index in range(count):
        names += [f"v(g{index})", f"i(vd{index})"]
        if full:
            names += [f"{ngspice.instance(index)}[{quantity}]" for quantity in QUANTITIES]
    return names


def run_cached(text, folder, kit=ngspice.KIT):
    """Run a deck in folder, or reuse its output when the same deck passed there before.

    The deck names the digest of the kit files, so a changed kit runs again. A lock keeps two
    processes that share the folder from running into each other.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256(text.encode()).hexdigest()
    with open(folder / LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # Reuse a passed run of the same deck
        marker = folder / PASSED
        output = folder / OUTPUT
        if marker.is_file() and marker.read_text().strip() == digest and output.is_file():
            return output

        # Run afresh and mark the run passed only once ngspice.run has checked it
        marker.unlink(missing_ok=True)
        (path,) = ngspice.run(text, folder, [OUTPUT], kit)
        marker.write_text(digest + "\n")
        return path


def read_points(path, devices, corner_name, current, vds, full=True):
    """Operating points of the devices from one wrdata file, refusing a loop that missed its current.

    Points of a deck that is not full carry only the gate voltage, the rest is NaN.
    """
    columns = ngspice.read_columns(path, vector_names(len(devices), full))
    low, high = GATE_WINDOW_V
    points = []
    for index, device in enumerate(devices):
        where = f"{path}: {device.model} W {device.w:g} um L {device.l:g} um"
        vgs = columns[f"v(g{index})"][0]
        drain = -columns[f"i(vd{index})"][0]

        # Check the gate window and the forced current
        if not low <= vgs <= high:
            raise ngspice.SimulationError(f"{where} settled at Vgs {vgs:.6g} V, outside {low:g} to {high:g} V")
        if abs(drain / current - 1) > CURRENT_TOLERANCE:
            raise ngspice.SimulationError(f"{where} draws {drain * 1e6:.6g} uA, not the forced {current * 1e6:g} uA")
        if not full:
            points.append(OperatingPoint(device, corner_name, current, vds, vgs, *[math.nan] * 4))
            continue

        # Read the PSP quantities
        value = {quantity: columns[f"{ngspice.instance(index)}[{quantity}]"][0] for quantity in QUANTITIES}
        if not value["gm"] > 0 or not value["gds"] > 0:
            raise ngspice.SimulationError(f"{where} has gm or gds not positive")
        cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
        points.append(OperatingPoint(device, corner_name, current, vds, vgs, value["gm"], value["gds"], value["ige"], cgg))
    return points


def operating_points(devices, corner_name, current, vds, folder, full=True, kit=ngspice.KIT):
    """Direct ngspice operating points of devices at one corner, in the order given."""
    devices = list(devices)
    if not devices:
        raise ValueError("no devices to run")
    text = netlist(devices, corner_name, current, vds, full, kit)
    path = run_cached(text, folder, kit)
    return read_points(path, devices, corner_name, current, vds, full)
