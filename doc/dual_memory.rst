Dual current memory
===================

``dual_memory`` holds two samples of the pixel current, taken one 10 us frame
apart, in two second-generation switched-current copiers A and B. Each copier
keeps its sample as the gate voltage of a memory transistor on a MIM storage
capacitor, and the column end reads both and subtracts them. ``cascode_bias``
is the diode that sets the cascode gate line ``vcas``, one per column.

You build both cells with ``make``, which writes the netlists to
``build/netlist`` and the layouts to ``build/gds``, and signs them off with
``signoff run signoff/dual_memory.toml``. The datasheet,
``doc/dual_memory_datasheet.rst``, gives the ports, the timing and every
row of the last such run, and ``make datasheet`` writes it after
``make signoff``.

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
memory_x, replica_memory    0.69 um / 1.7 um, 1    ``size_memory()``
cascode_x, replica_cascode  1.03 um / 1 um, 1      ``size_cascode()``
series_store_x              0.44 um / 0.13 um, 2   headroom under mismatch, doc/studies/pitch.rst
series_drain_x              0.3 um / 0.13 um, 2    the plan
dummy_x                     0.22 um / 0.13 um, 1   half the storage-side series switch
input_x, park               1.2 um / 0.13 um, 4    the plan, after R6
read_x                      0.3 um / 0.13 um, 1    the plan
replica_diode               0.15 um / 0.13 um, 1   as the dummy
storage_x                   cap_cmim 11.46 x 4.04  the 15 um pitch, doc/studies/pitch.rst
hold_cap                    cap_cmim 5.2 x 1.2 um  turned over, TopMetal1 on vss, inside the vss band
cascode_bias diode          0.5 um / 8 um, 1       ``size_cascode_bias()``
==========================  =====================  ==========================================================

Ports
-----

=========================================  =============  ================================================
port                                       layer          place
=========================================  =============  ================================================
vss                                        Metal1         the ptap ring, and the Metal2 vss rows at both side edges
samp_a_n, samp_a, in_a, read_a, park       Metal2         cell A's rows, from the left edge to the right edge
samp_b_n, samp_b, in_b, read_b, park       Metal2         cell B's rows, from the left edge to the right edge
col, vcas                                  Metal4         vertical lines, from the bottom edge to the top edge
iin                                        Metal1         inside, just above the axis, where the sensor connects
=========================================  =============  ================================================

Layout
------

The cell is a 15 um x 15 um square that a pixel array tiles by abutment,
each pixel a translated copy of the next. Cell A fills the lower half and
cell B is its mirror image about the horizontal axis. The shared devices
sit on the right, where neither cell has one: the replica memory transistor
under cell A's rows, the replica cascode under cell B's, and the park switch
and replica diode between them, under cell B's park row. One ptap ring holds
every device and every MIM. Its active keeps
0.19 um from the outline, because the ptap PCells draw pSD 30 nm beyond it
and pSD needs 0.31 um of space to the ring of the next pixel.

Each cell has a storage row along the ring and a switch row under its
Metal2 rows. The storage row holds the switch with its dummy (the
``switch_dummy`` primitive), the memory transistor and the cascode. The
storage node runs on Metal1 inside it to a via stack at the left edge, which
climbs to a TopVia1 and a TopMetal1 tab of the storage capacitor's plate.
The switch row holds the read, drain and input switches with their gates
facing the rows, each gate under its own row and joined to it by one Via1.

The storage capacitors lie over the devices of their own cell, each across
the width of the cell, with their Metal5 plates on ``vss`` below the storage
plates. Between them a TopMetal1 band on ``vss`` runs along the axis and
shields one storage plate from the other. The hold capacitor lies inside that
band, turned over, with its Metal5 plate on ``vhold`` and its TopMetal1 plate
part of the band. One TopMetal2 plate on ``vss`` covers all three
capacitors, so that no wire of the chip team can run over them, and reaches
the band through two TopVia2 cuts. The band and the plate stay inside the
outline.

The rows of each cell run on Metal2 from the left edge to the right edge at
0.42 um pitch, so that the rows of a pixel array share them. Cell B's rows
are the images of cell A's. ``vhold`` runs on Metal2 along the axis between
the two cells and does not reach an edge, nor does any storage net. The
rows of cell A, from the bottom, are these.

