Dual current memory
===================

``dual_memory`` holds two samples of the pixel current, taken one 10 us frame
apart, in two second-generation switched-current copiers A and B. Each copier
keeps its sample as the gate voltage of a memory transistor on a MIM storage
capacitor, and the column end reads both and subtracts them. ``cascode_bias``
is the diode that sets the cascode gate line ``vcas``, one per column.

You build both cells with ``make``, which writes the netlists to
``build/netlist`` and the layouts to ``build/gds``, and signs them off with
``signoff run signoff/dual_memory.toml``.

Circuit
-------

Each copier has a memory transistor Mm, a cascode Mc on ``vcas``, a T-switch
of two series switches (``series_store`` and ``series_drain``) whose midpoint
is the hold net ``vhold``, a half-size dummy on the storage node, an input
switch and a read switch. The park switch steers the input into a replica of
Mm and Mc while neither cell samples, and the replica's diode switch keeps
``vhold`` at the sampling voltage while both cells hold. The changes from the
plan, and why, are in ``doc/design_review.rst``. In the table below, x
stands for a and b.

==========================  =====================  ==========================================================
device                      size (W / L, fingers)  where it comes from
==========================  =====================  ==========================================================
memory_x, replica_memory    0.59 um / 1.7 um, 1    ``size_memory()``
cascode_x, replica_cascode  1.03 um / 1 um, 1      ``size_cascode()``
series_store_x              0.3 um / 0.13 um, 2    the plan
series_drain_x              0.3 um / 0.13 um, 2    the plan
dummy_x                     0.15 um / 0.13 um, 1   half the series switch
input_x, park               1.2 um / 0.13 um, 4    the plan, after R6
read_x                      0.3 um / 0.13 um, 1    the plan
replica_diode               0.15 um / 0.13 um, 1   as the dummy
storage_x                   cap_cmim 8.2 x 8.2 um  the plan
hold_cap                    cap_cmim 2.5 x 2.5 um  small, with a TopMetal1 plate above the 1.64 um width rule
cascode_bias diode          0.5 um / 8 um, 1       ``size_cascode_bias()``
==========================  =====================  ==========================================================

Ports
-----

=========================================  =============  ============================
port                                       layer          place
=========================================  =============  ============================
vss                                        Metal1         the ptap ring
iin, col                                   Metal2         two rows above the devices
samp_a_n, samp_b_n, samp_a, samp_b,        Metal2         clock rows, left edge
in_a, in_b, read_a, read_b, park
vcas                                       Metal4         over the lowest vss row
=========================================  =============  ============================

Layout
------

Cell A is drawn on the left and cell B as its mirror image on the right. The
replica, the park switch and the hold capacitor sit on the axis. One ptap
ring holds every device. Each half has two device rows. The storage row
holds the switch with its dummy (the ``switch_dummy`` primitive), the memory
transistor and the cascode, and the storage node runs only on Metal1 inside
it, to a via stack at the outer edge that climbs to the TopMetal1 plate of
the storage capacitor. The switch row above the clock rows holds the drain
switch, the input switch and the read switch, with their gates facing down.

Both storage capacitors lie over the devices, with their Metal5 plates on
``vss`` below the storage plates. A TopMetal2 plate on ``vss`` covers both
storage capacitors and the hold capacitor, so that no wire of the chip team
can run over them.

The clock rows run horizontally on Metal2 between the two device rows. Each
own clock of a cell and the same clock of the other cell form a pair of
adjacent rows, and ``vss`` rows separate the sampling pairs. Each pair
crosses over at the axis, on Metal3 with a Metal4 bridge, and back at the
right edge, so that in each half the cell's own clock lies on the lower row
of its pair. The rows, from the bottom, are these.

===  ==================  ==========================
row  left half (A's)     right half (B's)
===  ==================  ==========================
0    vss                 vss
1    samp_a_n            samp_b_n
2    samp_b_n            samp_a_n
3    vss                 vss
4    samp_a              samp_b
5    samp_b              samp_a
6    vss                 vss
7    in_a                in_b
8    in_b                in_a
9    park                park
10   read_a              read_b
11   read_b              read_a
12   vhold               vhold
===  ==================  ==========================

