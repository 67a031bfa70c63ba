"""Cascode bias"""

from baymem.devices import Mos
from baymem.netlist import Circuit, element

NAME = "cascode_bias"
PORTS = ("vcas", "vss")


def sizes():
    """Bias diode, the first cut of the plan until baymem.sizing takes over."""
    return {"diode": Mos("sg13_lv_nmos", w=0.5, l=8.0)}


def devices():
    """The diode that sets vcas from a current fed in from outside the pixel."""
    return [element("diode", sizes()["diode"], d="vcas", g="vcas", s="vss", b="vss")]


def circuit():
    """The cell as a Circuit."""
    made = Circuit(NAME, PORTS)
    for device in devices():
        made.add(device)
    return made
