Primitive library
=================

Baymem's primitives are the matched structures that an analog cell on SG13G2 is built from.
Each one is a Python function in ``baymem/primitives/`` that draws into a ``Drawing`` from the
kit's SG13_dev PCells and returns the boxes that you need to wire to it. Each has a signed-off
instance, a small cell of its own in ``signoff/primitives.toml``, which is clean in the kit's
full DRC deck, matched in LVS with pins and device sizes, and characterised on signoff's
extracted netlist at tt, ss_cold and ff_hot.

.. list-table:: The eight primitives
   :header-rows: 1

   * - primitive
     - what it draws
     - what its test holds
   * - ``pair_interdigitated``
     - two equal NMOS halves in one row, units ABAB...
     - unit order ABAB, equal finger counts, one source net
   * - ``pair_centroid``
     - two equal NMOS halves in two rows, ABBA over BAAB
     - centroids of A and B within 5 nm on both axes
   * - ``mirror_cascode``
     - low-voltage cascode mirror of four devices, ratio as asked
     - four devices, drawn width ratio, cascode gates on one net
   * - ``mim_pair``
     - two equal cap_cmim inside a ring of ten tied dummies
     - equal MIM areas, every dummy plate on the dummy net
   * - ``switch_dummy``
     - sampling switch of 2n fingers beside a dummy of n fingers
     - dummy exactly half the switch, keep-out windows that mirror
   * - ``ring_ptap``
     - closed p+ substrate ring around a box
     - one active loop with one hole, the box
   * - ``ring_nwell``
     - closed n-well ring with ntap around a box
     - one active loop and one NWell loop around the box
   * - ``npn_centroid``
     - nine npn13G2, one unit in the centre and eight around it
     - centroids of the unit and of the eight within 5 nm

``make layouts`` draws every signed-off instance into ``build/gds`` beside the memory cell, and
``make pictures`` writes a PNG of each layout into ``build/pictures`` with ``klayout -zz``. Look
at the picture of a primitive before you read its code.


Calling a generator
-------------------

Every generator takes the ``Drawing`` to draw into, the sized devices, the lower-left corner
in nm, the nets of its terminals and the keyword ``kit``, which must be ``"ihp-sg13g2"``. It
draws shapes tagged with their nets and returns a dict of the boxes and instances that you
wire to. The corner and every size must sit on the kit's 5 nm grid, and the rings ask for
10 nm. A generator refuses what it cannot draw with a ``ValueError`` that names the fix, so
you never get a broken device from it.

This draws an interdigitated pair, rings it and writes the GDS.

.. code-block:: python

   from baymem.devices import Mos
   from baymem.layout.drawing import Drawing
   from baymem.layout.export import write_gds
   from baymem.primitives.pair_interdigitated import pair_interdigitated
   from baymem.primitives.ring_ptap import inside_around, ring_ptap

   drawing = Drawing("my_pair")
   half = Mos("sg13_lv_nmos", w=2.0, l=0.5, fingers=4)
   nets = {"drain_a": "da", "drain_b": "db", "gate_a": "ga", "gate_b": "gb", "source": "tail"}
   pair = pair_interdigitated(drawing, half, 0, 0, nets)
   ring = ring_ptap(drawing, inside_around(pair["extent"], 600), "vss")
   write_gds(drawing.layout(), "build/scratch/my_pair.gds")

Label the ports that you want LVS to see with ``drawing.label(port, metal, box)`` on drawn
metal, as the signed-off cells in ``baymem/cells/primitives/`` do. Those cells are also the
shortest complete examples of each generator.


Matched pairs
-------------

``pair_interdigitated`` and ``pair_centroid`` draw two equal NMOS halves A and B that share
their source. A half is a ``Mos`` whose fingers are drawn in units of two fingers around one
drain strip, so its finger count must be even (a multiple of four for the common-centroid pair,
which splits each half over two rows). Because each drain strip serves the two gates beside
it, the gates read AABBAABB finger by finger and ABAB unit by unit. Every diffusion ends in a
dummy finger at each end, with its gate and both strips on the source, which LVS drops as a
shorted device. A's gate and drain leave above the row and B's below, so that the cell turned by
180 degrees shows itself with A and B exchanged.

