15 um pitch study
=================

The square cell of issue 10 holds ``dual_memory`` in a 15 um x 15 um outline
that a pixel array tiles by abutment. Cell A sits below cell B, mirrored about
the horizontal axis, inside one ptap ring whose outer edge is the outline. The
clocks and the vss rows of each row of pixels run horizontally on Metal2 from
edge to edge, and ``col`` and ``vcas`` run vertically from edge to edge at the
same x on top and bottom. ``iin``, ``vhold`` and the storage nets stay inside.

This study sets the largest pair of storage capacitors that the kit's rules
leave in that outline, works the offset, gain error, noise and droop budgets
again at that capacitance, and weighs candidates of the memory transistor Mm
and the storage-side switch on the schematic. The budget was worked out before
the cell was drawn. The section "The capacitors as laid out" says what the
drawing changed and why, and the last sections give the extracted figures of
the cell as signed off. Every figure says whether it comes from a hand
calculation or from a run, and every run names its command and commit.

The capacitors
--------------

Each storage capacitor is a cap_cmim of 8.05 um x 5.85 um, and the hold
capacitor one of 1.9 um x 3.3 um, turned over so that its TopMetal1 plate is
on vss and its Metal5 plate on ``vhold``. The drawing from the left edge of
the outline to the right is as follows.

=====================================  ===========  ==========================================
piece                                  width (um)   rule
=====================================  ===========  ==========================================
TopMetal1 margin to the outline        0.82         half of TM1.b, so that plates of
                                                    neighbours keep 1.64 um across the edge
storage via tab                        1.75         0.6 Metal5 beyond the MIM (MIM.c), 0.21
                                                    Metal5 space (Mn.b), 0.1 island enclosure
                                                    (TV1.c), 0.42 TopVia1 (TV1.a), 0.42
                                                    TopMetal1 enclosure (TV1.d)
storage MIM                            8.05         bound 8.07
space to the hold column               1.64         TM1.b
hold column on TopMetal1 (vss)         1.90         TopVia2 0.9 (TV2.a) with 0.5 on each side
                                                    (TV2.c), wider than TM1.a's 1.64
TopMetal1 margin to the outline        0.82         half of TM1.b
=====================================  ===========  ==========================================

The storage via reaches its plate through a TopVia1 on a Metal5 island that
lies outside the plate's own Metal5 bottom plate. The tab therefore places the
MIM's left edge 2.57 um from the outline. Vertically, A and B each keep
0.82 um to the outline and 1.64 um between their plates, so each MIM is at
most (15 - 2 x 0.82 - 1.64) / 2 = 5.86 um high. In the drawn cell a
TopMetal1 shield takes the place of the vertical margins, as the section
"The capacitors as laid out" gives it. The width left is
15 - 0.82 - 1.75 - 1.64 - 1.90 - 0.82 = 8.07 um. The decided sizes are 10 nm
and 20 nm below these bounds. The ptap ring is 0.78 um wide (ptap1), drawn
whole inside the outline, which leaves 13.44 um x 13.44 um for the devices
under the plates. The hold MIM lies in the right-hand column at 12.28 um to
14.18 um. Its Metal5 plate, on ``vhold``, reaches 0.6 um beyond it and keeps
0.46 um from the storage bottom plates and 0.22 um from the outline. The
bottom plates of A and B keep at least 0.44 um from each other and from those
of the neighbours, above the 0.24 um that M5.e asks beside lines wider than
0.39 um.

Metal coverage of the tiled cell
--------------------------------

The TopMetal2 vss plate is a strip as wide as the storage MIMs that runs the
full height of the cell, so that the strips of neighbours above and below
abut, and a bridge of 3.56 um x 3.3 um from the strip over the hold MIM, where
it lands on the TopVia2 cuts of the vss column. The table counts only the
shapes named here. Metal5 wiring that the drawing adds comes on top.

===========================================  ==========
shape, per cell                              um2
===========================================  ==========
Metal5, two bottom plates, 9.25 x 7.05 um    130.425
Metal5, two via islands, 0.62 x 0.62 um      0.769
Metal5, hold bottom plate, 3.1 x 4.5 um      13.950
TopMetal1, two plates, 8.05 x 5.85 um        94.185
TopMetal1, two via tabs, 1.75 x 1.64 um      5.740
TopMetal1, vss column, 1.9 x 13.36 um        25.384
TopMetal2, strip, 8.05 x 15 um               120.750
TopMetal2, hold bridge, 3.56 x 3.3 um        11.748
===========================================  ==========

