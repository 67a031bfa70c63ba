"""Build entry points and import direction"""

import ast
import subprocess
import sys
from pathlib import Path

import pytest

from baymem import build
from baymem.cells import primitives

ROOT = Path(__file__).resolve().parents[1]

# Layers below the cells, and the modules they must not import
BELOW_CELLS = ("tech", "layout", "sizing", "primitives")
ABOVE = ("baymem.cells", "baymem.build")

# The primitives of the plan, section "Primitives"
PLANNED_PRIMITIVES = ("pair_interdigitated", "pair_centroid", "mirror_cascode", "mim_pair", "switch_dummy", "ring_ptap",
                      "ring_nwell", "npn_centroid")


def imported_modules(path):
    """Return every module name that a source file imports."""
    tree = ast.parse(path.read_text(), filename=str(path))
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def reaching_up(root, folder):
    """Return the imports of a package folder's files that name a module above the cells' layer."""
    folder = root / "baymem" / folder
    if not folder.is_dir():
        raise FileNotFoundError(f"no package folder {folder}")
    found = []
    for path in sorted(folder.rglob("*.py")):
        for name in sorted(imported_modules(path)):
            if any(name == above or name.startswith(above + ".") for above in ABOVE):
                found.append(f"{path.relative_to(root)}: {name}")
    return found


@pytest.mark.parametrize("folder", BELOW_CELLS)
def test_layer_imports_nothing_above_it(folder):
    print(f"baymem/{folder}: no import of baymem.cells or baymem.build")
    assert reaching_up(ROOT, folder) == []


def test_import_check_sees_an_upward_import(tmp_path):
    print("import check: a planted upward import in a copied layer is found")
    copied = tmp_path / "baymem" / "layout"
    copied.mkdir(parents=True)
    (copied / "planted.py").write_text("from baymem.cells import dual_memory\nimport baymem.build\n")
    assert reaching_up(tmp_path, "layout") == [
        "baymem/layout/planted.py: baymem.build",
        "baymem/layout/planted.py: baymem.cells",
        "baymem/layout/planted.py: baymem.cells.dual_memory",
    ]


def test_import_check_fails_on_a_garbled_file(tmp_path):
    print("import check: a file that does not parse raises, never passes")
    copied = tmp_path / "baymem" / "layout"
    copied.mkdir(parents=True)
    (copied / "garbled.py").write_text("from baymem.cells import (\n")
    with pytest.raises(SyntaxError):
        reaching_up(tmp_path, "layout")


def test_import_check_fails_on_a_missing_folder(tmp_path):
    print("import check: a missing layer folder raises, never passes empty")
    with pytest.raises(FileNotFoundError):
        reaching_up(tmp_path, "layout")


def test_netlists_go_to_the_folder_given(tmp_path):
    print("build.netlists: one netlist a cell in the folder given")
    build.netlists(tmp_path)
    expected = ["cascode_bias.spice", "dual_memory.spice", "dual_memory_quad.spice"] + [f"{name}.spice" for name in primitives.NAMES]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(expected)


def test_every_primitive_has_a_cell():
    print("primitive cells: the eight primitives of the plan, each with a cell module")
    assert sorted(primitives.NAMES) == sorted(PLANNED_PRIMITIVES)
    for module in primitives.modules():
        print(f"  {module.NAME}: ports {' '.join(module.PORTS)}")
        assert module.circuit().name == module.NAME
        assert module.circuit().ports == tuple(module.PORTS)


def test_unknown_step_is_refused():
    print("python -m baymem.build: an unknown step exits 2 and names the choices")
    done = subprocess.run([sys.executable, "-m", "baymem.build", "pictures"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "netlists" in done.stderr and "layouts" in done.stderr


def test_missing_step_is_refused():
    print("python -m baymem.build: no step exits 2")
    done = subprocess.run([sys.executable, "-m", "baymem.build"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
