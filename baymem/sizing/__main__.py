"""Sizing report"""

import sys

from . import CASCODE_BIAS_DIODE, size_cascode, size_memory
from .ngspice import SimulationError


def main():
    print("sizing Mm and Mc", flush=True)
    try:
        for sized in (size_memory(), size_cascode()):
            print("\n".join(sized.report()), flush=True)
            print(flush=True)
    except (SimulationError, ValueError) as error:
        print(f"FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"cascode_bias diode, fixed by the study in doc/studies/cascode_bias.rst: {CASCODE_BIAS_DIODE}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
