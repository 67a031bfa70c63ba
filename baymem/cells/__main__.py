"""Cell netlists"""

from pathlib import Path

from baymem.cells import cascode_bias, dual_memory

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "netlist"


def main():
    # Write each cell's schematic netlist
    for module in (dual_memory, cascode_bias):
        path = module.circuit().write(FOLDER / f"{module.NAME}.spice", "python -m baymem.cells")
        print(f"wrote {path.relative_to(ROOT)} ({len(module.devices())} devices)")


if __name__ == "__main__":
    main()
