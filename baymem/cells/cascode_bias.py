"""Cascode bias"""

from baymem.netlist import Circuit, element
from baymem.sizing import CASCODE_BIAS_DIODE

NAME = "cascode_bias"
PORTS = ("vcas", "vss")

# Direction and use of each port in the LEF view.
# vcas is INOUT: the reference current comes in on the same node whose voltage biases the pixels.
PIN_ROLES = {"vcas": ("INOUT", "ANALOG"), "vss": ("INOUT", "GROUND")}


def sizes():
    """Bias diode as baymem.sizing gives it."""
    return {"diode": CASCODE_BIAS_DIODE}


def devices():
    """The diode that sets vcas from a current fed in from outside the pixel."""
    return [element("diode", sizes()["diode"], d="vcas", g="vcas", s="vss", b="vss")]


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())