===  ============  ===================================================
row  port          what it drives
===  ============  ===================================================
0    vss           shield below samp_a_n, next to the storage via stack
1    samp_a_n      dummy gate
2    vss           shield
3    samp_a        series switches of the T-switch
4    vss           shield
5    in_a          input switch
6    read_a        read switch
7    park          park switch and replica diode, joined to cell B's park row
===  ============  ===================================================

The lowest vss row lies between the storage via stack and ``samp_a_n``.
``samp_a_n`` runs 2.04 um from the via stack's Metal2 pad, just outside the
2 um that the shield rule checks, so outside the keep-out windows no clock
segment lies within its reach. Only the switch's and the dummy's own gate
risers come nearer, inside the keep-out window that ``switch_dummy`` declares
around the two gates. The windows of A and B are exact images.

Benches
-------

Every bench is an ngspice deck in ``benches/`` that instantiates the two
extracted cells by name. signoff runs each one at tt, ss_cold and ff_hot on
the R-C netlist, and the Monte Carlo row runs the mismatch deck with 40 fixed
seeds at each of the three corners.

===========  ===================================================  ===============================  ===========================
bench        what it runs                                         figures                          rows
===========  ===================================================  ===============================  ===========================
cds          the nominal frame in both sampling orders at equal   offset_abs_na, gain_error_pct,   offset, gain_error,
             input, at 1.0 uA and at 1.2 uA, then signals of 0    iin_max_v                        input_headroom
             to 200 nA on the 1 uA pedestal
frame_time   the nominal frame at equal input and 1.2 uA, A       offset_10us_na                   frame_time_offset
             first, with frames of 2, 5, 10 and 20 us
mismatch     the nominal frame once at equal input and 1.2 uA,    offset_na, iin_max_v             offset_sigma,
             A first                                                                               input_headroom_mismatch
settling     200 nA steps with 200 ns and 2 us windows, then      error_pct, tau_ratio             settling, tau_balance
             15 ns and 30 ns windows, in each cell
frame        three nominal frames with the sensor at 1.2 uA       supply_ua                        supply
droop        a sample in each cell, read 250 ns and 20 us later,  droop_abs_na                     droop (stretch)
             the input moving to the other end of the range
             between the reads
noise        seven noise runs of the nominal frame at 1.2 uA      cds_noise_na                     noise (stretch)
coupling     the coupling table of the extracted netlist          own_difference_af                own_clock_coupling
crosscheck   klayout-pex against Magic, entry by entry            worst_ratio                      extraction_agreement
===========  ===================================================  ===============================  ===========================

The cds and frame_time decks take the nominal frame's timing, cells,
sources and clocks from one file, ``benches/nominal_frame.inc``, which
signoff writes into each deck that it runs. The frame_time deck's 10 us
frame is therefore the cds run at 1.2 uA with A first. Its design row holds
that point to the offset row's 10 nA, because signoff runs only the benches
that a row uses. The cds deck also prints its CDS output at each signal
(``transfer_0_na`` to ``transfer_200_na``) and the frame_time deck the
offset at each frame (``offset_2us_na`` to ``offset_20us_na``), which the
datasheet plots.

The whole run must stay within 30 minutes on two cores, so each deck runs
with the loosest settings that leave its figures where the tight ones put
them. Each deck's comment gives its own comparison. ``cds``, ``frame_time``,
``mismatch``, ``frame`` and ``droop`` run with reltol 1e-4 and a 20 ns step cap. The
``settling`` deck keeps a 2 ns cap, because its figures come from
exponential settling, and spaces its two samples 2.5 us apart instead of a
frame. The ``noise`` deck keeps reltol 1e-5 and places its white noise points
only in the windows that sample or read.

The frame bench counts the sensor stand-in, the read current and one
sixteenth of the column's bias diode, since one ``cascode_bias`` serves the
16 pixels of the column tile. The noise bench sizes its sources from a .noise
analysis of cell A while it samples. Its 1/f part comes from trnoise, which
ngspice draws afresh in every session whatever the seed, so the noise figure
moves from run to run. Seven runs know the rms to about 29 %.

Input range
-----------

The sensor sources anything from 1.0 uA to 1.2 uA into ``iin``, and every row
must hold over all of it. Each bench takes its figure at the end of the range
where it is worse, or at both ends where that is not known beforehand, and
the cds and droop benches print the level that gave their worst figure
(``offset_worst_level_ua`` and ``droop_worst_held_ua``).

