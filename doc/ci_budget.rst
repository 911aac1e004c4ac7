.. ----------------------------------------------------------------------
.. ci_budget.rst  Measured time of each CI step
.. ----------------------------------------------------------------------

=========
CI budget
=========

1 Measured steps
================

The steps of ``bash .ci/run`` took the wall times in the next table, measured on a clean
clone with an empty HOME on 2026-12-22, held to 2 cores with ``taskset -c 0,1``, after the
sizing stage was added. The run ended green with SIGNOFF OPEN. The budget of the whole run is
60 minutes on 2 cores.

======================================================  ===========
step                                                    2 cores
======================================================  ===========
package install (apt-get) and checks of the tools       9 s
build (views, Magic, xschem, tables, mismatch, sizing)  3 min 13 s
unit tests (pytest, 215 tests)                          42 s
signoff run signoff/stepsine.toml                       37 s
whole run                                               4 min 41 s
======================================================  ===========

Of the build, the tables of eight corners took about 37 s and the sizing about 2 min 20 s, of
which the design steps run on one thread. The signoff run spent 29 s in the fault
``wrong_l_axis``, which reruns the prediction test, 7.5 s in drc and at most 1 s in each other
check. The unit tests run about 40 ngspice decks, among them the tables at tt and ss, the
mismatch pairs and the prediction checks.