.. list-table:: Parameters of ``pair_interdigitated`` and ``pair_centroid``
   :header-rows: 1

   * - parameter
     - meaning
   * - ``drawing``
     - the ``Drawing`` to draw into
   * - ``device``
     - one half as a ``Mos`` of sg13_lv_nmos, or the pair ``(A, B)``, which must be equal
   * - ``left``, ``bottom``
     - lower-left corner in nm
   * - ``nets``
     - ``drain_a``, ``drain_b``, ``gate_a``, ``gate_b`` and ``source``
   * - ``pattern``
     - order of the units in the (lower) row, ``"ABAB..."`` or ``"ABBA..."`` by default
   * - ``name``
     - prefix of the PCell instances
   * - ``kit``
     - ``"ihp-sg13g2"``

Both return the row boxes and ``extent``. ``pair_centroid`` also returns the Metal3 risers that
join its rows and ``center``, the common centroid. Both refuse an odd finger count, halves that
differ, a finger under 0.15 um or a gate under 0.13 um, a PMOS, and any kit but
``ihp-sg13g2``. The shared row function ``row`` in ``pair_interdigitated.py`` draws any pattern
of at most two unit names, and the mirror uses it too.


Cascode mirror
--------------

``mirror_cascode`` draws a low-voltage cascode mirror. The input current flows into the drain of
the input cascode M3, which also drives the gates of M1 and M2, so the lower drains sit a
cascode's Vgs below ``vcas`` and the output works from a few hundred millivolts. M1 and M2 are
interleaved in the lower row on shared vss sources, and M3 and M4 stand above them on their own
diffusions, since their sources differ. You give ``vcas`` from a bias that tracks the process,
as ``cascode_bias`` does for the memory.

.. list-table:: Parameters of ``mirror_cascode``
   :header-rows: 1

   * - parameter
     - meaning
   * - ``lower``, ``upper``
     - M1 and M3 as ``Mos`` of sg13_lv_nmos, each an even number of fingers
   * - ``left``, ``bottom``
     - lower-left corner in nm
   * - ``nets``
     - ``input``, ``output``, ``vcas`` and ``vss``, and optionally ``input_inner`` and ``output_inner``
   * - ``ratio``
     - whole number of output units a unit of input, 1 or more; M2 and M4 are ``ratio`` times M1 and M3
   * - ``kit``
     - ``"ihp-sg13g2"``

``mirror_devices(lower, upper, ratio, nets)`` gives the four netlist elements that match the
drawing. The generator returns both rows, the risers, the lower row's pattern and the Metal2 vss
strap, which you tie to your ground.


MIM pair
--------

``mim_pair`` draws two equal cap_cmim A and B in the middle row of a 4 x 3 array of the same
capacitor. The ten others are dummies whose Metal5 plates form one ring and whose TopMetal1
plates form another, tied together on the dummy net. The drawing is its own mirror image about
the line between A and B. A and B's bottom plates join on a Metal5 bridge between them, and
each top leaves upward on a TopMetal2 strap over the dummy above it to a TopMetal1 pad beyond
the array, where you land your via stack.

.. list-table:: Parameters of ``mim_pair``
   :header-rows: 1

   * - parameter
     - meaning
   * - ``capacitor``
     - one ``Mim`` for A, B and every dummy, MIM width and length in um
   * - ``left``, ``bottom``
     - lower-left corner of the extent in nm, on the 10 nm grid
   * - ``nets``
     - ``top_a``, ``top_b``, ``bottom`` and ``dummy``, four different nets
   * - ``kit``
     - ``"ihp-sg13g2"``

It returns the pads, the bottom bridge, the tie tabs, the MIM boxes, the instances, the axis and
the extent. It refuses a side under 1.14 um, an area under 1.3 um2 or over 5625 um2, repeated
nets, an off-grid corner and any kit but ``ihp-sg13g2``. Its tops add TopMetal2, which counts
toward the coverage of a tiled array.


Switch with dummy
-----------------

``switch_dummy`` draws the sampling switch of the memory with its half-size dummy, the dummy's
source and drain both on the storage node, and returns a keep-out window around both gates. The
memory's own layout rule check leaves that window out of its shield rule. See
``doc/dual_memory.rst`` for how the memory uses it.

.. list-table:: Parameters of ``switch_dummy``
   :header-rows: 1

   * - parameter
     - meaning
   * - ``switch``, ``dummy``
     - ``Mos`` of one model, the switch of 2n fingers and the dummy of n fingers of the same width and length
   * - ``left``, ``bottom``
     - lower-left corner in nm
   * - ``nets``
     - ``store``, ``mid``, ``clock`` (switch gate) and ``clock_n`` (dummy gate)
   * - ``side``
     - a ``Side`` that mirrors the drawing about an axis, for the second half of a mirrored cell
   * - ``window_to``
     - height up to which the keep-out window reaches, for the gate risers
   * - ``names``
     - instance names of the switch and the dummy
   * - ``kit``
     - ``"ihp-sg13g2"``


