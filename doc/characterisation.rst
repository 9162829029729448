Characterisation
================

Our Liberty files come from our own characteriser in ``char/``, a set of Tcl
scripts that run ngspice on the netlist that ``signoff extract`` writes for
each cell (``build/extracted/CELL.spice``) with the kit's models. We use the
kit's Liberty conventions, so that our tables and the kit's can be compared
point for point.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - corners
     - ``typ_1p20V_25C`` (mos_tt, 1.20 V, 25 C) and ``slow_1p08V_125C``
       (mos_ss, 1.08 V, 125 C)
   * - input slew index
     - 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns
   * - load index
     - 0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF
   * - delay
     - 50 % of the input to 50 % of the output
   * - slew
     - 20 % to 80 % of the swing
   * - input edge
     - a straight ramp whose 20 to 80 % time is the index slew
   * - units
     - ns, pF, pJ, pW

Runs
----

Every arc is one ngspice process with one thread (``set num_threads=1`` in
the deck), in its own folder ``build/char/CORNER/CELL/ARC``. The deck loads
the models once and loops over the 72 grid points with ``alter`` on the load
capacitor and on the input source, never ``reset``, which would reload the
deck. Leakage is a second job of each cell (``build/char/CORNER/CELL/leakage``).
Make runs the jobs in parallel, so ``make -j`` shares the cores among them.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``char/library.tcl``
     - corners, grid, thresholds, cell descriptions and their checks
   * - ``char/cells.tcl``
     - one description for each cell: ports, function, arcs, Verilog body
   * - ``char/char.tcl``
     - the arc and leakage runs, ``tclsh char/char.tcl -corner C -cell X -arc A``
   * - ``char/merge.tcl``
     - the Liberty writer, area from the built LEF
   * - ``char/liberty.tcl``
     - a Liberty reader, used by the Verilog writer
   * - ``char/verilog.tcl``
     - the Verilog models, specify delays from the typical Liberty
   * - ``char/jobs.tcl``
     - the list of jobs, for make
   * - ``char/kitcells.tcl``
     - the seven kit cells set beside ours, each described as the like of
       one of ours by a map of its pins and its port order
   * - ``char/datasheet.tcl``
     - the datasheets, their plots and ``doc/library.rst``, from the
       committed Liberty files and the kit-cell Liberty
   * - ``char/between.tcl``
     - each arc run again at the middle of every grid interval and its
       tables compared there, ``make between``

Figures
-------

- Each arc is run in every side state in which its output follows the
  related pin. The listed states are checked against the cell's function,
  so a state that is missing or does not switch the output fails the
  description. At each grid point the table takes the delay of the slowest
  state and the slew of that same state.
- Where more than one side state lets an input through (B of AOI21_X1 and
  OAI21_X1, every input of AOI22_X1), the input has one arc for each
  state, with a ``when``, as the kit's own Liberty has. The states' delays
  cross while their slews differ: at 1 fF and 1.1 ns, B of sg13g2_a21oi_1
  falls in 116.8 ps with A1 and A2 low and in 116.7 ps with A1 high, and
  the output slews are 135.9 and 168.0 ps. A single table of the slowest
  state jumped between the two and read 10.7 % low between grid points.
- Pin capacitance is the charge that the input source delivers during its
  edge, over the swing, with the static input current taken off. The pin's
  figure is the mean over every point and state, and its range the least
  and greatest.
- Leakage is a DC operating point in every input state. The power counts
  every source, because an input held high feeds the gate leakage of the
  devices that it drives. The cell's figure is the mean of the states.
- Energy is the supply charge times VDD over the run, less the static
  current before and after the input edge, and, on a rising output, less
  the charge that the load took by the run's end times VDD.

A run fails when ngspice fails, when a measure fails or prints anything but
a number, when a point is missing, when the output does not start within
10 % of its rail or end within 2 % of the other one, or when the operating
point at the final levels puts it more than 2 % from that rail. The window
after the ramp is 3 ns plus 40 ns for each pF of load, and a run that has
not settled by then fails.

