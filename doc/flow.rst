Build and CI times
==================

CI runs ``.ci/run`` in a fresh clone, which calls ``make check``: the
layouts and extracted netlists, the characterisation of both corners with
the Liberty files and Verilog models, the tcltest suite, then
``signoff run``.

The step times below were taken on 2026-12-22 in a fresh clone of main at
commit b5444dc, one make target after the other from an
empty ``build/``, on all eight cores of this machine and restricted to two
(``taskset -c 0,1``, where ``make check`` then runs ``make -j2``).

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

The whole CI run on two cores ended with 65 tests passed, 0 failed, and
``SIGNOFF OPEN``. The characterisation is bound by its longest jobs, the
two arcs of INV_X1 and BUF_X2 at the slow corner, so more cores help it
less than the job count suggests. The routed block and the macros are still
to be timed, and they are the bulk of the 60-minute budget.