Guard rings
-----------

``ring_ptap`` and ``ring_nwell`` close a ring of four tap PCells around the box ``inner`` and
join the bars on Metal1. Give ``inner`` as a ``Box`` in nm on the 10 nm grid, most easily with
``inside_around(extent, margin)``. The ptap ring is 0.78 um wide at least. The n-well ring is
1 um wide at least (NBL.a), draws its NWell as one closed loop and needs a hole of 1.5 um a side
(NBL.b). Keep unrelated N+ active 1 um and P+ active 0.5 um from the hole's edges (NBL.e, NBL.f).

.. list-table:: Parameters of ``ring_ptap`` and ``ring_nwell``
   :header-rows: 1

   * - parameter
     - meaning
   * - ``inner``
     - the ``Box`` that the ring holds
   * - ``net``
     - the ring's net, ``vss`` or ``vdd`` by default
   * - ``width``
     - width of the tap bars in nm
   * - ``kit``
     - ``"ihp-sg13g2"``

Each returns ``outer``, ``extent`` (all that it draws), the four ``bars`` and ``pin``, a box on
the bottom bar's metal for a port label.


npn array
---------

``npn_centroid`` draws nine npn13G2 from the kit's PCell, each with one 0.9 um x 0.07 um emitter,
in a 3 x 3 array that abuts box to box. The unit in the centre stands alone and the eight around
it are joined in parallel, so the two share one centroid and form the 1:8 pair of a PTAT core.
The base is common to all nine. The substrate is left to your ptap ring.

.. list-table:: Parameters of ``npn_centroid``
   :header-rows: 1

   * - parameter
     - meaning
   * - ``left``, ``bottom``
     - lower-left corner in nm
   * - ``nets``
     - ``collector_unit``, ``collector_array``, ``base``, ``emitter_unit`` and ``emitter_array``
   * - ``device``
     - an ``Npn``; the PCell draws only the default emitter
   * - ``prefix``
     - prefix of the instance names
   * - ``kit``
     - ``"ihp-sg13g2"``


Signed-off instances
--------------------

Each cell below is built by ``baymem/cells/primitives/NAME.py`` and judged by
``signoff run signoff/primitives.toml``. A cell that holds a transistor or an npn sits in its
own ptap ring on ``vss``, which ties the substrate. The MIM pair has one too, since Magic would
otherwise hang each plate's substrate capacitance on a node that no port reaches. signoff's LVS
refuses a schematic with no device, so each ring holds one small transistor held off.

.. list-table:: Cells of ``signoff/primitives.toml``
   :header-rows: 1

   * - cell
     - ports
     - devices
   * - ``pair_interdigitated``
     - drain_a drain_b gate_a gate_b source vss
     - two halves of 4 um / 1 um, eight fingers each
   * - ``pair_centroid``
     - drain_a drain_b gate_a gate_b source vss
     - two halves of 4 um / 1 um, eight fingers each
   * - ``mirror_cascode``
     - input output vcas vss
     - 1:1, M1 and M2 1 um / 8 um, M3 and M4 8 um / 2 um
   * - ``mim_pair``
     - top_a top_b bottom vss
     - two 7 um x 7 um cap_cmim, ten dummies
   * - ``switch_dummy``
     - store mid clock clock_n vss
     - the memory's 0.3 um / 0.13 um switch of two fingers and its 0.15 um dummy
   * - ``ring_ptap``
     - vss
     - a 0.15 um / 0.13 um NMOS held off, its drain open
   * - ``ring_nwell``
     - vdd
     - a 0.15 um / 0.13 um PMOS in a tub of the ring's well, every terminal on vdd
   * - ``npn_centroid``
     - collector_unit collector_array base emitter_unit emitter_array vss
     - nine npn13G2, 1:8


Benches
-------

Five benches in ``benches/`` characterise the signed-off instances on signoff's extracted
netlist, each at tt, ss_cold and ff_hot. The pairs and the mirror are extracted with wire
resistance. The MIM pair and the npn array are extracted for capacitance only, since Magic's
resistance extraction fails or leaves terminals loose on cells with no MOS.