The via tabs are as tall as TM1.a's 1.64 um, and the vss column is taken over
the full height between the margins, the most it can cover.

==========  ==========  ==========  ==================================================
layer       um2         coverage    kit limit
==========  ==========  ==========  ==================================================
Metal5      145.144     64.51 %     MFil.k, at most 75 % in every 800 um window
Metal5      145.144     64.51 %     Mn.k, at most 60 % over the chip
TopMetal1   125.309     55.69 %     TM1.c and TM1.d, 25 % to 70 % over the chip
TopMetal2   132.498     58.89 %     TM2.c and TM2.d, 25 % to 70 % over the chip
==========  ==========  ==========  ==================================================

Metal5 leaves 23.6 um2 a cell under MFil.k for wiring. The global rule Mn.k
caps Metal5 at 60 % of the chip, which the counted shapes already exceed. An
array of these cells can therefore cover only part of a chip. With the rest
of the chip at the 35 % minimum of Mn.j, the array may take at most
(60 - 35) / (64.51 - 35) = 84.7 % of the chip's area, and less once its wiring
is counted. TopMetal2 strips of neighbouring columns keep 6.95 um, above the
5 um that the recommended TM2.bR asks of lines wider than 5 um, and the
bridges come within 3.39 um of the next strip over only 3.3 um of run.

The recommended total MIM per chip, MIM.gR, is 174,800 um2. A cell holds
2 x 47.09 + 6.27 = 100.46 um2 of MIM, so MIM.gR allows at most 1,740 cells,
a square array of 41 x 41.

Capacitance from the kit's model
--------------------------------

cap_cmim in ``capacitors_mod.lib`` is a 55 mohm resistor in series with
``cmim_core``, a semiconductor capacitor with CJ = ``cap_carea`` and CJSW =
40e-18. The subcircuit passes w/sf and l/sf with sf = 1e-6, so both terms read
per um. ``cornerCAP.lib`` sets ``cap_carea`` to 1.5e-15 in ``cap_typ``,
1.1 times that in ``cap_wcs`` (ss_cold) and 0.9 times that in ``cap_bcs``
(ff_hot), and leaves CJSW alone. The value is
C = cap_carea x w x l + 2 x CJSW x (w + l). TC1 = 3.6e-6 per K moves it by
under 0.02 % over the range, which the table leaves out.

===================  ===========  ============  ===========  ==========
capacitor            tt (fF)      ss_cold (fF)  ff_hot (fF)  to first cut
===================  ===========  ============  ===========  ==========
storage 8.2 x 8.2    102.172      112.258       92.086       1
storage 8.05 x 5.85  71.751       78.815        64.687       0.702
hold 2.5 x 2.5       9.775        10.713        8.838
hold 1.9 x 3.3       9.821        10.761        8.881
===================  ===========  ============  ===========  ==========

These are hand figures. An AC run of each capacitor on the kit's card at 27 C
gives the same to the last digit shown (8.880 fF against 8.881 fF for the
hold capacitor at ff_hot).

The capacitors as laid out
--------------------------

The drawing found four things that the budget above did not count, and the
cell as signed off differs from it in its capacitors.

- The ptap1 PCells draw pSD 30 nm beyond their active, and pSD needs 0.31 um
  of space (pSD.b). The ring's active therefore keeps 0.19 um from the
  outline, so that the rings of neighbouring pixels stay apart, and 13.06 um x
  13.06 um are left inside it. Every MIM lies inside the ring's hole, as the
  project's own rule check asks.
- The cap_cmim PCell draws its TopMetal1 plate inside the MIM in steps of
  1.26 um. It draws the plate 2.52 um tall for MIMs from 2.4 um to 3.65 um
  tall and 10.08 um wide for MIMs from 10.0 um to 11.2 um wide, as the PCell
  drew it at steps of 0.05 um. The 1.64 um of TM1.b count between the
  TopMetal1 plates, not between the MIMs.
- With A's plate below B's and 1.64 um of dielectric between their thick
  TopMetal1 edges, Magic extracted 0.555 fF from one storage net to the other.
  When cell B samples, cell A's stored voltage follows B's by that share of
  Cs. On the first layout, with Mm of 0.64 um / 1.2 um and each MIM
  8.35 um x 6.15 um, the extracted gain error at ff_hot was 3.145 %, and
  2.562 % with only that capacitor taken out of the extracted netlist.
