Template and cells
==================

Every row cell sits on the site ``stageslice_7t``, 0.48 um wide and 2.94 um
high, so cells abut in any order and in either flip. The numbers live once,
in ``tech/template.tcl``. ``tech/draw.tcl`` holds the Magic paint helpers
that every cell script uses.

Template
--------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - rails
     - Metal1, 0.26 um wide, centred on y = 0 (VSS) and y = 2.94 (VDD)
   * - Metal1 tracks
     - horizontal, y = 0.42 k for k = 1 to 6
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 k
   * - NWell
     - y = 1.26 to 3.25, and 0.24 um past the left and right edges
   * - pSD band
     - mask hint MASKHINTS_PSD, y = 1.26 to 3.14, full cell width
   * - NMOS active
     - within y = 0.105 to 0.95
   * - PMOS active
     - within y = 1.57 to 2.835
   * - active and Metal1 at the side edges
     - at least 0.105 um and 0.09 um in from the edge

The band runs 0.20 um past the top edge, so a row mirrored about VDD brings
its own band down to y = 2.74 in ours. Both merge into one strip.

Magic 8.3 drops a mask hint when it saves a .mag, so the layout view is the
GDS that each cell script writes in its own session, and nothing reads the
.mag back.

Pins
----

Every signal pin holds a full Via1 landing (0.29 um along x, 0.21 um along y)
centred on a Metal2 track and on a Metal1 track. ``tech/pin_access.tcl``
checks this on each built LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - landing (x, y) um
   * - INV_X1
     - A, Y
     - (0.72, 1.26), (1.20, 1.26)
   * - BUF_X2
     - A, Y
     - (0.72, 1.26), (1.68, 1.26)
   * - TIEHI
     - Y
     - (1.20, 2.10)
   * - TIELO
     - Y
     - (1.20, 0.84)
   * - AOI21_X1
     - B, A2, A1, Y
     - (0.72, 1.26), (1.20, 1.26), (1.68, 1.26), (0.24, 1.26)
   * - OAI21_X1
     - B, A2, A1, Y
     - (0.72, 1.26), (1.20, 1.26), (1.68, 1.26), (0.24, 1.68)
   * - AOI22_X1
     - A2, A1, B1, B2, Y
     - (0.72, 1.26), (1.20, 1.26), (1.68, 1.26), (2.16, 1.26), (2.64, 1.26)
   * - NAND4_X1
     - A, B, C, D, Y
     - (0.72, 1.26), (1.20, 1.26), (1.68, 1.26), (2.16, 1.26), (0.24, 1.26)
   * - NOR4_X1
     - A, B, C, D, Y
     - (0.72, 1.26), (1.20, 1.26), (1.68, 1.26), (2.16, 1.26), (0.24, 2.10)
   * - C2_X1
     - A, B, Y
     - (1.68, 1.26), (3.12, 1.26), (0.24, 0.84)
   * - CSA_CARRY_X1
     - S_T, S_F, C_T, C_F, D_T, D_F, PC_N, Y_T, Y_F, DONE
     - (6.96, 2.52), (9.84, 2.10), (11.76, 2.52), (10.80, 2.10),
       (14.64, 2.52), (16.08, 2.52), (5.04, 1.26), (4.08, 1.26),
       (0.24, 2.10), (1.68, 2.10)

A bare landing (0.29 x 0.21 um) is under the Metal1 least area of
0.09 um2 (M1.d), so every input pad is at least 0.30 um high. The pads of a
cell's inputs all sit on track 3 between the actives, which leaves the
straps that join a node's columns over the top of the NMOS or the bottom
of the PMOS, 0.18 um from the pads.

The abstract is written by Magic's ``lef write`` without ``-hide``. With
``-hide``, Magic 8.3.629 reduced each pin to the one tile under its label,
which held no landing. The input pins therefore also list their GatPoly
shapes.

Cells
-----

