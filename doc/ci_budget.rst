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
generator's schematic was added. The run ended green with SIGNOFF OPEN. The budget of the whole
run is 60 minutes on 2 cores.

======================================================  ===========
step                                                    2 cores
======================================================  ===========
package install (apt-get) and checks of the tools       8 s
build (tables, mismatch, sizing, views, Magic, xschem)  3 min 14 s
unit tests (pytest, 240 tests)                          1 min 29 s
signoff run signoff/stepsine.toml                       45 s
whole run                                               5 min 36 s
======================================================  ===========

Of the build, the tables of eight corners took about 37 s and the sizing about 2 min 20 s, of
which the design steps run on one thread. The signoff run spent 36 s in the fault
``wrong_l_axis``, which reruns the prediction test, 9 s in drc and at most 1 s in each other
check. The unit tests run about 50 ngspice decks, among them the tables at tt and ss, the
mismatch pairs, the prediction checks and the sequencer and detector transients.

No row bench runs in CI yet. One period of the whole schematic at tt takes 2 min 26 s on one
thread (``make period``, ``doc/schematic.rst``), against the 60 s that architecture section 6.5
allows a tran run, and that stands in ``signoff/pending``.
