npn delta Vbe study
===================

``npn_centroid`` holds nine npn13G2 of one emitter each (Nx = 1) in a 3 x 3
array. The unit sits in the middle and the eight around it run in parallel,
all nine share one base, and a ptap ring on ``vss`` ties the substrate. The
``npn`` bench forces 0.3 uA into each collector, holds both collectors 0.1 V
below vdd, grounds the unit's emitter and lifts the array's emitter until the
currents balance, so the array's emitter stands at delta Vbe. Row
``npn_dvbe`` of ``signoff/primitives.limits.toml`` asks that delta Vbe differ
from kT/q ln 8 by at most 1 mV at every corner. This study shows why the kit's
model keeps the cell above that limit at tt and ff_hot, and what the excess
means for the temperature monitor.

The full sign-off run of ``signoff/primitives.toml`` at commit 6b657e7 passes
DRC and LVS on all eight primitives and gives the figures below for this cell
on the extracted netlist.

=======  ======  ==============  ============  =========
corner   temp    delta Vbe (mV)  kT/q ln 8     error
=======  ======  ==============  ============  =========
tt       27 C    55.038          53.785 mV     1.253 mV
ss_cold  -20 C   46.059          45.363 mV     0.697 mV
ff_hot   60 C    61.423          59.698 mV     1.725 mV
=======  ======  ==============  ============  =========

The model
---------

npn13G2 is a VBIC subcircuit (level 9) in ``sg13g2_hbt_mod.lib``, measured at
27 C, with self-heating on (``selft = 1``). The sections ``hbt_typ``,
``hbt_wcs`` and ``hbt_bcs`` of ``cornerHBT.lib`` scale only cje, cjc, cjcp,
is, ibei, re, rcx, rbx and tf. The saturation current, for one, is scaled by
0.74 at wcs and by 1.26 at bcs. The emission coefficient nf = 1.018, its slope
tnf = 1.5e-4 per K, the reverse Early voltage ver = 5.3 V and the junction
shape are the same in all three. The error is therefore nearly independent of
process. At 27 C the three sections give 1.253, 1.256 and 1.250 mV
(``tools/npn_study.py sweep``).

At 0.3 uA the transistor is far below its knee (ikf is 2.25 mA), so the
collector current is IS exp(Vbe / nf(T) Vt) / q1, with
q1 = 1 + qbe / ver + qbc / vef and nf(T) = nf (1 + tnf (T - 300.15 K)).
qbe is the normalised emitter depletion charge,
pe / (1 - me) (1 - (1 - Vbe / pe)^(1 - me)), with pe mapped to temperature by
VBIC (0.952 V at -20 C, 0.920 V at 27 C, 0.896 V at 60 C, from
``tools/npn_study.py hand``). Both collectors sit at one voltage and share the
base, so qbc is equal in the unit and the array.
At equal collector currents the unit runs at eight times the current density,
and

    delta Vbe = nf(T) Vt (ln 8 + ln (q1 unit / q1 array))

The error has two shares. The emission share is (nf(T) - 1) Vt ln 8. The
Early share is nf(T) Vt ln (q1 unit / q1 array), which is positive because the
unit's higher Vbe holds more emitter charge. The hand figures come from
``tools/npn_study.py hand``, which reads the card's parameters and takes Vbe
from the bench run on the kit's card. The simulated shares come from
``tools/npn_study.py shares``, which runs the bench on edited copies of the
kit's card. The simulated emission share is the figure with ver = 1e6 less
the figure with nf = 1, tnf = 0 and ver = 1e6. The simulated Early share is
the kit's figure less the figure with ver = 1e6.

=======  ========  ==============  ==============  ==============  ==============  =========
corner   nf(T)     emission, hand  emission, sim   Early, hand     Early, sim      sum, hand
=======  ========  ==============  ==============  ==============  ==============  =========
tt       1.018000  0.968 mV        0.969 mV        0.278 mV        0.278 mV        1.246 mV
ss_cold  1.010823  0.491 mV        0.491 mV        0.197 mV        0.196 mV        0.688 mV
ff_hot   1.023039  1.375 mV        1.376 mV        0.345 mV        0.344 mV        1.720 mV
=======  ========  ==============  ==============  ==============  ==============  =========

