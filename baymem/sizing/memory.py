"""Memory cell device sizing"""

from baymem.devices import Mim, Mos

from .design import Requirement, size
from .ngspice import KIT

# Cell currents, the sensor's pedestal and its largest signal
PEDESTAL_CURRENT = 1.0e-6
SIGNAL_CURRENT = 0.2e-6
LARGEST_CURRENT = PEDESTAL_CURRENT + SIGNAL_CURRENT

# Current through Mc and the bias diode at the design point
DESIGN_CURRENT = 1.1e-6

# One frame, the age difference of the two samples that the column end subtracts
FRAME_TIME = 10e-6

# Storage capacitor of each copier at the 15 um pitch, within 0.05 um of the largest pair that
# the pitch leaves beside the TopMetal1 band and the shield along the top edge
# (doc/studies/pitch.rst). The cap_cmim PCell keeps its TopMetal1 at 2.52 um x 10.08 um for
# MIMs up to 3.65 um x 11.2 um. The cell's netlist takes it from here.
STORAGE = Mim(w=11.1, l=3.5)

# Mm stores the sample on its gate
# At each candidate length its width is the narrowest that meets the headroom. Every disturbance
# of the storage node becomes a current error through gm, so Mm gets no more gm than the headroom
# forces on it. The sizes come from direct ngspice operating points, not the tables, because the
# candidate lengths lie between the table's and the headroom now counts Vth mismatch.
MEMORY = Requirement(
    device="Mm",
    # Headroom and gate current are worst at the top of the signal range
    current=LARGEST_CURRENT,
    # The switches that pass the storage node stay conducting at ss_cold only up to about 0.45 V.
    # Near that limit the input node rises about 10 mV for each mV of Mm's gate, so four sigma of
    # Vth mismatch count against it.
    max_vgs_slow=0.45,
    mismatch_sigmas=4.0,
    # Behind Mc's gain of at least 20 this keeps the gds term of the CDS gain error at 0.5 %.
    # The operating points hold the drain at 0.2 V and do not see the narrow cascode window at ff_hot.
    min_gain=10.0,
    # Mm takes 3 pA of the plan's 5 pA net storage leakage at ff_hot, the T-switch and dummy keep 2 pA
    max_gate_current_fast=3.0e-12,
    # The CDS gain error at ff_hot climbs steeply with Mm's gm. On the square cell the extracted
    # cell read 4.92 % with 0.72/0.55 (19.6 uS), the schematic 1.34 % with 0.69/1.7 (13.7 uS),
    # against the 2 % row (doc/studies/pitch.rst), so gm at ff_hot stays at 14 uS or less
    max_gm_fast=14e-6,
    # The gate current drains the sample taken first for one frame longer than the second, and gm
    # turns that into held current at ff_hot, the leakiest corner
    max_age_offset_fast=1.0e-9,
    frame_time=FRAME_TIME,
    storage=STORAGE,
    lengths=(0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 1.0, 1.2, 1.4, 1.7, 2.0),
    # The first cut's Mm and the two smaller gates of the plan's schematic runs
    also_weigh=((0.59, 1.7), (0.42, 1.2), (0.35, 1.0)),
    # Among the lengths that reach the offset target the longest has the largest gate area and so
    # the least flicker noise over a frame, which the plan lists as a risk of the small Mm
    pick="longest",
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
# The CDS gain error of the extracted cell crosses zero near vcas 0.43 V at ff_hot and wants
# 0.58 V or more at ss_cold, a span that the old 0.5 um diode did not give. At the same gm/ID the
# kit's Vth of fingers at the narrowest width moves more between the corners, so vcas follows the
# cell, and the length sets it at ff_hot (doc/studies/cascode_bias.rst).
CASCODE_BIAS_DIODE = Mos("sg13_lv_nmos", w=0.3, l=4.6, fingers=2)


def size_memory(kit=KIT, tables=None, folder=None):
    """Size the memory transistor Mm by direct operating points, run in folder or build/sizing/Mm."""
    return size(MEMORY, kit, tables, folder)


def size_cascode(kit=KIT, tables=None):
    """Size the cascode Mc."""
    return size(CASCODE, kit, tables)
