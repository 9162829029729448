Review cases 1, 2 and 4: schematic simulations
==============================================

We simulated one schematic CSA_SUM_X1 block, built as the plan describes, in
``csa_sum.inc``. It is not a design: the junction areas are the kit's
pre-layout estimate (the model subcircuit's own, with ``as = 0``), there is no
wiring capacitance and no mismatch, and every input is an ideal source with a
0.1 ns ramp. The figures below hold for this deck only.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - connection
   * - merged tree, 10 NMOS
     - 0.55/0.13
     - S pair at the nodes, C pair in the middle, D pair at the foot
   * - foot
     - 1.1/0.13
     - under the tree, gate PC_N
   * - precharge PMOS, one per node
     - 0.3/0.13
     - gate PC_N
   * - keeper PMOS, one per node
     - 0.15/0.3
     - VDD to the node, gate the output rail
   * - output inverters
     - 0.55 and 0.84 (X1), 1.1 and 1.68 (X2)
     - Y_T = !XT, Y_F = !XF
   * - completion NAND2
     - 0.55 and 0.84
     - DONE = !(XT & XF)

Inner nodes m1 and m0 sit under the S pair, d0 and d1 under the C pair, and
FOOT is the foot's drain. The kit models are ``cornerMOSlv.lib`` sections
``mos_tt``, ``mos_ss`` and ``mos_ff``.

Running
-------

``make`` in ``benches/review`` copies the kit's ``.spiceinit`` into one folder
per deck under ``build/review/`` and runs ngspice there in batch mode with one
thread. Each log is ``build/review/DECK/ngspice.log``. Each corner has its own
top deck, which sets the model section, temperature and supply and includes
the case body (``case1.inc``, ``case2.inc``). The seven decks take just over
2 minutes with two running at once.

Calibration point
-----------------

Our block is a little slower and droops a little more than the calibration
point in the tool facts, so it is not the same deck. Both are kit-estimate
schematics.

.. list-table::
   :header-rows: 1

   * - figure, typ_1p20V_25C
     - this deck
     - calibration point
     - deck
   * - X1 inverter switching point
     - 0.607 V
     - 0.616 V
     - case4_typ.sp
   * - NAND2 switching point, both inputs together
     - 0.677 V
     - 0.691 V
     - case4_typ.sp
   * - last operand (D) to block DONE
     - 161 ps
     - 136 ps
     - case4_typ.sp
   * - droop, S and C 2.8 ns before D, ring order
     - 0.169 V
     - 0.143 V
     - case4_typ.sp

Case 1: a fallen node after the spacer
--------------------------------------

The word S = 1, C = 0, D = 0 pulls XT down with PC_N high, then the operands
return to the spacer at 4.05 ns (50 %) and PC_N stays high. Times run from
that edge. The transient step is capped at 1/2000 of its length, which moved
the slow figure by 0.3 % against a cap five times smaller. The DC end state
is an operating point with the tree off and the foot on, started from XT at
0 V.

.. list-table::
   :header-rows: 1

   * - corner
     - deck
     - inverter switching point
     - XT to it
     - Y_T to 50 %
     - DONE to 50 %
     - DC end state
   * - slow_1p08V_125C
     - case1_slow.sp
     - 0.548 V
     - 29.2 us
     - 29.2 us
     - 29.2 us
     - XT = 1.08 V
   * - typ_1p20V_25C
     - case1_typ.sp
     - 0.607 V
     - 166 us
     - 166 us
     - 166 us
     - XT = 1.20 V
   * - tt, 1.20 V, 125 C (outside our corners)
     - case1_tt125.sp
     - 0.608 V
     - 4.53 us
     - 4.53 us
     - 4.53 us
     - XT = 1.20 V
   * - ff, 1.32 V, 125 C (outside our corners)
     - case1_ff125.sp
     - 0.668 V
     - 0.653 us
     - 0.654 us
     - 0.654 us
     - XT = 1.32 V

The block has no stable low state for a fallen node once the tree is off.
Once XT passes the inverter's switching point, the keeper turns on and
completes the flip, and the pair reads 00 with DONE low. Y_T and DONE cross
half supply within 0.2 us of XT's crossing in every deck, a figure set by the
transient's step.

With the fix, a weak NMOS per node from the node to FOOT gated by its output
rail, the same decks give the figures below. We tried the minimum device,
0.15/0.13 um, and a longer one, 0.15/0.5 um. The hold transient runs to
200 us at slow and 1 ms at typ, and the "XT highest" column is the maximum
from 1 ns after the spacer to the end.

.. list-table::
   :header-rows: 1

   * - corner
     - deck
     - hold NMOS W/L (um)
     - XT highest in the transient
     - DC end state XT
     - DC end state Y_T
   * - slow_1p08V_125C
     - case1_slow.sp
     - 0.15/0.13
     - 1.1 uV
     - 1.0 uV
     - 1.08 V
   * - slow_1p08V_125C
     - case1_slow.sp
     - 0.15/0.5
     - 4.2 uV
     - 3.8 uV
     - 1.08 V
   * - typ_1p20V_25C
     - case1_typ.sp
     - 0.15/0.13
     - 0.10 mV
     - 0.18 uV
     - 1.20 V
   * - typ_1p20V_25C
     - case1_typ.sp
     - 0.15/0.5
     - 0.05 mV
     - 0.89 uV
     - 1.20 V
   * - tt, 1.20 V, 125 C
     - case1_tt125.sp
     - 0.15/0.13
     - 34 uV
     - 4.8 uV
     - 1.20 V
   * - ff, 1.32 V, 125 C
     - case1_ff125.sp
     - 0.15/0.13
     - 0.13 mV
     - 34 uV
     - 1.32 V

The fix costs precharge time. When PC_N falls, Y_T is still high, so the hold
device stays on and the precharge PMOS charges FOOT through it until Y_T
falls. Times run from PC_N falling (50 %) after the same word.

.. list-table::
   :header-rows: 1

   * - corner
     - deck
     - block
     - XT to 50 %
     - XT to 90 %
     - Y_T falling to 50 %
   * - typ_1p20V_25C
     - case1_typ.sp
     - plan
     - 97.6 ps
     - 199.4 ps
     - 135.8 ps
   * - typ_1p20V_25C
     - case1_typ.sp
     - hold 0.15/0.13
     - 114.7 ps
     - 222.4 ps
     - 158.2 ps
   * - typ_1p20V_25C
     - case1_typ.sp
     - hold 0.15/0.5
     - 114.7 ps
     - 230.4 ps
     - 168.9 ps
   * - slow_1p08V_125C
     - case1_slow.sp
     - plan
     - 138.9 ps
     - 298.7 ps
     - 202.8 ps
   * - slow_1p08V_125C
     - case1_slow.sp
     - hold 0.15/0.13
     - 167.1 ps
     - 336.6 ps
     - 239.6 ps

The longer device is no better, because its larger gate slows Y_T, which
keeps it on longer.

**Conclusion.** The case held. A stalled block loses a fallen node after
29 us at slow_1p08V_125C and after 166 us at typ; 125 C is the worse
temperature (4.5 us at tt and 0.65 us at ff, both at 125 C). A 0.15/0.13 um
hold NMOS keeps XT within microvolts of 0 V at every corner that we ran, at a
cost of 17 ps (18 %) on XT's rise to 50 % at typ and 28 ps (20 %) at slow.
That is a noticeable slowdown.

Case 2: DONE against a loaded rail
----------------------------------

The word S = 1, C = 0 arrives at 2 ns and D last at 3 ns, so XT falls and
Y_T rises; the operands return to the spacer at 9 ns and PC_N falls at 10 ns.
The load sits on Y_T only. DONE drives a transistor-level stand-in chain of
an X1 NAND4 and an X1 NOR4 (template sizes, 0.55 and 0.84 um per device,
switching input nearest the output, the other inputs tied to the
non-controlling level) and an X1 inverter as the chain's load. Rise times run
from D (50 %), fall times from PC_N falling (50 %).

.. list-table::
   :header-rows: 1

   * - corner
     - deck
     - output inverter
     - load (pF)
     - Y_T rise
     - DONE rise
     - chain rise
     - Y_T fall
     - DONE fall
     - chain fall
   * - typ_1p20V_25C
     - case2_typ.sp
     - X1
     - 0
     - 155 ps
     - 179 ps
     - 382 ps
     - 135 ps
     - 173 ps
     - 260 ps
   * - typ_1p20V_25C
     - case2_typ.sp
     - X1
     - 0.0234
     - 294 ps
     - 175 ps
     - 378 ps
     - 243 ps
     - 163 ps
     - 250 ps
   * - typ_1p20V_25C
     - case2_typ.sp
     - X1
     - 0.3
     - 1403 ps
     - 174 ps
     - 377 ps
     - 1082 ps
     - 162 ps
     - 249 ps
   * - typ_1p20V_25C
     - case2_typ.sp
     - X2
     - 0
     - 182 ps
     - 218 ps
     - 423 ps
     - 162 ps
     - 216 ps
     - 305 ps
   * - typ_1p20V_25C
     - case2_typ.sp
     - X2
     - 0.0234
     - 275 ps
     - 206 ps
     - 411 ps
     - 234 ps
     - 196 ps
     - 287 ps
   * - typ_1p20V_25C
     - case2_typ.sp
     - X2
     - 0.3
     - 855 ps
     - 204 ps
     - 409 ps
     - 648 ps
     - 193 ps
     - 282 ps
   * - slow_1p08V_125C
     - case2_slow.sp
     - X1
     - 0
     - 239 ps
     - 277 ps
     - 607 ps
     - 201 ps
     - 261 ps
     - 403 ps
   * - slow_1p08V_125C
     - case2_slow.sp
     - X1
     - 0.0234
     - 457 ps
     - 270 ps
     - 600 ps
     - 377 ps
     - 245 ps
     - 388 ps
   * - slow_1p08V_125C
     - case2_slow.sp
     - X1
     - 0.3
     - 2178 ps
     - 269 ps
     - 599 ps
     - 1768 ps
     - 244 ps
     - 385 ps
   * - slow_1p08V_125C
     - case2_slow.sp
     - X2
     - 0
     - 281 ps
     - 339 ps
     - 672 ps
     - 242 ps
     - 328 ps
     - 473 ps
   * - slow_1p08V_125C
     - case2_slow.sp
     - X2
     - 0.0234
     - 429 ps
     - 319 ps
     - 652 ps
     - 357 ps
     - 297 ps
     - 446 ps
   * - slow_1p08V_125C
     - case2_slow.sp
     - X2
     - 0.3
     - 1335 ps
     - 316 ps
     - 648 ps
     - 1041 ps
     - 292 ps
     - 437 ps

Each deck sweeps 16 loads from 0 to 0.3 pF and finds the
load at which DONE and Y_T cross, linearly between grid points. The largest
load at which DONE still follows the rail is the smallest of these.

.. list-table::
   :header-rows: 1

   * - output inverter
     - DONE taken
     - typ_1p20V_25C, case2_typ.sp, rise / fall (fF)
     - slow_1p08V_125C, case2_slow.sp, rise / fall (fF)
     - largest load, both edges and corners
   * - X1
     - after the NAND2
     - 2.1 / 4.4
     - 2.1 / 4.3
     - 2.1 fF
   * - X1
     - after NAND4 and NOR4
     - 43.3 / 25.6
     - 45.3 / 25.3
     - 25.3 fF
   * - X2
     - after the NAND2
     - 4.9 / 9.7
     - 4.9 / 9.8
     - 4.9 fF
   * - X2
     - after NAND4 and NOR4
     - 81.3 / 50.2
     - 84.8 / 51.1
     - 50.2 fF

At 0.0234 pF with an X1 inverter, the chain's DONE follows the rail on the
fall by only 7 ps at typ and 10.5 ps at slow. The X2 inverter loads XT more, so
DONE itself comes 39 ps later at typ with no load.

**Conclusion.** The case held. At 0.3 pF with an X1 inverter, Y_T reaches
half supply 1.40 ns after D at typ, while DONE after the chain rises at
0.38 ns, 1.03 ns early (1.58 ns early at slow). On reset, DONE falls 0.83 ns
before Y_T at typ (1.38 ns at slow). DONE after one NAND4 and NOR4 level is
safe only up to 25 fF on an X1 rail and 50 fF on an X2 rail.

Case 4: inner nodes before the droop word
-----------------------------------------

Word one is S = 1, C = 1, D = 0, so XF falls through m1 and d0. Word two is
S = 1, C = 1, D = 1, with S and C at 7 ns and D 2.8 ns later, so XF must stay
high while S and C open it onto m1 and d0. In order A, PC_N falls with word
one still valid and the operands return to the spacer 1 ns later. In order B,
the ring order, the operands return first and PC_N then falls for 1 ns. Both
run in ``case4_typ.sp`` at typ_1p20V_25C. Inner nodes are read at 6.95 ns,
just before word two.

.. list-table::
   :header-rows: 1

   * - order
     - corner
     - deck
     - m1
     - d0
     - m0
     - d1
     - FOOT
     - XF lowest in word two
     - droop
   * - A, PRE rises with operands valid
     - typ_1p20V_25C
     - case4_typ.sp
     - 0.327 V
     - 0.168 V
     - 0.397 V
     - 0.500 V
     - 0.000 V
     - 1.186 V
     - 0.014 V
   * - B, spacer then PRE pulse
     - typ_1p20V_25C
     - case4_typ.sp
     - -0.214 V
     - -0.232 V
     - 0.354 V
     - 0.458 V
     - 0.000 V
     - 1.031 V
     - 0.169 V

In order A the 1 ns of precharge with operands valid lifts m1 and d0 only to
0.33 V and 0.17 V, well short of VDD less a threshold. That is still enough
to remove most of the droop. In order B the operands' falling gates couple
the isolated m1 and d0 below ground, which adds to the droop. Wiring
capacitance would make that coupling smaller. m0 and d1 lie on the XT side
and were charged from XT in word one. DONE rises 161 ps after D in both
orders.

**Conclusion.** The case held. The ring order droops 0.169 V against 0.014 V
when PRE rises with operands valid, about 12 times as much. So the suggested order
gives the larger droop: word one, spacer, PRE pulse, word two with the droop
measured, then the final PRE rise with operands valid for skew.

Not simulated
-------------

- No layout, extraction or wiring, and no Monte Carlo mismatch. Junction
  areas are the kit's schematic estimate.
- CSA_CARRY_X1, the macro, its PC_N buffers and the full completion tree.
  Case 2 uses one NAND4 and NOR4 level. A deeper tree delays DONE further,
  so the limits hold for this stand-in only.
- Case 1 was run on the XT side of the sum block only. We did not simulate
  the hold NMOS's effect on evaluation delay or on droop, nor a wider
  precharge PMOS to win back the precharge time.
- Case 4 was run at typ only, for one operand sequence. The final PRE rise
  with operands valid (the skew part of the suggested order) was not run.
- The ff corner at -40 C was not run.