The hand sum falls short of the bench by 0.005 to 0.009 mV. With both terms
ideal the card leaves 0.0065, 0.0091 and 0.0044 mV, the same size. That rest
holds the drops on the base and emitter resistances and self-heating, which
by itself lowers the figure by 0.004 to 0.006 mV at 0.3 uA (the rows without
self-heating in ``tools/npn_study.py shares``).

Attempts
--------

Each attempt changes how the array is biased or built. Attempts 1 and 2 run
through ``signoff sim signoff/primitives.toml npn --corner C`` on the
extracted netlist, with the ``--at`` override given. Attempt 3 needs a device
that the cell does not draw, so it runs in ``tools/npn_study.py unit``. That
deck is ``benches/npn.sp`` on the extracted array with every device's Nx
raised, on the kit's card at each corner's hbt section. The PCell accepts Nx
up to 10, but no layout of such an array exists, so attempt 3 has no DRC or
LVS. On the unchanged cell the study's deck gives the sign-off figures to four
digits. For Vcb = 0 the headroom is vdd less the bench's Vbe at each corner
(0.56656 V at tt, 0.36985 V at ss_cold, 0.74417 V at ff_hot, printed by
``tools/npn_study.py hand``). The study's deck with both collectors held at
the base (``tools/npn_study.py collector``) gives the same figures.

=========================  =============  =========  =========  =========  ============================
attempt                    condition      tt (mV)    ss_cold    ff_hot     ``--at`` or study
=========================  =============  =========  =========  =========  ============================
as drawn                   0.3 uA, 0.1 V  1.253      0.697      1.725      none
1 branch current           30 nA          1.258      0.695      1.737      ``bias=30n``
1 branch current           0.1 uA         1.251      0.692      1.725      ``bias=0.1u``
1 branch current           1 uA           1.268      0.718      1.733      ``bias=1u``
1 branch current           3 uA           1.311      0.780      1.760      ``bias=3u``
2 collector condition      Vcb = 0        1.254      0.697      1.725      ``headroom=`` vdd - Vbe
2 collector condition      0.6 V          1.254      0.698      1.725      ``headroom=0.6``
3 larger unit              Nx = 2         1.249      0.692      1.722      ``npn_study.py unit``
3 larger unit              Nx = 4         1.247      0.689      1.721      ``npn_study.py unit``
3 larger unit              Nx = 10        1.246      0.687      1.720      ``npn_study.py unit``
3 larger unit              Nx = 10, 3 uA  1.251      0.695      1.722      ``npn_study.py unit``
=========================  =============  =========  =========  =========  ============================

Above 0.3 uA the figure rises mostly with the drop on the unit's emitter
resistance, 28.5 ohm at tt, which gives about 0.075 mV at 3 uA by hand
(``tools/npn_study.py hand``). The rise below 0.1 uA comes from ngspice's
default gmin of 1e-12 S across each junction. With gmin = 1e-15 S
(``tools/npn_study.py gmin``) the figures at 30 nA are 1.244, 0.686 and 1.719
mV, the lowest of the study, and those at 0.3 uA move by under 0.002 mV. The
collector voltage moves the figure by under 0.001 mV because qbc is common to
both sides. A larger Nx lowers the current density and Vbe, which lowers the
figure by 0.005 to 0.010 mV. The PCell's emitter length le changes nothing in
simulation, because the card scales only with Nx. The best sign-off figures
are 1.251 mV at tt and 0.692 mV at ss_cold (both at 0.1 uA) and 1.725 mV at
ff_hot (as drawn). At ngspice's default gmin the best recorded figures are
those of Nx = 10 in the study's deck, 1.246, 0.687 and 1.720 mV.

What limits the figure
----------------------

The emission share is nf(T) - 1 times the ideal voltage, and no bias, collector
condition or unit size changes nf. At ff_hot it is 1.375 mV by itself. At tt
it is 0.968 mV, and the Early share adds about 0.27 mV at any current or
unit size tried here. Only ss_cold, where nf(T) has fallen to 1.0108, meets the
row. The row is out of reach on this model while it compares with ln 8, so it
stays on the pending list, printed as unmet with its best figure.

