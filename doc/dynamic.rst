Dynamic cells, macro and benches: rules ahead of the build
==========================================================

CSA_CARRY_X1 is built to the leaf-cell rules below; CSA_SUM_X1, the tiler
and the macro benches are not built yet. The plan for them stands, and the
rules below are added to it. Each came
from a case that a schematic simulation showed (``doc/design_review.rst``,
rows S1 to S4), and each stays in ``signoff/pending`` until its part is built
and its test runs.

Leaf cells
----------

- Each precharged node (XT, XF) has a hold NMOS from the node to the foot's
  drain, gated by its own output rail, beside the PMOS keeper. With the tree
  off, the node is then held low without limit, and precharge never fights
  the hold device because the foot is off while PC_N is low. Start from
  0.15/0.13 um, and widen the precharge PMOS if the 18 % longer precharge
  matters. CSA_CARRY_X1 gives each hold device a small foot of its own on
  PC_N, which is off in precharge as the tree's foot is, so that the tree's
  foot can sit beside the D pair in the layout (``doc/cells.rst``).
- DONE must follow the result rails on both edges. The result rails get a
  ``max_capacitance`` in Liberty at which DONE, after the completion tree,
  still rises after the rail is valid and falls after it has fallen, at both
  corners. The output inverters are sized for that load. In the schematic
  this load was 25 fF for an X1 inverter and 50 fF for an X2.
- The leaf cells' Liberty has arcs from PC_N rising to Y_T, Y_F and DONE
  rising, characterised with the operands already valid.

Macro
-----

- The macro's Liberty has arcs from PRE falling to every result rail rising
  and to DONE rising, characterised with the operands already valid, beside
  the operand arcs and the PRE rising arcs.

Benches
-------

- The functional bench runs with the rails' ``max_capacitance`` on single
  rails and on all rails, and holds one word's outputs for 100 us with the
  operands at the spacer at the slow corner.
- The Monte Carlo transient runs word one, the spacer, a PRE pulse, word two
  with droop measured, and then a final PRE rise with operands valid, where
  skew is measured. It checks that the tree's inner nodes are near 0 V before
  word two and fails when they are not.