Time step
---------

The step limit of a point is a twentieth of the output edge that the point
is expected to make, kept between 0.5 and 20 ps. The expected edge (20 to
80 %) is 7 ps, plus 1.4 ps for each fF of load, plus 2 % of the input
slew, a little below the fastest edge that any of our cells or the kit
cells made at each point of the 7 x 7 grid. The truncation-error tolerance
is tightened from ngspice's default of 7 to 1 (``trtol``), so that ngspice
takes short steps where the waveforms bend even when the limit is coarse.
Each run stops once the input edge is over and the output is within 0.5 %
of its new rail (an ngspice ``stop when``), so the fine steps cover the
edges and not the quiet tail of the window. The static currents after the
edge, which the capacitance and energy take off, come from an operating
point at the final input levels that the deck runs before each point,
because a run now ends before its currents are static.

The old rule gave a 1 ps step at every load up to 11.25 fF and at every
load of the fastest slew, over the whole window. Against a reference run
with a fixed 0.2 ps step (``tclsh char/char.tcl ... -step 0.2``) on the
72 points of INV_X1 A and NOR4_X1 A at typ_1p20V_25C, the new rule's
delays are within 0.18 % (1.3 ps), its slews within 0.13 % (0.25 ps), its
pin capacitance within 0.22 %, its rising-output energy within 3.0 % and
its falling-output energy, which is near zero, within 0.01 fJ. The energy
is the least exact, because at a heavy load the internal energy is the
small difference between the supply's energy and the load's. These runs
were made on 2026-12-23 on the sources of the commit that moved the grid.

.. list-table:: CPU of one arc, one ngspice process, typ_1p20V_25C
   :header-rows: 1

   * - arc
     - 7 x 7 grid, 1 ps rule (49 points)
     - 8 x 9 grid, this rule (72 points)
   * - INV_X1 A to Y
     - 7.9 s
     - 2.3 s
   * - NOR4_X1 A to Y
     - 30.6 s
     - 8.6 s

The figures are user plus system time of ``tclsh char/char.tcl`` on the
same extracted netlists, one run after the other on an idle 8-core
machine on 2026-12-23, the old rule from a checkout of commit d90b775. A
second pair of runs gave 10.1 and 2.3 s, and 32.0 and 9.2 s. The whole
characterisation, our cells at both corners and the kit cells at
typ_1p20V_25C, took 39.4 min of CPU in 101 runs before (5 min 6 s on
8 cores) and 13.8 min in 137 runs after (1 min 55 s). It has more runs
after because of the per-state arcs below.

Grid between its points
-----------------------

A timing tool reads a table between its points far more often than on
them, so every delay and slew table must hold there too. ``make between``
runs every arc of our cells at both corners and of the kit cells at
typ_1p20V_25C again at the middle of every grid interval in slew and in
load, reads the tables there as a timing tool does (linear in slew and in
load between the four entries around), and writes each table's worst
error to ``build/between/report.txt``. Its bar is ``signoff``'s for
between points, 5 % or 2 ps. ``signoff``'s own check on our tables is
``signoff/models.toml`` (below); ``make between`` judges nothing in CI and
is run to place the points.

.. list-table::
   :header-rows: 1

   * - grid
     - middles past the bar
     - where
   * - kit's 7 x 7
     - 661
     - all at 12.2 fF, the middle of 1 to 23.4 fF: 11 to 14 % low at
       slow input slews, up to 8 % high at the fastest
   * - loads 4 and 10 fF added
     - 74
     - 66 at 57.6 ps, the middle of 18.6 to 96.6 ps, at 2.5 and 7 fF, up
       to 10.7 % high; 8 in fall slews where two side states tie
   * - slew 40 ps added, per-state arcs
     - 0
     - worst 5.1 % (1.6 ps) at 68.3 ps and 2.5 fF

Each point is where the measured misses put it:

