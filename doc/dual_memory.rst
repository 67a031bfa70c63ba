Dual current memory
===================

``dual_memory`` holds two samples of the pixel current, taken one 10 us frame
apart, in two second-generation switched-current copiers A and B. Each copier
keeps its sample as the gate voltage of a memory transistor on a MIM storage
capacitor, and the column end reads both and subtracts them. ``cascode_bias``,
one per column, sets the cascode gate line ``vcas`` with a diode-connected
NMOS of two 0.15 um fingers, 4.6 um long. You feed it with a reference
current of 1.1 uA from the supply into ``vcas``. Every bench does so, and
every row of this note and of the datasheet was measured at that current
only.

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
storage_x                   cap_cmim 11.1 x 3.5    the 15 um pitch, doc/studies/pitch.rst
hold_cap                    cap_cmim 5.29 x 1.18   turned over inside the vss band, height bound by M5.e
cascode_bias diode          0.3 um / 4.6 um, 2     doc/studies/cascode_bias.rst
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

Each cell has a storage row along the ring and a switch row under its Metal2
rows. The storage row holds the switch with its dummy (the ``switch_dummy``
primitive), the memory transistor and the cascode. The storage node runs on
Metal1 inside it to a via stack at the left edge, which climbs to Metal5. A
Metal5 strip in the left margin takes it on to a TopVia1 under a TopMetal1 tab
of the storage capacitor's plate. Cell B's strip runs from its stack past its
``samp_b_n`` row, and cell A's is drawn as its image, so that both storage
nodes see their rows alike. The switch row holds the read, drain and input
switches with their gates facing the rows, each gate under its own row and
joined to it by one Via1.

The storage capacitors lie over the devices of their own cell across the width
of the cell, with their Metal5 plates on ``vss`` under the storage plates. A
TopMetal1 band on ``vss`` between them shields one storage plate from the
other. A TopMetal1 shield on ``vss``, 1.64 um tall, runs along the top edge
inside the outline and shields cell B's plate from cell A's plate of the pixel
above. Every storage plate keeps the 1.64 um of TM1.b to the band and to a
shield, its own or that of the pixel below. The capacitors therefore lie about
an axis of their own, 0.82 um below the axis of the devices, and the devices
keep their mirror image about the cell's centre.

The cap_cmim PCell draws the TopMetal1 plate of each storage MIM 10.08 um x
2.52 um, so the MIM reaches 0.51 um beyond it at each end and 0.49 um at each
side. The MIM's height of 3.5 um leaves the Metal5 plate that the PCell draws
under it 0.24 um from that of the hold capacitor. Both plates are wider than
0.39 um and face each other over 6.49 um, so M5.e asks 0.24 um there, not the
0.21 um of Mn.b. The MIM's width of 11.1 um leaves the TopMetal2 plate 2.02 um
from the next pixel's, where TM2.b asks 2 um.

The band is 1.76 um tall, what the pitch leaves between the two storage
plates, and widens to 1.9 um only at its left end, left of the plates, where
it holds the single TopVia2 of the TopMetal2 plate. The hold capacitor lies
inside the band, turned over, with its Metal5 plate on ``vhold`` and its
TopMetal1 plate part of the band. It is 5.29 um x 1.18 um. Its height is the
most that leaves its Metal5 plate the 0.24 um of M5.e to both storage plates,
and its width brings its area to 6.24 um2. One TopMetal2 plate on ``vss``
covers all three capacitors, so that no wire of the chip team can run over
them, and reaches the TopVia2 with a tab. It keeps 1 um, half of TM2.b, to the
top and bottom edges. The band ties down through two TopVia1 cuts onto a
``vss`` Metal5 fill left of the hold capacitor's plate, which keeps 0.24 um
from that plate. The shield ties down through two TopVia1 cuts onto two Metal5
fingers of cell B's bottom plate, which run up over the ring and join it
through via stacks. The band, the shield and the TopMetal2 plate stay inside
the outline.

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

Every bench is an ngspice deck in ``benches/`` that instantiates the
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
array        the cds sequence on the extracted 2 x 2 array        gain_error_pct, the worst pixel  array_gain_error
             ``dual_memory_quad`` under a flat field, with one
             ``cascode_bias`` a column: every pixel at 1.0 uA,
             then at 1.0 uA plus 0 or 200 nA one frame later,
             in both sampling orders, both rows sampling in the
             same frame and read one after the other
