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
held to 2 cores with ``taskset -c 0,1``. Both runs ended green with SIGNOFF OPEN. The budget
of the whole run is 60 minutes on 2 cores.

===========================================  =========  =========
step                                         8 cores    2 cores
===========================================  =========  =========
package install (apt-get, pip)               10 s       8 s
unit tests (pytest, three kit DRC runs)      42 s       50 s
build (views, Magic, xschem)                 1.1 s      1.7 s
signoff run signoff/stepsine.toml            5.7 s      12.5 s
whole run                                    59 s       73 s
===========================================  =========  =========

The signoff run spent 5 s in drc and under 1 s in each other check. The array pitch test
runs the kit's DRC deck three times and is most of the unit-test time.
