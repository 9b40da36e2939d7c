=========================
sprat design review table
=========================

This table follows every finding of the plan's design review (DR-1 to DR-8),
every case of the second review of the plan (R-1 to R-4), every finding of
the review of the plan's changes after the first cells (DR-9 to DR-13) and
every finding of the review after the adder layouts (DR-14 to DR-18) and
each finding of the project's own benches (B-1 to B-3) into the project: the failing case, its severity, the fix or the reason for none, and
the test, run or part of the plan that covers it. Rows whose part is not built
yet are also rows of ``signoff/pending``.

1. Design review findings
=========================

The findings below were raised against the plan before any design work.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Characterisation at one table a side state overruns the 60-minute CI
       limit.
     - high
     - One table an arc at the slowest side state, stop time from slew and
       load, tt and ss in CI, budgets as transient counts.
     - ``.ci/run`` prints the wall time of each stage, and ``make`` prints
       the characterisation's own. ``python -m sprat.characterise`` writes
       one table an arc and output edge on the 10 x 10 grid or the arc's own,
       ``when`` tables only where the fastest side state differs, and the
       transient count and seconds of every run into its results (README,
       section 4).
   * - DR-2
     - The full-swing bench cannot catch the mux PMOS-loss fault, because Y
       drives no gate inside the cell and inner nets cannot be probed under a
       layout fault.
     - high
     - The swing check judges every output under one sg13g2_inv_1 and every
       inner gate-driving net, and the generator labels those nets.
     - ``python -m sprat.checks labels`` (``tests/test_checks.py`` runs it
       on every cell): the layout's netlist is extracted with KLayout and
       compared with the schematic, and every label must sit on the
       schematic net of its own name, and every inner gate-driving net must
       carry one. A planted patch that writes the B_N label of
       sprat_xnor2_hyb_1 as A_N fails it. The bench and its fault are rows
       ``plan:bench:full_swing`` and ``plan:fault:mux2_pmos_loss``.
   * - DR-3
     - The full-swing bench fails a correct DCVSL cell with both rails of an
       input high.
     - medium
     - The bench drives only vectors that the cell's ``legal`` expression
       allows; the reversed-pair fault is caught by logic.
     - Not built: ``plan:cell:sprat_xor2_dcvsl_1``,
       ``plan:bench:full_swing``, ``plan:fault:dcvsl_pair_reversed``.
   * - DR-4
     - Sign-off's 1.35x capacitance and energy comparisons cannot serve
       pass-through pins.
     - high
     - Characterise as sign-off defines; where its comparison cannot serve, a
       'tool:' row says what was seen and the study's driver-side figures
       stand in.
     - Pass-through pins are characterised as sign-off defines capacitance
       and energy. Its arcs check passed every capacitance and energy item of
       the five cells at tt and ss (``signoff run``, README section 4), so no
       'tool:' row stands. The pin capacitance is the mean over side states
       (sprat_mux2_tg_1 D0 4.4 fF at tt, where sign-off's states give 2.1 to
       6.8 fF). The study bench still reports the drivers' energy and charge
       into every pin (``doc/study.rst``, section 4).
   * - DR-5
     - Eight pass-gate carry stages miss the 5 ns window at ss.
     - medium
     - At most four transmission gates in series; a restoring tile at least
       every fourth stage of sprat_rca8.
     - Not built: ``plan:macro:sprat_rca8``.
   * - DR-6
     - A failed measurement inside an ngspice ``.control`` loop passes
       silently.
     - medium
     - Windows from slew and load, one tagged line a point, a missing or
       unparsed value fails, a test plants a short window.
     - The characteriser sizes each window from its probe, prints one tagged
       line a point and fails on a missing, repeated, short or unparsed line,
       and on a supply that has not settled before the last tenth of the
       window (``tests/test_characterise.py``, which plants a 40 ps window on
       the mirror adder's CO into 0.3 pF). The shared runner
       ``sprat/spice.py`` fails on a missing or unparsed figure
       (``tests/test_spice.py``).
   * - DR-7
     - No single Metal2 track grid holds the pins (tech LEF 0.48 um against
       the flow's 0.42 um).
     - low
     - Pins follow the tech LEF's 0.48 um grid; the block makes its tracks
       from the tech LEF.
     - ``tests/test_checks.py``: every signal pin of every LEF holds a Via1
       Metal1 landing centred on a 0.48 um grid line. The block makes its
       tracks with ``make_tracks`` from the tech LEF's pitches
       (``block/sprat_block.tcl``), and its router reached every pin of the
       five cells (``block/README.md``).
   * - DR-8
     - The dual-rail XOR's energy leaves out making its complements.
     - low
     - Each complement is made by one sg13g2_inv_1 from the true driver and
       counted as the cell's energy.
     - The study bench is built, but makes no complements yet; they come with
       the first dual-rail cell (``plan:bench:study_dual_rail``).

2. Second review of the plan
============================

Each case below was simulated once at schematic level with the kit's PSP
models, inputs driven through sg13g2_inv_1 pairs, by ``python -m
sprat.review`` at commit b05dc25 (decks in ``benches/review``). All four
cases held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Id
     - Case
     - What the bench showed (tt unless stated)
     - Fix
   * - R-1
     - In sprat_fa_hyb_1 the sum mux hangs S's load on H, which also selects
       the carry mux, so B to CO slows with the load on S and no table shows
       it.
     - B to CO took 133 ps with 1 fF on S and 410 ps with 0.3 pF. With the
       sum mux on swapped data and an inverter at S, it took 112 ps for both
       loads.
     - The adder's description carries the rule that S must not load H or
       H_N (``plan:cell:sprat_fa_hyb_1``).
   * - R-2
     - Tables at the slowest side state credit hold checks with the slow
       delay.
     - A rise to CO rise took 198 ps with B = 1, CI = 0 and 30 ps with B = 0,
       CI = 1 (319 and 50 ps at ss).
     - Each arc also gets its fastest side state under a ``when`` condition
       (``python -m sprat.characterise``; the slowest and fastest states are
       picked in both orders in ``tests/test_characterise.py``).
   * - R-3
     - A full-swing check that visits each vector once, in Gray order, passes
       an adder whose carry gate from A has no PMOS.
     - In Gray order CO ended every vector at a rail or above it (1.264 V at
       111 and 110, held by charge). The single step 100 to 110 left CO at
       0.797 V, 34 % short of VDD (0.701 V and 35 % at ss).
     - The bench judges the end of every ordered pair of legal vectors
       (``plan:bench:full_swing``). A floating output can sit a few percent
       above VDD, so the limit is taken as a shortfall from the expected
       rail.
   * - R-4
     - Chained pass-through cells are slower than their summed Liberty
       delays, and nothing stops synthesis from chaining them.
     - Four sprat_mux2_tg_1 chained through D0 took 203 ps (rise) and 170 ps
       (fall), against 106 and 107 ps for four single stages.
     - The pass-through cells carry ``dont_use`` in both Liberty files, and
       their datasheets give the real over summed delay. The restoring
       version sprat_fa_hyb_2 and the macro are not built
       (``plan:view:pass_through``, ``plan:macro:sprat_rca8``).

3. Review of the changes after the first cells
==============================================

The findings below were raised against the plan after the first two cells and
a first study run, and worked on schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - One pass stage driven by a restoring output is not modelled by
       Liberty either (sprat_mux2_tg_1 D0 behind an sg13g2_inv_1 pair: real
       over summed delay 1.26 at 10 fF, 1.99 at 300 fF).
     - high
     - Pass-through cells are ``dont_use`` and their datasheets give the
       ratio; only restoring cells go to synthesis; the block's timing is not
       signed off by Liberty alone.
     - The Liberty of sprat_mux2_tg_1, sprat_xnor2_hyb_1 and sprat_fa_hyb_1
       carries ``dont_use : true``, written from the pass-through outputs of
       each cell record (``tests/test_liberty.py``). The study bench reports
       the drivers' charge into every pin of every cell
       (``doc/study.rst``), which stands in for Liberty's pin capacitance at
       pass-through pins. Each pass-through datasheet gives the ratio behind
       one sg13g2_inv_1 at 10, 100 and 300 fF (``python -m sprat.passthrough
       --corner tt``): 1.44 to 2.03 for the mux, 1.01 to 1.35 for A and 1.19
       to 1.23 for CI of the hybrid adder, and 0.95 to 1.00 for A of the
       XNOR, whose slowest table already covers it. The block check (``python -m
       sprat.block``, ``tests/test_block.py``) holds the routed block to the
       rule that every pass-through input is driven by a restoring output.
   * - DR-10
     - The macro's characterisation overruns the budget, and a side-state
       probe over 2^16 states cannot run.
     - high
     - Side states from analysis, 3 x 3 tables, the macro's times measured
       before its configuration joins CI.
     - Not built: ``plan:macro:sprat_rca8``.
   * - DR-11
     - Every ordered pair of vectors cannot cover the macro, and the leaf
       full-swing budget was short.
     - high
     - The macro takes a stated sequence; the leaf bench is budgeted for tt
       and ss inside the sign-off row.
     - Not built: ``plan:bench:full_swing`` and ``plan:macro:sprat_rca8``.
   * - DR-12
     - Sign-off cannot judge a separate macro Liberty under the locked
       corners.
     - medium
     - The macro gets a configuration of its own, with its own limits and
       Liberty files, and ``vectors`` for the edges that sampling misses.
     - Not built: ``plan:macro:sprat_rca8``.
   * - DR-13
     - The area bound of 50.8 um2 fails a cell equal to the kit composite.
     - low
     - The bound is 50.8032 um2, and 13 sites are the aim.
     - ``tests/test_study.py`` computes the kit composite's area from the
       kit's LEF (sg13g2_and2_1, sg13g2_a21o_1 and two sg13g2_xor2_1) and
       holds the locked goal equal to it. The layout of sprat_fa_hyb_1 is
       13 sites (47.174 um2), and sign-off's ``goals`` item passes.

4. Review of the changes after the adder layouts
================================================

The findings below were raised against the plan after the three adders were
drawn and extracted, and checked by the reviewer with the built project.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - CI on 2 cores runs past 60 minutes: the study ran twice, a layout
       frontier is about 125 core-minutes, and ``os.cpu_count()`` ignores
       ``taskset``.
     - high
     - The study runs in CI only as sign-off's bench, ``make study`` and
       ``make sizing`` stay outside CI, and every pool follows
       ``os.sched_getaffinity``.
     - ``make`` builds no study (Makefile), and ``.ci/run`` calls ``make``
       and ``make test`` only. ``sprat.spice.workers`` reads the affinity,
       and ``tests/test_sizing.py`` and ``tests/test_study.py`` hold the
       search's and the study's pools to it with a machine that reports 64
       cores. The CI stage times are in the closing note of each issue.
   * - DR-15
     - No rule when no candidate meets the delay row, so the search returns
       no pick.
     - high
     - A further written batch extends the list; an adder that cannot reach
       the limit keeps its fastest candidate below the kit's energy and the
       delay row stays pending.
     - ``sprat.sizing.choose`` takes the least-energy candidate within the
       kit composite's delay, else the fastest below its energy
       (``tests/test_sizing.py``, both orders, and a candidate above the
       kit's energy is never taken). Batch 2 of the hybrid adder held no
       candidate within the limit, so batch 3 was written and run; neither
       reached it, and sprat_fa_hyb_1 keeps hyb22-dcdace with
       ``sprat:spec:hybrid_delay`` pending (``doc/study.rst``, section 3).
   * - DR-16
     - One stripe instance checks one rail kind over about a third of the
       cell, and nothing in the project catches a cell's Metal2 under the
       grid's via stacks.
     - medium
     - A template row holds the band, a project check holds every cell's
       GDS to it at all three rails over the whole width, and the block
       places each Metal2 cell under a VSS and a VDD stripe.
     - The row ``metal2_rail_band`` (0.355 um) is derived by
       ``python -m sprat.template`` from the platform's ``pdn.tcl`` and the
       tech LEF. ``python -m sprat.checks rail-band`` runs in ``make`` on
       every cell, and ``tests/test_rail_band.py`` holds a shape 5 nm
       inside the band to a failure and one on its edge to a pass at each
       rail, with a missing row, table or layout failing. ``make block``
       finds the Metal2 cells from their layouts, fixes
       ``stripe_vss_CELL`` and ``stripe_vdd_CELL`` under the stripes, and
       ``python -m sprat.block --def`` confirms each stack over its
       instance (``tests/test_block.py``); sign-off's ``routed`` item judges
       the block.
   * - DR-17
     - Per-cell swing rows leave later cells unjudged, and a carry mux
       without its PMOS would pass.
     - medium
     - One locked row ``swing`` on the worst shortfall over all library
       cells; the bench fails when a cell prints no figure.
     - Not built: ``sprat:spec:swing``, ``plan:bench:full_swing`` and
       ``plan:fault:mux2_pmos_loss``.
   * - DR-18
     - The search and the locked rows tested delay differently, so a
       candidate could pass one and fail the other.
     - low
     - One function computes the locked figure, the larger of worst S over
       the kit's worst S and worst CO over the kit's worst CO, and both the
       search and the study call it.
     - ``sprat.study.delay_figure``, called by ``sprat.sizing.choose`` and by
       the study's post step that prints ``hybrid_delay_ratio`` and
       ``mirror_delay_ratio``. ``tests/test_study.py`` holds it with S and
       CO in both orders, just past and at the bar, and with missing or
       garbled figures; ``tests/test_sizing.py`` holds the search to it
       with a candidate whose CO alone is past the kit's.

5. Findings of the project's benches
====================================

The findings below were shown by benches of the project before their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - sprat_xnor2_hyb_1 B to Y fall, tt, 2507 ps, 64.8 fF: the table held
       A = 1, where A = 0 is 13 % slower.
     - high
     - Every side state is swept on the full grid.
     - Row ``side_states``.
   * - B-2
     - sprat_xnor2_hyb_1 B to Y fall when !A, tt, 1418 ps, 32.9 fF: the
       3 x 3 table gave 308 ps against 427 ps.
     - high
     - ``when`` tables on the full grid, six index points added.
     - Row ``between_points``.
   * - B-3
     - sprat_ha_1 B to S fall, tt, 1885 ps, 2.25 fF: the table gave 134.9 ps,
       the states 84.8 and 243.1 ps.
     - high
     - Tables without ``when`` hold the largest transition; sprat_fa_hyb_1 A
       to CO adds six index points.
     - Row ``between_points``.

6. Figure checks
================

The review's figures were compared once with a second source by the slow tests
in ``tests/test_review.py``. The case 2 delay of 29.5 ps was computed again in
Python from the waveforms of a second run of the same circuit and agreed
within 0.001 ps. The case 3 level of 0.797 V lies 12 % below VDD less the
threshold of a single sg13_lv_nmos source follower (0.909 V), which the test
bounds at 25 % because CO is still charging when the vector ends.
