Design review
=============

This table holds the findings of the design review of the plan, R1 to R9,
and of the review of the benches as they landed, B1 to B5, each with the case
that failed, its severity, the fix that went into the design and the tests
and signoff items that cover it. Use it to find the check that guards a
finding before you change the part it concerns. The rows were written from
the reviews' reports, and no run was made for this page. The few figures in
the B rows are the review's own. The figures of the cell as it stands are in
``doc/dual_memory.rst``.

Each cover is named in literal text. A path names a file, ``path::name`` a
test in it, ``spec:``, ``bench:`` and ``fault:`` an entry of
``signoff/dual_memory.toml`` or of the limits it includes, and ``make``
a target of the Makefile. ``tests/test_design_review.py`` reads this table
and fails when a row names no cover or a cover that does not exist.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the 10 us frame one sample is read a frame later than the other.
       With a single plain sampling switch, the drain node falls to ground
       during the hold, and the switch's off current and the gate current of
       Mm drain the storage node over that frame, most at ff and 60 C. The
       offset, the CDS gain error and the mismatch then lie far beyond their
       limits. A bench that held both cells for the same short time would have
       passed.
     - critical
     - The sampling switch is a T-switch. While the cell holds, Sk ties its
       midpoint to ``vhold``, so the switch on the storage side sees almost no
       voltage. Mm is drawn with a quarter of the first cut's gate area. The
       offset, gain and mismatch rows run on the nominal frame, and the
       mismatch row runs at all three corners. The cell as built differs from
       the plan in two ways, which the next section explains.
     - ``spec:offset`` and ``spec:gain_error`` (``bench:cds``) and
       ``spec:offset_sigma`` (``bench:mismatch``, 40 seeds at each corner),
       all on the nominal frame and the extracted netlist at tt, ss_cold and
       ff_hot. ``tests/test_netlist.py::test_t_switch_midpoint_is_vhold``
       holds the T-switch, and
       ``tests/test_sizing.py::test_memory_meets_its_requirements`` the
       size of Mm.
   * - R2
     - The plan's droop allowance was wrong by a factor of 1000, and its
       budget left out the gate current of Mm. The droop row would have
       failed at the typical corner whatever the switch.
     - major
     - The budget is corrected. The sizing tables carry gate current per
       area, and sizing treats it as a constraint.
     - ``tests/test_sizing.py::test_memory_meets_its_requirements`` holds
       Mm's gate current at ff_hot. The stretch row ``spec:droop``
       (``bench:droop``) measures the droop after 20 us in each cell.
   * - R3
     - A horizontal clock line is its own mirror image. In a plainly
       mirrored cell, A's own clocks and B's own clocks lie on different
       tracks, so each cell's own edges couple differently into its storage
       node, and the difference appears as offset.
     - major
     - The first cut crossed each pair of own clocks over on Metal3 at the
       mirror axis and at the pixel edge. The square cell of the 15 um pitch
       stacks cell B over cell A as its image about the horizontal axis, so
       each cell's clocks run on rows of its own half that are images of
       the other cell's, and no crossover is needed. A design row holds the
       signed own-clock coupling difference at 20 aF or less.
     - ``tests/test_dual_memory_layout.py::test_each_cell_has_its_own_clocks_on_its_rows``
       holds the rows. The design row ``spec:own_clock_coupling``
       (``bench:coupling``) holds the difference at 20 aF on the extracted
       netlist, and ``tests/test_coupling.py`` tests its arithmetic.
   * - R4
     - The shield rule asked for a grounded neighbour on both sides of every
       clock segment near a storage net. The dummy's gate lies between two
       diffusions of the storage net and the switch's gate sits right beside
       it, so the rule would fail every correct layout.
     - major
     - The rule applies layer by layer, outside keep-out windows that the
       ``switch_dummy`` primitive declares around its own gates. The A and B
       windows are exact images of each other. The planted shield fault
       removes a Metal2 shield inside the checked zone.
     - ``tests/test_switch_dummy.py::test_windows_mirror_exactly`` holds the
       windows. ``make check-structure`` runs the rule, with its tests in
       ``tests/test_structure.py``, and ``fault:shield_missing`` plants the
       shield fault. That fault is not caught, because no clock of this
       layout lies within 2 um of a storage net outside the windows, so no
       shield lies in the checked zone. It stands in ``signoff/pending``.
   * - R5
     - Two planted faults were to be caught by figures read at the storage
       node. Under a layout fault a bench may probe only nets labelled in the
       top cell, so those runs would be void, and a void run catches nothing.
     - major
     - Every figure that a fault relies on is measured at the ports.
       ``tau_ratio`` comes from the held-current errors after 15 ns and 30 ns
       sampling windows. Figures of inner nodes go in a separate deck that no
       fault depends on.
     - ``bench:cds`` and ``bench:settling`` measure at the ports only, and
       the design row ``spec:tau_balance`` holds ``tau_ratio`` between 0.9
       and 1.1. ``fault:cap_halved`` and ``fault:dummy_removed`` are caught by
       port figures.
   * - R6
     - At ss, -20 C and 1.08 V a narrow input switch saturates at the pixel
       current. The input node sits at the supply and overshoots above it
       at the change-over between ``in_x`` and ``park``, which leaves the
       sensor no headroom. signoff does not check voltages across devices.
     - major
     - Si and the park switch are 1.2 um wide, and ``park`` overlaps each
       ``in_x`` by 3 ns, make before break. The cds bench prints
       ``iin_max_v``, and a design row holds it at 0.75 V or less.
     - ``tests/test_netlist.py::test_input_and_park_switches_are_wide``
       holds the switch widths, and the design row ``spec:input_headroom``
       holds ``iin_max_v`` at 0.75 V at every corner on the extracted
       netlist.
   * - R7
     - The extraction cross-check compared only the total storage-node
       capacitance of klayout-pex and Magic. The clock couplings that matter
       are a small part of that total, so a coupling table wrong by a factor
       of 2 would have passed.
     - major
     - Each clock-to-storage entry above 5 aF is compared between the two
       extractors within a factor of 1.5, and a missing entry or an unparsed
       line fails. One drawn test structure is compared with a hand
       calculation within 30 %.
     - The design row ``spec:extraction_agreement`` (``bench:crosscheck``)
       compares klayout-pex with Magic entry by entry, and
       ``tests/test_crosscheck.py`` tests the comparison and the drawn
       structure against its hand calculation.
   * - R8
     - With the read order fixed while the sampling order changes, the two
       holds differ by another 500 ns in one order, which adds offset at ff
       and 60 C.
     - minor
     - Reads follow the sampling order, as in the references.
     - ``bench:cds``, whose reads follow the sampling order, and
       ``tests/test_netlist.py::test_cds_takes_the_larger_order``, which
       runs it on ideal stand-ins in both orders.
   * - R9
     - The plan sized three fault re-runs where it listed five, and gave no
       time for CI, so a run over the limit would have gone unseen.
     - minor
     - Each fault names one row or one command. The time of each signoff
       run is printed, and all runs together must stay under 30 minutes on
       two cores.
     - ``.ci/run`` prints the time of each signoff run through ``make test``.
       The six faults ``fault:dummy_removed``, ``fault:cap_halved``,
       ``fault:clocks_exchanged``, ``fault:ring_segment_missing``,
       ``fault:shield_missing`` and ``fault:shield_plate_missing`` each name
       one row or one command.
   * - B1
     - The droop bench held 1.0 uA with the input unchanged, so the replica
       held ``vhold`` exactly at the stored gate voltage and the
       storage-side series switch had no voltage across it. In a frame a
       cell holds while the input moves to the other end of its range. A
       cell holding 1.2 uA while the input fell to 1.0 uA drooped 9.52 nA at
       ff_hot and 4.73 nA at tt, against the 5.81 nA and 3.13 nA reported.
     - major
     - The droop is the worst of both cells holding 1.0 uA while the input
       rises to 1.2 uA, and holding 1.2 uA while it falls to 1.0 uA. The
       first read of each cell comes before the input moves, so the figure
       also holds the step that the moving ``vhold`` couples onto the
       storage node.
     - The stretch row ``spec:droop`` (``bench:droop``) at every corner, and
       ``tests/test_bench_decks.py::test_droop_takes_the_worse_end_of_the_range``,
       which gives the deck known drifts toward the input on ideal
       stand-ins and checks that it picks the worse end in both orders.
   * - B2
     - The offset at equal input was taken only at 1.0 uA. At 1.2 uA it was
       2.31 nA at tt and 4.72 nA at ff_hot, against 1.89 nA and 3.04 nA,
       because Mm's gate current and gm both rise with the held current.
       The plan's hand figure of the gate current's share took the gate
       current at 1.2 uA and set it beside the offset simulated at 1.0 uA.
     - major
     - The cds bench runs its equal-input frames at 1.0 uA and 1.2 uA in
       both sampling orders and reports the worst of the four with its
       level. The Monte Carlo runs the mismatch deck at 1.2 uA, where the
       systematic offset is larger at every corner. The noise deck also runs
       at 1.2 uA, where gm is largest. Every hand figure states its current
       and stands beside a simulated figure at the same current.
     - ``spec:offset`` (``bench:cds``) and ``spec:offset_sigma``
       (``bench:mismatch``) at every corner.
       ``tests/test_netlist.py::test_cds_arithmetic_on_known_cells`` checks
       that the deck picks the worse level in both orders.
       ``tests/test_sizing.py::test_gate_current_share_at_both_ends_of_the_range``
       and ``tests/test_noise.py::test_sizing_against_kt_over_c`` take their
       hand figures at a stated current.
   * - B3
     - The frame bench ran the sensor stand-in at 1.0 uA, where the largest
       pixel current is 1.2 uA. It reported 1.11 uA against about 1.32 uA by
       hand at the top of the range.
     - minor
     - The frame bench runs the sensor at 1.2 uA, and its hand sum is taken
       at the same current.
     - ``spec:supply`` (``bench:frame``) at every corner, and
       ``tests/test_bench_decks.py::test_frame_matches_hand_sum_on_the_cell``,
       which holds the transistor cell at tt to the hand sum at 1.2 uA.
   * - B4
     - The only shield fault removed a Metal2 ``vss`` row that the shield
       rule does not guard, since no clock of the first cut comes within
       2 um of a storage net. The fault was not caught, and the rule check
       held no shield that the cell has.
     - major
     - The rule check also holds every storage and hold capacitor wholly
       under TopMetal2 on ``vss``. A second fault removes that plate over
       cell B's storage capacitor. The first fault stays as a listed miss,
       because a failing case is never swapped for one that passes.
     - ``make check-structure``, ``fault:shield_plate_missing``,
       ``tests/test_structure.py::test_shield_plate_fault_is_caught`` and
       the drawn cases of the plate rule in ``tests/test_structure.py``.
       ``fault:shield_missing`` and
       ``tests/test_structure.py::test_shield_fault_is_caught`` stay open as
       a listed miss.
   * - B5
     - Plates of vertically adjacent pixels faced across the abutment. Inner
       pixels read 3.0 % gain error at ff_hot.
     - critical
     - A TopMetal1 ``vss`` shield along the top edge, and a ``vcas`` that
       tracks the gain zero.
     - ``spec:array_gain_error`` (``bench:array``)