X1 logic cells take Wn = 0.68 um and Wp = 1.10 um, the widest devices
that the bands and the gate end caps of mirrored rows allow. The gate runs
from y = 0.09 to 2.85, which keeps Gat.b to the poly of a row mirrored
about either rail, and Gat.c (0.18 um) puts the NMOS active at y >= 0.27
and the PMOS active at y <= 2.67. The NWell and pSD edges set the other
ends, y <= 0.95 and y >= 1.57. The kit's _1 cells use 0.74 and 1.12 um.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area um2
     - transistors
     - devices (W in um, L 0.13 um)
   * - INV_X1
     - 3
     - 4.2336
     - 2
     - NMOS 0.68, PMOS 1.10
   * - BUF_X2
     - 5
     - 7.056
     - 6
     - input stage NMOS 0.55, PMOS 0.82; output 2 x NMOS 0.55, 2 x PMOS 0.82
   * - TIEHI
     - 3
     - 4.2336
     - 2
     - diode-connected NMOS 0.55 holding the gate of a PMOS 0.84
   * - TIELO
     - 3
     - 4.2336
     - 2
     - diode-connected PMOS 0.84 holding the gate of an NMOS 0.55
   * - TAP
     - 2
     - 2.8224
     - 0
     - N+ well tie to VDD, P+ substrate tie to VSS
   * - FILL1, FILL2, FILL4
     - 1, 2, 4
     - 1.4112, 2.8224, 5.6448
     - 0
     - rails, NWell and pSD only
   * - AOI21_X1
     - 5
     - 7.056
     - 6
     - NMOS 0.68, PMOS 1.10
   * - OAI21_X1
     - 5
     - 7.056
     - 6
     - NMOS 0.68, PMOS 1.10
   * - AOI22_X1
     - 6
     - 8.4672
     - 8
     - NMOS 0.68, PMOS 1.10
   * - NAND4_X1
     - 6
     - 8.4672
     - 8
     - NMOS 0.68, PMOS 1.10
   * - NOR4_X1
     - 6
     - 8.4672
     - 8
     - NMOS 0.68, PMOS 1.10
   * - C2_X1
     - 8
     - 11.2896
     - 12
     - NMOS 0.68 and PMOS 1.10, except the NMOS of the Y-gated holding
       device and of A' in the holding pair, at 0.35
   * - CSA_CARRY_X1
     - 35
     - 49.392
     - 30
     - listed below

Widths
------

A contacted gate pitch is 0.51 um (a 0.16 um contact, Cnt.f 0.11 um to
each gate, and the 0.13 um gate), two gates in series with no contact
between them sit 0.31 um apart (Gat.b), and the first and last contact
columns sit 0.255 um from the cell edge (Act.b / 2 and Cnt.c 0.07 um).

- AOI21_X1 and OAI21_X1 need a contact between every pair of gates in one
  of their networks (the PMOS of AOI21_X1, the NMOS of OAI21_X1), which
  is 3 x 0.51 + 2 x 0.255 = 2.04 um, more than 4 sites (1.92 um).
- AOI22_X1, NAND4_X1 and NOR4_X1 have a network with five contacted
  columns, 4 x 0.51 + 2 x 0.255 = 2.55 um, more than 5 sites (2.40 um).
- C2_X1 has six gates on one strip with five contacted pitches and one
  series pair, 2 x 0.255 + 4 x 0.51 + 0.82 = 3.37 um, 0.01 um more than
  7 sites (3.36 um).

In every ordering of C2_X1's strip one input has to cross the wire that
joins the inner node's NMOS and PMOS columns. A crosses on track 3, and
the Y feedback reaches its gate on track 2, under the A wire. A gate
contact on track 2 needs its active to stop at y = 0.62 (Cnt.e), so the
NMOS of the Y-gated device is 0.35 um, and A' beside it narrows with it,
since a step in the active between the two gates would break Act.c. Both
devices only hold the inner node, and the input that switches the cell
turns the holding path off, so neither drives an edge. The set and reset
stacks and the output inverter are full width.

BUF_X2 shares one active between its stages. The first stage's output runs
on Metal1 between the actives to the output gates, whose contact sits above
the input pad. That pushes the PMOS up to y = 1.85, and Wp is 0.82 um, the
most that keeps Gat.b to the poly of a row mirrored about VDD. Its two
output fingers give 1.10 um of NMOS and 1.64 um of PMOS.

The tie cells drive their output through a device whose gate is held by a
diode-connected transistor of the other type. No gate is tied to a rail.

TAP cuts the band over its well tie. The notch is 0.36 um wide (pSD.d1 to
the N+ active). Each side of it runs 0.01 um past the cell edge so that a
lone TAP keeps pSD.a, and merges with the neighbour's band. The well tie sits
low, at y = 1.70 to 2.15, to clear the band of a row mirrored about VDD by
Cnt.g1. The substrate tie has a pSD piece of its own, large enough for pSD.k
and set in from the edges to keep pSD.b to the next TAP and pSD.d to a
neighbour's N+ active.

TAP and the FILL cells have no logic. In place of the logic and arc checks,
the bench ``benches/rails.sp`` measures the current from VDD to VSS through
each of them, which must stay under 10 pA at both corners.

CSA_CARRY_X1
------------

CSA_CARRY_X1 is the dual-rail carry of three dual-rail operands, one merged
NMOS tree under two precharged nodes (``cells/CSA_CARRY_X1.cdl``). The tree
takes S at the nodes, C in the middle and D next to the foot, as the
review's schematic sum block does, so S and C arriving before D open the
nodes onto the inner nodes, the case that the droop row measures:

