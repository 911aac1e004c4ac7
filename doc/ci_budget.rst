.. ----------------------------------------------------------------------
.. ci_budget.rst  Measured time of each CI step
.. ----------------------------------------------------------------------

=========
CI budget
=========

1 Measured steps
================

The steps of ``bash .ci/run`` took the wall times in the next table. They were measured on a
clean clone with an empty HOME on an 8-core machine on 2026-12-22, and the run ended green
with SIGNOFF OPEN. The budget of the whole run is 60 minutes on 2 cores.

===========================================  =========
step                                         wall time
===========================================  =========
package install (apt-get, pip)               10 s
unit tests (pytest, three kit DRC runs)      42 s
build (views, Magic, xschem)                 1.1 s
signoff run signoff/stepsine.toml            5.7 s
whole run                                    59 s
===========================================  =========

The signoff run spent 5 s in drc and under 1 s in each other check. The array pitch test
runs the kit's DRC deck three times and is most of the unit-test time.
