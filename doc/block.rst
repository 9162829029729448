Routed block
============

The routed block is the divisor select and completion unit of one radix-2
SRT divider stage for 16 bits, after "A Zero-Overhead Self-Timed 160-ns
54-b CMOS Divider" (Sections II to IV). It is placed and routed in our
cells with OpenROAD, so that ``signoff``'s routed check can judge the
cells in a real block before any dynamic cell is drawn.

Function
--------

The stage adds T = -q D to twice its partial remainder. The quotient digit
q arrives in a sign and zero code, valid while EN is high.

.. list-table::
   :header-rows: 1

   * - EN
     - QZ
     - QS
     - q
     - T
     - TN
     - CIN
   * - 0
     - x
     - x
     - none
     - 0
     - all ones
     - 0
   * - 1
     - 1
     - x
     - 0
     - 0
     - all ones
     - 0
   * - 1
     - 0
     - 0
     - +1
     - -D
     - D
     - 1
   * - 1
     - 0
     - 1
     - -1
     - +D
     - ~D
     - 0

TN is T in ones' complement, inverted, as the AOI22 select gives it, and
CIN is the carry into bit 0 that completes -D.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - EN, QS, QZ
     - input
     - quotient digit: valid, sign, zero
   * - D[15:0]
     - input
     - divisor
   * - DONE[15:0]
     - input
     - completion of the stage's 16 bit slices
   * - TN[15:0]
     - output
     - selected term, inverted
   * - CIN
     - output
     - carry into bit 0
   * - DONE_NN
     - output
     - AND of DONE, from a NAND4/NOR4 tree
   * - DONE_C2
     - output
     - AND of DONE on the rise and NOR on the fall, from a C2_X1 tree

The digit decode is two INV_X1, two AOI21_X1 and one OAI21_X1, with TIEHI
and TIELO on the inputs that it does not use. Four BUF_X2 fan each select
out to eight AOI22_X1, and the low half's subtract buffer also drives CIN.
Each bit has an INV_X1 for its inverted divisor bit. The completion trees
are four NAND4_X1 under one NOR4_X1, and fifteen C2_X1 in four levels.
The C2_X1 tree equals one 16-input C-element only while each DONE rises
once and then falls once, which is how the slices' completion signals
behave. The netlist is ``block/divisor_select16.v``.

``block/model.tcl`` is a reference model written from the function table,
and ``tests/block_model.test`` evaluates the netlist's cells in Tcl, each
from the function or statetable of our typical Liberty, against it over
315 vectors from seed 1607. It also holds the case in which a DONE bit
falls back early and the tree differs from a 16-input C-element.

Flow
----

``make block`` runs four tools in turn.

- ``block/flow.tcl`` for OpenROAD reads the kit's technology LEF, our site
  LEF and the cell LEFs, makes a floorplan of 11 rows of 64 sites (an odd
  count, review finding R11), tracks at the template's pitches (Metal1,
  Metal3 and Metal5 at 0.42 um from y = 0, Metal2 and Metal4 at 0.48 um
  from x = 0.24 um), places TAP every 18 um, builds Metal1 rails with 1 um
  Metal4 and Metal5 straps at a 12.48 um pitch, places the pins, the cells
  and FILL4, FILL2 and FILL1, routes on Metal1 to Metal4, and writes
  ``build/block/6_final.odb``, the DEF, the Verilog and a SPEF from the
  kit's OpenRCX rules. It stops when the detailed router leaves a
  violation or the row count differs.
- ``block/stream.py`` (KLayout) merges the DEF with each cell's own GDS
  from ``build/gds``, never its .mag, into ``build/block/6_final.gds``,
  and fails when a placed cell has no GDS or differs from it.
- ``block/timing.tcl`` for OpenSTA reads the routed Verilog and SPEF with
  our Liberty at each corner and reports the worst path. The constraints
  (``block/divisor_select16.sdc``) hold every input to output path with a
  virtual clock, a 0.0966 ns input transition and 5 fF on each output.
- ``block/path.tcl`` simulates that path again in ngspice (below).