===========  ===================================================  ===============================  ===========================

The cds and frame_time decks take the nominal frame's timing, cells,
sources and clocks from one file, ``benches/nominal_frame.inc``, which
signoff writes into each deck that it runs. The frame_time deck's 10 us
frame is therefore the cds run at 1.2 uA with A first. Its design row holds
that point to the offset row's 10 nA, because signoff runs only the benches
that a row uses. The cds deck also prints its CDS output at each signal
(``transfer_0_na`` to ``transfer_200_na``) and the frame_time deck the
offset at each frame (``offset_2us_na`` to ``offset_20us_na``), which the
datasheet plots. The array deck prints the gain error of each pixel in each
order and the row, column and order of the worst.

The whole run must stay within 30 minutes on two cores, so each deck runs
with the loosest settings that leave its figures where the tight ones put
them. Each deck's comment gives its own comparison. ``cds``, ``frame_time``,
``mismatch``, ``frame`` and ``droop`` run with reltol 1e-4 and a 20 ns step cap,
and ``array`` takes the settings of ``cds``. The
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

The figures below come from ``make signoff`` at commit 18a7982 on a clean
tree, the run that ``doc/dual_memory_datasheet.rst`` was made from. Every
binding row holds at every corner. Two design rows miss and stand in
``signoff/pending``: ``input_headroom_mismatch``, where 1 of the 40 samples at
ss_cold leaves the input node at 0.889 V, and ``extraction_agreement``, where
the two extractors differ by 1.765 on the coupling of ``in_a`` to its storage
node. ``pattern`` has no bench yet. Every stretch row is met, ``area_pitch15``
among them. The column "first cut" gives the worst corner of the same rows
in ``make signoff`` at commit 8401283, on the 31 um x 12 um layout with
Mm of 0.59 um / 1.7 um.

=======================  ============  ========  ========  ========  ==========================
row                      limit         tt        ss_cold   ff_hot    first cut, worst corner
=======================  ============  ========  ========  ========  ==========================
offset                   10 nA         2.895     1.479     1.881     4.715 (ff_hot)
offset_sigma             15 nA         3.717     1.580     5.734     2.343 (ff_hot)
settling                 0.5 %         0.0109    0.0025    0.0137    0.0127 (ff_hot)
supply                   3 uA          1.317     1.317     1.316     1.317 (tt)
gain_error               2 %           0.238     0.661     0.125     1.177 (ff_hot)
area                     400 um2       225                           376.07
model_agreement          2 %           0.148     0.094     0.510     0.412 (ff_hot)
input_headroom           0.75 V        0.384     0.517     0.326     0.511 (ss_cold)
input_headroom_mismatch  0.75 V        0.396     0.889     0.333     no row
array_gain_error         2 %           0.243     0.724     0.257     no row
tau_balance              0.9 to 1.1    0.994     0.993     0.994     0.986 (ss_cold)
own_clock_coupling       20 aF         4.17                          0.03
extraction_agreement     1.5           1.765                         1.367
frame_time_offset        -10 to 10 nA  2.665     0.966     1.881     4.715 (ff_hot)
droop (stretch)          10 nA         6.24      2.99      3.96      9.52 (ff_hot)
noise (stretch)          10 nA         4.16      4.09      3.71      3.67 (ff_hot)
area_pitch15             225 um2       225                           376.07
=======================  ============  ========  ========  ========  ==========================

The row of every mismatch sample gives the greatest of the 40 samples at each
corner. Of the 120 samples of the three corners only one, at ss_cold, lies
above 0.75 V. The array row gives the worst pixel of the 2 x 2 array in
either sampling order, 0.01 % to 0.13 % above the single cell's gain error
at the same corner. Against the first cut, the offset at ff_hot fell from
4.715 nA to 1.881 nA with Mm's gate current, and the droop at ff_hot from
9.52 nA to 3.96 nA, while the offset's mismatch sigma at ff_hot rose from
2.343 nA to 5.734 nA. The gain error follows ``vcas``, which the diode of
``cascode_bias`` sets near the cell's zero of gain error at ff_hot. The
sizing, the candidates that were weighed and the extracted cells that set
the storage-side switch are in ``doc/studies/pitch.rst``, and the choice of
the diode in ``doc/studies/cascode_bias.rst``.

