"""Technology layer tests"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from baymem.devices import Mim, Mos
from baymem.layout.drawing import Box, Drawing
from baymem.layout.export import to_layout
from baymem.tech import require_kit
from baymem.tech.grids import metal23_grid
from baymem.tech.pcell import kit_root, parameters, variant
from baymem.tech.templates import TEMPLATES, drawn, instance

NMOS = "sg13_lv_nmos"
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("w, l, fingers", [(0.15, 0.13, 1), (0.3, 0.13, 2), (1.2, 0.13, 4), (0.5, 2.0, 1),
                                           (1.0, 1.0, 1), (0.5, 8.0, 1), (2.0, 0.5, 4)])
def test_mos_template_reads_the_pcell(w, l, fingers):
    print(f"nmos w={w} l={l} ng={fingers}")
    device = Mos(NMOS, w, l, fingers)
    params = parameters(device, NMOS)
    cell = drawn(NMOS, params)
    size = TEMPLATES[NMOS].size(params)

    # Compare the template box with the generated cell
    assert size[0] == cell.bbox().width() and size[1] == cell.bbox().height()

    # Count strips and gates
    pins = TEMPLATES[NMOS].pins(params)
    assert len([name for name in pins if name.startswith("SD")]) == fingers + 1
    assert len([name for name in pins if name.startswith("G")]) == fingers
    for pin in pins.values():
        assert np.all(pin.xy >= 0) and np.all(pin.xy[1] <= size)


def test_pmos_cap_and_taps_load():
    for kind, device in (("sg13_lv_pmos", Mos("sg13_lv_pmos", 0.5, 0.13, 1)), ("cap_cmim", Mim(8.2, 8.2)),
                         ("ptap1", (0.78, 2.0)), ("ntap1", (1.0, 1.0))):
        print(f"loading {kind}")
        inst = instance(kind, device, "probe")
        assert inst.size[0] > 0 and inst.size[1] > 0
        assert inst.pins


def test_cap_pins_are_its_plates():
    pins = TEMPLATES["cap_cmim"].pins(parameters(Mim(8.2, 8.2), "cap_cmim"))
    top = Box.of(pins["TOP"].xy)
    bottom = Box.of(pins["BOT"].xy)
    print("top plate", top, "bottom plate", bottom)
    assert pins["TOP"].layer[0] == "TopMetal1" and pins["BOT"].layer[0] == "Metal5"
    assert bottom.width - top.width == 2 * (600 + 320)


@pytest.mark.parametrize("w, l, fingers, message", [
    (0.10, 0.13, 1, "under the kit minimum"),
    (0.305, 0.13, 1, "multiple of 10 nm"),
    (0.3, 0.10, 1, "gate length"),
    (0.3, 0.1325, 1, "5 nm grid"),
    (0.3, 0.13, 0, "at least 1"),
])
def test_bad_transistors_are_refused(w, l, fingers, message):
    print(f"refusing w={w} l={l} ng={fingers}")
    with pytest.raises(ValueError, match=message):
        Mos(NMOS, w, l, fingers)


def test_bad_devices_and_kits_are_refused():
    print("refusing an unknown device, model, tap and kit")
    with pytest.raises(ValueError, match="unknown device"):
        parameters(Mos(NMOS, 0.3, 0.13), "sg13_hv_nmos")
    with pytest.raises(ValueError, match="unknown device"):
        variant("sg13_hv_nmos", {})
    with pytest.raises(ValueError, match="unknown MOS model"):
        Mos("nokit_nmos", 0.3, 0.13)
    with pytest.raises(ValueError, match="under the minimum"):
        parameters((0.5, 2.0), "ptap1")
    with pytest.raises(ValueError, match="MIM side"):
        Mim(1.0, 8.2)
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        require_kit("nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        kit_root("nokit")


def test_missing_kit_root_fails(monkeypatch):
    print("PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit_root()


def test_export_places_pcells_and_labels_ports():
    drawing = Drawing("probe_cell")
    placed = drawing.place(NMOS, Mos(NMOS, 0.5, 2.0), "m0", 1000, 1000, "MX")
    strip = Box.of(placed.pins["SD0"].xy)
    drawing.label("drain", "Metal1", strip)
    layout = to_layout(drawing.design, drawing.labels)
    top = layout.top_cell()
    print("exported", top.name, top.bbox().to_dtype(layout.dbu))

    # Find the label on Metal1 text in the top cell
    texts = [shape.text.string for shape in top.shapes(layout.layer(8, 25)).each() if shape.is_text()]
    assert texts == ["drain"]

    # Check that the PCell's own strip lies under the pin
    metal = db.Region(top.begin_shapes_rec(layout.layer(8, 0)))
    assert (db.Region(strip.klayout()) - metal).is_empty()
    assert top.bbox().left == 1000 and top.bbox().bottom == 1000


def test_export_refuses_a_pin_off_metal():
    drawing = Drawing("probe_cell")
    drawing.rect("Metal2", 0, 0, 1000, 200, "a")
    drawing.label("a", "Metal2", Box(900, 0, 1200, 200))
    print("pin hanging off its wire")
    with pytest.raises(ValueError, match="not inside drawn Metal2"):
        to_layout(drawing.design, drawing.labels)


def test_routing_grid_draws_wires_and_vias():
    drawing = Drawing("probe_route")
    grid = metal23_grid()
    drawing.route(grid, [[0, 0], [0, 3], [4, 3]], via_tag=[False, True, True])
    layout = to_layout(drawing.design, {})
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0)))
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0)))
    cuts = db.Region(top.begin_shapes_rec(layout.layer(29, 0)))
    print("metal2", metal2.bbox(), "metal3", metal3.bbox(), "via2 cuts", cuts.count())
    assert cuts.count() == 2
    assert metal3.bbox().height() >= 3 * 420 and metal2.bbox().width() >= 4 * 420


# Load the library in a fresh process, recording every file the kit deletes while it registers
PRIVATE_LOAD = """
import os
import tempfile

removed = []
delete = os.remove


def record(path, *args, **kwargs):
    removed.append(path)
    delete(path, *args, **kwargs)


os.remove = record
from baymem.tech.pcell import library

library()
shared = tempfile.gettempdir()
print(f"kit deleted {len(removed)} preprocessed files; temp folder after loading {shared}")
assert removed, "the kit preprocessed no PCell source"
assert not [path for path in removed if os.path.dirname(path) == shared], removed[:3]
"""


def test_library_preprocesses_in_a_private_folder(tmp_path):
    print(f"library: loading with TMPDIR={tmp_path}, the folder that parallel builds would share")
    shared = tmp_path / "shared"
    shared.mkdir()
    done = subprocess.run([sys.executable, "-c", PRIVATE_LOAD], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, TMPDIR=str(shared)))
    print(done.stdout + done.stderr[-2000:])
    assert done.returncode == 0

    # Leave nothing behind in the shared folder
    assert list(shared.iterdir()) == []
