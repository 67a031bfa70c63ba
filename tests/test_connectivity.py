"""Net extraction tests"""

from pathlib import Path

import klayout.db as db
import pytest

from baymem.layout.connectivity import Nets, flattened, read
from baymem.layout.drawing import Box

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


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    print(f"reading {path} with two top cells")
    with pytest.raises(ValueError, match="has 2 top cells, not one"):
        read(path)


def test_empty_layout_fails():
    with pytest.raises(ValueError):
        Nets(db.Layout())


def test_nets_reaching_each_edge():
    nets = Nets(two_wires())
    found = nets.reaching(Box(0, 0, 5000, 3000))
    print("reaching", {edge: sorted(names) for edge, names in found.items()})
    assert found == {"left": {"first", "second"}, "right": {"first", "second"}, "bottom": {"first"},
                     "top": {"second"}}


def test_nets_one_unit_short_of_an_edge_do_not_reach_it():
    found = Nets(two_wires()).reaching(Box(-1, -1, 5001, 3001))
    print("reaching a box one unit larger", {edge: sorted(names) for edge, names in found.items()})
    assert found == {"left": set(), "right": set(), "bottom": set(), "top": set()}


def test_unlabelled_net_at_an_edge_is_named_by_place():
    layout = two_wires()
    layout.top_cell().shapes(layout.layer(10, 0)).insert(db.Box(0, 2000, 1000, 2200))
    found = Nets(layout).reaching(Box(0, 0, 5000, 3000))
    print("left edge", sorted(found["left"]))
    assert found["left"] == {"first", "second", "unnamed@0.500,2.100"}


def test_reaching_without_a_box_fails():
    with pytest.raises(ValueError, match="no box"):
        Nets(two_wires()).reaching(None)


def test_flattened_keeps_only_the_top_labels():
    layout = two_wires()
    inner = layout.create_cell("inner")
    inner.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 1000, 200))
    inner.shapes(layout.layer(10, 25)).insert(db.Text("inner", db.Trans(100, 100)))
    top = layout.cell("probe")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(0, 5000)))
    flat = flattened(layout)
    nets = Nets(flat)
    print("labels once flat", nets.labels(), "cells", [cell.name for cell in flat.each_cell()])
    assert sorted(nets.labels()) == ["first", "second"]
    assert nets.at("Metal2", 0.5, 5.1).startswith("unnamed@")
    assert [cell.name for cell in flat.each_cell()] == ["probe"]
    assert sorted(cell.name for cell in layout.each_cell()) == ["inner", "probe"]
    assert not inner.shapes(layout.layer(10, 25)).is_empty()


def test_flattening_nothing_fails():
    with pytest.raises(ValueError, match="no layout"):
        flattened(None)
    with pytest.raises(ValueError, match="no layout"):
        flattened(db.Layout())
