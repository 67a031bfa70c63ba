"""Bench deck runs for the tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")

# Library sections of a typical-corner run, as signoff writes them
TYPICAL_SECTIONS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]


def with_head(bench, head):
    """The text of a bench deck with head put after its title, as signoff puts the cells."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    return f"{title}\n{head}\n{body}"


def figures(log):
    """Every figure that a log prints as name = value."""
    return {name: float(value) for name, value in FIGURE.findall(log)}


def run(folder, name, text, start_file=None):
    """Run a deck with ngspice in folder and return its figures, its log and its exit status.

    Without a start-up file ngspice runs with -n, so that no kit model is loaded.
    """
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is not on the PATH, so the bench cannot run"

    # Write the deck and the start-up file
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    command = [simulator, "-b", deck.name]
    if start_file is None:
        command.insert(2, "-n")
    else:
        shutil.copy(start_file, Path(folder) / ".spiceinit")

    # Run it on one thread and keep the log
    #
    # signoff writes a deck's .include of $ROOT/benches/... into the deck it runs, and
    # ngspice alone reads $ROOT from the environment, so the root is set there.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", ROOT=str(ROOT))
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    return figures(log), log, done.returncode


def run_sound(folder, name, text, start_file=None):
    """Run a deck that must end without an error, and return its figures."""
    found, log, status = run(folder, name, text, start_file)
    assert status == 0, log[-2000:]
    assert not re.search(r"(?m)^\s*Error", log), log[-2000:]
    return found