- 4 and 10 fF: at a light load the output edge still follows a slow
  input, so the delay rises steeply with the first femtofarads and then
  settles to the cell's drive (INV_X1 at slow_1p08V_125C and 2.5 ns: 183,
  319, 524 and 735 ps at 1, 4.5, 12.2 and 23.4 fF). Two points spaced by
  about 2.5 times leave the middles of the first load intervals within
  3.9 % at input slews from 135 ps up; below that the slew knee of the
  next point ruled.
  Read by hand off the same runs, one point at 8 fF would leave 5.3 % at
  4.5 fF.
- 40 ps: up to about 30 ps of input slew the output edge is set by the
  cell alone, and beyond it grows with the input (INV_X1's fall slew at
  1 fF, slow_1p08V_125C: 16.5, 16.7, 18.0, 19.9 and 31.0 ps at 18.6, 30,
  40, 50 and 96.6 ps). A line from 18.6 to 96.6 ps cuts across that knee.

The curves in these two points are from runs of ``char/char.tcl`` with
``-slews`` and ``-loads`` on 2026-12-23.
- No slew point between 0.6408 and 2.5074 ns: the misses at 1885 ps were
  the first load interval's, and with 4 and 10 fF the columns there are
  within 3.9 %.

0.0966 ns and 0.0234 pF stay grid points, because the datasheets, the
specify delays and the kit comparison are read there. The middle figures
are from ``make between`` on 2026-12-23, on the sources of the commit
that moved the grid. As a second simulation of one figure, the 7 x 7
report gave NAND4_X1 A to Y output rise at 1885 ps and 12.2 fF as 299.0
ps in the table against 337.6 ps in ngspice (-11.4 %), and ``signoff``'s
arcs check in kind ``models`` on the same tables 299.1 against 337 ps
(-11.3 %).

State-holding cells
-------------------

C2_X1 holds its output while its inputs differ, so its description gives a
next-state function for an internal node, ``IQ = A&B | (A|B)&IQ``, with
``Y = IQ``. The characteriser treats IQ as one more side input.

- An arc is run from each state that makes it switch. A rising with B high
  starts from Y low, and A falling with B low starts from Y high, so each
  edge has its own side state.
- Such a state cannot be set by an operating point, which may settle either
  way. The side pins start at levels that force the node (A and B both low
  for Y low, both high for Y high) and move to the side state 0.1 to 0.2 ns
  into the run. The input edge starts 1 ns later, and every measure, the
  charges included, is taken from that time.
- Leakage is an operating point in each of the six stable states, one
  deck for each, with a ``.nodeset`` on Y that picks the held level. The
  level that Y settles at is read back and must be within 2 % of it. A
  transient cannot stand in here: a node that a PMOS pulls low is still
  drawing a few nA of subthreshold current 3 ns after the move, 35 times
  the leakage. Its ``when`` names Y as well as the inputs.
- A hold run (``build/char/CORNER/C2_X1/hold``) walks the cell through
  every state that it must hold, each after the levels that force it, in
  5 ns steps with 23.4 fF on Y. The output must be within 2 % of the level
  that the next-state function gives at the end of every step, or the run
  and the build fail.

Its Liberty carries a ``statetable`` on IQ, an internal pin for IQ, and
``state_function : "IQ"`` on Y, with positive-unate arcs from A and B. The
Verilog model holds in a ``reg`` that follows the inputs when they agree.

Precharged cells
----------------

A precharged cell (kind ``dynamic`` in ``char/cells.tcl``) names its
precharge pin, active low, and its dual-rail operand pairs. Its arcs are
not listed but follow from its function: each operand rises with the
precharge pin high and every other pair valid, and the precharge pin rises
and falls with every pair valid. Every output that an edge moves gets a
positive-unate arc, and each delay is that of the slowest side state. The
description fails when an output is high while a pair is at the spacer (a
tree that is not input-complete) or moves against its input.

