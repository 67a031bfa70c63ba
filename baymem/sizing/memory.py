"""Memory cell device sizing"""

from .design import Requirement, size
from .ngspice import KIT

# Current through Mm, Mc and the bias diode at the design point
DESIGN_CURRENT = 1.1e-6

# Mm stores the sample on its gate
MEMORY = Requirement(
    device="Mm",
    current=DESIGN_CURRENT,
    # Moderate inversion, a balance of current matching against gm
    gm_over_id=10.5,
    # The plan's 0.44 V is out of reach, the tables put its first cut at 0.463 V
    max_vgs_slow=0.47,
    # At 10.5 /V a 1 um length reaches only 12.9 at ff_hot
    min_gain=14.0,
    # Mm takes 3.5 pA of the plan's 5 pA storage leakage budget at ff_hot, the rest is left to the switch
    max_gate_current_fast=3.5e-12,
)

# Mc holds the drain of Mm while its gate sits at vcas
CASCODE = Requirement(
    device="Mc",
    current=DESIGN_CURRENT,
    # Leaves Mm 0.16 V of drain under the plan's highest vcas of 0.56 V
    # Mc's body effect, which the tables leave out, takes about 25 mV of that at ss_cold
    max_vgs_slow=0.40,
    # Rules out L 0.5 um, which reaches 19 at ff_hot in the tables
    min_gain=20.0,
)

# The cascode_bias diode makes vcas from the design current
CASCODE_BIAS = Requirement(
    device="cascode_bias",
    current=DESIGN_CURRENT,
    # Inversion level of the plan's first-cut diode in the tables, which hold it at 0.2 V drain and not as a diode
    gm_over_id=4.5,
    # Gain and gate current do not bear on a diode, so the plan's length is the only candidate
    lengths=(8,),
)


def size_memory(kit=KIT, tables=None):
    """Size the memory transistor Mm."""
    return size(MEMORY, kit, tables)


def size_cascode(kit=KIT, tables=None):
    """Size the cascode Mc."""
    return size(CASCODE, kit, tables)


def size_cascode_bias(kit=KIT, tables=None):
    """Size the diode that sets vcas."""
    return size(CASCODE_BIAS, kit, tables)
