"""SG13_dev PCell loading"""

import os
import shutil
import sys
import tempfile
from functools import lru_cache

import klayout.db as db

from baymem.devices import Mim, Mos, Npn
from baymem.tech import KIT, PCELL_LIBRARY, require_kit

# PCell names and the device each draws
DEVICES = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "cap_cmim": "cmim",
    "ptap1": "ptap1",
    "ntap1": "ntap1",
    "npn13G2": "npn13G2",
}
TAP_MINIMUM_UM = 0.78


def kit_root(kit=KIT):
    """Return the kit folder under PDK_ROOT."""
    require_kit(kit)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the SG13_dev PCells can't be found")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise RuntimeError(f"kit folder {root} does not exist")
    return root


@lru_cache(maxsize=1)
def library(kit=KIT):
    """Load the SG13_dev PCell library into this process once."""
    python = os.path.join(kit_root(kit), "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if not os.path.isdir(folder):
            raise RuntimeError(f"PCell source folder {folder} is missing")
        if folder not in sys.path:
            sys.path.append(folder)

    # Register SG13_dev with the kit's sources preprocessed in a folder of this process's own.
    # The kit writes each to <temp>/<module>_pre.py and deletes it after import, so two builds
    # that share /tmp, as signoff's parallel fault builds do, delete each other's files.
    private = tempfile.mkdtemp(prefix="baymem-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    found = db.Library.library_by_name(PCELL_LIBRARY)
    if found is None:
        raise RuntimeError(f"the {PCELL_LIBRARY} library did not register")
    return found


@lru_cache(maxsize=1)
def scratch_layout():
    """A layout that holds PCell variants for reading boxes and pins."""
    library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def microns(value):
    return f"{value:.4g}u"


def parameters(device, kind):
    """PCell parameters of a sized device or a tap."""
    if kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if not isinstance(device, Mos) or device.model != kind:
            raise ValueError(f"a {kind} needs a Mos of that model, got {device!r}")
        return {"w": microns(device.w), "l": microns(device.l), "ng": str(device.fingers)}
    if kind == "cap_cmim":
        if not isinstance(device, Mim):
            raise ValueError(f"a cap_cmim needs a Mim, got {device!r}")
        return {"w": microns(device.w), "l": microns(device.l)}
    if kind == "npn13G2":
        if not isinstance(device, Npn):
            raise ValueError(f"an npn13G2 needs an Npn, got {device!r}")
        return {"Nx": "1", "le": microns(device.emitter_length), "we": microns(device.emitter_width)}
    if kind in ("ptap1", "ntap1"):
        width, length = device
        if min(width, length) < TAP_MINIMUM_UM - 1e-9:
            raise ValueError(f"{kind} side {min(width, length)} um is under the minimum of {TAP_MINIMUM_UM} um")
        return {"w": microns(width), "l": microns(length)}
    raise ValueError(f"unknown device {kind!r}, expected one of {sorted(DEVICES)}")


def variant(kind, params, layout=None):
    """Create or reuse the PCell variant of a device in a layout."""
    if kind not in DEVICES:
        raise ValueError(f"unknown device {kind!r}, expected one of {sorted(DEVICES)}")
    library()
    layout = layout or scratch_layout()
    cell = layout.create_cell(DEVICES[kind], PCELL_LIBRARY, dict(params))
    if cell is None:
        raise RuntimeError(f"the {PCELL_LIBRARY} library has no PCell {DEVICES[kind]}")
    if cell.bbox().empty():
        raise RuntimeError(f"the {kind} PCell drew nothing for {params}")
    return cell