.. code-block:: text

   XT --S_T-- M2 --C_T-- D1 --D_T-- FOOT --PC_N-- VSS
   XT --S_F-- M2                     (foot, 2 fingers)
   XT --S_T-- M1 --C_F-- D1
   XF --S_F-- M1 --C_T-- D0 --D_F-- FOOT
   XF --S_T-- M0 --C_F-- D0
   XF --S_F-- M0

M2 is reached when C and D are both true, so XT falls once S is valid
either way; M1 when exactly one is, so S decides; M0 when neither is, so XF
falls once S is valid. Every path from a node to FOOT holds one device of
each pair, so nothing conducts while a pair is at the spacer: the tree is
input-complete.

.. list-table::
   :header-rows: 1

   * - devices
     - W/L (um)
     - reason
   * - tree, 12 NMOS
     - 0.55/0.13
     - as the review's schematic block, a four-high stack with the foot
   * - foot, 2 NMOS fingers
     - 2 x 0.55/0.13
     - carries the whole tree's current
   * - precharge PMOS, one per node
     - 0.50/0.13
     - wins back the time that the hold device costs: in the schematic XT
       rose to 50 % in 75 ps after PC_N fell at typ, against 114 ps at
       0.30 um
   * - keeper PMOS, gate the output rail
     - 0.30/0.60
     - weak by its long gate, as 0.15/0.30 is; at 0.15/0.13 the evaluation
       was 60 ps (34 %) slower at 23.4 fF. The 0.30 um width keeps the
       active free of a step beside the gate
   * - hold NMOS, gate the output rail, with a foot of its own on PC_N
     - 0.30/0.13 and 0.30/0.13
     - holds a fallen node after the spacer (review case S1). Its foot is
       off in precharge, as the tree's is, so precharge never fights it;
       a foot of its own keeps the tree's foot beside the D pair
   * - output inverters
     - 0.68/0.13 and 1.10/0.13
     - the template's X1 sizes, for the rails' ``max_capacitance``
   * - completion NAND2
     - 0.55/0.13 and 0.84/0.13
     - light on XT and XF; XF on the NMOS next to DONE, which lets each
       node's two gates in the output group join in poly

The rails' ``max_capacitance`` is 23.4 fF. In the schematic, with the X1
inverters and the extracted NAND4_X1 and NOR4_X1, DONE after that pair fell
35 ps after the loaded rail at typ_1p20V_25C and 58 ps after it at
slow_1p08V_125C at that load, and rose 100 ps and more after it; at 39 fF
the rail fell after DONE at typ. These are schematic runs of this change in
scratch decks in the style of ``benches/review``. The leaf bench holds the
extracted cell to the same figure on every landing (rows ``carry_*`` in
``signoff/stageslice.toml``), where the wiring leaves 16.2 ps at typ and
29.2 ps at slow on the fall.

Layout
~~~~~~

The cell is 35 sites (16.80 um) wide, so the slice pitch of step 5 is
16.80 um plus CSA_SUM_X1's width and one TAP's (0.96 um). From the left it
holds the output
inverters and the completion NAND2, the keepers and precharge devices over
the hold devices and their feet, the S chain of the tree, the C chain, and
the D pair with the foot. Internal wiring runs on Metal2 in six rows on the
Metal1 tracks, joined to the contact columns by Via1, and each column of the
tree carries its net up in Metal1 only as far as its row. The rows that the
tree needs were found by listing the tree's diffusion chains in every order
and flip and fitting each net's span to a row: with XT and XF leaving on one
side, D0 and D1 on the other and FOOT kept out of the tree, four rows
suffice, and the other two carry the inputs. S_F and C_F join in Metal1 on
track 5; S_T and C_T join in Metal2 on track 6. PC_N crosses the tree on
track 5 and steps up to track 6 over the gap between the S and C groups, so
that the landings of S_F and C_F under it stay free. Every pin holds a Via1
landing on a Metal2 track, and no internal Metal2 lies over any landing.
XT and XF carry labels in the layout, so the extracted netlist names them
``xt`` and ``xf`` and benches probe them as ``xdut.xt``.

The wiring capacitance that ``signoff extract`` gives, summed over the
capacitors on each net (the devices' own junctions are in their models):

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - XT
     - 4.47
   * - XF
     - 3.52
   * - M2, M1, M0
     - 1.66, 2.30, 2.03
   * - D1, D0
     - 1.37, 1.27
   * - FOOT
     - 0.56

The switching points come from DC sweeps of stand-in devices with the
cell's sizes in ``benches/leaf_carry.sp``, at each corner of the leaf bench
(``signoff sim signoff/stageslice.toml leaf_carry``):

.. list-table::
   :header-rows: 1

   * - switching point
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - output inverter
     - 0.609 V
     - 0.549 V
   * - completion NAND2, both inputs together
     - 0.677 V
     - 0.610 V
