.. ----------------------------------------------------------------------
.. benches.rst  Row benches of the generator and their figures
.. ----------------------------------------------------------------------

=====================================
Stepped-sine generator: row benches
=====================================

1 Design
========

Two ngspice decks measure every binding row of the generator except the area. ``signoff run``
runs them at tt, ss and ff, at 1.2 V where a row asks for it, and on 30 fixed-seed samples at
tt. Until the top layout exists signoff holds the schematic to each row (the items
``ROW/schematic``), with the netlist that xschem writes to ``build/spice/stepsine.spice``. Each
deck writes its waveforms into its run folder, and the post script ``python3 -m
eisdrive.measurement.bench`` prints the figures from them. It prints nothing and exits with status 1 when
a data file is missing, truncated, garbled, not finite or short of the window, so such a run
is voided and never read as a pass.

The benches share the set-up in the next table.

=============  ==================================================================
element        set-up
=============  ==================================================================
supplies       VDD and VDDD from ideal sources at the corner's supply
IREF           2 uA from an ideal current source fed by its own source at VDD,
               so that the supply current is the block's own
load           10 kOhm from OUT to an ideal source at VDD/2, quiet at AC
clock          ideal 3.2 MHz with 100 ps edges and breakpoints after each edge
               (tran only, section 4)
RST_N          high (tran), low in the all-off state (psrr)
=============  ==================================================================

2 Tran bench
============

``benches/tran.sp`` starts the generator in the all-on word. Every stage output holds a one
through the operating point (``.ic`` without ``uic``), so branch k
turns off at the k-th clock edge and on 16 steps later, as it does in the periodic state. The
rising clock edges cross half supply at 156.25 ns plus a multiple of the 312.5 ns step. The
window is one period from the third edge, and the run stops 0.1 step after the window. The
run writes the load current, the currents drawn from VDD and from VDDD and the clock to
``tran.data``, and VDD, the source net of branch 8 (one of the four largest), the reference's
source node RS, the gate line G and IREF to ``nodes.data``.

The post script finds the clock edges in the clock waveform and prints the figures in the
next table.

===============  ============================================================================
figure           definition
===============  ============================================================================
amp_ua           fundamental of the load current over the window, in uA peak
hd29_dbc         harmonics 2 to 9 summed in power, over the fundamental
glitch_fc        largest magnitude of the 32 glitch charges against the ideal staircase
glitch_edge_fc   the same against steps at the bare clock edges (printed only)
glitch_skew_ns   mean up-step delay less mean down-step delay (printed only)
latency_ns       mean 50 % crossing delay weighted by the square of each step's change
isup_ua          net charge drawn from VDD and VDDD over the window, divided by the period
switch_drop_mv   branch 8's source net below VDD, mean of the settled on steps (printed only)
source_fall_mv   fall of branch 8's source net over the step after turn-off (printed only)
vsg_reference_v  mean of RS less G over the window (printed only)
vgs_sink_v       mean of IREF over the window, the sink's VGS (printed only)
fourier_amp_ua   fundamental from ngspice's ``fourier`` of the same run (printed only)
===============  ============================================================================

A step's settled level is the mean of its last quarter, and a step within 0.1 V of VDD counts
as on. The four figures of ``nodes.data`` mark the corner of the glitch and supply-current
predictions (section 10).

The harmonics are exact integrals of the piecewise-linear waveform over the window, so a
step that falls between two time points is not moved onto a resampling grid. Harmonics 31 and
33 and above are the staircase's images and stay out of the sum. Each run is also held to
ngspice's own ``fourier`` of its last period (grid of 8,192 points). The fundamentals must
agree within 1 %, and HD2..HD9 within 1 dB and each harmonic within 2 dB wherever either
route puts it above -80 dBc, else the post script fails the run.

3 Supply rejection bench
========================

``benches/psrr.sp`` stops the clock and puts the AC source on VDD and VDDD together, with the
mid-supply source of the load quiet. In the first analysis RST_N holds the all-off word. In the
second ``alterparam`` releases the reset and the all-on word is set through the operating
point. Each analysis is one AC point at 100 kHz, and the figure is the magnitude of the load
current per volt of supply. ``.options keepopinfo`` keeps each AC analysis's operating point as
its own plot, from which the deck prints VDD and the sixteen stage outputs, and the post script
fails the run unless they hold the stopped word. ``gy_uav`` is the larger of ``gy_off_uav`` and
``gy_on_uav``. The whole bias chain is the drawn one.

