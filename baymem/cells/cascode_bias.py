"""Cascode bias"""

from baymem.netlist import Circuit, element
from baymem.sizing import size_cascode_bias

NAME = "cascode_bias"
PORTS = ("vcas", "vss")


def sizes():
    """Bias diode as baymem.sizing sizes it."""
    return {"diode": size_cascode_bias().device}


def devices():
    """The diode that sets vcas from a current fed in from outside the pixel."""
    return [element("diode", sizes()["diode"], d="vcas", g="vcas", s="vss", b="vss")]


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())