The review also found that the clock-exchange fault must exchange ``in``,
``samp`` and ``samp_n`` of the two cells together. Exchanging ``samp``
alone leaves a cell's input switch driving a node where its current has no
path, the run crashes, and a crash is no catch. ``fault:clocks_exchanged``
exchanges all three.

Changes from the plan found by simulation
-----------------------------------------

The schematic runs of the cds and settling benches, made with ``signoff sim
... --schematic`` while the cell was first built, showed two misses in the
plan's circuit. Neither was fixed by easing a limit.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Change
     - Failing case
     - What the cell does instead
   * - No hold switch Sk. The T-switch midpoint is the ``vhold`` net itself.
     - With Sk on ``samp_n``, ``vhold`` floats on its hold capacitor while a
       cell samples and sags about 150 mV at ff_hot. Sk closes on the edge on
       which Ss1 opens, so the storage node is briefly pulled toward the low
       ``vhold``. The settling error at ff_hot was 2.90 %, against 0.5 %.
     - The sampling cell drives ``vhold`` to its own gate voltage through Ss1
       and Ss2, and the replica holds it there while both cells hold. The
       midpoint therefore sits at the sampling voltage during every hold, as
       R1 asks, and the settling error fell to about 0.001 %.
   * - Mm is 0.59 um / 1.7 um instead of 0.5 um / 2 um. The runs were made at
       0.6 um / 1.7 um, and the sizing code, which holds Mm's gate at 0.45 V
       or less at ss_cold and 1.2 uA, gives 0.59 um.
     - At ss_cold and 1.2 uA the gate of a 0.5 um / 2 um Mm sits near
       0.47 V, above the 0.45 V that the NMOS switches need. The input switch
       then dropped 145 mV and ``iin`` reached 0.752 V, against 0.75 V.
     - The gate sits lower at the slow corner and ``iin`` peaked near 0.56 V
       on the schematic. The price is a narrower cascode window at ff_hot,
       where the CDS gain error rose to about 0.95 % on the schematic against
       2 %.
   * - On the square cell of the 15 um pitch, Mm is 0.69 um / 1.7 um. The
       sizing adds four sigma of Vth mismatch to the headroom, as the plan
       now asks, and bounds gm at ff_hot to 14 uS.
     - The sizes that reach the 1 nA age offset at ff_hot have a gm of
       20 uS or more, and 0.72 um / 0.55 um gave a gain error of 4.92 % at
       ff_hot on an extracted square cell, against 2 %.
     - The offset at ff_hot is 1.589 nA and the gain error 1.949 %,
       extracted (``doc/studies/pitch.rst``).
   * - On the square cell, the storage-side series switch is 0.44 um with a
       dummy of 0.22 um, against the plan's 0.3 um and 0.15 um.
     - With the plan's switch and the sizing's Mm, the extracted gain error at
       ff_hot was 2.031 %, and with 0.5 um it was 2.063 %.
     - The gain error is 1.949 %. One of the 40 mismatch samples at ss_cold
       still leaves the input node above 0.75 V, a row that stands in
       ``signoff/pending``.