- A run is one input edge with all its side states, and one transient
  measures every output that the edge moves, each with its own load at the
  point's value (``build/char/CORNER/CELL/PIN``).
- Every deck starts with the precharge pin low and the side pairs already
  at their levels. The precharge pin rises 0.05 ns in, with the grid's
  fastest edge. An operand edge starts 0.1 ns after that rise, and the
  precharge pin's fall 3 ns plus 30 ns for each pF of load after it, once
  the tree has discharged (below). An operating point with the precharge pin
  high is never a start. With the tree off each node is a latch of keeper,
  hold device and inverter, and the test ``dynamic-5.3`` shows such a point
  of CSA_CARRY_X1 with S at the spacer and C_T, D_F high settling with both
  rails high.
- The supply's energy in one transient cannot be split among the outputs
  that it moved, so each of them carries the whole energy, less the
  CV\ :sup:`2` of every load that the edge charged. This is what
  ``signoff``'s arcs check compares for each output. A power tool that adds
  a rail's and DONE's internal power for one edge counts that edge twice.
- An operand only rises in a run, so its falling capacitance is taken as
  its rising one. The precharge pin has both.
- Leakage is read in the states that the cell rests in: precharge with
  every pair at the spacer, then the precharge pin high with the spacer and
  with each valid code. Each state is its own transient through precharge,
  read after 200 us, because the tree's floating inner nodes drift for tens
  of microseconds at 25 C: on the extracted cell at typ_1p20V_25C, with S
  false and C and D true, the supply gave 421.8 pW after 2 us, 323.9 pW
  after 20 us and 319.6 pW after 200 us, where ``signoff``'s own operating
  point reads 319.5 pW. The outputs must be low at the start and at their
  function's level at the end, or the run fails; the tests ``dynamic-5.2``
  and ``dynamic-5.4`` hold the spacer state to both rails low.
- The tables take the cell's own index, a part of the library grid that ends
  at the outputs' ``max_capacitance`` and the inputs' ``max_transition``.
  The merged Liberty gives each index its own template, operand arcs as
  ``combinational_rise`` with rise tables only, and the Verilog model one
  delay for such a path.
- The step follows an expected output edge of the cell's own, 30 ps plus
  5 ps for each fF plus 2 % of the slew, because its outputs switch from a
  slowly falling node and are slower than any static cell's.

The precharge pin falls only once the tree's inner nodes have discharged
as well as the outputs. Charge still on them leaves precharge less to
restore, so a fall taken early reads fast. In the macro a stage precharges
only after the next stage has evaluated, long after its own tree has
discharged. The wait comes from runs of the extracted CSA_CARRY_X1 in every
word, at 18.6 ps and 1 fF, each delay that of the slowest word and each
level the highest of a node that the word discharges, as PC_N falls:

.. list-table:: PC_N falling, 18.6 ps, 1 fF
   :header-rows: 1

   * - wait after PC_N's rise
     - to Y_T, slow
     - to Y_F, slow
     - to DONE, slow
     - to DONE, typ
     - discharged node, slow
   * - 1 ns
     - 311.9 ps
     - 301.3 ps
     - 318.1 ps
     - 201.9 ps
     - 1.5 mV
   * - 2 ns
     - 312.6 ps
     - 303.0 ps
     - 319.6 ps
     - 202.4 ps
     - 0.20 mV
   * - 3 ns
     - 312.7 ps
     - 303.2 ps
     - 320.1 ps
     - 202.6 ps
     - 0.11 mV
   * - 10 ns
     - 313.0 ps
     - 303.2 ps
     - 321.1 ps
     - 203.1 ps
     - 0.03 mV
   * - 20 ns
     - 313.1 ps
     - 303.2 ps
     - 321.6 ps
     - 203.4 ps
     - 0.02 mV

