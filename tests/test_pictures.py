"""Layout pictures"""

import os
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

from baymem.layout.drawing import Drawing
from baymem.layout.export import write_gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "picture.py"


def picture(gds, png):
    """Run the picture script under klayout -zz and return its exit status and output."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the PATH, so no picture can be drawn"
    done = subprocess.run([klayout, "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"png={png}"],
                          capture_output=True, text=True, timeout=120, env=dict(os.environ))
    return done.returncode, done.stdout + done.stderr


def png_size(path):
    """Width and height from a PNG's header."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def test_picture_of_a_drawn_layout(tmp_path):
    print("picture: a drawn Metal1 box gives an 800 x 600 PNG")
    drawing = Drawing("picture_probe")
    drawing.rect("Metal1", 0, 0, 2000, 1000, "net")
    gds = write_gds(drawing.layout(), str(tmp_path / "picture_probe.gds"))
    status, log = picture(gds, tmp_path / "picture_probe.png")
    print(log)
    assert status == 0
    assert png_size(tmp_path / "picture_probe.png") == (800, 600)


@pytest.mark.parametrize("source", ["missing.gds", "garbled.gds"])
def test_bad_layout_gives_no_picture(tmp_path, source):
    print(f"picture: {source} fails and writes nothing")
    gds = ROOT / "tests" / "cases" / source
    status, log = picture(gds, tmp_path / "out.png")
    print(log)
    assert status != 0
    assert not (tmp_path / "out.png").exists()