- Across the abutment, cell B's plate of one pixel faces cell A's plate of
  the pixel above. With only TM1.b between them, the two storage nets shared
  859.5 aF in Magic's extraction of the 2 x 2 array at commit d58d5f7
  (``signoff extract signoff/dual_memory.toml dual_memory_quad``, summed over
  the net pieces).

The signed-off cell therefore lays both storage MIMs across the width, 11.1 um
x 3.5 um each, one above and one below a TopMetal1 band on vss, and draws a
TopMetal1 shield on vss, 1.64 um tall (TM1.a), whole inside the outline along
its top edge. The band parts the two storage plates of a pixel and the shield
parts cell B's plate from cell A's plate of the pixel above. Each storage
plate keeps TM1.b to the band and to a shield, its own or that of the pixel
below. From the bottom edge to the top, the cell holds 1.64 um of space, cell
A's plate of 2.52 um, 1.64 um, the band of 1.76 um, 1.64 um, cell B's plate of
2.52 um, 1.64 um and the shield of 1.64 um, 15 um in all. The capacitors thus
lie about their own axis, 0.82 um below the axis of the devices, which keep
their mirror image about the cell's centre. The band's 1.76 um is what the
pitch leaves. Only at its left end, left of the plates, does the band widen to
the 1.9 um that a TopVia2 needs, and there it holds the single TopVia2 of the
TopMetal2 plate, which a TopMetal2 tab reaches.

The MIM's height of 3.5 um leaves the Metal5 plate that the PCell draws
under it 0.24 um from the hold capacitor's, the space that M5.e asks between
two lines wider than 0.39 um over a run of more than 1 um. Its width of 11.1 um
leaves the TopMetal2 plate 2.02 um from the next pixel's TopMetal2 tab,
above TM2.b's 2 um. The hold capacitor, 5.29 um x 1.18 um turned over with
its TopMetal1 plate on vss, lies inside the band. Its height is the most that
keeps its Metal5 plate on ``vhold`` 0.24 um from both storage plates, and its
width brings its area to 6.24 um2. The vss Metal5 fill left of it keeps the
same 0.24 um. One TopMetal2 plate covers all three MIMs and keeps 1 um, half of
TM2.b, to the top and bottom edges. The storage MIMs hold 38.85 um2 each,
59.4 fF at tt by the formula above, against 47.1 um2 in the budget.

Magic's extraction of the 2 x 2 array at commit dbca1d3, made the same way,
holds 36.7 aF between cell B's storage net of a pixel and cell A's of the
pixel above. Between the same cells of side-by-side pixels it holds 123.0 aF
for A and 120.6 aF for B, against 208.4 aF at d58d5f7, and between the two
storage nets of one pixel 5.3 aF. The array bench samples both pixels of a
row in the same frame, so it runs side-by-side cells only with equal signals.

``tests/test_dual_memory_quad.py`` measures the coverage of the 2 x 2 array
as the kit's density deck counts it. At commit 7bc8f60 it gave Metal5
67.5 % (MFil.k allows 75 %, Mn.k 60 % over the whole chip), TopMetal1 46.4 %
(TM1.c and TM1.d, 25 % to 70 %) and TopMetal2 65.8 % (TM2.c and TM2.d,
25 % to 70 %). With the rest of the chip at Mn.j's 35 %, an array of these
pixels may take at most (60 - 35) / (67.5 - 35) = 77 % of a chip's area
under Mn.k. A cell holds 2 x 38.85 + 6.24 = 83.9 um2 of MIM, so MIM.gR's
174,800 um2 allows 2,082 pixels, an array of 45 x 45.

Budgets at the square cell's Cs
-------------------------------

All figures in this section are hand figures. Mm's Vgs, gm, gate current and
Cgg come from a direct ngspice operating point of each size at each corner,
with the drain at 0.2 V as in the gm/ID tables, at 1.2 uA for the offset and
droop and at 1.0 uA for noise. The first cut's figures that they scale come
from ``make signoff`` at commit 8401283, as ``doc/dual_memory.rst`` gives
them. The table takes Mm of the first cut's size, 0.59 um / 1.7 um, and the
candidates' own figures follow in the next section.

