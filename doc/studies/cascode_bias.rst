Cascode bias study
==================

Each copier of ``dual_memory`` holds its sample on the gate of the memory
transistor Mm, under a cascode Mc whose gate is the line ``vcas``. One
``cascode_bias`` per column makes ``vcas``: a diode-connected sg13_lv_nmos fed
1.1 uA from the supply. This study sets the size of that diode. It measures
the extracted cell's CDS gain error against an ideal ``vcas`` at each corner,
measures the diode's ``vcas`` over a grid of sizes, and takes the length
whose ``vcas`` follows the cell's needs over the corners. Every figure below
comes from one run, ``make study-cascode-bias`` at commit dbca1d3 on a clean
tree, except the array figure under "Choice", which names its own run. The
section "Runs" gives the study's commands.

What vcas does
--------------

Mc holds Mm's drain at ``vcas`` less Mc's own Vgs, at the same current,
whether the cell samples or is read. While the cell samples, the sampling
switch joins the drain node D above Mc to Mm's gate, so D sits at Mm's Vgs.
While it is read, D sits on the column at ``vref``, 0.40 V. Without Mc,
Mm's drain would move between those two voltages and the CDS gain error would
be gds/gm of Mm, which the plan puts at 1.6 % to 4 % for this kit's LV NMOS.

``vcas`` must therefore leave room for two devices below D. Mm needs its
saturation voltage at its drain, and Mc needs its own between its source and
D. At ff_hot, D is lowest while the cell samples, at Mm's Vgs of about
0.32 V (the input node, which follows D while the cell samples, peaks at
0.320 V to 0.330 V there in the runs below). Both transistors then share
about 0.32 V, so ``vcas`` has a narrow window. At ss_cold, Mm's Vgs is larger
and the window lies higher.

The cell against an ideal vcas
------------------------------

The study's copy of the ``cds`` bench replaces ``Xbias`` and its current
source by a voltage source on ``vcas`` and runs on the extracted cell. The
table gives the signed gain error, the fitted CDS slope less 1, in percent.
The row ``gain_error`` takes its magnitude, at most 2 %.

=========  =========  =========  =========
vcas (V)   tt         ss_cold    ff_hot
=========  =========  =========  =========
0.40                             +1.706
0.41                             +1.258
0.42                             +0.732
0.43                             +0.187
0.44                             -0.352
0.45                             -0.832
0.46       +0.127                -1.256
0.47                             -1.589
0.48       +0.029                -1.912
0.49                             -2.187
0.50       -0.163                -2.430
0.52       -0.276
0.54       -0.347     -1.497
0.56       -0.371     -0.952
0.58       -0.499     -0.717
0.60       -0.610     -0.630
0.62                  -0.600
0.64                  -0.588
0.66                  -0.585
=========  =========  =========  =========

At ff_hot the error crosses zero at 0.4335 V, by linear interpolation between
0.43 V and 0.44 V, and falls by 0.54 % for each 10 mV there. By the same
interpolation it reaches -2 % at 0.483 V. At ss_cold it flattens near
-0.59 % above 0.62 V and grows fast below 0.58 V, to -1.50 % at 0.54 V. The
study therefore asks for ``vcas`` at 0.58 V or more at ss_cold, and as near
the zero as it can get at ff_hot. The offset at equal input stays between
1.4 nA and 3.1 nA and the input node under 0.39 V at tt and ff_hot and under
0.53 V at ss_cold at every point, far inside their rows of 10 nA and 0.75 V.

The diode grid
--------------

The cell thus wants ``vcas`` to rise by at least 0.147 V, from the zero at
ff_hot to 0.58 V at ss_cold. The grid runs an operating point of each diode at 1.1 uA on the
schematic at each corner. The span is ``vcas`` at ss_cold less that at
ff_hot.

===============================  ========  ========  ========  ========
diode (fingers x W / L)          tt (V)    ss_cold   ff_hot    span
===============================  ========  ========  ========  ========
old, 1 x 0.5 um / 8 um           0.5268    0.5656    0.4863    0.0794
1 x 0.15 um / 2 um               0.5095    0.5948    0.4273    0.1676
1 x 0.15 um / 4.6 um             0.6468    0.7112    0.5802    0.1310
2 x 0.15 um / 3 um               0.4582    0.5447    0.3751    0.1696
2 x 0.15 um / 4 um               0.4932    0.5738    0.4145    0.1593
2 x 0.15 um / 4.2 um             0.4997    0.5793    0.4218    0.1575
2 x 0.15 um / 4.4 um             0.5061    0.5847    0.4290    0.1557
2 x 0.15 um / 4.6 um             0.5124    0.5900    0.4361    0.1540
2 x 0.15 um / 4.8 um             0.5186    0.5952    0.4430    0.1523
2 x 0.15 um / 5 um               0.5247    0.6004    0.4497    0.1506
2 x 0.15 um / 6 um               0.5536    0.6249    0.4819    0.1430
2 x 0.15 um / 8 um               0.6058    0.6696    0.5397    0.1299
===============================  ========  ========  ========  ========

