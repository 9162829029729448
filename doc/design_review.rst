Design review
=============

The plan was reviewed before any cell was drawn, by reviewers who saw only
the specification and the plan and worked concrete cases through it. Each
row below is a fault that they could show, with the change made to the plan
and what covers it. Rows whose part is not built yet name the step that will
add the test, and say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The macro's tree row mirrored about VSS keeps its NWell 2.52 um from
       the slice row and holds no tie, so its PMOS break LU.a and float.
     - high
     - The tree row is mirrored about VDD and shares the slice row's NWell.
       Each row carries a TAP at every slice pitch.
     - Not yet run. Step 5 adds ``signoff`` drc and lvs of both macros and a
       tiler test of the TAP spacing.
   * - R2
     - Magic grows pSD only inside each cell, so two abutted cells with
       different PMOS tops leave a pSD gap of 0.18 um (pSD.b).
     - high
     - A fixed pSD band from y = 1.26 to 3.14 is set as a mask hint in every
       cell. TAP cuts it only over its well tie.
     - ``signoff`` abutment of every pair and flip, run in this step; the
       test ``template-2.1``.
   * - R3
     - A routed block drawn before the dynamic cells cannot use every row
       cell, so the routed check can never pass from step 4 on.
     - high
     - The block uses every row cell and gains one dual-rail slice when the
       dynamic cells land.
     - Not yet run. Step 3 adds the routed block.
   * - R4
     - Without a foot a block keeps evaluating while PC_N is low, overwrites
       data its successor still holds, and powers up with 11 on its rails.
     - high
     - An NMOS foot on PC_N under each tree. PRE stays high at power-up until
       DONE is low.
     - Not yet run. Steps 4 and 6 add the cells and the functional bench
       with early operands and a cold start.
   * - R5
     - The leaf cells were modelled as plain functions of the operands,
       without the hold until PRE rises and without operand-to-rail arcs.
     - high
     - Functions gated by precharge for the states that ``signoff`` walks,
       a Verilog model that holds, and operand-to-rail arcs.
     - Not yet run. Steps 4 to 6.
   * - R6
     - A 7 x 7 macro Liberty with ``reset`` in the ngspice loop cannot finish
       in the CI budget on 2 cores.
     - high
     - ``alter`` loops without ``reset``, a small index for macros, arcs
       measured together, and a measured budget.
     - The characteriser loops with ``alter`` and never ``reset``, and
       its two corners of the template cells took 44.8 s on two cores (the
       flow notes). The macro part is not yet run.
   * - R7
     - The skew margin compared a 25 ps gate delay with a 200 ps evaluation
       spread that the staggered operands cause by themselves.
     - medium
     - Skew is the spread of the precharged nodes' rise after one PRE edge,
       with operands switching together. The evaluation spread gates
       nothing.
     - Not yet run. Step 7.
   * - R8
     - The droop limit used only the inverter's switching point, while the
       completion NAND2 with both inputs falling switches higher.
     - medium
     - The threshold is the higher of the two switching points in the same
       sample.
     - Not yet run. Step 7, with a DC sweep of both switching points.
   * - R9
     - A pSD band ending at y = 3.02 encloses a PMOS gate reaching 2.74 by
       only 0.28 um (pSD.i).
     - medium
     - The band reaches y = 3.14.
     - ``signoff`` drc of each cell, run in this step.
   * - R10
     - With 0.31 um rails a Via1 landing on Metal1 track 1 or 6 is 0.16 um
       from the rail (M1.b).
     - medium
     - Rails are 0.26 um wide, and tracks 1 and 6 carry no long run beside
       a rail.
     - Tests ``template-1.1`` to ``template-1.4`` (Magic DRC of a landing on
       tracks 1 and 6, 0.01 um nearer the rail, and with 0.31 um rails).
   * - R11
     - A tapcell distance of 35 um leaves the top row of an odd row count
       with ties 70 um apart (LU.a).
     - medium
     - Tapcell distance 18 um.
     - ``signoff`` drc of the routed block, 11 rows, in every run: LU.a
       and LU.b pass (``doc/block.rst``).
   * - R12
     - Magic 8.3.629 saves the pSD mask hint as an empty string, so a cell
       judged from its .mag loses the band.
     - high
     - The layout view is the GDS written in the cell script's own session.
       Anything that assembles cells reads that GDS.
     - ``signoff`` with ``layout = "build/gds/{cell}.gds"``; the tests
       ``template-2.1`` and ``template-2.3`` (a GDS written from the reloaded
       .mag has no band).
   * - R13
     - A TAP drawn with ``ntap`` and ``ptap`` also writes nBuLay and
       Substrate and breaks NBL.b, NBL.c and NBL.f.
     - medium
     - Ties use ``nsd`` with ``nsc`` and ``psd`` with ``psc``.
     - ``signoff`` drc of TAP alone and in the abutment rows, run in this
       step.
   * - R14
     - The datasheets took each cell's area from ``signoff``'s report,
       which does not exist yet when they are built on a clean clone.
     - high
     - The area is the Liberty ``area``, which ``signoff``'s liberty check
       holds equal to the layout.
     - ``signoff`` rebuilt of ``doc/datasheets`` and ``doc/library.rst`` in
       the clean-clone CI run of this step, and the test ``datasheet-1.1``
       (a missing Liberty file fails).
   * - R15
     - The kit's typical Liberty is 10 to 14 % slower than ngspice on its
       extracted sg13g2_inv_1 at one point, the reference median bar is
       10 %, and in kind ``models`` a miss cannot be pending.
     - high
     - Measure first; on a miss, leave the part out and list it with the
       measured figure. The input edge is never fitted to the kit's tables.
     - ``signoff run signoff/kitref.toml`` in CI: the median is 3.09 %, so
       no corner is left out. Four kit arcs missed the arcs check between
       grid points; they are left out of the library that it reads and
       listed in ``signoff/pending`` with their figures.
   * - R16
     - The two-core CI estimate was over 60 minutes before the kit cells,
       their ``signoff`` run and the TAP fault were counted.
     - high
     - Kit cells at the typical corner only; the TAP fault re-streams the
       GDS rather than routing again; each step measured.
     - The timed clean-clone CI runs on two cores in ``doc/flow.rst``: the
       whole CI of commit 35d1a7d in 20 min 26 s, the kit cells in 6 min
       4 s and their ``signoff`` run in 7.6 s. The TAP fault comes with
       step 3.
   * - R17
     - The one-point check of the datasheets compared sg13g2_a21oi_1 A1 to
       Y fall with the kit's Liberty, where the right value is 9.8 % off and
       a swapped edge only 12.6 %.
     - medium
     - At sg13g2_nand4_1 A to Y, one ngspice run for each edge is compared
       with the printed kit figures within 5 %, and the printed ratio with
       their quotient.
     - The tests ``datasheet-4.1`` to ``datasheet-4.3``, which run on each
       build (258.5 and 122.4 ps in ngspice, against the printed 258.5 and
       122.4 ps).
   * - R18
     - The routed check needs every row cell in the block, and CSA_SUM_X1
       and CSA_CARRY_X1 have no layout until step 4. Removing the whole
       routed row at step 3 makes the run fail, and a TAP fault against
       the whole check has no passing item to turn.
     - medium
     - The row is narrowed to the items of the two dynamic cells. The DRC
       and LVS items must pass, and the TAP fault names the LVS item.
     - ``signoff run signoff/stageslice.toml --only routed -v``: 16 of 18
       items pass, the two open ones are ``stageslice:routed:CSA_SUM_X1``
       and ``stageslice:routed:CSA_CARRY_X1``; the TAP fault is caught by
       ``routed:lvs`` in every run.
   * - R19
     - The C-element's fall-back Liberty form, a latch with enable
       (A & B) | (!A & !B) and data A, makes A both its data and its enable,
       so its setup and hold would be taken against itself.
     - medium
     - No latch fall-back. C2_X1 ships with a ``statetable`` on the internal
       node IQ and positive-unate arcs from A and B.
     - ``signoff`` logic, liberty and arcs of C2_X1 at both corners, which
       read the statetable form and pass in this step's run, and the hold
       run of ``char/char.tcl``, which walks every held state of the
       extracted C2_X1 at both corners on each build. The tests
       ``char-9.11`` and ``char-9.12`` run it on a C-element drawn by hand
       and on an AND gate in its place, which must fail.
   * - R20
     - A random layout-fault draw left three faults in TAP that no check of
       the cells catches: its substrate-tie Metal1 removed, its well-tie
       Metal1 removed, and its P+ tie diffusion removed.
     - low
     - Each stands in ``signoff/pending`` as a project row with that
       reason. The substrate-tie cut is planted against the routed block in
       step 3, and the other two are tried there once, in a copy, and their
       rows go only if caught.
     - The substrate-tie cut is ``tests/faults/tap_substrate_tie_cut.patch``,
       caught by ``routed:lvs`` in every run. The other two were tried
       once in a copy, and the routed LVS caught both (``doc/block.rst``),
       so the three rows have left ``signoff/pending``.
   * - R21
     - The characteriser stepped at 1 ps at every load up to 11.25 fF, and at
       every load of the fastest slew, over the whole window with its quiet
       tail. New light-load points would have cost about 44 % more CPU, and
       the dynamic cells, at about 13 times an inverter for each point,
       would not fit the CI budget.
     - high
     - The step is a twentieth of the output edge expected at each point,
       ngspice's truncation tolerance is tightened, and each run stops once
       the output has settled, with the static currents after the edge
       from an operating point. The dynamic cells' own budget (10 minutes
       on 2 cores) comes with step 4.
     - One arc on the 8 x 9 grid against one on the 7 x 7 grid: INV_X1 A
       2.3 s against 7.9 s, NOR4_X1 A 8.6 s against 30.6 s, and the whole
       characterisation 13.8 against 39.4 min of CPU
       (``doc/characterisation.rst``); the 2-core clean-clone CI time in
       ``doc/flow.rst``. CSA_CARRY_X1 characterised in 3 min 52 s on two
       cores, on its own index and expected edge; CSA_SUM_X1 follows.
   * - R22
     - A ``models`` configuration that lists only the cells with arcs fails
       its liberty check, so the tie, tap and fill cells cannot be left out,
       and in kind ``models`` a miss between grid points cannot be pending.
     - medium
     - ``signoff/models.toml`` lists every cell of the library, TAP and the
       fills with the rails bench from ``signoff/rails.toml``, which the
       library's configuration includes too. The grid gained points until
       no table misses, so no cell is left out of a judged copy. Steps 4a
       and 4b add their cells.
     - ``signoff run signoff/models.toml`` in ``make check`` on each
       landing: SIGNOFF PASS, 661 of 661 arcs items, 92 of 92 liberty
       items, in this change's run.
   * - R23
     - A plain operating point of a dynamic block with PC_N high and the
       tree off settles with both rails high, the forbidden state, so
       leakage read there was 2.2 times low at typ, and a ``.nodeset`` did
       not hold at the slow corner. Any deck that holds PC_N high as a
       static level measures a state that the cell never reaches.
     - medium
     - Every deck of the dynamic kind starts with PC_N low and the operands
       at their levels, then raises PC_N, and leakage is read at the end of
       a 2 us transient with the outputs judged at both ends. If
       ``signoff`` reads another state, the item becomes a 'tool:' row with
       what was seen.
     - The tests ``dynamic-3.1`` (every edge deck starts with PC_N low),
       ``dynamic-5.2`` (the spacer-state leakage deck starts and ends with
       both rails low, on the schematic netlist), ``dynamic-5.4`` (the same
       on the extracted cell at both corners) and ``dynamic-5.3`` (a plain
       operating point of the cell with S at the spacer and C_T, D_F high
       puts both rails high). ``signoff``'s logic and arcs checks pass
       CSA_CARRY_X1 at both corners. Its leakage check notes that it leaves
       out the states whose operating point it loses, and compared two of
       three at slow_1p08V_125C; as no item fails, there is no 'tool:' row.
       The first decks read leakage after 2 us, which at typ was 32 % high
       in one state against ``signoff``'s operating point; the decks now
       settle for 200 us (``doc/characterisation.rst``).
   * - R24
     - The characteriser let PC_N fall before the tree had discharged, so
       slow precharge arcs read up to 7 % fast.
     - high
     - PC_N falls 3 ns plus 30 ns for each pF after its rise.
     - Test ``leaf-9.6`` on every landing.
   * - R25
     - The leaf figures are of the bench's word, not the cell's margins:
       FTF then FTT with S last leaves 63 mV of droop margin at typ, 56 at
       slow.
     - medium
     - The datasheet names both words.
     - A ``signoff/pending`` row.