=================================  ========  ========  ========  ==================================
figure                             tt        ss_cold   ff_hot    how
=================================  ========  ========  ========  ==================================
Cs                                 71.75 fF  78.81 fF  64.69 fF  the table above
Mm gm at 1.2 uA                    13.99 uS  15.86 uS  12.85 uS  operating point
Mm gate current at 1.2 uA          0.949 pA  0.373 pA  2.507 pA  operating point
age offset, gm IG 10 us / Cs       1.85 nA   0.75 nA   4.98 nA   first cut 1.30 / 0.53 / 3.50 nA
20 aF of own-clock coupling        4.68 nA   4.35 nA   5.24 nA   gm x 20 aF x vdd / Cs
coupling that costs 3 nA           12.8 aF   13.8 aF   11.4 aF   the same, solved for the coupling
kT/C of one sample, 1.0 uA         3.01 nA   2.99 nA   3.07 nA   gm sqrt(kT / Cs)
kT/C of the CDS difference         4.25 nA   4.22 nA   4.34 nA   sqrt 2 times that
noise, first cut's scaled          4.20 nA   3.52 nA   4.38 nA   3.52 / 2.95 / 3.67 nA x sqrt(C1/C)
droop, first cut's scaled          6.74 nA   2.92 nA   13.55 nA  4.73 / 2.05 / 9.52 nA x C1/C
gain error, first cut's scaled     0.551 %   1.429 %   1.676 %   0.387 / 1.003 / 1.177 % x C1/C
=================================  ========  ========  ========  ==================================

C1/C is the first cut's Cs over the square cell's at the same corner, 1.424 at
each. The hand check in ``doc/dual_memory.rst`` takes 9.75 us, the age at
the read, and adds Mm's Cgg (7.0 fF at ff_hot) to Cs. Taken that way, the
ff_hot figure with the first cut's Mm is 4.38 nA in place of 4.98 nA.

The offset budget of the plan gives 5 nA to storage leakage, 3 nA to clock
coupling and 2 nA to layout. The age term alone nearly fills the leakage share
at ff_hot with the first cut's Mm. The design row ``own_clock_coupling``
allows 20 aF, which the plan set at 3 nA for 100 fF. By the hand figure above
it costs 3.7 nA at the first cut's 92.1 fF and 5.2 nA at 64.7 fF, both at
ff_hot. To keep its 3 nA share the row would need about 11 aF. The first
cut's extracted difference is 0.03 aF, so the layout has room, but the row's
derivation no longer holds at this Cs. The common-mode charge injection, about
22 nA below the input at 1 uA in the plan's schematic run, grows to about
31 nA with 1/Cs. It cancels in the CDS difference to first order, and its
change with the current sets the gain error. Scaling the first cut's gain
error by C1/C keeps it under 2 % at every corner, with 0.32 % left at ff_hot.
The candidate runs below show that the gain error does not follow 1/Cs
closely. kT/C noise stays under the 10 nA stretch limit at every corner. The
flicker noise of a smaller Mm is not counted here. The droop at ff_hot scales
past the 10 nA stretch limit with the first cut's Mm. The same operating point
puts Mm's gate current at 2.51 pA of the first cut's 3.41 pA net storage leak
at ff_hot (9.52 nA x 92.09 fF / 12.85 uS / 20 us), so a smaller Mm takes most
of the droop back.

Candidates
----------

Each candidate is the product's netlist with only Mm (in both copiers and the
replica), the storage capacitors, the hold capacitor, the storage-side series
switch and its dummy changed. The switch and dummy are the plan's 0.3 um and
0.15 um unless the name ends in s044 or s050, for 0.44 um and 0.22 um or
0.5 um and 0.25 um. The first cut carries its own capacitors. The square
candidates carry the budget's Cs of 8.05 um x 5.85 um and the turned-over hold
capacitor of 1.9 um x 3.3 um, and the layout candidates the capacitors as laid
out at commit 1effc55, 11.46 um x 4.04 um and 5.2 um x 1.2 um. All figures in
these tables come from schematic runs of the cds and droop benches at commit
1effc55 (``make study-pitch``). The area of the first cut is the layout's,
from the sign-off run at 8401283, and that of the others the 15 um square's.