==============================  ================================================  ======================================
row                             points the bench runs                             worst point in the run at 97789e4
==============================  ================================================  ======================================
offset                          equal input at 1.0 uA and 1.2 uA, both orders     1.2 uA, A first, at every corner
offset_sigma                    1.2 uA, A first                                   the level of the larger offset
settling, tau_balance           steps from 1.0 uA to 1.2 uA and back              both directions are reported
supply                          1.2 uA, the largest current                       1.2 uA
gain_error                      signals of 0 to 200 nA on the 1 uA pedestal       the whole range, as the row asks
input_headroom                  every run of the cds deck                         1.2 uA, within 0.02 mV in two runs
droop (stretch)                 1.0 uA held while the input rises to 1.2 uA,      1.2 uA held, input falling, at every
                                1.2 uA held while it falls to 1.0 uA              corner
noise (stretch)                 1.2 uA, where Mm's gm is largest                  1.2 uA
==============================  ================================================  ======================================

The Monte Carlo row runs at 1.2 uA because the systematic offset is larger
there at every corner. The sigma at 1.0 uA was run once, outside CI, with
``signoff sim signoff/dual_memory.toml mismatch --corner C --at level=1u``
on the deck of commit 97789e4. It is smaller than at 1.2 uA at every corner.

===============  ========  ========  ========
offset_sigma     tt        ss_cold   ff_hot
===============  ========  ========  ========
at 1.0 uA, nA    1.482     1.162     2.194
at 1.2 uA, nA    1.569     1.475     2.343
===============  ========  ========  ========

Results
-------

The figures below come from ``make signoff`` at commit 8401283 on a clean
tree, the run that ``doc/dual_memory_datasheet.rst`` was made from. Every
binding and design row holds at every corner. ``pattern`` has no bench yet
and stands in ``signoff/pending``. Of the stretch rows, droop and noise are
met and ``area_pitch15`` is missed. Each figure except noise equals that of
``.ci/run`` at commit 97789e4, whose benches and layout the rows share. The
column "before" gives the worst corner of the same rows in ``.ci/run`` at
commit 013675b, which took offset, droop, supply, the Monte Carlo and noise
at 1.0 uA only.

====================  ============  ========  ========  ========  ==========================
row                   limit         tt        ss_cold   ff_hot    before, worst corner
====================  ============  ========  ========  ========  ==========================
offset                10 nA         2.308     1.191     4.715     3.121 (ff_hot)
offset_sigma          15 nA         1.569     1.475     2.343     2.201 (ff_hot)
settling              0.5 %         0.0064    0.0001    0.0127    0.0086 (ff_hot)
supply                3 uA          1.317     1.317     1.317     1.109 (tt)
gain_error            2 %           0.387     1.003     1.177     1.184 (ff_hot)
area                  400 um2       376.07                          376.07
model_agreement       2 %           0.290     0.182     0.412     no bench
input_headroom        0.75 V        0.447     0.511     0.392     0.511 (ss_cold)
tau_balance           0.9 to 1.1    0.992     0.986     0.993     0.985 (ss_cold)
own_clock_coupling    20 aF         0.03                            0.03
extraction_agreement  1.5           1.367                           1.367
frame_time_offset     -10 to 10 nA  2.308     1.191     4.715     no bench
droop (stretch)       10 nA         4.73      2.05      9.52      5.82 (ff_hot)
noise (stretch)       10 nA         3.52      2.95      3.67      2.97 (tt)
area_pitch15          225 um2       376.07                          376.07
====================  ============  ========  ========  ========  ==========================

At 1.0 uA the offset is 1.887, 0.984 and 3.037 nA with A first, and
-1.118, -0.240 and -2.673 nA with B first. At 1.2 uA it is 2.308, 1.191 and
4.715 nA with A first, and -1.714, -0.361 and -4.103 nA with B first. The
droop is worst where a cell holds 1.2 uA and the input falls to 1.0 uA, at
4.73, 2.05 and 9.52 nA. Holding 1.0 uA while the input rises gives 2.68,
0.82 and 5.31 nA. Both droop in the same direction, toward a smaller held
current. The ff_hot droop of 9.52 nA leaves 5 % of the stretch limit. The
supply is the 1.2 uA sensor, 0.049 uA of reads and 0.069 uA of bias share.