After 3 ns every discharged node is within 0.2 mV of ground at both
corners and at 1 and 23.4 fF (at 1 ns and 23.4 fF the slow corner still
leaves 9.9 mV), and a wait of up to 20 ns moves the rails' delays by less
than 0.5 ps. DONE's fall still grows slowly, because the node between the
completion NAND2's devices charges up through the XF device (0.74 V after
3 ns and 0.81 V after 20 ns at slow_1p08V_125C, word TTT), but by less
than 0.5 % up to 20 ns. The 30 ns for each pF lets a rail at a heavier
load settle as well, and adds 0.7 ns at 23.4 fF. A run fails when an
output that the fall moves is more than 0.5 % short of VDD as the fall
begins.

Against runs with PC_N falling 10 ns after its rise, at every point of the
cell's index and in every word, from decks of their own with a 1 ps step,
the three precharge arcs' ``cell_fall`` tables are within 0.34 % at both
corners. The test ``leaf-9.6`` runs the slow corner's 18.6 ps and 1 fF
point in every word, with PC_N falling 3 ns after its rise, against the
committed Liberty on every landing. These runs were made on 2026-12-23 on
this change's sources.

Against a fixed 0.2 ps step, on the schematic netlist of CSA_CARRY_X1
(``tests/cases/dynamic/CSA_CARRY_X1.spice``) at typ_1p20V_25C for D_T (80
points) and PC_N (320 points), the delays are within 0.15 %, the slews
within 1.9 %, the energies within 0.21 % and the capacitances within
0.55 %. The worst slew is that of a rail rising on PC_N's rise at 40 ps
and 23.4 fF, 166.5 ps against 169.8 ps. With the library's own expected
edge the PC_N run at slow_1p08V_125C took 250 s of CPU on that netlist;
with the cell's own it took 79 s. These runs were made on 2026-12-23 on
this change's sources.

On the extracted cell, the sixteen runs of CSA_CARRY_X1 (eight at each
corner) took 3 min 52 s on two cores (``taskset -c 2,3 make -j2`` of their
results, 6 min 10 s of CPU), with leakage read after 200 us. That leaves
about 6 minutes of the 10-minute budget on 2 cores for CSA_SUM_X1, whose
tree has as many input edges.

``signoff`` judges these tables on every landing, in ``signoff/stageslice.toml``
and in ``signoff/models.toml`` (between grid points too), with ``precharge =
"!PC_N"`` and ``legal`` forbidding 11 on each pair. Its logic check walks
the gated function against the extracted cell and the holding Verilog
model. Its leakage check notes that it leaves out the states whose DC
operating point it loses, and at slow_1p08V_125C it compared two states of
CSA_CARRY_X1, not three; the characteriser's own decks read every state
through precharge, so no state is left out of the Liberty.

Verilog models
--------------

``char/verilog.tcl`` reads the typical Liberty and writes
``build/verilog/CELL.v``. Each specify path takes ``cell_rise`` and
``cell_fall`` of its arc at an input slew of 0.0966 ns and a load of
0.0234 pF, the kit grid point at which the datasheets set our cells beside
the kit's. An arc with a ``when`` becomes a conditional path.

Results
-------