===================  ==========  ============  ==========
candidate            Mm W/L      Cs (um)       area (um2)
===================  ==========  ============  ==========
first_cut            0.59/1.7    8.2 x 8.2     376.07
square_059_170       0.59/1.7    8.05 x 5.85   225
square_050_145       0.5/1.45    8.05 x 5.85   225
square_042_120       0.42/1.2    8.05 x 5.85   225
square_045_110       0.45/1.1    8.05 x 5.85   225
square_040_100       0.4/1       8.05 x 5.85   225
square_038_110       0.38/1.1    8.05 x 5.85   225
square_035_100       0.35/1      8.05 x 5.85   225
layout_072_055       0.72/0.55   11.46 x 4.04  225
layout_069_170       0.69/1.7    11.46 x 4.04  225
layout_069_170_s044  0.69/1.7    11.46 x 4.04  225
layout_069_170_s050  0.69/1.7    11.46 x 4.04  225
===================  ==========  ============  ==========

The offset ``cds.offset_abs_na`` is in nA and its row allows 10 nA.

===================  ==========  ==========  ==========
candidate            tt          ss_cold     ff_hot
===================  ==========  ==========  ==========
first_cut            2.162       0.813       4.372
square_059_170       2.880       1.108       5.718
square_050_145       2.454       0.961       4.339
square_042_120       2.101       0.805       2.911
square_045_110       2.014       0.754       1.988
square_040_100       1.594       0.683       1.564
square_038_110       1.879       0.736       2.361
square_035_100       1.635       0.668       1.806
layout_072_055       0.538       0.442       3.445
layout_069_170       2.852       1.126       5.304
layout_069_170_s044  2.658       1.123       1.210
layout_069_170_s050  2.489       1.120       3.580
===================  ==========  ==========  ==========

The gain error ``cds.gain_error_pct`` is in % and its row allows 2 %.

===================  ==========  ==========  ==========
candidate            tt          ss_cold     ff_hot
===================  ==========  ==========  ==========
first_cut            0.138       0.601       0.950
square_059_170       0.234       0.559       1.121
square_050_145       0.218       0.629       1.176
square_042_120       0.163       0.684       1.328
square_045_110       0.063       0.476       1.707
square_040_100       0.048       0.559       1.705
square_038_110       0.021       0.753       1.322
square_035_100       0.009       0.788       1.352
layout_072_055       0.349       0.010       4.675
layout_069_170       0.243       0.338       1.513
layout_069_170_s044  0.460       0.209       1.340
layout_069_170_s050  0.532       0.152       1.342
===================  ==========  ==========  ==========

The input node's peak ``cds.iin_max_v`` is in V and its design row allows 0.75 V.

===================  ==========  ==========  ==========
candidate            tt          ss_cold     ff_hot
===================  ==========  ==========  ==========
first_cut            0.3945      0.5605      0.3404
square_059_170       0.3953      0.5605      0.3463
square_050_145       0.4006      0.5946      0.3501
square_042_120       0.4057      0.6929      0.3528
square_045_110       0.3982      0.5993      0.3458
square_040_100       0.4029      0.7011      0.3490
square_038_110       0.4099      0.8621      0.3548
square_035_100       0.4124      1.0365      0.3556
layout_072_055       0.3707      0.4959      0.3140
layout_069_170       0.3841      0.5206      0.3358
layout_069_170_s044  0.3813      0.5208      0.3342
layout_069_170_s050  0.3813      0.5206      0.3353
===================  ==========  ==========  ==========

The droop ``droop.droop_abs_na`` is in nA and its stretch row allows 10 nA.

===================  ==========  ==========  ==========
candidate            tt          ss_cold     ff_hot
===================  ==========  ==========  ==========
first_cut            4.404       1.661       8.901
square_059_170       5.929       2.263       11.587
square_050_145       5.051       1.960       8.793
square_042_120       4.119       1.640       5.887
square_045_110       3.639       1.530       4.048
square_040_100       3.285       1.390       3.079
square_038_110       3.755       1.502       4.828
square_035_100       3.369       1.368       3.663
layout_072_055       1.200       0.892       7.145
layout_069_170       5.825       2.304       10.769
layout_069_170_s044  5.332       2.293       2.552
layout_069_170_s050  5.051       2.287       7.461
===================  ==========  ==========  ==========