.. list-table:: Benches of ``signoff/primitives.toml``
   :header-rows: 1

   * - bench
     - what it does
     - figure
   * - ``pairs``
     - runs both pairs as differential pairs on a 20 uA tail, gates at 0.7 V, drains 0.3 V below vdd
     - ``imbalance_pct``, the larger magnitude of (I_A - I_B) over their mean
   * - ``mirror``
     - feeds 1 uA in, makes vcas with a 0.5 um / 8 um diode on 1 uA, sweeps the output from 0.4 V to vdd
     - ``ratio_error_pct``, the largest magnitude of Iout / Iin - 1
   * - ``mim``
     - drives each top with 1 V of AC at 1 MHz over a held bottom
     - ``ratio_error_pct``, the magnitude of (C_B - C_A) over their mean
   * - ``switch``
     - opens two switches on 100 fF from 0.4 V with 1 ns edges, the dummy's edge 0.2 ns early on one and late on the other
     - ``step_mv``, the larger magnitude of the two held-node steps
   * - ``npn``
     - forces 0.3 uA into each collector, holds both 0.1 V below vdd and lifts the array's emitter until the currents balance
     - ``dvbe_error_mv``, the magnitude of delta Vbe less kT/q ln 8

Each deck prints its figure only when the run that feeds it is sound, for example when both
halves of a pair carry their share of the tail or when a switch has really opened. Each figure
is compared at one point with a hand calculation in ``tests/test_BENCH_bench.py`` on a stand-in
of known error, so that a factor of 2 or a swapped sign would fail.


Results
-------

The figures below come from ``signoff run signoff/primitives.toml`` at commit 2da54e5 on two
cores, which took 159 s with its planted faults and mismatch samples. Every cell passed drc,
lvs and pex. The verdict was SIGNOFF OPEN, because ``npn_dvbe`` is out of reach on the kit's
npn13G2 model and stands in ``signoff/pending``.

.. list-table:: Binding rows on the extracted netlists
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - ``pair_balance``, %
     - 0.2
     - 0.0030
     - 0.0034
     - 0.0028
   * - ``mirror_ratio``, %
     - 1
     - 0.392
     - 0.304
     - 0.525
   * - ``mim_match``, %
     - 0.5
     - 0
     - 0
     - 0
   * - ``switch_residual``, mV
     - 0.5
     - 0.129
     - 0.027
     - 0.210
   * - ``npn_dvbe``, mV
     - 1
     - 1.253, not met
     - 0.697
     - 1.725, not met

All of the pairs' imbalance sits in the interdigitated pair, whose extracted source network
Magic splits a little differently on its two sides. The common-centroid pair reads about 1e-8 %.
The MIM pair reads exactly 0, because its drawing is its own mirror image and the corners carry
no random mismatch. The mirror's worst point is at an output of vdd at every corner.
``doc/studies/npn_dvbe.rst`` shows why delta Vbe stands 1.5 % to 2.9 % above kT/q ln 8 on the
kit's model whatever the bias or the unit size, and what that leaves for the temperature
monitor.

.. list-table:: Cell areas from signoff, um2
   :header-rows: 1

   * - cell
     - area
   * - ``pair_interdigitated``
     - 155.99
   * - ``pair_centroid``
     - 154.69
   * - ``mirror_cascode``
     - 876.66
   * - ``mim_pair``
     - 1176.8
   * - ``switch_dummy``
     - 29.653
   * - ``ring_ptap``
     - 18.527
   * - ``ring_nwell``
     - 41.469
   * - ``npn_centroid``
     - 544.14


Matching
--------

signoff also draws 40 mismatch samples of each matched cell at every corner from the kit's
mismatch library sections and reports the sigma of each signed figure. The specification sets no
matching limit for the primitives, so these are stretch rows that gate nothing. Each max is 1.5
times the hand Pelgrom estimate at tt for the extracted netlist, where each finger is a kit
instance with its own draw, and ``tests/test_primitive_mismatch.py`` holds each max to the
estimate it computes from the kit's model files.

.. list-table:: Mismatch sigma over 40 samples, same run
   :header-rows: 1

   * - figure
     - estimate at tt
     - tt
     - ss_cold
     - ff_hot
   * - ``pairs.inter_imbalance_pct``, %
     - 3.65
     - 3.73
     - 4.19
     - 3.47
   * - ``pairs.centroid_imbalance_pct``, %
     - 3.65
     - 3.75
     - 4.22
     - 3.46
   * - ``mirror.error_600mv_pct``, %
     - 2.01
     - 1.97
     - 2.27
     - 1.77
   * - ``mim.difference_pct``, %
     - 0.20
     - 0.176
     - 0.176
     - 0.176
   * - ``npn.dvbe_mv``, mV
     - 2.79
     - 2.55
     - 2.13
     - 2.84