The rows hold for a reference current of 1.1 uA into ``cascode_bias``. The
single cell's cds bench was also run at 1.0 uA and 1.2 uA, with
``signoff sim signoff/dual_memory.toml cds --corner tt,ss_cold,ff_hot
--at bias=1.0u,1.1u,1.2u`` at 18a7982. Its gain error stays within the 2 %
row at both, and is worst at ff_hot and 1.2 uA. The offset stays within
2.94 nA. The array and the other rows were not run at those currents. The
table gives the cds bench's gain error at each current.

=================  ========  ========  ========
reference current  tt        ss_cold   ff_hot
=================  ========  ========  ========
1.0 uA             0.092 %   0.744 %   0.759 %
1.1 uA             0.238 %   0.661 %   0.125 %
1.2 uA             0.321 %   0.619 %   0.878 %
=================  ========  ========  ========

Two whole runs of one layout differ a little. Magic's naming and ordering of
net pieces changes from run to run, and with reltol 1e-4 that moved the
offset of the first cut by up to 0.08 nA between runs at commit 7343502. In
the 2 x 2 array it also changes which piece of a split net each device
reaches, although the values of its resistors and capacitors stay the same.
The layout of 9ba2fd5, whose hold capacitor was 5.2 um x 1.2 um, was run
three times. Two ``make signoff`` there gave the array row 0.246 % and
0.283 % at tt, 0.730 % and 0.726 % at ss_cold and 0.257 % and 0.254 % at
ff_hot, and ``.ci/run`` at 0773822 gave 0.267 %, 0.727 % and 0.239 %. Every
row of the single cell came out the same in those three runs, and its
extracted netlist was the same in the last two. The noise figure is one draw
of trnoise and moves further from run to run.

Hand checks
-----------

The age term of the offset is Mm's gate current over the 9.75 us by which
the first sample is older at its read, over the storage capacitor and Mm's
gate, times gm. For 0.69 um / 1.7 um at 1.2 uA and ff_hot the sizing's
operating point gives 13.68 uS and 2.383 pA, and with Cs of 53.6 fF at
cap_bcs and 8.8 fF of Cgg that is 0.522 nA/us, 5.09 nA over 9.75 us. The
frame_time bench measures the offset's growth with the age on the extracted
cell, from 0.515 nA in a 2 us frame to 3.596 nA in a 20 us frame at ff_hot,
0.171 nA/us, and 0.288 and 0.125 nA/us at tt and ss_cold. These figures come
from the frame_time bench of ``make signoff`` at 18a7982. The hand figure counts Mm's gate current alone, at a drain of 0.2 V. At ff_hot
the cell's net leak of the storage node is 3.0 times smaller, so some other
current charges the node back while it holds. The droop study of
the next issue splits the leak by mechanism. The sizing's own age term for
the first cut's Mm, 3.15 nA, agrees with the plan's 3.2 nA by hand and the
3.19 nA extracted then (``tests/test_sizing.py``).

==================================================  ========  ======================  ======================  ==========================================
figure                                              current   by hand                 simulated               where
==================================================  ========  ======================  ======================  ==========================================
supply at tt                                        1.2 uA    1.3168 uA               1.3171 uA, R-C          frame test in ``tests/test_bench_decks.py``
                                                                                                              and the run at 18a7982
age term of the offset at ff_hot, per us            1.2 uA    0.522 nA/us             0.171 nA/us, R-C        sizing's operating point and the
                                                                                                              frame_time bench at 18a7982
kT/C noise of one held sample at tt                 1.2 uA    2.620 nA                power 0.885 of it       kT/C test in ``tests/test_noise.py``,
                                                                                                              schematic at tt, 3ce6c5a
white density of Mm at tt                           1.2 uA    0.4056 pA/rtHz          power 1.061 of it       the same
==================================================  ========  ======================  ======================  ==========================================

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff plants in a copy of
the project before it builds and runs the one row or command named. Both
columns come from ``make signoff`` at 18a7982, "without" from its spec run
and "with" from its faults run, which caught 7 of 8 faults. That commit did
not list ``hold_fill_narrow`` yet. Its row comes from
``signoff run signoff/dual_memory.toml --only faults -v`` at ef69be3, which
caught it.