square_038_110 and square_035_100 miss the headroom row at ss_cold,
layout_072_055 misses the gain row at ff_hot, and square_059_170 and
layout_069_170 miss the stretch droop row at ff_hot. On the same schematic the first
cut's figures lie below its extracted ones from 8401283 (offset 2.308, 1.191
and 4.715 nA, gain error 0.387, 1.003 and 1.177 %, droop 4.73, 2.05 and
9.52 nA), so the extracted square cell should be expected above these runs.

Mm's operating point at ss_cold and 1.2 uA, and the input node's peak in the
40 samples of the mismatch bench at ss_cold, are these. The Vgs is a hand
figure from the direct operating point, without the four sigma of Vth
mismatch that the sizing rule adds. The samples come from
``signoff sim CONFIG mismatch --corner ss_cold --schematic --samples 40`` at
commit 1effc55. The other corners were not run with mismatch in this study.

==============  ====================  =================  ===========  ===========
candidate       Vgs at ss_cold (V)    age offset at      samples      greatest
                                      ff_hot, hand (nA)  over 0.75 V  (V)
==============  ====================  =================  ===========  ===========
first_cut       0.4482                3.50               7 of 40      1.441
square_059_170  0.4482                4.98               6 of 40      1.208
square_050_145  0.4567                3.96               19 of 40     2.009
square_042_120  0.4657                3.02               35 of 40     3.140
square_045_110  0.4576                2.69               21 of 40     2.278
square_040_100  0.4652                2.35               35 of 40     3.171
square_038_110  0.4718                2.67               40 of 40     3.489
square_035_100  0.4765                2.33               40 of 40     3.645
==============  ====================  =================  ===========  ===========

The layout candidates gave these at the same commit. Their Vgs and age term
come from the sizing's operating points (``python -m baymem.sizing``), whose
age term took Cs at tt of that commit's MIMs, 70.7 fF.

===================  ====================  =================  ===========  ===========
candidate            Vgs at ss_cold (V)    age offset at      samples      greatest
                                           ff_hot, hand (nA)  over 0.75 V  (V)
===================  ====================  =================  ===========  ===========
layout_072_055       0.4247                1.08               0 of 40      0.679
layout_069_170       0.4354                4.61               2 of 40      0.839
layout_069_170_s044  0.4354                4.61               2 of 40      0.842
layout_069_170_s050  0.4354                4.61               2 of 40      0.843
===================  ====================  =================  ===========  ===========

A peak above the 1.08 V supply means that the sensor stand-in, an ideal
current source, charged the input node while no switch conducted.

What limits each candidate
--------------------------

The square cell's Cs is 0.702 of the first cut's, and with the first cut's Mm
the offset at ff_hot rises from 4.38 to 5.72 nA and the droop from 8.90 to
11.59 nA on the schematic. The offset stays inside its 10 nA row, and the
droop misses its stretch row. A smaller gate of the same W/L lowers the gate
current and with it the offset and the droop, and raises Vgs at ss_cold.
0.50/1.45 and 0.42/1.2 keep the nominal input node under 0.75 V. 0.38/1.1 and
0.35/1.0 do not, and between 0.42/1.2 (Vgs 0.4657 V, node 0.693 V) and
0.38/1.1 (Vgs 0.4718 V, node 0.862 V) the node rises about 28 mV for each
millivolt of Vgs. That is the cliff of the plan, steeper here than its
10 mV a millivolt. A larger W/L at a short gate (0.45/1.1 and 0.40/1.0)
lowers the gate current at a Vgs no higher than that of 0.42/1.2, and gives
the lowest offsets that keep the nominal headroom, 1.99 and 1.56 nA at
ff_hot. It raises the gain
error at ff_hot to 1.71 %, against 1.33 % for 0.42/1.2, and the first cut's
extraction added 0.23 % to its schematic figure there. The gain error does
not fall with the larger Cs as 1/Cs would have it. From the first cut to
square_059_170 it rises by 18 % at ff_hot and falls at ss_cold.

Under mismatch none of the square candidates holds every sample of the input
node under 0.75 V at ss_cold, nor does the first cut. The count follows the
gate area more than the nominal Vgs. square_059_170 keeps the first cut's 6
to 7 failing samples while its Cs shrinks, and 0.45/1.1, whose nominal Vgs
lies within 1 mV of that of 0.50/1.45, fails as often (21 against 19) with
two thirds of its gate area. So Mm's Vth mismatch looks like the main cause,
but the runs vary every device at once, and no run here isolates it. None of
these sizes meets the sizing's headroom rule, Vgs at ss_cold plus four sigma
at most 0.45 V, since the first cut's Vgs alone is 0.448 V. The sizing meets
it with a wider Mm at each length, and the layout candidates, whose Mm of
0.69 um / 1.7 um sums to 0.4498 V, bring the count down to 2 of 40 on the
schematic, whatever the storage-side switch. Only 0.72/0.55, whose sum is
0.4495 V at a four-sigma share of 24.8 mV, holds every sample, and it misses
the gain row. No square candidate reaches 1 nA at ff_hot on the schematic
inside the nominal headroom and the gain row. layout_069_170_s044 comes
nearest at 1.21 nA.

