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

2 The row benches
=================

The row benches of ``doc/benches.rst`` now run in CI. In ``signoff run signoff/stepsine.toml``
of 2026-12-23 on 8 cores, with three other ngspice runs and the unit tests on the machine for
part of the time, the spec check took 1,916 s of the whole 32 min 48 s and the run 197 min of
CPU time. It made 36 runs of the tran bench and 33 of the psrr bench. The three 1.2 V points
ran last, on three cores, for about 3 minutes. One psrr run (two states of two ripple periods)
took 71 s at tt.

One tran run at tt took 3 min 14 s on one thread with 4,769 time points, on a machine carrying
three other runs. The clock's breakpoints of design review R17 cost about 68 % more time points
than the pulse clock, whose runs took about 2,800 points. Against the 60 s of
architecture section 6.5 for a tran run, and the 60 minutes of the whole run on 2 cores, both
stand in ``signoff/pending`` (``ci_budget:tran`` and ``ci_budget:whole``). The 197 min of CPU
time alone need about 100 minutes on 2 cores.
