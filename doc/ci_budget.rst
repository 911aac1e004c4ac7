.. ----------------------------------------------------------------------
.. ci_budget.rst  Measured time of each CI step
.. ----------------------------------------------------------------------

=========
CI budget
=========

1 Measured steps
================

The steps of ``bash .ci/run`` took the wall times in the next table. They were measured on
clean clones with an empty HOME on 2026-12-22, once on all 8 cores of the machine and once
held to 2 cores with ``taskset -c 0,1``, after the gm/ID tables and the mismatch fit were
added. Both runs ended green with SIGNOFF OPEN. The budget of the whole run is 60 minutes on
2 cores.

=================================================  =========  =========
step                                               8 cores    2 cores
=================================================  =========  =========
package install (apt-get) and checks of the tools  9 s        9 s
unit tests (pytest, 111 tests)                     24 s       20 s
build (views, Magic, xschem, tables, mismatch)     11 s       20 s
signoff run signoff/stepsine.toml                  5.9 s      11 s
whole run                                          50 s       61 s
=================================================  =========  =========

The Python packages are installed by ``make`` itself and count in the unit-test step. The
signoff run spent 5 s (8 cores) and 10 s (2 cores) in drc and at most 1 s in each other
check. The unit tests measure the tables at tt and ss and run the mismatch pairs once, and the
build measures all eight corners, which is most of the build step on 2 cores.