Choice
------

The capacitors are those of the layout, 11.1 um x 3.5 um each on both sides
of the vss band and under the top edge's shield, with the hold capacitor of
5.29 um x 1.18 um inside the band, as the section "The capacitors as laid out"
gives them. The candidates of this study carried a hold capacitor of
5.2 um x 1.2 um, of the same area.

Mm is the size that ``baymem.sizing`` takes, 0.69 um / 1.7 um, and no size
reaches the 1 nA target at ff_hot. The gain row limits it. The sizing weighs
fifteen lengths from 0.25 um to 2 um, each at the narrowest width whose Vgs
at ss_cold and 1.2 uA, from a direct operating point, plus four sigma of its
Vth mismatch stays at 0.45 V or less, and the three sizes of the plan's
table. At the laid-out Cs the sizes that reach 1 nA have a length of 0.4 um
or less and a gm at ff_hot of 22 uS or more (``python -m baymem.sizing`` at
commit dbca1d3). Taken as the age offset alone would take it,
0.72 um / 0.55 um gave a gain error at ff_hot of 4.92 % on the
extracted cell of the first square layout, whose MIMs were 8.35 um x 6.15 um
one above the other (``signoff run signoff/dual_memory.toml --only spec`` on
a copy of the working tree of that time, which was not committed), and
layout_072_055 gives 4.675 % on the schematic. The sizing therefore holds
Mm's gm at ff_hot to 14 uS or less, and 0.69 um / 1.7 um is the only size
inside every limit. ``python -m baymem.sizing`` prints the whole table. Its
age term by hand is 5.5 nA at ff_hot, and the extracted cell's offset there
is 1.879 nA, as the next section shows.

The storage-side series switch is 0.44 um with a dummy of 0.22 um, in place
of the plan's 0.3 um and 0.15 um. Three widths were run on the extracted
cell, on copies of the tree of commit 29d302f with only
``STORE_SERIES`` and ``DUMMY`` set to each width, with ``signoff sim
signoff/dual_memory.toml cds --corner ff_hot`` and ``signoff sim
signoff/dual_memory.toml mismatch --corner ss_cold --samples 40``.

=========================  ====================  =======================
storage-side switch        gain error, ff_hot    samples over 0.75 V,
and dummy                  (extracted)           ss_cold (extracted)
=========================  ====================  =======================
0.3 um and 0.15 um         2.031 %, misses       0 of 40, greatest 0.651 V
0.44 um and 0.22 um        1.949 %               1 of 40, greatest 1.083 V
0.5 um and 0.25 um         2.063 %, misses       1 of 40, greatest 1.084 V
=========================  ====================  =======================

Only 0.44 um meets the gain row, and it also gives the least offset at
ff_hot, 1.589 nA extracted against 5.572 nA with the plan's switch and
3.221 nA with 0.5 um, since its charge injection offsets the age term. The
design row ``input_headroom_mismatch``
then misses by one sample in 40 at ss_cold, and stands in
``signoff/pending`` with that figure. On the schematic with the first square
layout's capacitors, in uncommitted copies of the tree, the same Mm with the
plan's switch left 2 of 40 samples over 0.75 V, and a switch of 0.6 um in
four fingers none, but at a gain error of 2.17 % at ff_hot before extraction.
One sample in 40 is a tail that these three attempts moved but did not
remove inside the gain row, and a draw of 40 does not tell 0 from 1 in 40
apart reliably. What would take it out without costing gain error, such as
a make-before-break change-over with more overlap at ss_cold, is outside this
study.

Extracted figures of the square cell
------------------------------------

