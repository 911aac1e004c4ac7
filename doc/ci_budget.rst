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

3 Cost of one tran run
======================

The levers of architecture section 6.5 were tried on 2026-12-23, each on the deck that
``signoff sim`` writes for the tran bench at tt, on one thread, with other ngspice runs on the
other cores of the 8-core machine. The figures of the row benches are given with each, and
every row figure stayed within 0.15 fC and 0.02 dB of the first line.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 12 12

   * - change, in the order applied
     - devices
     - points
     - time
     - glitch
     - HD2..HD9
   * - before (476-device sequencer, ``trtol=1``, clock with eight vertices per edge)
     - 1,468
     - 4,768
     - 118 s
     - 7.79 fC
     - -53.98 dBc
   * - self-correction on stages 1 to 7 into stage 7 (382-device sequencer)
     - 1,374
     - 4,701
     - 102 s
     - 7.74 fC
     - -53.97 dBc
   * - KLU in the tran benches (``.options klu``)
     - 1,374
     - 4,701
     - 92 s
     - 7.74 fC
     - -53.97 dBc
   * - flip-flop of 18 devices with weak keepers and four clocked devices (not taken)
     - 1,342
     - 4,667
     - 95 s
     - 7.73 fC
     - -53.97 dBc
   * - clock with two vertices per edge, 0.4 and 1.6 ns after its middle (not taken)
     - 1,374
     - 3,213
     - 77 s
     - 7.69 fC
     - -53.97 dBc

Device evaluation takes about 87 % of a run, and about 3 Newton iterations are made per time
point. The old sequencer with KLU, ``noopiter`` and ``gminsteps=0`` took 107 s. The last two gained
nothing more (92 s) and moved the glitch by 0.03 fC through another operating point. As an
option of every simulation KLU made the psrr bench's operating point at tt fail gmin and source
stepping and fall back to a transient, which signoff reports, so only the tran benches select
it. The times of this table were taken two or three runs at a time, and the same deck varied
by up to 8 % between such runs. The lighter flip-flop
saves 1 %, because the time steps are set by the clock edges and not by the number of clocked
gates, and its ratioed keepers would need their own corner and mismatch checks, so it was not
taken. The old sequencer at L = 0.35 um took 152 s with 5,254 points, since slower edges take as
many steps each and last longer. Of the clock's vertices, each breakpoint restarts the step at
a tenth of the distance to the next one, so the eight vertices per edge cost about 45 points of
every step. A clock with one vertex about 1 ns after each edge, or with none after the falling
edges, stopped with "timestep too small" half a nanosecond after the falling edge at 6.25 us,
as in design review R17. Two vertices completed at tt, ss and ff, at 1.2 V and on samples 1 to
13 with the vertices 0.45 and 1.55 ns after the middle of each edge. Moved to 0.4 and 1.6 ns,
which ngspice keeps as breakpoints in every period, they stopped in the whole signoff run at
ss (9.84 us, 1.1 ns after a rising edge) and on sample 5 (7.50 us, 0.8 ns after a falling
edge), so the benches keep the eight vertices. Gear at ``trtol=1`` took 112 s and read the
glitch 1.4 fC low, and Gear at the default tolerance with the pulse clock stopped at 4.38 us.

One tran run now takes 92 s at tt on one thread against the 65 s that project issue 14 allows
the schematic, so ``ci_budget:tran`` stays in ``signoff/pending`` with that figure. The time is
set by the roughly 140 time points of each step, three quarters of them in the 2 ns after the
two clock edges, and by the 1,374 devices that every point evaluates, of which the 864 of the
analog part and its dummies are fixed by the sizing. The design review of section 3 of
``doc/design_review.rst`` found a single four-input gate on the input of stage 7 that
corrects the counter with 46 devices fewer and took 9 % off a run, at the cost of a return
within 87 clocks instead of 41. It was not taken, and it stands with the step control of the
clock edges as the next lever.
