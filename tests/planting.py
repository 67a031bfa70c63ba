"""Planted layout faults for the tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def faulted(patch, folder):
    """Copy the package and the corners it reads, plant a fault patch in the copy and draw the layouts from it."""
    shutil.copytree(ROOT / "baymem", folder / "baymem", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    print(f"planting {patch.name} in {folder}")
    subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], check=True, timeout=60)

    # Draw from the copy, which the working folder puts first on the path
    environment = dict(os.environ, PYTHONPATH=str(folder))
    subprocess.run([sys.executable, "-m", "baymem.build", "layouts"], cwd=folder, env=environment, check=True,
                   timeout=600)
    gds = folder / "build" / "gds" / "dual_memory.gds"
    assert gds.is_file(), "the faulted copy did not draw its own layout"
    return gds
