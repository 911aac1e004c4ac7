.. ----------------------------------------------------------------------
.. ci_budget.rst  Measured time of each CI step
.. ----------------------------------------------------------------------

=========
CI budget
=========

1 Measured steps
================

The steps of ``bash .ci/run`` took the times in the next table on clean clones with an empty
HOME on 2026-12-23: commit 872629b at 19:11 on the 8 cores of the machine, and commit c673d2b
(the same code and records, with only this file and ``signoff/pending`` changed) from 19:40 to
20:38 held to 2 cores with ``taskset -c 0,1``. Both ended green with SIGNOFF OPEN. Wall time is
the time the step took, and core time the user and system time of all its processes. The
budget of the whole run is 50 minutes on 2 cores (architecture section 6.5), and the run
exceeds it.

=======================================================  ============  ============  ============
step                                                     wall time,    core time,    wall time,
                                                         8 cores       8 cores       2 cores
=======================================================  ============  ============  ============
build (tables, mismatch, sizing, views, Magic, xschem)   3 min 01 s    6 min 20 s    4 min 18 s
unit tests (pytest, 490 tests)                           6 min 56 s    8 min 45 s    8 min 01 s
project checks (recorded samples, enclosure, original,   5 s           8 s           6 s
source nets)
signoff run signoff/stepsine.toml                        13 min 58 s   97 min 03 s   46 min 02 s
whole run                                                24 min 10 s   112 min 25 s  58 min 37 s
=======================================================  ============  ============  ============

The current main was run again as a clean clone of commit 3f66ec3 with an empty HOME on
2026-12-24 from 00:45 to 01:07, held to 6 cores with ``taskset -c 2-7`` while a second clean
clone ran on cores 0 and 1. It ended green with SIGNOFF OPEN in 21 min 42 s of wall time and
93 min 47 s of core time: 3 min 08 s for the build, 6 s for the project checks, 18 min 20 s for
``signoff run`` with the unit tests beside it (the unit tests, 649 passed and 1 listed miss,
took 13 min 35 s of that on one core) and 1 s for ``make check-predictions``. Inside ``signoff
run`` spec took 1,062 s, drc 45 s, lvs 47 s, pex 47 s and faults 38 s. Against the 97 min of
``signoff run`` core time of 872629b, the AC psrr points and the single correction gate took
the simulations down while the drawn sequencer, bias and decoupling added their drc, lvs and
pex.

On 2 cores the core time of the whole run was 105 min 05 s. Inside ``signoff run`` on 2 cores,
spec took 2,719 s, drc 135 s, lvs 129 s, pex 127 s and faults 42 s.

The unit tests run on one core, and their time grew from 2 min 04 s at e0399ac (329 tests)
mostly by the 15 uA sizing of ``tests/test_spec.py`` (192 s with ``--jobs 3``) and the
sequencer and flip-flop runs of section 4. The estimate from the 8-core core times, with the
unit tests on one core and the rest shared evenly, was about 59 minutes on 2 cores, and the
2-core run took 58 min 37 s. The previous 2-core run, of commit e0399ac, took 45 min 49 s in
all: 3 min 03 s for the build, 2 min 06 s for the unit tests and 40 min 33 s for ``signoff
run``.

2 Runs of a CI run
==================

Until the top layout exists, ``signoff run`` measures every row on the schematic itself
(architecture section 6.1), so a CI run makes the simulations in the next table. The times
per run are from the 2-core run above, from the run's deck to its log, one thread each.

===================================  ======  =================  ===========
item                                 runs    time per run       total
===================================  ======  =================  ===========
tran bench, 6 points and 30 samples  36      91 to 112 s        3,577 s
psrr bench, 3 corners, 30 samples    33      25 to 40 s         1,104 s
fault ``wrong_l_axis``               1       31 s               31 s
===================================  ======  =================  ===========

The benches take 4,681 s of the 4,866 s of the signoff run on two cores, and the unit tests'
ngspice decks (tables at tt and ss, mismatch pairs, prediction checks, the detector,
sequencer, reset-release and driver transients) take about two minutes of their own. Once the
top layout exists, architecture section 6.5 counts about 57 tran runs on the extracted
netlist and the schematic corners, with the 30 schematic samples moved to ``make
schematic-mc``, and the psrr runs counted as about five tran runs. At today's 92 s per tran run
that is about 44 minutes of benches on 2 cores before extraction adds capacitance. With the
build, the unit tests, DRC, LVS and extraction the whole run would come to about 60 minutes,
so ``ci_budget:tran`` and ``ci_budget:whole`` stay in ``signoff/pending``.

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

Architecture section 6.5 sets the target as a ratio. One tran run at tt on the extracted netlist
must take about 0.6 of the current schematic run, both timed in one session on one thread, so
that the whole CI run stays within 50 minutes on 2 cores. This is the one statement of the
target, and the other documents refer to it. One tran run on the schematic now takes 92 s at tt,
and no extracted run exists yet, so ``ci_budget:tran`` stays in ``signoff/pending``. The time is
set by the roughly 140 time points of each step, three quarters of them in the 2 ns after the
two clock edges, and by the devices that every point evaluates, of which the 864 of the analog
part and its dummies are fixed by the sizing.

The single correction gate on the input of stage 7 (``doc/schematic.rst`` section 2) took the
sequencer from 382 to 336 devices and the generator from 1,374 to 1,328. The tran deck that
``signoff sim signoff/stepsine.toml tran --schematic --corner tt --samples 0`` wrote before the
change (21:27) and after it (22:02) were run again on 2026-12-23 at 22:05 in copies of their run
folders, each pair side by side on cores 0 and 1 and then with the cores swapped, while other
workers' runs shared cores 2 to 7. The next table gives the wall times.