Figures at 0.0966 ns and 0.0234 pF, read from the Liberty files that
``make all`` built on 2026-12-23 on the 8 x 9 grid, from the sources of
the commit that moved the grid, and that are committed there in
``lib/``, in ps, fF and pW. Each delay and slew is the greatest over the
cell's arcs, and the input capacitance is that of the heaviest pin. Against
the 7 x 7 grid's files the delays are the same to 0.1 ps. The pin
capacitances are 0.01 fF lower, because a run now ends before the tail of
the Miller current, and AOI22_X1's fall slew is 5.5 ps (typ) and 8.9 ps
(slow) higher, because each of its side states now has its own table and
the greatest is that of a state that was not the slowest.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - rise
     - fall
     - rise slew
     - fall slew
     - input cap
     - leakage
   * - INV_X1
     - typ
     - 117.0
     - 108.8
     - 104.0
     - 83.7
     - 2.92
     - 55.2
   * - INV_X1
     - slow
     - 162.0
     - 153.9
     - 160.0
     - 137.6
     - 2.81
     - 292.2
   * - BUF_X2
     - typ
     - 126.0
     - 125.7
     - 71.9
     - 58.4
     - 2.58
     - 126.9
   * - BUF_X2
     - slow
     - 179.1
     - 180.6
     - 111.5
     - 96.1
     - 2.49
     - 654.0
   * - AOI21_X1
     - typ
     - 212.9
     - 174.9
     - 220.9
     - 165.1
     - 3.10
     - 99.1
   * - AOI21_X1
     - slow
     - 319.4
     - 269.9
     - 343.0
     - 273.2
     - 2.99
     - 418.2
   * - OAI21_X1
     - typ
     - 212.1
     - 176.3
     - 225.8
     - 162.4
     - 3.15
     - 99.4
   * - OAI21_X1
     - slow
     - 319.4
     - 271.7
     - 350.8
     - 269.0
     - 3.04
     - 422.3
   * - AOI22_X1
     - typ
     - 227.9
     - 183.5
     - 232.0
     - 178.7
     - 3.22
     - 118.6
   * - AOI22_X1
     - slow
     - 341.7
     - 284.2
     - 359.5
     - 295.4
     - 3.10
     - 535.7
   * - NAND4_X1
     - typ
     - 131.9
     - 304.7
     - 121.5
     - 319.1
     - 3.10
     - 76.2
   * - NAND4_X1
     - slow
     - 185.0
     - 491.4
     - 187.8
     - 529.2
     - 2.99
     - 171.1
   * - NOR4_X1
     - typ
     - 399.0
     - 120.3
     - 451.0
     - 96.8
     - 3.11
     - 84.7
   * - NOR4_X1
     - slow
     - 617.1
     - 173.3
     - 701.4
     - 160.5
     - 2.99
     - 431.5
   * - C2_X1
     - typ
     - 189.5
     - 194.9
     - 115.0
     - 98.4
     - 5.27
     - 183.3
   * - C2_X1
     - slow
     - 283.4
     - 295.1
     - 178.6
     - 161.8
     - 5.08
     - 791.2

INV_X1 at Wn 0.68 and Wp 1.10 um gives 117.0 ps rise and 108.8 ps fall at
typ, against 137.7 and 123.4 ps at Wn 0.55 and Wp 0.84 um (the Liberty of
commit 176855b).

TIEHI and TIELO leak 11.3 and 14.0 pW at typ, and 3.8 and 2.7 pW at slow,
where the gate tunnelling that dominates them falls with the supply. TAP and
the fills have no device and show no leakage.

Checks
------

``signoff`` simulates our tables again (delay and slew at one grid point and
at sharp bends, pin capacitance, leakage states and energy) and compares the
Liberty and Verilog functions with the transistors, so we do not test those
figures ourselves. ``signoff/models.toml`` (kind ``models``) runs the same
checks on our typical and slow Liberty files with each cell's netlist from
``signoff extract``, and its arcs check also reads each table at one point
between grid points. It lists every cell of the library, TAP and the fills
with the rails bench, from ``signoff/rails.toml``, which
``signoff/stageslice.toml`` includes as well. ``make check`` runs it after
the other two, and on the 8 x 9 grid it passes (661 of 661 arcs items).