The cell as signed off, with Mm of 0.69 um / 1.7 um, a storage-side switch of
0.44 um with a dummy of 0.22 um, the capacitors as laid out and the
``cascode_bias`` diode of ``doc/studies/cascode_bias.rst``, gave these
figures in ``make signoff`` at commit 9ba2fd5 on a clean tree. The first
cut's figures beside them come from ``make signoff`` at 8401283.

=================================  ========  ========  ========  ======================
row                                tt        ss_cold   ff_hot    first cut, same order
=================================  ========  ========  ========  ======================
offset (nA)                        2.937     1.500     1.879     2.308, 1.191, 4.715
gain_error (%)                     0.210     0.661     0.126     0.387, 1.003, 1.177
array_gain_error (%)               0.283     0.726     0.254     no row
input_headroom (V)                 0.384     0.517     0.326     0.447, 0.511, 0.392
input_headroom_mismatch (V)        0.396     1.060     0.336     no row
droop, stretch (nA)                6.24      3.00      3.97      4.73, 2.05, 9.52
noise, stretch (nA)                4.49      3.43      3.72      3.52, 2.95, 3.67
area_pitch15 (um2)                 225                           376.07
=================================  ========  ========  ========  ======================

The age term by hand, gm x IG x 9.75 us / (Cs + Cgg) at ff_hot and 1.2 uA with
13.68 uS, 2.383 pA, 53.6 fF at cap_bcs and 8.8 fF, is 5.09 nA, or 0.522 nA/us.
The frame_time bench measures how the extracted cell's offset grows with the
age of the first sample, 0.172 nA/us at ff_hot from its 2 us and 20 us frames,
and 0.291 and 0.126 nA/us at tt and ss_cold, in the clean spec run of
``signoff run signoff/dual_memory.toml --only faults -j 2`` at commit dbca1d3,
whose cells are those of 9ba2fd5 and whose 10 us frames gave the
frame_time_offset row of ``make signoff`` at 9ba2fd5 again. At ff_hot the net
leak of the storage node is 3.0 times smaller than Mm's gate current alone, so
another current charges the node back while it holds. By that slope, 1.67 nA
of the extracted offset of 1.879 nA at ff_hot is the age term over 9.75 us and
0.21 nA comes from the rest. The hand figure of this study therefore bounds
the age term from above at ff_hot and does not predict the cell's offset. The
droop study that follows the square cell splits the leak by mechanism.

Runs
----

Every figure above that is not a hand figure, a citation of
``doc/dual_memory.rst`` or named with another run comes from
``make study-pitch`` at commit 1effc55, on a clean tree, after
``make netlists models``. It runs
``tools/pitch_study.py all``, which changes no product file. For each
candidate it writes the product's devices, ``dual_memory.devices()``, with
the candidate's Mm, capacitors, storage-side switch and dummy through
baymem's netlist writer
into ``build/studies/pitch/candidates/NAME/netlist``, copies the other
built netlists beside it, and writes a copy of
``signoff/dual_memory.toml`` whose only change is the ``schematic`` line,
which names that folder. signoff then runs on that copy.

==========================  ===========  ===============================================
figures                     time         command, from the repository's root
==========================  ===========  ===============================================
capacitor budget, coverage  under 1 s    ``.venv/bin/python tools/pitch_study.py budget``
capacitance by ngspice      under 1 s    the same with ``capacitance``
operating points, rebudget  1 s          the same with ``rebudget``
candidate tables            104 s        the same with ``candidates``
mismatch samples            136 s        the same with ``mismatch``
==========================  ===========  ===============================================

For each candidate NAME and corner C, ``candidates`` runs
``signoff sim build/studies/pitch/candidates/NAME/dual_memory.toml cds droop
--corner C --schematic --out build/studies/pitch/candidates/NAME/C -j 1``, and
``mismatch`` runs the same configuration with ``mismatch --corner ss_cold
--schematic --samples 40``.

Both took four signoff runs at a time, one core each, while a ``make test``
ran beside them. The figures of the first eight candidates equal those of
earlier runs of the study at commits 106a889, 1563aa7 and 2f18ae9, but for
the first cut's gain error at tt and ss_cold (0.138 % and 0.601 % against
0.146 % and 0.600 %). Each study prints its lines as it goes and writes them to
``build/studies/pitch/STUDY.txt``, and each signoff run leaves its output in
the candidate's folder. ``tests/test_pitch_study.py`` checks the budget's
arithmetic and the capacitance formula against the hand figures above, and
the reading of the kit's files, of signoff's values and of a run's exit
status.