Each state's operating point starts near that state. Nodesets put every stage output, its
complement and the four latch nodes of each flip-flop at their levels in the word. With the
stage outputs alone the all-on point fell into other words at ff and on samples 1 to 3 at tt,
ss and ff (``signoff sim`` of 2026-12-23 at about 22:30). Further nodesets put the gate line 0.44 V under
VDD and every branch source net 10 mV under VDD in the all-on state or 0.38 V under it in the
all-off state (design review R25).

The AC point replaced a transient of two periods of a 10 mV, 100 kHz ripple in each state.
The two agree within 0.02 %, 0.96852 against 0.96864 uA/V in the all-on state at tt, which
``tests/test_benches.py`` holds within 1 % on every CI run against the ripple deck of
``tests/cases/psrr_ripple.sp``. Over the corners the AC point gave 0.39222, 0.51631 and 0.32177
uA/V in the all-off state and 0.96852, 1.4510 and 0.76264 uA/V in the all-on state at tt, ss and
ff (``signoff sim`` of 22:33), against 0.3922, 0.52 and 0.32 and 0.9686, 1.455 and 0.76 uA/V by the
ripple. A run takes 0.28 of the ripple run's time (``doc/ci_budget.rst`` section 3).

4 Time steps through the flip-flops and the aborted runs
========================================================

Every simulation of the project runs the trapezoidal rule at ``trtol=1`` (the ``[spice]``
options of ``signoff/stepsine.toml``); at the default of 7 the rule rings on the flip-flops'
nodes (``doc/schematic.rst``, section 2). With a plain pulse clock, the tran runs at ss and on
samples 3, 8 and 13 still stopped with "timestep too small" and voided every row they fed
(design review R17). ngspice named ``xdut.xcore.s1``, the source net of the 4-unit branch 1,
as the trouble. The runs below were made on 2026-12-22 on the decks that ``signoff sim`` wrote
for the tran bench, one thread each. They are not kept. The ss deck is the corner at 1.08 V
and 85 degC; samples 3, 8, 11 and 13 are the mismatch samples of those seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - deck and change
     - result
   * - ss, ``trtol=1``
     - stops at 8.28216 us, twice
   * - ss, ``itl4`` 20 or 50
     - stops
   * - ss, ``reltol=5e-4``
     - stops at 8.91 us
   * - ss, ``xmu=0.4``
     - stops at 7.03 us
   * - ss, ``xmu=0.45``, ``trtol`` 2 or 7, Gear
     - completes
   * - ss, ``rshunt`` 1e12 or 1e15, ``gmin=1e-11``, ``abstol=1e-10``, KLU
     - completes
   * - ss, branch 1 without its dummy, with a shorter switch, or the core's lines in reverse order
     - completes
   * - ss, branch 1's dummy behind 1 Ohm
     - stops at 6.41 us
   * - sample 3, ``trtol=1``
     - stops at 7.18798 us
   * - sample 3, KLU
     - stops at 7.18798 us
   * - sample 3, ``rshunt=1e12``
     - stops at 9.68821 us
   * - sample 3, the core's nets renamed
     - stops at 7.18798 us, naming the renamed net
   * - sample 3, the flip-flops' internal S1 renamed
     - stops at 7.18798 us, naming xdut.xcore.s1
   * - sample 3, ``vntol=1e-5``, ``abstol=1e-11``, Gear, or without dummies
     - completes
   * - samples 8 and 13, ``trtol=1``
     - stop at 6.87549 and 7.18799 us
   * - samples 8 and 13, ``vntol=1e-5`` or ``abstol=1e-11``
     - stop at the same times
   * - samples 3 and 8, ``trtol=7``
     - stop at 3.28 and 1.72 us
   * - ss, samples 3, 8 and 13, ``trtol=0.5``
     - complete, 3,100 to 3,165 points
   * - ss, samples 3, 8 and 13, ``chgtol=1e-15``
     - complete, about 4,400 points
   * - ss, samples 3, 8 and 13, ``reltol=1e-4``
     - complete, about 4,800 points
   * - the 6 points and 30 samples, ``trtol=0.5`` (``signoff run``, stopped after 27 runs)
     - sample 11 stops at 5.31323 us, 26 complete
   * - ss, samples 3, 8 and 13, and sample 11 at ``trtol=0.5``, with Gear
     - complete, glitch about 1.5 fC low (samples 3 and 8)
   * - ss, samples 3, 8 and 13, and sample 11 at ``trtol=0.5``, with breakpoints 0.2 to 1.6 ns
       after each edge from two extra sources
     - complete, about 4,700 points
   * - ss, samples 3, 8, 11 and 13, the clock with those vertices (the fix)
     - complete, 4,590 to 4,709 points