The settling figures lie at the numerical floor of the deck's reltol of 1e-4.
At ss_cold one of the 40 mismatch seeds lifted ``iin`` to 0.69 V for about
50 ns after ``read_a`` fell, in a hand run of the mismatch deck at 1.0 uA at
commit 7343502, where the others stayed under 0.52 V. No row is on that
figure yet.

Two whole runs of one layout differ a little. Magic's naming and ordering of
net pieces changes from run to run, and with reltol 1e-4 that moved the
offset by up to 0.08 nA between runs at commit 7343502. In ``.ci/run`` at
commit e09d480, whose benches and layout are those of 97789e4, the offset at
tt was 2.442 nA against 2.308 nA, and ``offset_sigma`` at ss_cold was
1.121 nA against 1.475 nA. Two extractions of the same layout by
``signoff sim`` for the model bench also differed in which wire resistor of
``col`` and which piece of ``iin`` meets which switch, so the extracted
circuit is not quite the same from one run to the next (see the model bench
below). Whether that accounts for the whole spread was not checked. The noise
figure is one draw of trnoise and moves further (3.21, 3.93 and 3.47 nA at
e09d480, 3.52, 2.95 and 3.67 nA at 8401283).

Hand checks
-----------

Each hand figure below is taken at the same input current as the simulated
figure beside it.

==================================================  ========  ======================  ======================  ==========================================
figure                                              current   by hand                 simulated               where
==================================================  ========  ======================  ======================  ==========================================
supply at tt                                        1.2 uA    1.3168 uA               1.3172 uA, schematic    frame test in ``tests/test_bench_decks.py``
                                                                                      1.3173 uA, R-C          and the run at 97789e4
gate current share of the offset, A first           1.0 uA    0.96 / 0.45 / 2.22 nA   1.887 / 0.984 /         gate current test in ``tests/test_sizing.py``
                                                                                      3.037 nA                and the cds bench at 97789e4
gate current share of the offset, A first           1.2 uA    1.28 / 0.58 / 3.01 nA   2.308 / 1.191 /         the same
                                                                                      4.715 nA
kT/C noise of one held sample at tt                 1.2 uA    2.12 nA                 power 0.935 of it       kT/C test in ``tests/test_noise.py``,
                                                                                                              schematic at tt
white density of Mm at tt                           1.2 uA    0.393 pA/rtHz           power 1.071 of it       the same
==================================================  ========  ======================  ======================  ==========================================

The three figures of a gate current row are at tt, ss_cold and ff_hot.
The supply by hand is the sensor current, two reads of 1.2 uA for 200 ns in
each 10 us frame, and 1.1 uA of bias over 16 pixels. The gate current share
is Mm's gate current from the gm/ID tables times the 9.75 us by which the
first sample is older at its read, over the storage capacitor and Mm's gate,
times gm at the same current. It is about half of the simulated offset at tt
and ss_cold, and 73 % and 64 % of it at ff_hot at 1.0 uA and 1.2 uA. The
rest has no hand figure yet. The plan set the gate current at 1.2 uA,
3.2 nA, beside the offset simulated at 1.0 uA, 3.19 nA, and read them as
equal.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff plants in a copy of
the project before it builds and runs the one row or command named. The
fault figures come from the same run at commit 8401283.

====================  ==========================================  ======================  ===========================  =============================================
fault                 what the patch does                         caught by               without, tt / ss_cold / ff   with, tt / ss_cold / ff
====================  ==========================================  ======================  ===========================  =============================================
dummy_removed         takes cell A's dummy off its storage node   offset, 10 nA           2.31 / 1.19 / 4.71 nA        24.3 / 19.8 / 32.0 nA
cap_halved            halves cell A's storage capacitor           tau_balance, 0.9..1.1   0.992 / 0.986 / 0.993        0.644 / 0.490 / 0.661
clocks_exchanged      exchanges in, samp and samp_n of A and B    gain_error, 2 %         0.39 / 1.00 / 1.18 %         199.6 / 199.0 / 198.8 %
ring_segment_missing  leaves out the ring's right-hand bar        make check-structure    passes                       ptap ring is not one closed loop
shield_missing        leaves out the lowest Metal2 vss row        make check-structure    passes                       passes, not caught
shield_plate_missing  ends the TopMetal2 plate before cell B's    make check-structure    passes                       cell B's MIM is not under the TopMetal2 vss
                      storage capacitor                                                                                plate, 67.24 um2 uncovered
