"""ngspice runs for sizing"""

import math
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi")

# Guard against a hung simulator only, every run here takes a few seconds
HANG_LIMIT_S = 600

NETLIST = "netlist.cir"
LOG = "ngspice.log"


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose output could not be read."""


def kit_folder(kit=KIT):
    """Root folder of the named kit under PDK_ROOT."""
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}, the sizing supports only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, cannot find the kit models")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise SimulationError(f"kit folder {folder} is missing")
    return folder


def model_library(kit=KIT):
    """Path of the LV MOS corner library."""
    path = kit_folder(kit) / MODEL_LIBRARY
    if not path.is_file():
        raise SimulationError(f"model library {path} is missing")
    return path


def instance(name):
    """Operating-point prefix of the PSP instance inside subcircuit x<name>."""
    return f"@n.x{name}.nsg13_lv_nmos"


def run(netlist, folder, outputs, kit=KIT):
    """Run one netlist in batch mode inside folder and return the paths of its outputs.

    The netlist must write every file named in outputs. The run fails if ngspice exits
    non-zero, logs an error, or leaves any output missing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Remove results of an earlier run
    for name in (*outputs, LOG):
        (folder / name).unlink(missing_ok=True)

    # Load PSP the way the kit's .spiceinit does
    osdi = kit_folder(kit) / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI_FILES:
        if not (osdi / name).is_file():
            raise SimulationError(f"OSDI model {osdi / name} is missing")
        lines.append(f"osdi '{osdi / name}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / NETLIST).write_text(netlist)

    # Run with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", LOG, NETLIST],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=HANG_LIMIT_S,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice in {folder} did not finish within {HANG_LIMIT_S} s") from error

    # Check exit code, log and outputs
    log_path = folder / LOG
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice in {folder} exited with {result.returncode}, see {log_path}")
    errors = [line for line in (log + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise SimulationError(f"ngspice in {folder} reported {errors[0].strip()!r}, see {log_path}")
    paths = [folder / name for name in outputs]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"ngspice in {folder} did not write {', '.join(missing)}, see {log_path}")
    return paths


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each of names to a list of floats. The scale column is dropped.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path} is empty")
    if len(lines) < 2:
        raise SimulationError(f"{path} holds a header but no data")

    # Match the header against the expected vectors
    header = lines[0][1:]
    if header != list(names):
        raise SimulationError(f"{path} has columns {header}, expected {list(names)}")

    # Parse every row and refuse anything that is not a finite number
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names) + 1:
            raise SimulationError(f"{path} line {number} has {len(row)} fields, expected {len(names) + 1}")
        for name, text in zip(names, row[1:]):
            try:
                value = float(text)
            except ValueError as error:
                raise SimulationError(f"{path} line {number} has {text!r} for {name}") from error
            if not math.isfinite(value):
                raise SimulationError(f"{path} line {number} has {text!r} for {name}")
            columns[name].append(value)
    return columns


def version():
    """First line of ngspice's version banner that names the release."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=HANG_LIMIT_S)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise SimulationError("ngspice -v printed no version")