At ``trtol=1`` the decks that complete take about 2,800 points. Every stop falls 0.5 to 0.9 ns
after a rising or falling clock edge, where the flip-flops switch: in the ss deck the
sequencer's buffered clock was half-way through its swing, in sample 3 the master node of
stage 8 was rising. Branch 1 was on and static in both, and its source net is joined to the
sequencer only through the ideal supplies. The steps before each stop doubled from a few
picoseconds to 0.2 to 0.4 ns into that switching, and then fell to the minimum without
recovering, after 1,212 iterations at the last point in sample 11. ngspice's ``where`` found no
unconverged node after the stop, and ``xdut.xcore.s1`` is the first node of the netlist, so the
name in the message does not locate the trouble; renaming the net moved the name with it. Any
small change of the deck moves or removes a stop, a looser truncation tolerance brings it
earlier and a tighter one makes it rarer but did not remove it (sample 11 at ``trtol=0.5``).
The cause is taken to be the step control through the flip-flops' transitions, not a fault of
branch 1.

The fix bounds the steps there. The clock of the tran benches (``tran.sp``, ``tran3.sp`` and
``period.sp``) is a piecewise-linear source with the same 100 ps edges as before and vertices
on its flat parts 0.2 to 1.6 ns after each edge, in 0.2 ns steps. ngspice makes every vertex a
breakpoint, so the steps there stay at most 0.2 ns and restart at first order. The waveform is
the pulse's to within 1.3 pV (checked on 2 us). ``tests/test_benches.py`` runs each bench's
clock alone for 100 clock periods and holds it to the pulse within 1 nV, with a time point at
every vertex after each of the 199 edges, and shows that a plain pulse has none. It found that
with the repeat starting exactly on the half step, as ``period.sp`` first had it, ngspice drops
the vertices of every later period; all three benches now start the clock 50 ps before the
half step. With it all five decks that had stopped
complete, at about 4,700 points, 68 % more than before. The psrr bench has no running clock,
and the tool's staircase transient drives the switches with piecewise-linear edges and no
flip-flops; neither has stopped.

On samples 3, 8 and 13 the settings that completed agree on amplitude and HD2..HD9 within
0.02 dB. The glitch reads 7.91, 7.80 and 7.90 fC with the breakpoints, 7.96, 7.85 and
7.98 fC at ``trtol=0.5``, 7.98, 7.81 and 7.99 fC at ``chgtol=1e-15`` and 8.21, 8.10 and
8.21 fC at ``reltol=1e-4``, and Gear reads it about 1.5 fC lower (6.49 and 6.25 fC on samples
3 and 8). At tt the signoff run of the 1,468-device netlist, with the breakpoints, gave 20.09 uA,
-53.98 dBc and 7.79 fC; ``signoff sim`` of the same netlist with the pulse clock at
``trtol=1`` had given 20.09 uA, -53.98 dBc and 7.80 fC on 2026-12-22.

On 2026-12-23 a clock with fewer vertices was tried, because every breakpoint restarts the
step at a tenth of the distance to the next one and the eight vertices cost about 45 of the
140 points of each step (``doc/ci_budget.rst``, section 3). With one vertex, or with none
after the falling edges, the tt run stopped again half a nanosecond after a falling edge. With
two, 0.4 and 1.6 ns after the middle of each edge, the whole signoff run stopped at ss and on
sample 5, 1.1 and 0.8 ns after an edge, so the benches keep the eight vertices.

5 The all-on start
==================