The old diode spans only 0.079 V where the cell asks for 0.147 V or more. At
0.486 V it puts the ff_hot error at -2.09 % on the curve above, past the
row's 2 %. Fingers of the kit's narrowest width span 0.10 V to 0.20 V over
the grid, more the shorter they are, and two fingers span more than one of
the same length. Against the old diode, the wider span of 2 x 0.15 um /
4.6 um is not a change of inversion level, since the two have nearly the
same gm/ID (6.0 and 6.1 per V at tt, 5.6 and 5.6 at ff_hot). It comes from the model's threshold, which for
0.15 um fingers falls to 0.074 V at ff_hot against 0.130 V for the 0.5 um
device, while the two sit at 0.280 V and 0.272 V at ss_cold. The file
``build/studies/cascode_bias/grid.txt`` holds every length from 1 um to 8 um
with one and two fingers, each with its gm/ID and threshold.

Choice
------

The diode is two fingers of 0.15 um with the length of the grid whose ``vcas``
at ff_hot lies nearest the zero, provided that ``vcas`` at ss_cold is 0.58 V
or more. ``tools/cascode_bias_study.py`` fails if that length misses the
ss_cold limit, if two lengths tie or if the ff_hot curve crosses zero other
than once. The rule takes 4.6 um, the size in ``baymem/sizing/memory.py``
(``CASCODE_BIAS_DIODE``).

=========  ===========  ====================  ======================
corner     vcas (V)     gain error on the     gain error, cds bench
                        ideal curve           with the diode
=========  ===========  ====================  ======================
tt         0.5124       0.233 %               0.210 %
ss_cold    0.5900       0.673 %               0.661 %
ff_hot     0.4361       0.139 %               0.126 %
=========  ===========  ====================  ======================

The last column is the product's own ``cds`` bench, with ``cascode_bias`` at
1.1 uA, on the extracted cell. Its offsets are 2.937, 1.500 and 1.879 nA
and its input node peaks at 0.384, 0.517 and 0.326 V. Its gain errors agree
with the row ``gain_error`` of ``make signoff`` at commit 9ba2fd5 to the five
digits that ``doc/dual_memory_datasheet.rst`` gives. The old diode gives
0.300 %, 0.885 % and 2.085 % on the ideal curves.

``vcas`` at ff_hot lies 2.6 mV above the zero. A step of 0.2 um in length
moves it by about 7 mV, so 4.4 um lies 4.5 mV below the zero and 4.8 um
9.5 mV above it. ``vcas`` at ss_cold lies 10 mV over the 0.58 V limit, and
the ff_hot error would reach 2 % only some 47 mV higher. The smallest margin
to the gain row is at ss_cold, 1.3 %. The study runs the single cell only.
In the extracted 2 x 2 array with the same diode, where each pixel holds
beside neighbours that resample, ``make signoff`` at commit 9ba2fd5 gave
0.726 % for the worst pixel at ss_cold in the row ``array_gain_error``,
1.27 % under its limit. The study does not cover the diode's own mismatch,
which moves ``vcas`` of a whole column at once, nor the diode's layout.

Runs
----

``make study-cascode-bias`` at commit dbca1d3, on a clean tree, runs
``tools/cascode_bias_study.py all``, which changes no product file. It
writes ``build/studies/cascode_bias/cascode_bias.toml``, whose library,
models and simulator option ``gmin=1e-15`` are those of
``signoff/dual_memory.toml`` and whose two benches are the study's, a grid
deck and edited copies of ``benches/cds.sp`` and
``benches/nominal_frame.inc`` that drive ``vcas`` from a source set with
signoff's ``--at``.

======  =====  ====================================================================
part    time   command, from the repository's root
======  =====  ====================================================================
grid    1 s    ``signoff sim build/studies/cascode_bias/cascode_bias.toml grid
               --corner tt,ss_cold,ff_hot --schematic -j 1``
cell    438 s  ``signoff sim build/studies/cascode_bias/cascode_bias.toml cds_vcas
               --corner C --at vcasv=V1,V2,... -j 1``, one run for each corner
choice  58 s   reads the runs above, then ``signoff sim signoff/dual_memory.toml
               cds --corner C -j 1`` for each corner
======  =====  ====================================================================

Each run takes one core, and the study runs two at a time, on a machine that
other runs shared, so the times are rough. Each part prints its lines as it
goes and writes them to ``build/studies/cascode_bias/PART.txt``,
with the commit and every command. Each signoff run writes into its own
folder under ``build/studies/cascode_bias`` through ``--out``, which the
commands above leave out. ``tests/test_cascode_bias_study.py``
checks how the tool reads the runs' figures, finds the zero and picks the
length.