====================  ==========================================  ======================  ===========================  =============================================
fault                 what the patch does                         caught by               without, tt / ss_cold / ff   with, tt / ss_cold / ff
====================  ==========================================  ======================  ===========================  =============================================
dummy_removed         takes cell A's dummy off its storage node   offset, 10 nA           2.89 / 1.48 / 1.88 nA        56.4 / 48.2 / 67.0 nA
cap_halved            halves cell A's storage capacitor           tau_balance, 0.9..1.1   0.994 / 0.993 / 0.994        0.663 / no value / 0.677
clocks_exchanged      exchanges in, samp and samp_n of A and B    gain_error, 2 %         0.24 / 0.66 / 0.12 %         199.8 / 199.4 / 199.9 %
ring_segment_missing  leaves out the ring's right-hand bar        make check-structure    passes                       ptap ring is not one closed loop
shield_missing        leaves out the lowest Metal2 vss row        make check-structure    passes                       passes, not caught
shield_plate_missing  ends the TopMetal2 plate at the vss band    make check-structure    passes                       cell B's MIM is not under the TopMetal2 vss
                                                                                                                       plate, 38.85 um2 uncovered
top_shield_missing    leaves out the TopMetal1 shield at the top  make check-structure    passes                       store_b faces store_a of the pixel above
hold_fill_narrow      draws the vss Metal5 fill 0.21 um from the  make check-wide-space   passes                       M5.e, 1 place at 0.210 um in dual_memory
                      hold capacitor's plate
model_droop_sign      gives the model's droop the wrong sign      model_agreement, 2 %    0.15 / 0.09 / 0.51 %         10.44 / 4.43 / 4.70 %
====================  ==========================================  ======================  ===========================  =============================================

The dummy patch keeps the transistor with its source and drain on ``vss``,
because a cell with no device on ``samp_a_n`` loses that port. The exchanged
clocks give about 200 % and not the plan's 100 %, because the CDS slope turns
to minus one.

With the storage capacitor halved, cell A settles so fast at ss_cold that its
error after 15 ns no longer exceeds its error after 30 ns, so the settling
deck prints no ``tau_ratio`` there and the run gives no value. signoff counts
the row as failed for that. At tt and ff_hot the fault is caught by the
figure itself, 0.663 and 0.677 against 0.9. The windows were not changed,
because they set the clean figure at every corner.

The shield fault is not caught. Outside the keep-out windows no clock of the
square cell lies within 2 um of a storage net on its own layer:
``samp_x_n``'s Metal2 row runs 2.04 um from the storage via stack's Metal2
pad. The rule therefore holds by distance, and removing the vss row below
that clock changes nothing that the rule asks. It stands in
``signoff/pending`` and in pytest as a listed miss.

The TopMetal2 plate is a shield that the cell has, so the rule check holds
every MIM under it, and ``shield_plate_missing`` is caught for that reason.
With the plate ended at the top of the vss band, the check finds 2 of 3 MIMs
under the plate and names cell B's storage capacitor at
(1.750, 7.740; 12.850, 11.240) um.

Own checks
----------

``make check-structure`` reads ``build/gds/dual_memory.gds`` with the
keep-out windows and storage points that the layout step writes beside it
(``dual_memory.structure.json``). It checks that the windows of A and B are
images about the ring's horizontal centre line. At commit 7bc8f60 it found
one ptap ring with one hole, 31 gates and 3 MIMs inside the hole, no clock
segment within 2 um of a storage net outside the windows, and all 3 MIMs
wholly under TopMetal2 on ``vss``.

``make check-wide-space`` reads every layout in ``build/gds`` and checks the
spaces that the kit asks beside wide metal lines, M1.e and M1.f on Metal1 and
Mn.e and Mn.f on Metal2 to Metal5. It finds every pair of facing edges under
the rule's space on the merged metal, notches included, and reports those
where a part of one edge that lies on a line wider than the rule's width
faces the other over more than the rule's run. The kit's deck that signoff
runs checks the same rules, but under KLayout 0.30.8 it reports a narrow line
beside a wide one and not two wide lines, so this check stands in for it. At
commit ef69be3 it passed on all 25 layouts. On the layout of 198d942 it
reports M5.e at the three gaps of 0.21 um around the hold capacitor's plate in
``dual_memory``, and at the twelve of ``dual_memory_quad``.

The coupling table of the extracted netlist gives these entries in aF, from
``make signoff`` at commit 18a7982. Each cell's own edges after its sampling
ends sum to 0.58 aF for A and -3.59 aF for B, so the own-clock difference is
4.17 aF.
No clock of one cell reaches the other cell's storage node above Magic's
reporting, since the two cells' rows lie in their own halves under their own
storage plates.