``benches/tran3.sp`` is the tran bench run for three periods, and its post script measures the
third, from edge 67. By then every branch has turned on and off twice from the state that the
counter itself left, so it is the periodic state. ``signoff sim signoff/stepsine.toml tran3
--schematic --samples 0`` ran it at tt, ss and ff on 2026-12-23 (17 min 34 s for the three
runs at once, about 13,500 points each), and the next table holds it against the first period
of the tran runs of the ``signoff run`` of the 1,468-device netlist on 2026-12-23. Architecture section 2.3 and design review
R21 allow 0.1 % of amplitude, 0.5 dB of HD2..HD9 and 0.3 fC of glitch.

==========  =========================  ===========================  ==========================
corner      amplitude, first / third   HD2..HD9, first / third      glitch, first / third
==========  =========================  ===========================  ==========================
tt          20.0918 / 20.0918 uA       -53.9792 / -53.9791 dBc      7.7911 / 7.7917 fC
ss          20.1561 / 20.1561 uA       -54.8541 / -54.8539 dBc      9.2199 / 9.2200 fC
ff          19.8586 / 19.8586 uA       -51.2339 / -51.2342 dBc      6.8803 / 6.8766 fC
==========  =========================  ===========================  ==========================

The largest differences are 0.0 % of amplitude, 0.0003 dB of HD2..HD9 and 0.004 fC of glitch,
so the all-on start needs no settling period. ``tran3`` has no row and is not part of CI. The
check was made on the netlist with the clearing detector and was not repeated after the
sequencer changed (``doc/schematic.rst``, section 2); the all-on word is legal, so the new
detector passes stage 6 through and the start is unchanged.

6 Figures on the schematic
==========================

``signoff run signoff/stepsine.toml`` of 2026-12-23 05:47 (14 min 12 s on six cores beside a
CI run on the other two, SIGNOFF OPEN) measured every binding row on the schematic of 1,374
devices with the sequencer of ``doc/schematic.rst``, section 2. Every one of its 69 runs
completed: 36 of the tran bench (tt, ss and ff, the three corners at 1.2 V, 30 samples at tt)
and 33 of the psrr bench. Each ``ROW/schematic`` item passed, and each row stays open because
the top layout is missing. The next table gives the figures at every point; tt at 1.2 V is the
tt point.

===========  ==========  ===========  ===========  ===========  ===========
point        amplitude   HD2..HD9     glitch       supply       psrr
===========  ==========  ===========  ===========  ===========  ===========
tt           20.09 uA    -53.97 dBc   7.74 fC      48.31 uA     0.97 uA/V
ss           20.16 uA    -54.86 dBc   9.12 fC      48.18 uA     1.46 uA/V
ff           19.86 uA    -51.23 dBc   6.89 fC      48.13 uA     0.76 uA/V
ss, 1.2 V    20.26 uA    -54.53 dBc   8.58 fC      48.58 uA
ff, 1.2 V    19.79 uA    -51.76 dBc   6.80 fC      47.76 uA
limit        18 to 22    -40 at most  20 at most   60 at most   4 at most
===========  ==========  ===========  ===========  ===========  ===========

The supply row is held at 1.2 V only, and the others at the corners' own supplies, so the
1.2 V rows of amplitude, distortion and glitch are printed but judge nothing. The psrr figure
is the larger state; the all-off state gave 0.39, 0.52 and 0.32 uA/V at tt, ss and ff. The
printed-only figures at tt, ss and ff were: glitch against the bare clock edges 21.96, 25.81
and 18.92 fC; up-step less down-step delay 0.78, 0.85 and 0.51 ns; weighted latency 3.66, 4.33
and 3.13 ns. Against the run of the 1,468-device netlist earlier that day, the glitch moved by
-0.10 to +0.08 fC and the supply current by -0.04 to -0.06 uA, and the other figures
by at most 0.01 dB, 0.01 uA and 0.01 uA/V.

Two figures were also taken by a second route on the 1,468-device netlist. ngspice's
``fourier`` of the tt run gave 20.0918 uA and -53.98 dBc, the post script's integral
20.0918 uA and -53.98 dBc (every run is held to this, section 2). An AC analysis of the all-off
state at tt, with the same netlist and models and 1 V on both supplies, gave 0.392 uA/V
against the psrr bench's 0.3915 uA/V.

7 The 30 samples
================

``make schematic-mc`` records every figure of the 30 mismatch samples at tt (fixed seeds 1 to
30) in ``records/schematic_mc.toml``, whose first lines name the run. The next table is
written from that record by ``python -m eisdrive.datasheet``.

.. include:: tables/schematic_samples.rst

