"""Net extraction tests"""

from pathlib import Path

import klayout.db as db
import pytest

from baymem.layout.connectivity import Nets, read

CASES = Path(__file__).resolve().parent / "cases"


def two_wires():
    """Two Metal2 wires, one joined to a Metal1 wire by a Via1, each labelled."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 5000, 200))
    top.shapes(layout.layer(10, 0)).insert(db.Box(0, 1000, 5000, 1200))
    top.shapes(layout.layer(19, 0)).insert(db.Box(4500, 1005, 4690, 1195))
    top.shapes(layout.layer(8, 0)).insert(db.Box(4400, 900, 4800, 3000))
    top.shapes(layout.layer(10, 25)).insert(db.Text("first", db.Trans(100, 100)))
    top.shapes(layout.layer(8, 25)).insert(db.Text("second", db.Trans(4600, 2800)))
    return layout


def test_labels_name_their_nets():
    nets = Nets(two_wires())
    print("labels", nets.labels())
    assert sorted(nets.labels()) == ["first", "second"]
    assert nets.at("Metal2", 1.0, 0.1) == "first"
    assert nets.at("Metal2", 1.0, 1.1) == "second"
    assert nets.at("Metal2", 1.0, 0.6) is None


def test_unknown_net_fails():
    with pytest.raises(KeyError, match="third"):
        Nets(two_wires()).shapes("third", "Metal2")


def test_missing_or_garbled_file_fails(tmp_path):
    print("missing and garbled layouts")
    with pytest.raises(ValueError, match="can't read layout"):
        read(tmp_path / "absent.gds")
    with pytest.raises(ValueError, match="can't read layout"):
        read(CASES / "garbled.gds")


def test_empty_layout_fails():
    with pytest.raises(ValueError):
        Nets(db.Layout())