model_droop_sign      gives the model's droop the wrong sign      model_agreement, 2 %    0.29 / 0.18 / 0.41 %         7.66 / 2.63 / 16.28 %
====================  ==========================================  ======================  ===========================  =============================================

The dummy patch keeps the transistor with its source and drain on ``vss``,
because a cell with no device on ``samp_a_n`` loses that port. The exchanged
clocks give about 200 % and not the plan's 100 %, because the CDS slope turns
to minus one. The dummy fault takes its worst offset at 1.2 uA at every
corner, and at ff_hot, 31.9 nA, it lies above the plan's 13 to 24 nA.

The shield fault is not caught. Outside the keep-out windows no clock of this
layout lies within 2 um of a storage net on its own layer. The nearest is
samp_b_n on Metal3 at 2.445 um, and the lowest Metal2 vss row lies 2.065 um
from the storage via stack. The rule therefore holds by distance, the
checked zone holds no shield, and removing the nearest one changes nothing
that the rule asks. It stands in ``signoff/pending`` and in pytest as a
listed miss. The square cell of the 15 um pitch brings clocks nearer.

The TopMetal2 plate is a shield that the cell has, so the rule check holds
every MIM under it, and ``shield_plate_missing`` is caught for that reason.
With the plate ended at the left edge of cell B's bottom plate, the check
finds 2 of 3 MIMs under the plate and names cell B's storage capacitor at
(18.380, 0.000; 26.580, 8.200) um.

Own checks
----------

``make check-structure`` reads ``build/gds/dual_memory.gds`` with the
keep-out windows and storage points that the layout step writes beside it
(``dual_memory.structure.json``). It finds one ptap ring with one hole, 31
gates and 3 MIMs inside the hole, and no clock segment within 2 um of a
storage net outside the windows. It also asks that every MIM lie wholly
under TopMetal2 on ``vss``, and all 3 do. The hold capacitor first reached
200 nm over the ring's top bar, and the check found it, so it now sits
200 nm lower.

The coupling table of the extracted netlist gives these entries in aF, from
the same run. Each cell's own edges after its sampling ends sum to
-15.68 aF for A and -15.71 aF for B, so the own-clock difference is 0.03 aF.

==========  =======  =======
clock       store_a  store_b
==========  =======  =======
samp_a      75.05    11.59
samp_a_n    58.17    16.72
samp_b      8.54     77.09
samp_b_n    9.88     60.25
in_a        8.15     8.02
in_b        5.03     9.21
read_a      9.35     5.85
read_b      2.48     10.34
park        5.62     6.23
==========  =======  =======

klayout-pex 0.6.12 (2.5D engine) extracts the same layout, with the storage
plates labelled in a copy so that it names them, and every entry above 5 aF
agrees with Magic's within a ratio of 1.37 against the 1.5 limit. The drawn
test structure, two Metal2 lines 20 um long and 0.21 um apart, gives
2315 aF in klayout-pex against 2813 aF by hand (0.82). Magic 8.3.629, which
signoff runs, gives 4553 aF (1.62), outside the 30 % window, and that test
is a listed miss. klayout-pex refuses Magic versions before 8.3.679 because
they count each sidewall twice, so the netlist that signoff simulates may
overstate close same-layer coupling. The table above still agrees with
klayout-pex within 1.37.

Extraction with wire resistance
-------------------------------

signoff extracts both cells with wire resistance and capacitance
(``parasitics = "rc"``). On the first cut, Magic gave ``dual_memory`` 189
resistors and moved the offset and the gain error by 0.3 % to 1.5 % of their
values against capacitance alone (``make signoff`` at bf8583d and ab8e4ee,
settings of that time). The settling figure changed more, but at a level of
a few pA that a reltol of 1e-6 showed to be numerical.

Run time
--------

The times below come from ``.ci/run`` on a clean clone at commit 104a697,
with an empty HOME, pinned to two cores (``taskset -c 6,7``). The column
"97789e4" gives the same run before the model, frame_time and LEF checks.