Second review
-------------

A second reading of the plan raised four more cases. The parts they touch
are not built yet, so each was checked with the shortest schematic
simulation that could show it (``benches/review``, results in ``doc/review_cases.rst``, one CSA_SUM_X1 block with
the kit's estimated junctions, no wiring and no mismatch). All four held. The
rules that they add are written into the plan of the dynamic cells, the
macro and the benches (``doc/dynamic.rst``), and each stands in
``signoff/pending`` until its part is built and its test runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - After a word has evaluated and the operands return to the spacer,
       a fallen node has no keeper, because its PMOS keeper is off. Leakage
       lifts it to the inverter's switching point in 29 us at the slow
       corner (166 us at typ), the keeper completes the flip, and the pair
       reads 00 before PRE rises.
     - high
     - A hold NMOS per node, from the node to the foot's drain, gated by its
       output rail. At 0.15/0.13 um it held every corner, and it costs 18 %
       of the precharge time at typ.
     - ``benches/review/case1_*.sp`` (schematic), and on the extracted
       CSA_CARRY_X1 the leaf bench's row ``carry_hold`` on every landing:
       548 mV below the lower switching point after 100 us at
       slow_1p08V_125C. CSA_SUM_X1 follows in step 4b, and the functional
       bench gains a hold of 100 us at the slow corner in step 6.
   * - S2
     - DONE is taken ahead of the output inverters. With 0.3 pF on one rail
       an X1 inverter crosses half supply 1.40 ns after D, while DONE after
       NAND2, NAND4 and NOR4 rises 1.03 ns earlier, and at reset it falls
       0.83 ns before the rail.
     - high
     - A max_capacitance on the result rails at which DONE follows them on
       both edges at both corners, output inverters sized for it, and the
       functional bench run at that load. In the schematic DONE follows up
       to 25 fF with an X1 inverter and 50 fF with an X2.
     - ``benches/review/case2_*.sp`` (schematic), and on the extracted
       CSA_CARRY_X1, with 23.4 fF on each rail, the leaf bench's rows
       ``carry_done_rise`` and ``carry_done_fall`` on every landing (DONE
       after the rail by 69.0 and 16.2 ps at typ, 116.1 and 29.2 ps at
       slow in the leaf bench's word). CSA_SUM_X1 follows in step 4b, the
       loaded functional runs in step 6.
   * - S3
     - The macro's Liberty has no arcs from PRE falling. With operands valid
       before PRE falls, static timing reports the outputs about 2 ns too
       early and never times the path from PRE.
     - high
     - Arcs from PRE falling to every result rail rising and to DONE rising,
       characterised with the operands already valid, and from PC_N rising
       in the leaf cells.
     - CSA_CARRY_X1's PC_N arcs in both edges, held to ngspice by
       ``signoff``'s arcs check at both corners on every landing. The
       macro's PRE arcs come with step 5.
   * - S4
     - A two-word Monte Carlo transient whose PRE rises with operands still
       valid recharges the tree's inner nodes (0.33 V and 0.17 V), and word
       two droops only 0.014 V instead of 0.169 V.
     - medium
     - The transient runs word one, spacer, PRE pulse, word two with droop
       measured, then a final PRE rise with operands valid for skew, and
       checks that the inner nodes are near 0 V before word two.
     - ``benches/review/case4_typ.sp`` (schematic, typ only). Not yet run on
       the macro. Step 7.