``block/figures.tcl`` reads the routed database for the figures that
follow.

Figures
-------

All figures in this section are from ``make block`` and
``signoff run signoff/stageslice.toml`` at commit b97ac7c, on
2026-12-22. The flow gives the same placement and routing on each run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - rows
     - 11 of 64 sites
   * - core
     - 30.72 x 32.34 um (993.5 um\ :sup:`2`)
   * - die, with the pin margin
     - 36.48 x 38.22 um
   * - logic cells
     - 63, 481.2 um\ :sup:`2`
   * - TAP
     - 6, 16.9 um\ :sup:`2`
   * - fill
     - 25 FILL1, 23 FILL2 and 70 FILL4, 495.3 um\ :sup:`2`
   * - utilisation
     - 48.4 % (50.1 % with the taps)
   * - routed wire length
     - 1402.9 um on 98 signal nets, 7.7 % over their half-perimeter
       length of 1303.1 um
   * - detailed router
     - 0 violations
   * - ``signoff`` routed, DRC
     - no violation in the kit's KLayout deck
   * - ``signoff`` routed, LVS
     - 430 devices match
   * - ``signoff`` routed, cells
     - every drawn row cell is used as now drawn

.. list-table:: Logic cells
   :header-rows: 1

   * - cell
     - count
     - area (um\ :sup:`2`)
   * - INV_X1
     - 18
     - 76.20
   * - BUF_X2
     - 4
     - 28.22
   * - TIEHI
     - 1
     - 4.23
   * - TIELO
     - 1
     - 4.23
   * - AOI21_X1
     - 2
     - 14.11
   * - OAI21_X1
     - 1
     - 7.06
   * - AOI22_X1
     - 16
     - 135.48
   * - NAND4_X1
     - 4
     - 33.87
   * - NOR4_X1
     - 1
     - 8.47
   * - C2_X1
     - 15
     - 169.34

Six TAP serve eleven rows. OpenROAD's tapcell places them in a
checkerboard, every other row, and the kit's latch-up rules LU.a and LU.b
pass in the routed DRC, the top row included.

Area by hand
~~~~~~~~~~~~

The cell areas are the LEF outlines, width times 2.94 um: 18 x 4.2336 +
4 x 7.056 + 2 x 4.2336 + 3 x 7.056 + 16 x 8.4672 + 5 x 8.4672 + 15 x
11.2896 = 481.22 um\ :sup:`2`. Over the utilisation of 0.4844 this gives
993.4 um\ :sup:`2`, and the core is 30.72 x 32.34 = 993.48 um\ :sup:`2`.
The routed wire length is set beside the half-perimeter length of the
same nets' pins, which no routing of a net can undercut: 1402.9 um
against 1303.1 um.

Worst path
----------

OpenSTA finds the same path at both corners, from the digit's zero bit
through the decode and the subtract buffer of the low half to one select.

.. list-table::
   :header-rows: 1

   * - corner
     - path
     - OpenSTA (ps)
     - ngspice (ps)
   * - typ_1p20V_25C
     - QZ fall to TN[7] fall
     - 675.7
     - 668.3
   * - slow_1p08V_125C
     - QZ fall to TN[7] fall
     - 1058.5
     - 1058.3

The chain is INV_X1 (dec_qz), AOI21_X1 (dec_g), AOI21_X1 (dec_sub),
BUF_X2 (buf_sub_lo, nine loads and 30.5 fF of wire) and AOI22_X1 (sel7).