==============================================  ======  =======  =======
run                                             part    104a697  97789e4
==============================================  ======  =======  =======
``signoff run signoff/dual_memory.toml``        drc     14 s     43 s
                                                spec    550 s    526 s
                                                faults  186 s    194 s
                                                whole   738 s    721 s
``signoff run signoff/primitives.toml``         whole   92 s     100 s
``.ci/run``, pytest and pictures included       whole   1020 s   957 s
==============================================  ======  =======  =======

Both signoff runs took 830 s, or 13.8 minutes, inside the 30 minutes that
all signoff runs may take on two cores. The model bench runs five
transients of both the cell and the model at each corner, and the frame_time
bench four, which took 14 s to 16 s a corner in a two-core run at ff7c046.
Earlier two-core runs of the dual memory
took 1101 s at commit 7343502 and 1207 s at b382488. The runs were not made
under equal load on the machine, so the times do not measure what each
change costs.

LEF view
--------

Both cells are handed over as LEF 5.8 macros of ``CLASS BLOCK`` in
``lef/dual_memory.lef`` and ``lef/cascode_bias.lef``. ``baymem/layout/lef.py``
writes them from the drawn GDS and the port list of the schematic netlist, and
the files are generated, so you never edit them by hand. The size is the
bounding box of everything drawn, 30.75 um by 12.23 um for ``dual_memory`` and
12.04 um by 4.83 um for ``cascode_bias``. Its lower left corner lies at
(-0.81, -0.81) um in the layout's own coordinates, so ``ORIGIN 0.810 0.810``
puts that corner on the placement point, and the pin and obstruction shapes
keep the layout's coordinates.

Each pin is the piece of metal under its port's label, on the label's layer,
written as rectangles. A piece is the metal of one layer that touches itself,
so a pin never reaches through a via. Each paired clock changes row at the
crossover on the axis, and only its part from the left edge to the axis is the
pin. You therefore join the clocks, ``iin``, ``col`` and ``vcas`` at the left
edge of ``dual_memory`` and ``vss`` anywhere on the ring.

===================================  =========  ======  ======  ===================================
port                                 direction  use     layer   pin
===================================  =========  ======  ======  ===================================
vss                                  INOUT      GROUND  Metal1  the ptap ring
iin                                  INPUT      ANALOG  Metal2  its row and three switch stubs
col                                  OUTPUT     ANALOG  Metal2  its row
vcas                                 INPUT      ANALOG  Metal4  its line over the lowest vss row
samp_a, samp_a_n, samp_b, samp_b_n   INPUT      SIGNAL  Metal2  its row up to the axis crossover
in_a, in_b, read_a, read_b           INPUT      SIGNAL  Metal2  its row up to the axis crossover
park                                 INPUT      SIGNAL  Metal2  its row, the whole width
===================================  =========  ======  ======  ===================================

The sampling and read phases come from drivers at the column end and not from
a clock tree, so they are ``USE SIGNAL``. In ``cascode_bias``, ``vcas`` is
``INOUT`` on Metal1, because the reference current comes in on the node whose
voltage biases the pixels, and ``vss`` is its ptap ring on Metal1. The macros
allow ``SYMMETRY X Y``, so an array may mirror them.

All other metal is under ``OBS``, on its own layer and as drawn. In
``dual_memory`` that is every routing layer from Metal1 to TopMetal2, the
TopMetal2 ``vss`` plate over the storage capacitors included, since it is not
the piece under the ``vss`` label. ``cascode_bias`` has no other metal and no
``OBS``.

==========  ========================
layer       obstruction rectangles
==========  ========================
Metal1      111
Metal2      53
Metal3      59
Metal4      15
Metal5      12
TopMetal1   8
TopMetal2   1
==========  ========================

The writer refuses, with the cell and the port named, a port with no label, a
label on a layer with no metal under it, a label that names no port, and a
layout that is missing, empty or without metal. It takes the names of the
routing layers from the kit's technology LEF,
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``, and
refuses one whose routing layers differ from those that Baymem draws.

You rebuild the views with ``make lef``, which runs
``python -m baymem.build lef`` after the netlists and layouts and writes them
to ``build/lef``. ``make``, ``make signoff`` and ``make test`` run it first.
After a change to a layout, you copy both files from ``build/lef`` to ``lef/``
and commit them.