The record was written by the run of 2026-12-24 00:30 to 00:42 (``make schematic-mc
JOBS=7``, 12 min 44 s on cores 1 to 7), on the 1,340-device netlist with the single correction
gate, the four-inverter clock buffers, the strapped bias reference and the psrr bench's AC
points. The amplitude row has the least margin, 0.28 uA at sample 4, as in the run of
2026-12-23 23:22 on the 1,374-device netlist. The same sample draws the most supply current and
has the largest glitch,
as a larger bias of the whole array would give; which device of the bias chain sets it was not
looked into. It is the first figure to watch when the layout is extracted.

The run before it (2026-12-23 19:06) gave 0.42 uA at sample 10. Between the two runs the two
capacitors moved from ``stepsine_core`` into ``stepsine_decap`` with the same area, and the
nominal run at tt gave the same figures to every printed digit (20.092 uA, -53.969 dBc,
7.7389 fC, 48.306 uA), while every sample moved. cap_cmim draws a mismatch parameter of its
own, so the likely cause is that each seed now draws its values in another order; this was
not traced further.

8 Load current and spectrum
===========================

The two charts below were drawn by ``make figures`` (``python3 -m eisdrive.measurement.plot``, no
plotting library) from the tt run of the ``signoff run`` of a clean clone of commit e6aaf4a on
2026-12-23, whose schematic netlist is that of section 6 statement for statement. The first shows the load current
over the measured period, from the third clock edge; the second the harmonics 2 to 40 against the
fundamental, with the staircase images 31 and 33 in grey.

.. image:: figures/load.svg

.. image:: figures/spectrum.svg

9 Converged reference
=====================

The tran bench runs at ``trtol=1`` with ngspice's default ``reltol`` of 1e-3. Design review R29
takes the same deck at ``reltol=1e-4`` as the converged reference of the glitch, and architecture
section 6.5 takes an integration setting only if it reads the glitch within 5 % of that
reference at tt, ss and ff. ``signoff sim signoff/stepsine.toml tran --schematic --corner X
--samples 0`` wrote and ran the deck of each corner on 2026-12-23 at 17:40, on the schematic of
1,374 devices. Each deck was then run again in a copy of its run folder with ``.options
reltol=1e-4`` added (17:52) and unchanged (17:57), and the post script read every run. The runs
took one thread each, three at a time on cores 2 to 7, while other ngspice runs shared the
machine. The unchanged decks gave signoff's figures to every printed digit. The next table
gives the figures of both settings, with the supply current at each corner's own supply.

======  ======  ==========  ===========  ========  =========  ======  =====
corner  reltol  amplitude   HD2..HD9     glitch    supply     points  time
======  ======  ==========  ===========  ========  =========  ======  =====
tt      1e-3    20.0920 uA  -53.969 dBc  7.739 fC  48.306 uA  4,701   139 s
tt      1e-4    20.0919 uA  -53.970 dBc  7.957 fC  48.304 uA  6,469   202 s
ss      1e-3    20.1563 uA  -54.857 dBc  9.115 fC  48.177 uA  4,589   150 s
ss      1e-4    20.1563 uA  -54.854 dBc  9.401 fC  48.177 uA  6,242   203 s
ff      1e-3    19.8587 uA  -51.226 dBc  6.890 fC  48.126 uA  4,771   152 s
ff      1e-4    19.8587 uA  -51.227 dBc  6.896 fC  48.125 uA  6,835   213 s
======  ======  ==========  ===========  ========  =========  ======  =====

At ``reltol`` 1e-3 the bench reads the glitch 2.7 % under the reference at tt, 3.0 % under it
at ss and 0.1 % under it at ff. That is within 5 % at every corner, so the benches keep it.
The tt reference reads 7.96 fC, as in design review R29. Amplitude, HD2..HD9 and supply current
agree within 0.001 %, 0.004 dB and 0.005 %. The glitch against the bare clock edges moves by at
most 0.25 %, so the difference comes through the common latency, which the reference puts
0.05 ns earlier at tt, 0.07 ns at ss and 0.004 ns at ff. The reference takes 36 to 43 % more
time points and 1.36 to 1.45 times as long.

10 Predictions against the benches
==================================

