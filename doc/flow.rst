Build and CI times
==================

CI runs ``.ci/run`` in a fresh clone, which calls ``make check``: the layouts
and extracted netlists, the tcltest suite, then ``signoff run``. Liberty and
Verilog are not built yet, because the characteriser is not finished, so
their steps are missing from the table.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores
     - 2 cores (``taskset -c 0,1``)
     - run
   * - layouts and extraction, eight cells (``make all``)
     - 2.1 s
     - not timed alone
     - ``make -j8 all`` after ``rm -rf build``
   * - ``signoff run signoff/stageslice.toml``
     - 7.6 s
     - not timed alone
     - a whole run on the built tree
   * - whole CI (``bash .ci/run``)
     - not timed
     - 21.0 s
     - fresh clone of main, empty HOME, ``CI=true``

The 2-core run ended with 17 tests passed, 0 failed, and ``SIGNOFF OPEN``.
The characterisation of two corners, the routed block and the macros are
still to be timed, and they are the bulk of the 60-minute budget.