The rows sit 0.42 um apart, and the lowest is more than 2 um above the
storage node's wiring on Metal1 to Metal4. Only the switch's and the dummy's
own gate risers come nearer, inside the keep-out window that ``switch_dummy`` declares around the
two gates. The windows of A and B are exact images.

Results
-------

``signoff run signoff/dual_memory.toml`` extracts both cells with wire
resistance and capacitance (``parasitics = "rc"``), as the specification
asks, and runs every bench on those netlists at tt, ss_cold and ff_hot.
Magic gives ``dual_memory`` 189 resistors, 94 of them on ``vss``, 19 on
``vhold`` and 7 on each storage net, and ``cascode_bias`` 5. The wiring
capacitance is the same 115.95 fF as with capacitance alone.

The table gives each row with capacitance-only extraction (c) and with R-C
extraction (rc). Both come from ``make signoff`` on a clean clone, the c
figures at commit bf8583d (the last commit before the change) and the rc
figures at commit ab8e4ee. The c figures equal those of the CI run at
ac28ff5 that the first cut reported.

==============  ==========  =======  =======  =========  ==========  =========  ==========
row             limit       tt c     tt rc    ss_cold c  ss_cold rc  ff_hot c   ff_hot rc
==============  ==========  =======  =======  =========  ==========  =========  ==========
offset          10 nA       1.864    1.890    0.982      0.992       3.193      3.227
settling        0.5 %       0.00041  0.00148  0.00003    0.00010     0.00077    0.00065
gain_error      2 %         0.334    0.339    0.992      0.997       1.201      1.204
input_headroom  0.75 V      0.447    0.447    0.511      0.511       0.392      0.392
tau_balance     0.9 to 1.1  0.992    0.992    0.986      0.986       0.992      0.992
area            400 um2     376.07   376.07
==============  ==========  =======  =======  =========  ==========  =========  ==========

The wire resistance raises the offset and the gain error by 0.3 % to 1.5 %
of their values and leaves the headroom and the time-constant balance
within 0.02 %. The settling error changes by up to a factor of 3.6, but
from 0.8 pA to 3.0 pA of the 200 nA step at tt, and that change is
numerical. The tt settling deck run again by hand with reltol 1e-6 in place
of the deck's 1e-5 gave 0.00021 % on the c netlist and 0.00010 % on the rc
netlist, and moved tau_ratio by less than 0.01 %. The row holds with a
margin of more than 300 times either way.

Magic does not always name the pieces of a net alike. In the CI run at
commit 699ad3a, which drew the same layout, it gave the two pieces of
``col`` each other's names, with the same resistors to the same read
switches. That renaming alone moved the offset and the gain error by up to
0.06 %, the other rows by less than 0.01 %, and the settling figure at
ff_hot from 0.00065 % to 0.00149 %. Differences of that size between runs
are numerical.

The two sampling orders give offsets of 1.890 nA and -1.189 nA at tt (rc), so
about 0.35 nA of the offset comes from the difference between the two cells
and the rest from the age of the older sample. DRC and LVS pass on both cells.
The rows that are not built yet stand in ``signoff/pending``.

The R-C netlist makes the benches about twice as slow. Each cds run took
about 165 s in place of 75 s, and each settling run about 240 s in place of
120 s. The whole signoff run took these times, each on a clean clone.

==================================  ====================  ====================
run                                 c, commit bf8583d     rc, commit ab8e4ee
==================================  ====================  ====================
``make signoff``, 8 cores           136 s                 253 s
``signoff run``, 2 cores (taskset)  338 s                 653 s
==================================  ====================  ====================

The two-core rc figure comes from a whole ``.ci/run`` with an empty HOME,
pinned to two cores, which took 704 s and gave the same figures as the
eight-core run. One transient of the nominal frame costs about 27 s of one
core on the rc netlist. By that count, and not by a run, the 40 samples at
three corners of the Monte Carlo row alone would take about 27 minutes on
two cores, so the decks of the full sign-off must be shortened to keep all
signoff runs within 30 minutes.
