"""Cell layouts"""

from pathlib import Path

from baymem.cells import cascode_bias_layout, dual_memory_layout
from baymem.layout.export import write_gds

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "gds"


def main():
    # Draw and stream each cell
    for module in (dual_memory_layout, cascode_bias_layout):
        drawn = module.build()
        path = write_gds(drawn.drawing.layout(), str(FOLDER / f"{drawn.drawing.name}.gds"))
        box = drawn.boundary
        print(f"wrote {Path(path).relative_to(ROOT)} ({box.width / 1000:.2f} um x {box.height / 1000:.2f} um)")


if __name__ == "__main__":
    main()