The ngspice figure is a second simulation of the same path.
``block/path.tcl`` reads the OpenSTA report and the routed Verilog,
finds a seeded input vector that carries the start edge through every
stage with OpenSTA's edges, and simulates the whole routed netlist: the
extracted netlist of every cell as ``signoff extract`` writes it, each
net's total capacitance from the SPEF as one capacitor to ground, 5 fF on
each output, and the start port ramped over 0.0966 ns from 20 to 80 %.
The operating point starts from the levels that the Tcl evaluation of the
netlist settles to, so each C-element holds the state it would hold in
the block. Each stage is measured on the edge that OpenSTA gives, so a
swapped edge fails the measurement. The two agree within 1.1 % at the
typical corner and 0.1 % at the slow one, per stage within 15 ps at typ.
These figures are from ``make block`` on 2026-12-23, on the Liberty of
the 8 x 9 grid (``doc/characterisation.rst``). On the 7 x 7 grid OpenSTA
gave 669.5 and 1054.4 ps, the slow path from QZ rising, and ngspice
668.3 and 1001.0 ps. The stage that moved most at typ is dec_qz/Y (80.8
to 86.9 ps): its 12.9 fF lies in the first load interval of the 7 x 7
grid, where those tables read low.
The tests ``path-1.1`` and ``path-1.2`` hold them within 10 % on each
build. The bench refuses a path through a C-element, whose state it does
not preset, and the wires carry no resistance; neither matters for this
path.

.. list-table:: Stage arrivals at typ_1p20V_25C (ps)
   :header-rows: 1

   * - output
     - edge
     - OpenSTA
     - ngspice
   * - dec_qz/Y
     - rise
     - 86.9
     - 85.0
   * - dec_g/Y
     - fall
     - 176.0
     - 168.9
   * - dec_sub/Y
     - rise
     - 295.8
     - 281.2
   * - buf_sub_lo/Y
     - rise
     - 491.4
     - 477.2
   * - sel7/Y
     - fall
     - 674.4
     - 668.3

Tap ties
--------

A random layout-fault draw at review left three faults in TAP that no
check of a lone cell catches. Each was tried once against the routed
block, in a copy of the project: the edit to ``cells/TAP.tcl``, then
``make build/gds/TAP.gds restream``, which rebuilds TAP and merges the
routed DEF again without routing, then
``signoff run signoff/stageslice.toml --only routed,drc,lvs -v``.

.. list-table::
   :header-rows: 1

   * - fault, as drawn
     - cell drc and lvs of TAP
     - routed check
   * - substrate tie: its contact and Metal1 removed, the P+ diffusion
       left
     - pass
     - LVS fails: the bodies of 211 NMOS sit on a substrate that no port
       reaches. DRC passes.
   * - well tie: its contact and Metal1 removed, the N+ diffusion left
     - pass
     - LVS fails: the bodies of 211 PMOS sit in six wells that no port
       reaches. DRC fails NBL.e at five places.
   * - P+ tie diffusion: the diffusion and its contact removed, the
       Metal1 left
     - pass
     - LVS fails as for the substrate tie. DRC fails LU.b (63 places).

Magic's contact types carry their own diffusion and Metal1, so a tie's
Metal1 or diffusion cannot be removed under its contact without the
contact going too. Two partial edits were also tried. Removing only the
substrate tie's Metal1 strip leaves the contact's own Metal1, which the
cell's DRC finds (M1.c1, M1.d). Removing only the P+ rectangle leaves the
contact's own small diffusion, which the cell's DRC also finds (Act.d,
pSD.g, Cnt.c).

The first fault is planted on every run as ``tests/faults/tap_substrate_tie_cut.patch``.
Its ``[[fault]]`` builds with ``make build/gds/TAP.gds restream`` and must
fail ``routed:lvs``, and ``signoff`` reports it caught. The other two were
run once, as above, and are not in CI. Because the routed check catches
all three, their rows have left ``signoff/pending``.

Sign-off
--------

``signoff run signoff/stageslice.toml --only routed -v`` names its items
apart: one for each listed row cell (``uses/CELL``), ``lvs`` and
``drc/KLayout``. Every item passes but the two dynamic cells: CSA_SUM_X1
is not drawn yet, and the block has no instance of CSA_CARRY_X1. They stand
in ``signoff/pending`` as ``stageslice:routed:CSA_SUM_X1`` and
``stageslice:routed:uses/CSA_CARRY_X1`` until step 4b adds one dual-rail
slice to the block. ``signoff`` does not judge the block's timing, antennas or
density.