A designer would take the excess out in the trim by using an effective ratio
in place of 8. With N = 8^1.0233 = 8.397, set by the tt figure at 27 C, the
``tools/npn_study.py sweep`` runs leave -0.363 mV at -20 C and +0.337 mV at 60
C. Each hbt section, trimmed at its own 27 C figure (N from 8.396 to 8.398),
leaves the same within 0.001 mV. This is analysis only, because the row's
definition fixes ln 8.

The temperature monitor
-----------------------

The monitor's PTAT current is delta Vbe over the rppd resistor, and its
one-point trim at 27 C divides out any gain error that is proportional to
absolute temperature. The constant part of nf and most of the Early share are
of that kind. The slope tnf is not. The table gives the gain delta Vbe / (Vt
ln 8) from the ``tools/npn_study.py sweep`` runs (tt process) and the
temperature left after the trim, T (gain(T) / gain(27 C) - 1). The ss and ff
processes give the same within 0.01 K.

======  ========  ======================
temp    gain      left after trim at 27 C
======  ========  ======================
-20 C   1.015296  -1.98 K
0 C     1.018696  -1.23 K
27 C    1.023296  0
45 C    1.026370  +0.96 K
60 C    1.028935  +1.84 K
======  ========  ======================

The slope alone gives T tnf (T - 300.15 K), which is -1.78 K at -20 C and
+1.65 K at 60 C. The Early share adds about 0.2 K at each end. That is nearly
the whole 2 C of the ``tempsense_error`` stretch row before the resistor's
curvature, the base currents, the mirror and the memory take their share.
Since the curve does not move with process, you can carry it in the
conversion as the plan carries rppd's TC1 and TC2. The correction then rests
on the card's tnf, and the card's header names 27 C as its measurement
temperature.

Runs
----

Every figure above was run on the cells and benches of commit 6b657e7, after
``make netlists layouts``. The study's own decks come from
``tools/npn_study.py``, which this study adds and which changes no cell or
bench. From the repository's root, ``make study-npn`` extracts the array with
``signoff extract signoff/primitives.toml npn_centroid`` and then runs
``tools/npn_study.py all``. The sign-off figures and attempts 1 and 2 come
from signoff itself and are not part of that target.

==========================  =========  ========================================
figures                     time       command, from the repository's root
==========================  =========  ========================================
sign-off table, as drawn    38 s       ``taskset -c 5 signoff run signoff/primitives.toml -j 1``
attempts 1 and 2            under 3 s  ``taskset -c 5 signoff sim signoff/primitives.toml npn --corner C --at NAME=VALUE -j 1``
no operating point at 60 C  5 s        the same with ``--corner ss_cold --at temp=60``
shares, by simulation       under 1 s  ``taskset -c 5 .venv/bin/python tools/npn_study.py shares``
shares by hand, Vbe, re     under 1 s  the same with ``hand``
attempt 3                   under 1 s  the same with ``unit``
collector on the base       under 1 s  the same with ``collector``
gmin                        under 1 s  the same with ``gmin``
trim and monitor            under 1 s  the same with ``sweep``
==========================  =========  ========================================

The sign-off run is the whole of ``signoff/primitives.toml`` on one core.
``tools/npn_study.py all`` takes under 3 s on one core for its 81 runs. Each
study prints its lines as it goes and writes them to
``build/studies/npn_dvbe/STUDY.txt``. Each run has its own folder
``build/studies/npn_dvbe/STUDY/CASE_CORNER`` with the deck, ngspice's log and
the study's card, a copy of the kit's npn13G2 from ``sg13g2_hbt_mod.lib``
renamed to ``npn13g2_study`` and edited there at run time.

The study's deck is ``benches/npn.sp`` after the hbt section of
``cornerHBT.lib``, the temperature and vdd of the corner, which the tool reads
from ``signoff/primitives.limits.toml``. It holds the extracted array from
``build/extracted/npn_centroid.spice`` with each npn13g2 replaced by the
study's device, and the tool refuses an extraction older than the layout.
The study's decks add nodesets on the base, the array's emitter and every
thermal node, which the bench does not have.

At ss and 60 C the bench finds no operating point through signoff
(``--corner ss_cold --at temp=60``), because the self-heating temperature
meets NaN in the first Newton steps and gmin and source stepping then fail.
This is a finding on the bench, which holds no nodesets. The study's deck,
with its nodesets, gives 1.730 mV there (``tools/npn_study.py sweep``, hbt_wcs
at 60 C).