``tests/char.test`` covers what ``signoff`` does not: the grid
limits, the settling and window limits of a point, the hand figures of one
point, the choice of the slowest side state in both orders, missing and
garbled ngspice output, missing and incomplete results, the Liberty reader
on garbled and truncated files, and that each committed specify delay is
the typical table's entry at the point above, rise first, a conditional
path that of its ``when``. For the time step they cover the hand figure of
one point, the 0.5 and 20 ps limits, the stop of each run and the
operating point at the final levels in the deck, a final level just over
2 % off its rail, and the hand figures of a run that ends with the output
1 % short of its rail. ``tests/between.test`` covers the middles, the
reading of a table between its points by hand (and with slew and load
swapped), the worst middle in both orders, a middle just inside and just
past 5 % and 2 ps, and missing and garbled results. In
``tests/datasheet.test`` the datasheet point of INV_X1 and NAND4_X1, as
the datasheets and the specify delays read it, may move by 1 % at most
from the 7 x 7 grid's figures (``tests/cases/char/sheet_point_7x7.txt``),
so a reader that took the entry by its place in the table would fail. For the
C-element they cover the side state of each edge, the preset that the deck
applies before the edge, the states that the hold run visits, a held level
just inside and just outside 2 % of either rail, a short and a garbled hold
log, the statetable rows, and descriptions that must fail. Two tests run
the hold run itself, on a C-element netlist drawn by hand, which passes,
and on an AND gate under its name, which must fail at the first held high
level.

Kit cells
---------

Seven kit cells stand beside ours: sg13g2_inv_1, sg13g2_buf_2,
sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_a22oi_1, sg13g2_nand4_1 and
sg13g2_nor4_1. ``make kitref`` extracts them from the kit's layout with
``signoff extract signoff/kitref.toml`` (into ``build/kitref/extracted``)
and runs the same characteriser on them, on the same grid and with the
same straight input ramp, at the typical corner only. Their Liberty,
``build/kitref/stageslice_kitref_typ_1p20V_25C.lib``, is build output and
holds only these cells. Their area is the kit LEF's size.

``signoff run signoff/kitref.toml`` (kind ``models``) holds the kit-cell
tables to ngspice (arcs) and to the kit's own typical Liberty (reference).
On the 7 x 7 grid its arcs check missed six items in four arcs, all at
12.2 fF between grid points, and those arcs were left out of a judged
copy. On the 8 x 9 grid, with the kit cells' B1 of sg13g2_a21oi_1 and
sg13g2_o21ai_1 and every input of sg13g2_a22oi_1 split by side state as
ours are, the whole kit-cell library passes: logic, liberty, arcs (309 of
309 items) and reference (median 4.01 % over 9216 entries, against 3.09 % on
the 7 x 7 grid, whose points hold no load between the kit's own points at
1 and 23.4 fF), from ``make check`` on
2026-12-23 in the working tree of the commit that moved the grid.

Datasheets
----------

``make datasheets`` runs ``char/datasheet.tcl`` on the committed Liberty
files of both corners and the kit-cell library. It writes a datasheet and
a plot for each cell with logic into ``build/doc/datasheets``, and
``build/doc/library.rst``; ``make views`` copies them to ``doc/``, and
``signoff`` compares the copies with the rebuilt ones. Every figure is a
table entry at the kit's grid point, 0.0966 ns and 0.0234 pF. The area is
the Liberty ``area``, which ``signoff``'s liberty check holds equal to the
layout. The energy is the internal energy of one output edge, so it leaves
out the load's CV\ :sup:`2`, and it can be slightly negative on a fast
input edge, where the input couples charge back into the supply. TIEHI
and TIELO have no arc, so their datasheets have no delay plot.

``signoff`` simulates the tables again, not what the generator prints from
them. ``tests/datasheet.test`` covers the generator: a missing Liberty
file, a cell missing from it, a garbled table, a kit cell missing from the
kit-cell library, and nothing written when one cell fails; the hand ratios
of a small library; the slowest arc in both orders; the C-element's hold
rows. It also runs one ngspice simulation of the extracted sg13g2_nand4_1
for each edge of A, with B, C and D high, at the datasheet point, from a
deck of its own, and compares it with the kit figures that the NAND4_X1
datasheet prints, within 5 %. In this change's run ngspice gave 258.5 ps
for the output fall and 122.4 ps for the output rise, and the datasheet
prints 258.5 and 122.4 ps, so a swapped edge (a factor of two) fails. The
same test checks each printed delay ratio against the quotient of the two
printed delays.