==========  ========  ==========  ===========  ======
pair        before    after       points       ratio
==========  ========  ==========  ===========  ======
first       139.6 s   132.0 s     4,701/4,703  0.95
second      130.4 s   121.3 s     4,701/4,703  0.93
==========  ========  ==========  ===========  ======

The gate takes about 6 % off a run, less than the 9 % of the design review. The figures of the
row benches at tt moved from 7.74 to 7.78 fC of glitch, from -53.97 to -53.98 dBc and from
48.31 to 48.29 uA, with the amplitude unchanged at 20.09 uA.

The extracted sequencer in place of its schematic (``counter.with_extracted``, 1,340-device
netlist, four-inverter clock buffers) took 112.3 s against 102.2 s of wall time and 100.3 s
against 92.4 s of core time in the first pair, and 117.5 s against 111.9 s of core time in the
second, with the cores swapped (2026-12-24 00:47 to 00:52, cores 6 and 7 beside both CI runs,
4,785 against 4,755 time points). That is 1.05 to 1.10 of a schematic run.

Three more levers of architecture section 6.5 were measured in the same session on the
1,328-device netlist, each side by side on cores 0 and 1 with the deck it would replace.

- The damped trapezoidal rule at ``trtol=3`` and ``xmu=0.4`` (22:15 to 22:24) took 1.02, 0.92
  and 0.90 of the time at tt, ss and ff, with 6 to 8 % fewer points. It read the glitch at 8.24,
  9.67 and 7.39 fC against the converged reference (``reltol=1e-4``) of 8.01, 9.44 and 6.88 fC,
  2.9, 2.4 and 7.3 % over it, where today's setting reads 7.78, 9.19 and 6.86 fC (2.9, 2.7 and
  0.4 % under). It misses the 5 % of architecture section 6.5 at ff and was not taken.
- Saving only the five vectors that the post script reads (``.save``) took 1.04 and 1.02 of
  the time in two pairs (22:40) and was not taken.
- The psrr bench as one AC point per stopped state in place of the two-period ripple transient
  (``doc/benches.rst`` section 3) took 9.0 s against 31.6 s at tt, a ratio of 0.28 (two pairs,
  22:35). It was taken.

A reference built from 185 instances of the array's unit in place of the two 185-finger devices
of ``stepsine_bias`` was tried on the same deck at 22:12, beside the deck after the change on
the other core: 141.7 s against 105.6 s, a ratio of 1.34 for 368 more devices and 185 more
nodes with the same 4,703 points. The drawn bias as first netlisted, 185 units and 10 dummy
units each with its own middle node, took 158.2 s against 119.7 s (1.32) beside the 1,374-device
netlist at 23:20. The reference is therefore drawn with its units' middle nodes strapped and
netlisted as two devices (``doc/bias.rst`` section 2), and the generator holds 1,340 devices
with the four-inverter clock buffers of the sequencer (``doc/rows.rst`` section 6).

The psrr bench's operating points, the first lever of architecture section 6.5, now start from
the stopped states (``benches/psrr.sp``). Before, the all-off point at tt and on samples 1 and 2
failed dynamic and true gmin stepping and took source stepping, and at ss and ff it needed
dynamic gmin stepping. It now converges directly at tt, ss, ff and on both samples. The whole
all-off analysis at tt takes 871 Newton iterations, 814 of them in the transient, against 2,353
before. The all-on point needs dynamic gmin stepping either way. The next table gives the wall
time of one psrr run, the mean of four runs of each deck that ``signoff sim
signoff/stepsine.toml psrr --schematic`` wrote before and after the change, on 2026-12-23
between 18:39 and 18:50. Each run of the old deck ran beside the run of the new one at the same
point, one thread each on cores 2 to 7.

========  ======  ======  =====  ======================
point     before  after   ratio  ratio of the four pairs
========  ======  ======  =====  ======================
tt        41.2 s  24.1 s  0.59   0.52 to 0.64
ss        27.5 s  25.3 s  0.92   0.80 to 1.07
ff        25.2 s  24.9 s  0.99   0.89 to 1.12
sample 1  42.5 s  23.9 s  0.56   0.53 to 0.58
========  ======  ======  =====  ======================

At ss and ff the gain is within the spread of single runs. Sample 2 took 52 s before and 25 s
after under ``signoff sim`` in the same session. ``gy_uav`` and ``gy_on_uav`` are unchanged to six
digits at every point, and ``gy_off_uav`` by less than 0.001 % at ss and ff. At tt and on samples 1
and 2 ``gy_off_uav`` rose by 0.18 to 0.21 %, because the old start left the all-off state
drifting. At tt it read 0.3908 uA/V over the first ripple period and 0.3915 uA/V over the
second, and the new start gives 0.3922 uA/V over both.

4 Cost of the drawn edge cells
==============================

The switch row, driver row, flip-flop and detector add no run of the whole generator. Their
drc, lvs and pex under ``signoff run`` take seconds (6, 4 and 2 s for all nine drawn cells in
the run of 2026-12-23 16:52), and ``make check-original`` takes under a second. The unit tests
gain the runs in the next table, each on one thread, timed with ``pytest --durations`` on
2026-12-23 17:00 with no other run on the machine.

==================================================  ======  ============  ==========
test                                                runs    per run       total
==================================================  ======  ============  ==========
sequencer with the extracted flip-flop, tt ss ff    3       7.3 to 8.8 s  24 s
clock to output, schematic and extracted, tt ss ff  3       8.4 to 9.0 s  26 s
row layout, switch row and original check           40      under 1 s     8 s
==================================================  ======  ============  ==========

The whole unit test run took 3 min 31 s on 8 cores for 458 tests in the same session, of which
about a minute is these tests; the clock-to-output runs took 40 s each at a 2 ps print step
before it was set to 10 ps.
