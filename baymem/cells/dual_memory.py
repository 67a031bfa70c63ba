"""Dual current memory"""

from baymem.devices import Mim, Mos
from baymem.netlist import Circuit, element
from baymem.sizing import STORAGE, size_cascode, size_memory

NAME = "dual_memory"
PORTS = ("vss", "iin", "col", "vcas", "samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b", "park")
CELLS = ("a", "b")

# Direction and use of each port in the LEF view.
# The sampling and read phases come from drivers at the column end, not from a clock tree, so
# they are USE SIGNAL and a router gives them no clock treatment.
PIN_ROLES = {
    "vss": ("INOUT", "GROUND"),
    "iin": ("INPUT", "ANALOG"),
    "col": ("OUTPUT", "ANALOG"),
    "vcas": ("INPUT", "ANALOG"),
    **{clock: ("INPUT", "SIGNAL") for clock in
       ("samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b", "park")},
}


def sizes():
    """Memory and cascode transistors as baymem.sizing sizes them."""
    return {
        "memory": size_memory().device,
        "cascode": size_cascode().device,
    }


# Switches
SERIES = Mos("sg13_lv_nmos", w=0.3, l=0.13, fingers=2)
FINGER = Mos("sg13_lv_nmos", w=0.15, l=0.13, fingers=1)

# The storage-side series switch is wider than the drain-side one. Of the widths run on the
# extracted cell, 0.44 um alone kept the gain error at ff_hot under 2 %, and it gave the least
# offset there (doc/studies/pitch.rst). Its dummy stays half of it.
STORE_SERIES = Mos("sg13_lv_nmos", w=0.44, l=0.13, fingers=2)
DUMMY = Mos("sg13_lv_nmos", w=0.22, l=0.13, fingers=1)
INPUT = Mos("sg13_lv_nmos", w=1.2, l=0.13, fingers=4)
READ = Mos("sg13_lv_nmos", w=0.3, l=0.13, fingers=1)

# Capacitors
# The hold capacitor's Metal5 plate lies between the storage capacitors' vss plates, and both
# sides are wide lines, so it keeps the 0.24 um of M5.e to each. That bounds the MIM's height
# to 1.18 um, and its width brings the area to 6.24 um2.
HOLD = Mim(w=5.29, l=1.18)


def copier(cell, memory, cascode):
    """One switched-current copier with its T-switch, dummy, input and read switches."""
    store, drain, inner = f"store_{cell}", f"drain_{cell}", f"memory_drain_{cell}"
    samp, samp_n = f"samp_{cell}", f"samp_{cell}_n"

    # Put the T-switch midpoint on vhold itself, with no hold switch between them.
    # The sampling cell then drives vhold through its own midpoint, so vhold is at the sampling
    # voltage when the series switches open. A hold switch on samp_n left vhold floating while a
    # cell sampled, about 150 mV low at ff_hot, and closed onto it while Ss1 was still conducting.
    return [
        element(f"memory_{cell}", memory, d=inner, g=store, s="vss", b="vss"),
        element(f"cascode_{cell}", cascode, d=drain, g="vcas", s=inner, b="vss"),
        element(f"series_store_{cell}", STORE_SERIES, d="vhold", g=samp, s=store, b="vss"),
        element(f"series_drain_{cell}", SERIES, d=drain, g=samp, s="vhold", b="vss"),
        element(f"dummy_{cell}", DUMMY, d=store, g=samp_n, s=store, b="vss"),
        element(f"input_{cell}", INPUT, d="iin", g=f"in_{cell}", s=drain, b="vss"),
        element(f"read_{cell}", READ, d="col", g=f"read_{cell}", s=drain, b="vss"),
        element(f"storage_{cell}", STORAGE, top=store, bottom="vss"),
    ]


def park(memory, cascode):
    """The park switch into a replica of the copier, whose gate is the hold net."""

    # Open the replica's diode with park. Closed, it would sink part of the sampled current from vhold.
    return [
        element("park", INPUT, d="iin", g="park", s="replica_drain", b="vss"),
        element("replica_memory", memory, d="replica_memory_drain", g="vhold", s="vss", b="vss"),
        element("replica_cascode", cascode, d="replica_drain", g="vcas", s="replica_memory_drain", b="vss"),
        element("replica_diode", FINGER, d="replica_drain", g="park", s="vhold", b="vss"),
        # Turn the hold capacitor over, so that its TopMetal1 joins the vss column beside the storage plates
        element("hold_cap", HOLD, top="vss", bottom="vhold"),
    ]


def devices():
    """Every device of the cell in netlist order, each with its name, size and nets."""
    chosen = sizes()
    found = []
    for cell in CELLS:
        found += copier(cell, chosen["memory"], chosen["cascode"])
    return found + park(chosen["memory"], chosen["cascode"])


def circuit():
    """The cell as a Circuit."""
    return Circuit.of(NAME, PORTS, devices())