``make check-predictions`` (``python3 -m eisdrive.sizing.bench_predictions``) holds the sizing
record to the row benches' figures of a signoff run. It reads ``spec/values.csv`` of the run
and the ``post.log`` of each corner point, and simulates nothing. ``make test`` runs it after
``signoff run``, and a missing, garbled or disagreeing report or a missing figure fails it.
The comparisons and their limits are given in the next table.

=========================  ==============================================  =====================
figure                     held                                            corners
=========================  ==============================================  =====================
amplitude                  within 1 % of the record's centre (20 uA)       tt
glitch                     within 25 %                                     tt, ss, ff
switch drop, branch 8      within 10 mV of the bench                       tt, ss, ff
source-net fall, branch 8  within 10 mV of the bench                       tt, ss, ff
supply to output           within 25 %, the row and the all-off state      tt, ss, ff
supply current             within 25 %, at 1.2 V                           tt, ss, ff
reference VSG, sink VGS    within 10 mV of the bench, at 1.2 V             tt, ss, ff
hand figure                printed with its share of the all-on figure     tt
=========================  ==============================================  =====================

Where the bench's ss and ff figures differ by more than twice the limit, each of the record's
ss and ff figures must also lie nearer its own corner's bench figure than the other's. On the
schematic that pairs the supply to output, the source-net fall and both bias voltages, while
the glitch (9.11 against 6.89 fC), the switch drop and the supply current lie too close. A
record with ss and ff swapped (``tests/faults/swap_ss_ff.patch``) fails on all four
(``tests/test_bench_predictions.py``).

The next table gives the comparison of the record of ``make sizing JOBS=3`` of 2026-12-23
22:30 (``views/sizing/stepsine.toml``) with the benches, as predicted / measured. The row
figures are those of the ``signoff run`` of a clean clone of commit c673d2b (2026-12-23 19:40 to
20:38). ``signoff sim signoff/stepsine.toml tran psrr --schematic --samples 0 -j 3`` of
2026-12-23 22:17, with the node figures added to the tran bench, gave every row figure and
every figure printed before to the last digit, and it gave the four node figures. All passed.
``make schematic-mc JOBS=3`` recorded the 30 samples again on the changed deck (2026-12-23
22:36 to 23:24), and each of the 540 figures recorded before came out to the last digit.

===========================  ============================  ============================  ============================
figure                       tt                            ss                            ff
===========================  ============================  ============================  ============================
glitch                       8.05 / 7.74 fC, +4.0 %        9.05 / 9.11 fC, -0.8 %        7.02 / 6.89 fC, +1.9 %
switch drop, branch 8        10.64 / 10.64 mV              15.75 / 15.75 mV              6.90 / 6.90 mV
source-net fall, branch 8    259.4 / 259.0 mV              296.7 / 296.7 mV              213.7 / 213.7 mV
supply to output             1.026 / 0.969 uA/V, +5.9 %    1.658 / 1.455 uA/V, +13.9 %   0.788 / 0.760 uA/V, +3.7 %
supply to output, all off    0.355 / 0.392 uA/V, -9.6 %    0.542 / 0.516 uA/V, +5.0 %    0.306 / 0.322 uA/V, -4.9 %
supply current at 1.2 V      49.49 / 48.31 uA, +2.5 %      49.85 / 48.58 uA, +2.6 %      48.99 / 47.76 uA, +2.6 %
reference VSG at 1.2 V       0.4266 / 0.4260 V             0.4530 / 0.4520 V             0.3900 / 0.3895 V
sink VGS at 1.2 V            0.2956 / 0.2954 V             0.3143 / 0.3141 V             0.2800 / 0.2800 V
===========================  ============================  ============================  ============================

At tt the bench's amplitude is 20.09 uA, 0.46 % over the record's centre. The hand figure
(2A / I_ref) g_ds,feed of design review R1 is 0.61 uA/V, 63 % of the all-on 0.97 uA/V, because
the cascoded feed passes the ripple of its cascode gate GCN too (``doc/sizing.rst``,
section 6). The switch drop and the source-net fall of the record come from its transient
behind the drivers. The bias voltages come from the table model, whose supply current they
set. The glitch with the drawn array's source-net wiring (9.44, 11.44 and 8.11 fC) waits for
the extracted top cell, on which the glitch row is judged once it exists.

The ``signoff run`` of 2026-12-23 predates ``nodes.data``, so ``make check-predictions`` on
its report stops at the first node figure that it lacks.