signoff holds the views with two checks of ``signoff/dual_memory.toml``. The
``lef`` check reads the committed view of each cell (``lef = "lef/{cell}.lef"``)
against its layout, and the ``[[rebuilt]]`` entry holds each committed file
equal to the one in ``build/lef``. The run
``signoff run signoff/dual_memory.toml --only lef,rebuilt -v`` at dd19387,
after ``make lef``, passed every item.

==================  ================================================
item                result
==================  ================================================
dual_memory/size    pass, 30.75 by 12.23 um
dual_memory/pins    pass, 13 pins
dual_memory/cover   pass, 0 pieces of metal under no PIN or OBS
cascode_bias/size   pass, 12.04 by 4.83 um
cascode_bias/pins   pass, 2 pins
cascode_bias/cover  pass, 0 pieces of metal under no PIN or OBS
lef/dual_memory     pass, equals build/lef/dual_memory.lef
lef/cascode_bias    pass, equals build/lef/cascode_bias.lef
==================  ================================================

``tests/test_lef.py`` checks the writer on small layouts drawn in the test and
compares the committed views with ones written again from ``build/``.

Behavioural model
-----------------

``models/dual_memory.va`` is a Verilog-A model of ``dual_memory`` with the
cell's ports in the cell's order, so that you can simulate a column or an
array without the cell's transistors. ``make models`` compiles it with
OpenVAF into ``build/models/dual_memory.osdi``, and a compile error stops
the build. ``models/dual_memory_model.sp`` holds the fitted model card and
the subcircuit ``dual_memory_model`` that wraps the compiled device. You load
the OSDI file (``pre_osdi`` in ngspice, or ``[spice] osdi`` in a signoff
configuration), include the kit's ``cornerMOSlv.lib`` section and then the
card, and place ``dual_memory_model`` where you would place the cell.

The model works as follows.

* The input node sits at ``v_input`` (0.4 V) behind ``r_input`` (10 kohm),
  and the model reads the sensor current from its voltage.
* While a cell's ``samp`` clock is high, its held current follows the input
  with the time constant ``tau`` (10 ns). The sampling window of 200 ns is
  20 time constants long, so ``tau`` is not fitted.
* While the cell holds, the held current falls at
  ``droop + droop_level (held - 1.1 uA) + droop_track (held - input)``. The
  last term is the leak of the storage-side series switch once the input,
  and with it ``vhold``, has moved away from the held level.
* While a cell's ``read`` clock is high, the model sinks
  ``gain x held + offset`` of that cell from ``col``.

Every clock switches at 0.6 V with a tanh edge 20 mV wide. ``vcas`` and
``park`` have no effect, the model has no mismatch and no noise, and the
input node does not move with the current. It also leaves out the charge that
the drain node of a transistor cell draws in the first 100 ns of a read, so
you integrate the column current only after that, as the model bench does.

Fit
~~~

``make model-fit`` runs ``tools/fit_model.py``. It runs the cds and droop
benches with ``signoff sim`` on the extracted cell at each signoff corner and
solves for the parameters. The two sampling orders of the cds bench give the
droop rate at 1.0 uA and 1.2 uA and the static difference between the
cells, the droop bench gives ``droop_track``, the cds slope gives ``gain``
once the droop terms are taken out, and the first reads of the droop bench
give the read offsets. The hold times come from the decks' own ``.param``
lines. The card says which commit and runs it was fitted from. The committed
card came from the runs at commit 3646040.

===  =======  ==========  ==========  ===========  ===========  ===========
set  gain     offset_a    offset_b    droop        droop_level  droop_track
===  =======  ==========  ==========  ===========  ===========  ===========
tt   0.99694  -3.289 nA   -2.948 nA   0.181 nA/us  261 /s       129 /s
ss   0.99062  6.617 nA    7.010 nA    0.072 nA/us  85 /s        114 /s
ff   0.98930  -8.747 nA   -8.503 nA   0.377 nA/us  805 /s       132 /s
===  =======  ==========  ==========  ===========  ===========  ===========

The frame_time bench gives a second simulation of the fitted droop. Between
its 2 us and 20 us frames the offset at 1.2 uA grows by 0.2115, 0.0796 and
0.4552 nA/us at tt, ss_cold and ff_hot (``make signoff`` at 8401283), and
the fitted sets give 0.2062, 0.0796 and 0.4522 nA/us at the same held
current, gain included. They differ by 2.5 %, 0.03 % and 0.7 %.