The plan also gives Mm's gate voltage as 0.32 to 0.44 V over the corners. The
kit's models put the first-cut Mm at 0.46 V at ss_cold and 1.1 uA, so that
range does not hold, and the sizing code carries the headroom rule instead.

TopMetal2 over the storage plates
---------------------------------

This case came from a second reading of the plan (issue 7, case 1). The
storage node is the top plate of each capacitor, on TopMetal1. The grounded
Metal5 plate shields it only from wires below. A TopMetal2 wire that the chip
team routes over the cell would couple into one storage node, and a signal
edge between the two samples would then read as offset. A cell extracted
alone shows none of this.

The case held. One ngspice run of the cds deck at tt on the schematic of
commit c5f913f, with 0.2 fF added from ``store_a`` to a node that steps by
1.2 V at 6 us, between the two samples, gave an offset of -25.0 nA with A
sampled first, against -1.6 nA in the other order and a limit of 10 nA.
That run was made once for this page and is not part of the benches.

The fix is a TopMetal2 plate on ``vss`` over both capacitors and the hold
capacitor, drawn inside the cell, so the extraction sees it and no wire of
the chip team can run on TopMetal2 over the plates. The plate reaches
``vss`` through a TopMetal1 island above each storage plate, mirrored, so
both plates see the same neighbours. ``tests/test_dual_memory_layout.py``
checks that the plate covers every MIM and lies on ``vss``, and the
extraction in ``signoff run signoff/dual_memory.toml`` includes it. The LEF
of a later step must show TopMetal2 as taken over the whole cell.