==========  =======  =======
clock       store_a  store_b
==========  =======  =======
samp_a      59.71
samp_a_n    69.70
samp_b               62.18
samp_b_n             68.61
in_a        14.23
in_b                 16.09
read_a      4.82
read_b               6.07
park        1.35     3.98
==========  =======  =======

klayout-pex 0.6.12 (2.5D engine) extracts the same layout, with the storage
plates labelled in a copy so that it names them. Every entry above 5 aF
agrees with Magic's within a ratio of 1.40, except ``in_a`` to its own
storage node, 14.23 aF in Magic against 8.07 aF in klayout-pex, a ratio of
1.765 against the 1.5 limit. klayout-pex refuses Magic versions before
8.3.679 because they count each sidewall twice, and the drawn test structure
of two Metal2 lines gave Magic 1.62 times the hand figure, so Magic may
overstate that coupling. Which shapes carry it was not found: a Metal5
shield over the left margin, tried at commit 29d302f, moved it only from
13.87 to 13.52 aF and was left out.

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

The times below were taken on the first cut and were not measured again on
the square cell, which adds the 2 x 2 array to DRC, LVS and extraction and
the array bench to the spec. The ``make signoff`` run at 18a7982 took 583 s
for ``dual_memory`` and 43 s for the primitives on a machine of eight cores.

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
bounding box of everything drawn, 15 um by 15 um for ``dual_memory`` and
13.74 um by 4.54 um for ``cascode_bias``. Its lower left corner lies at
(-0.97, -0.97) um and (-0.81, -0.81) um in the layouts' own coordinates, so
``ORIGIN 0.970 0.970`` and ``ORIGIN 0.810 0.810`` put that corner on the
placement point, and the pin and obstruction shapes keep the layout's
coordinates.

Each pin is the piece of metal under its port's label, on the label's layer,
written as rectangles. A piece is the metal of one layer that touches itself,
so a pin never reaches through a via. The clock rows reach the left and right
edges and ``col`` and ``vcas`` the bottom and top edges, so abutting pixels
join them. You join ``iin`` inside the cell and ``vss`` anywhere on the ring.

===================================  =========  ======  ======  ===================================
port                                 direction  use     layer   pin
===================================  =========  ======  ======  ===================================
vss                                  INOUT      GROUND  Metal1  the ring and Metal1 joined to it
iin                                  INPUT      ANALOG  Metal1  its Metal1 around the axis
col                                  OUTPUT     ANALOG  Metal4  its line, the whole height
vcas                                 INPUT      ANALOG  Metal4  its line, the whole height
samp_a, samp_a_n, samp_b, samp_b_n   INPUT      SIGNAL  Metal2  its row, the whole width
in_a, in_b, read_a, read_b           INPUT      SIGNAL  Metal2  its row, the whole width
park                                 INPUT      SIGNAL  Metal2  cell A's and cell B's park rows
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
Metal1      91
Metal2      27
Metal3      20
Metal4      7
Metal5      8
TopMetal1   7
TopMetal2   2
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
``signoff run signoff/dual_memory.toml --only lef,rebuilt -v`` at 0773822,
after ``make lef``, passed every item.

==================  ================================================
item                result
==================  ================================================
dual_memory/size    pass, 15 by 15 um
dual_memory/pins    pass, 13 pins
dual_memory/cover   pass, 0 pieces of metal under no PIN or OBS
cascode_bias/size   pass, 13.74 by 4.54 um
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
card came from the runs at commit 3e65aee, on the cell before its hold
capacitor became 5.29 um x 1.18 um. It was not fitted again after that
change.

===  =======  ==========  ==========  ===========  ===========  ===========
set  gain     offset_a    offset_b    droop        droop_level  droop_track
===  =======  ==========  ==========  ===========  ===========  ===========
tt   0.99875  -8.934 nA   -9.065 nA   0.247 nA/us  429 /s       121 /s
ss   0.99412  4.778 nA    4.510 nA    0.112 nA/us  145 /s       124 /s
ff   1.00000  -35.98 nA   -35.80 nA   0.054 nA/us  1195 /s      133 /s
===  =======  ==========  ==========  ===========  ===========  ===========

With the card, the model bench gave 0.148 %, 0.094 % and 0.510 % at tt,
ss_cold and ff_hot on the present cell in ``make signoff`` at 18a7982. The rest of this section
describes the first cut's card and bench runs at commits 3646040 and 8401283,
which were not repeated on the square cell.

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
