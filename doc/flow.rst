Build and CI times
==================

CI runs ``.ci/run`` in a fresh clone, which calls ``make check``: the
layouts and extracted netlists, the characterisation of both corners with
the Liberty files and Verilog models, the seven kit cells and their
Liberty, the datasheets, the routed block, the tcltest suite, then
``signoff run`` on ``signoff/stageslice.toml``, ``signoff/kitref.toml``
and ``signoff/models.toml``.

A clean clone of main at commit ce2f38e (CSA_CARRY_X1 drawn and
characterised), run with ``bash .ci/run`` on 2026-12-23 with an empty HOME,
``CI=true`` and restricted to two cores (``taskset -c 0,1``), took 14 min
7 s (25 min 2 s of CPU). It ended with 310 tests passed, 0 failed and 3
listed misses, ``SIGNOFF OPEN`` for the library with both faults caught,
and ``SIGNOFF PASS`` for the kit cells and for ``signoff/models.toml`` with
CSA_CARRY_X1 in it. The first commit of this step, fdb253e (the
characteriser's dynamic kind, before the cell was drawn), took 11 min 20 s
(20 min 9 s of CPU) the same way.

A clean clone of main at commit 465ae0f (the 8 x 9 grid), run with
``bash .ci/run`` on 2026-12-23 with an empty HOME, ``CI=true`` and
restricted to two cores (``taskset -c 0,1``), took 9 min 28 s (18 min
24 s of CPU). It ended with 230 tests passed, 0 failed, ``SIGNOFF OPEN``
for the library with both faults caught, and ``SIGNOFF PASS`` for the kit
cells and for ``signoff/models.toml``. The grid has 72 points where it had
49, and the characterisation of our cells and the kit cells took 13.8 min
of CPU where it took 39.4 min (``doc/characterisation.rst``), because each
run now steps finely only over the edges and stops once the output has
settled.

Before the grid changed, the clean clone of commit b97ac7c (the routed
block added), run the same way on 2026-12-22, took 22 min 49 s (43 min
13 s of CPU). It ended with 196 tests passed, 0 failed, ``SIGNOFF OPEN``
for the library with both faults caught, and ``SIGNOFF PASS`` for the kit
cells. That is 2 min 23 s more than the run of 35d1a7d below, of which
the block itself is half a minute (next section), so the rest is the
machine's load and the longer ``signoff`` run.

Dynamic cells
-------------

The sixteen characterisation runs of CSA_CARRY_X1, eight at each corner on
its own 5 x 4 index, took 3 min 52 s on two cores (``taskset -c 2,3 make
-j2`` of their results on 2026-12-23, 6 min 10 s of CPU), with leakage
read after 200 us and PC_N falling 3 ns after its rise. The budget for
both dynamic cells at both corners is 10 minutes on 2 cores, so about 6
minutes are left for CSA_SUM_X1.

Routed block
------------

Both steps were timed in the same clean clone after its CI run, on two
cores (``taskset -c 0,1``). The architecture's estimates are beside them.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores, measured
     - 2 cores, estimate
   * - ``make block`` from an empty ``build/block``: OpenROAD, the GDS
       merge, the figures, OpenSTA and the ngspice path at both corners
     - 33.1 s
     - 4 min
   * - TAP fault: the patch, ``make build/gds/TAP.gds restream`` and
       ``signoff run signoff/stageslice.toml --only routed``
     - 10.6 s
     - 3 min

Within the CI run, ``signoff``'s faults check took 19 s for both faults.
The block is small (63 logic cells on 11 rows), and OpenROAD runs it on
one thread, so that it shares the cores with the characterisation that
``make -j2`` runs beside it. Each ngspice run of the whole block's path
takes about 11 s.

Earlier figures
---------------

A clean clone of main at commit 35d1a7d (the fourteen cells, the kit
cells and the datasheets), run with ``bash .ci/run`` on 2026-12-22 with an
empty HOME, ``CI=true`` and restricted to two cores (``taskset -c 0,1``,
where ``make check`` runs ``make -j2``), took 20 min 26 s (38 min 45 s of
CPU). It ended with 108 tests passed, 0 failed, ``SIGNOFF OPEN`` for the
library and ``SIGNOFF PASS`` for the kit cells. The run of the commit
before it, f1ea6b6, took 19 min 50 s and failed: its datasheets held two
non-ASCII characters, which a clean environment wrote in another encoding.
Both are shorter than the 22 min 31 s of commit 82bf8b1 below, which did
less work, so the machine's load moves such a time by a few minutes; it
is well within the 60-minute budget either way.

Kit cells
~~~~~~~~~

The kit cells were timed alone in the clean clone of commit f1ea6b6 after
its CI run, on two cores (``taskset -c 0,1``), with an empty HOME, from an
empty ``build/kitref``. The architecture's estimates are beside them.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores, measured
     - 2 cores, estimate
   * - kit cells: extraction, characterisation at the typical corner, both
       kit-cell Liberty files (``make -j2 kitref``)
     - 6 min 4 s (11 min 34 s of CPU)
     - 4 min
   * - ``signoff run signoff/kitref.toml``
     - 7.6 s
     - 2 min

The kit cells take longer than the estimate because sg13g2_a22oi_1 has
four arcs in three side states and sg13g2_nor4_1 the long window of four
PMOS in series, as our own AOI22_X1 and NOR4_X1 do. The ``signoff`` run
is short because its arcs check simulates a few points of each table. The
datasheets are made in about a second.

Before the kit cells
~~~~~~~~~~~~~~~~~~~~

A clean clone of main at commit 82bf8b1 (the fourteen cells, before the
kit cells), run with ``bash .ci/run`` on 2026-12-22 with an empty HOME,
``CI=true`` and restricted to two cores, took 22 min 31 s (43 min 34 s of
CPU). Nearly all of it is the characterisation: the same build on seven
cores took 7 min 13 s with 46 min 50 s of CPU (``make -j7 all`` in the
working tree, at the same sources). ``signoff run`` took 20 s on eight
cores, and the tcltest suite 9 s.

The characterisation grows with the side states. AOI22_X1 runs each of
its four arcs in three side states, and NOR4_X1 needs the longer window of
a rise through four PMOS in series. The 7 x 7 grid of every arc at both
corners and the kit cells stay within the 60-minute budget on two cores
with room for the macros, which take a small index. The architecture's
two-core estimate for all steps is 70 minutes. The steps built by commit
b97ac7c (layouts, characterisation, kit cells, the routed block with its
fault, tests and both ``signoff`` runs, which hold no Monte Carlo bench
yet) took 22 min 49 s together, where the estimates of all but the
library's ``signoff`` run add up to 26 minutes.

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