Threshold mismatch sets the pairs and the mirror. A 4 um / 1 um half at 10 uA has a one-sigma
imbalance of about 3.7 %, some 18 times the systematic limit of ``pair_balance``, so size your
pair for its mismatch first. In the mirror's 0.25 um fingers the kit's fixed 4 nm width spread,
drawn once a finger, adds about 1.1 %, and wider fingers would lower it. The kit gives every
npn13G2 a 10 % area spread whatever its size, so only more unit devices lower the spread of
delta Vbe.


Size variants
-------------

Fourteen more cells of ``signoff/primitives.toml`` draw the generators at the edges of their
range, so that drc and lvs judge more than one size of each. They are built by
``baymem/cells/primitives/variants.py`` from the same cell code at other sizes, and no bench
measures them. In the run at ca56101 all fourteen passed drc, lvs and pex. The first run of the
tall n-well ring failed Cnt.b at 28 places. The tap PCell centres its cuts along a bar, so the end
cuts of a long side bar came 170 nm from the end bar's cuts. ``tap_ring`` now splits such a side
bar into two stacked PCells where that keeps the space, and the signed-off cells did not change.

.. list-table:: Size variants
   :header-rows: 1

   * - cell
     - sizes
     - extent, um
   * - ``pair_interdigitated_min``
     - 0.3 um / 0.13 um a half, two fingers
     - 7.30 x 5.01
   * - ``pair_interdigitated_long``
     - 2 um / 10 um, four fingers
     - 107.68 x 5.36
   * - ``pair_interdigitated_wide``
     - 30 um / 0.5 um, six fingers, an odd count of units
     - 16.20 x 9.86
   * - ``pair_centroid_min``
     - 0.6 um / 0.13 um, four fingers
     - 7.30 x 7.96
   * - ``pair_centroid_twelve``
     - 6 um / 0.5 um, twelve fingers, rows ABBAAB over BAABBA
     - 16.20 x 8.66
   * - ``mirror_cascode_ratio2``
     - lower 0.5 um / 1 um, upper 1 um / 0.5 um, ratio 2
     - 14.99 x 8.41
   * - ``mirror_cascode_ratio3``
     - every device 0.3 um / 0.13 um, ratio 3
     - 11.41 x 7.96
   * - ``mim_pair_min``
     - 1.14 um x 1.15 um, the least area of MIM.f
     - 18.98 x 15.81
   * - ``mim_pair_tall``
     - 3 um x 6 um
     - 22.16 x 27.60
   * - ``mim_pair_long``
     - 12 um x 5 um
     - 58.16 x 25.58
   * - ``mim_pair_wide``
     - 11 um x 11 um, plates past 10 um
     - 55.24 x 43.34
   * - ``switch_dummy_four``
     - switch of four fingers, dummy of two
     - 8.48 x 4.38
   * - ``ring_ptap_wide``
     - inside 24 um x 8 um
     - 25.62 x 9.62
   * - ``ring_nwell_tall``
     - inside 10 um x 24 um
     - 12.96 x 26.96

The pair generator does not fold a row, so a long-gate pair is one row as wide as its fingers.


Planted faults
--------------

Six faults of the generators are planted in a copy of the project by signoff's faults group, and
each must be caught. In the run above all six were caught.

.. list-table:: Planted faults of ``signoff/primitives.toml``
   :header-rows: 1

   * - fault
     - what it plants
     - caught by
   * - ``switch_dummy_off_store``
     - the dummy's strips left off the storage strap
     - ``switch_residual``
   * - ``switch_dummy_full_size``
     - the dummy drawn with the switch's two fingers
     - ``switch_residual``
   * - ``mirror_output_short``
     - the output's lower device drawn one unit short
     - ``mirror_ratio``
   * - ``pair_source_strap_cut``
     - the Metal2 source strap of a row cut at its middle
     - ``pair_balance``
   * - ``centroid_row_unexchanged``
     - the upper row of the common-centroid pair not exchanged
     - ``tests/test_pair_centroid.py``
   * - ``mim_dummy_untied``
     - the TopMetal1 ring over the dummies left out
     - ``tests/test_mim_pair.py``