A model fitted at tt alone misses at the other corners, and the miss comes
from the process, not from the temperature or the supply. With the tt set
alone, the model bench gave 0.388 %, 2.986 % and 3.526 % at tt, ss_cold and
ff_hot. The same set at tt process gave 0.129 % at -20 C, 0.172 % at 60 C,
0.194 % at 1.08 V and 0.484 % at 1.32 V, while ss_cold at 27 C still gave
2.6 %. The droop at equal input follows the gate current of Mm, which the
kit's oxide corners move. A diode-connected 0.59 um / 1.7 um device at 1 uA
draws 1.56 pA of gate current at tt, 0.55 pA at ss_cold and 4.36 pA at
ff_hot, in a hand run of ngspice on the kit's models. The card therefore
holds a set for each process and picks it from the kit's
``sg13g2_lv_nmos_toxo`` parameter, 1.0 at tt, 1.04 at ss and 0.96 at ff.
Between those values it interpolates, so a process of the sf or fs corner
gets a set halfway between tt and its neighbour.

Model bench
~~~~~~~~~~~

``benches/model.sp`` runs the extracted cell and the model side by side on
the same clocks, each with its own sensor stand-in and its own column
integrator. An integrator holds its column at ``vref`` with an ideal source
and charges an ideal 1 pF capacitor with the column current, negative over
the last 100 ns of the first read and positive over the last 100 ns of the
second. Its output is Vout = vref + dI T / C with T = 100 ns, 5 mV for
50 nA. These ideal elements live in the bench only. Cell A samples the
pedestal and cell B the pedestal plus the signal one frame later, as in the
cds bench. The signals of 50, 100 and 200 nA run on a 1.0 uA pedestal and on
a pedestal of 1.2 uA less the signal, so both ends of the input range are
run. ``model.error_pct`` is the largest difference of the two outputs as a
share of dI T / C.

The table gives the figure from ``signoff sim signoff/dual_memory.toml
model`` at commit 3646040 with the committed card, at each corner and at
other temperatures of the same corner (``--at temp=``).

==========  ======  =============  ==============  ===============
corner      temp    error          worst at        cell and model
                                                   at 50 nA on 1 uA
==========  ======  =============  ==============  ===============
tt          27 C    0.388 %        50 nA, 1.15 uA  51.87, 51.77 nA
ss_cold     -20 C   0.184 %        50 nA, 1.15 uA  50.69, 50.63 nA
ff_hot      60 C    0.424 %        50 nA, 1.15 uA  52.52, 52.62 nA
tt          -20 C   0.129 %        100 nA, 1.1 uA  51.78, 51.77 nA
tt          60 C    0.172 %        50 nA, 1.15 uA  51.72, 51.77 nA
ss_cold     27 C    0.224 %        100 nA, 1.0 uA  50.72, 50.63 nA
ss_cold     60 C    0.259 %        200 nA, 1.0 uA  50.70, 50.63 nA
ff_hot      -20 C   1.252 %        50 nA, 1.0 uA   53.25, 52.62 nA
ff_hot      27 C    0.796 %        50 nA, 1.0 uA   53.02, 52.62 nA
==========  ======  =============  ==============  ===============

The ff set was fitted at 60 C, and at ff process the cell's offset rises as
it gets colder, so ff process at -20 C is the worst point found, at 1.25 %
against the 2 % row. The model has no temperature term.

Each ``signoff sim`` extracts the cell again, and Magic does not always give
the same netlist. In two extractions of the same layout the two wire
resistors of ``col`` (51.2 ohm and 44.7 ohm) changed places between the read
switches of A and B, and the ``iin`` pieces moved between the input switches.
On an earlier form of this bench, the cell's output at 50 nA on 1 uA at tt
was 51.65 nA from one extraction and 51.71 nA from the other, and the error
figure carries about 0.1 % from this. The run-to-run spread of the offset
that earlier runs showed may have the same cause, which was not checked.

``tests/test_model.py`` compiles the model and checks its held and read
currents against a hand calculation, the integrator against dI T / C for two
ideal current pairs, the bench's figure and its worst case on ideal
stand-ins, the fit on logs written from known parameters and on the logs of
a signoff run, the card's choice of set at each oxide factor, and that a
broken source fails ``make models``.
