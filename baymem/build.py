"""Cell netlists and layouts"""

import argparse
import json
from pathlib import Path

from baymem.cells import cascode_bias, cascode_bias_layout, dual_memory, dual_memory_layout
from baymem.cells import dual_memory_quad, dual_memory_quad_layout
from baymem.cells import primitives
from baymem.layout.export import write_gds
from baymem.layout.lef import write_lef

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python -m baymem.build netlists"

# Cells in build order, each as its schematic and its layout module
CELLS = (
    (dual_memory, dual_memory_layout),
    (dual_memory_quad, dual_memory_quad_layout),
    (cascode_bias, cascode_bias_layout),
) + tuple((module, module) for module in primitives.modules())

# Size variants of the primitive cells, which the command line builds after the cells
VARIANTS = tuple((variant, variant) for variant in primitives.variant_cells())

# Cells handed over with a LEF view
VIEWS = (dual_memory, cascode_bias)
LEF_GENERATOR = "python -m baymem.build lef"


def netlists(folder=ROOT / "build" / "netlist", cells=CELLS):
    """Write each cell's schematic netlist into folder."""
    for schematic, _ in cells:
        circuit = schematic.circuit()
        path = circuit.write(Path(folder) / f"{schematic.NAME}.spice", GENERATOR)
        print(f"wrote {shown(path)} ({len(circuit.members)} devices)")


def layouts(folder=ROOT / "build" / "gds", cells=CELLS):
    """Draw each cell and stream it to GDS in folder."""
    for _, layout in cells:
        drawn = layout.build()
        path = Path(write_gds(drawn.drawing.layout(), str(Path(folder) / f"{drawn.drawing.name}.gds")))
        box = drawn.boundary
        print(f"wrote {shown(path)} ({box.width / 1000:.2f} um x {box.height / 1000:.2f} um)")

        # Write the keep-out windows and storage points for the structure check
        if hasattr(drawn, "windows"):
            written = write_sidecar(drawn, path.with_name(f"{drawn.drawing.name}.structure.json"))
            print(f"wrote {shown(written)} ({len(drawn.windows)} keep-out windows)")


def lefs(folder=ROOT / "build" / "lef", cells=VIEWS, gds=ROOT / "build" / "gds", netlist=ROOT / "build" / "netlist"):
    """Write each handed-over cell's LEF view into folder from its layout and netlist."""
    for schematic in cells:
        name = schematic.NAME
        path = Path(folder) / f"{name}.lef"
        macro = write_lef(Path(gds) / f"{name}.gds", Path(netlist) / f"{name}.spice", path, name, schematic.PIN_ROLES,
                          LEF_GENERATOR)
        blocked = sum(len(boxes) for boxes in macro.obstructions.values())
        print(f"wrote {shown(path)} ({len(macro.pins)} pins, {blocked} obstruction rectangles)")


def write_sidecar(drawn, path):
    """Write a cell's keep-out windows and storage via points, in nm, as JSON."""
    data = {
        "cell": drawn.drawing.name,
        "windows": {cell: [box.left, box.bottom, box.right, box.top] for cell, box in sorted(drawn.windows.items())},
        "storage": {cell: {"layer": "Metal1", "x": x, "y": y} for cell, (x, y) in sorted(drawn.store_via.items())},
    }
    path = Path(path)
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


def shown(path):
    """Return path relative to the clone when it lies inside it."""
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# Each step as run from the command line
STEPS = {
    "netlists": lambda: netlists(cells=CELLS + VARIANTS),
    "layouts": lambda: layouts(cells=CELLS + VARIANTS),
    "lef": lefs,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baymem.build",
                                     description="Write netlists, layouts or LEF views of the cells.")
    parser.add_argument("what", choices=STEPS)
    arguments = parser.parse_args(argv)

    # Run the step asked for
    STEPS[arguments.what]()


if __name__ == "__main__":
    main()
