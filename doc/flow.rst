Build and CI times
==================

CI runs ``.ci/run`` in a fresh clone, which calls ``make check``: the
layouts and extracted netlists, the characterisation of both corners with
the Liberty files and Verilog models, the tcltest suite, then
``signoff run``.

A clean clone of main at commit 82bf8b1 (the fourteen cells of this
release), run with ``bash .ci/run`` on 2026-12-22 with an empty HOME,
``CI=true`` and restricted to two cores (``taskset -c 0,1``, where
``make check`` runs ``make -j2``), took 22 min 31 s (43 min 34 s of CPU). It
ended with 85 tests passed, 0 failed, and ``SIGNOFF OPEN``. Nearly all of
it is the characterisation: the same build on seven cores took 7 min 13 s
with 46 min 50 s of CPU (``make -j7 all`` in the working tree, at the same
sources). ``signoff run`` took 20 s on eight cores, and the tcltest suite
9 s.

The characterisation grows with the side states. AOI22_X1 runs each of
its four arcs in three side states, and NOR4_X1 needs the longer window of
a rise through four PMOS in series. The 7 x 7 grid of every arc at both
corners stays within the 60-minute budget on two cores with room for the
routed block, whose time is still to be measured, and the macros, which
take a small index.

The step times below were taken earlier, at commit b5444dc with the eight
template cells, one make target after the other from an empty ``build/``,
on all eight cores and on two.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores
   * - layouts and extraction (``make layout extract``)
     - 1.9 s
     - 3.9 s
   * - characterisation, two corners, Liberty and Verilog
       (``make lib verilog``)
     - 24.7 s
     - 44.8 s
   * - tcltest suite (``tclsh tests/all.tcl``)
     - 4.5 s
     - 4.8 s
   * - ``signoff run signoff/stageslice.toml``
     - 9.8 s
     - 24.5 s
   * - whole CI (``bash .ci/run``, empty HOME, ``CI=true``)
     - not timed
     - 82.4 s

At b5444dc the whole CI run on two cores ended with 65 tests passed, 0
failed, and ``SIGNOFF OPEN``.
