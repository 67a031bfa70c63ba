"""Sizing report"""

import sys

from . import size_cascode, size_cascode_bias, size_memory
from .ngspice import SimulationError


def main():
    print("sizing Mm, Mc and the cascode_bias diode", flush=True)
    try:
        for sized in (size_memory(), size_cascode(), size_cascode_bias()):
            print("\n".join(sized.report()), flush=True)
            print(flush=True)
    except (SimulationError, ValueError) as error:
        print(f"FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
