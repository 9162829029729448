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

The abstract is written by Magic's ``lef write`` without ``-hide``. With
``-hide``, Magic 8.3.629 reduced each pin to the one tile under its label,
which held no landing. The input pins therefore also list their GatPoly
shapes.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area um2
     - devices (W in um, L 0.13 um)
   * - INV_X1
     - 3
     - 4.2336
     - NMOS 0.55, PMOS 0.84
   * - BUF_X2
     - 5
     - 7.056
     - input stage NMOS 0.55, PMOS 0.82; output 2 x NMOS 0.55, 2 x PMOS 0.82
   * - TIEHI
     - 3
     - 4.2336
     - diode-connected NMOS 0.55 holding the gate of a PMOS 0.84
   * - TIELO
     - 3
     - 4.2336
     - diode-connected PMOS 0.84 holding the gate of an NMOS 0.55
   * - TAP
     - 2
     - 2.8224
     - N+ well tie to VDD, P+ substrate tie to VSS
   * - FILL1, FILL2, FILL4
     - 1, 2, 4
     - 1.4112, 2.8224, 5.6448
     - rails, NWell and pSD only

BUF_X2 shares one active between its stages. The first stage's output runs
on Metal1 between the actives to the output gates, whose contact sits above
the input pad. That pushes the PMOS up to y = 1.85, and Wp is 0.82 um, the
most that keeps Gat.b to the poly of a row mirrored about VDD.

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
