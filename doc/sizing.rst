.. ----------------------------------------------------------------------
.. sizing.rst  Sizing datasheet of the stepped-sine generator
.. ----------------------------------------------------------------------

=====================================
Stepped-sine generator: sizing record
=====================================

1 Design
========

``eisdrive size designs/stepsine.toml`` sizes the generator's analog part from its
specification, the locked limits it names, the gm/ID tables and the mismatch fit
(``doc/characterisation.rst``). It writes ``build/sizing/stepsine.toml``, which is committed
as ``views/sizing/stepsine.toml`` and held to the rebuilt one by signoff. Every figure below is
from that record, made by ``make JOBS=4 sizing views spice`` on 2026-12-23, unless a test run is
named. The record's ``[conditions]`` table holds what it was sized for: 100 kHz, 32 steps,
10 kOhm to a mid-supply of 0.5 VDD, IREF of 2 uA, an amplitude of 20 uA, and the supply and
temperature of each corner.

The steps are these, in order.

- The unit count is the largest that the device budget of 1,366 allows once the switches,
  drivers, flip-flops, correction gate, clock buffers, bias and dummy ring are counted (322
  units), and within it the
  chooser keeps the even counts with the least rounding distortion.
- The unit current follows from the amplitude, 20.0 uA at the centre of the amplitude row, and
  the staircase's fundamental per unit.
- The units are one strip of the PMOS table width (0.3 um). The mirror length is the shortest
  whose per-unit current sigma holds the mismatch share of HD2..HD9 (-48 dBc at the 99.7 %
  point of 4,000 draws) at tt.
- Each branch switch and the reference's always-on switch drop exactly 20 mV at ss, so that
  every branch's VSG equals the reference's there (review finding S1).
- The NMOS mirrors are fingers of 0.5 um carrying 0.25 uA each, and their length holds the
  feed ratio to 2 % sigma, a third of the amplitude's mismatch share of 6 % at three sigma.
- The cascode lengths are chosen at ss for the least HD2..HD9 of the staircase, each with its
  cascode gate set for equal margins above saturation at the ends of the swing with the
  amplitude row's largest amplitude (22 uA).
- The feed fingers are corrected for the feed's ratio error so that the reference carries the
  24 uA asked for, and the reference's fingers centre the amplitude at tt.

The cascode gate of the PMOS units (GC) is a PMOS diode from VDD fed by an NMOS finger set at
the input diode's gate. The NMOS cascode gate (GCN) is an NMOS diode fed from a PMOS mirror that
is itself fed from the input diode, so that every bias branch conducts whenever IREF flows.

2 Sizes
=======

The branch counts are 4, 8, 14, 20, 24, 26, 30, 30, 30, 30, 26, 24, 20, 14, 8 and 4 units
(312 units, -55.6 dBc of rounding distortion). The devices are given in the next table.

======================  =========================================  ===============================
part                    devices (W/L in um, fingers)               current at tt
======================  =========================================  ===============================
unit mirror             0.3/1.05                                   129.8 nA
unit cascode            0.3/0.4                                    129.8 nA
branch switches         2 x 0.3/1.165 (4 units) to 2 x 0.32/0.13    0.5 to 3.9 uA
                        (30 units), dummy one of the same
reference mirror        185 x 0.3/1.05                             24.0 uA
reference cascode       185 x 0.3/0.4                              24.0 uA
reference switch        14 x 0.3/0.14                              24.0 uA
input diode             8 x 0.5/2.8                                2.0 uA (IREF)
feed and cascode        102 x 0.5/2.8 and 102 x 0.5/0.5            24.0 uA
sink and cascode        81 x 0.5/2.8 and 81 x 0.5/0.5              20.1 uA
GC bias                 diode 0.3/0.81, source 4 x 0.5/2.8          1.0 uA
GCN bias                diode 0.5/4.535, mirror 2 x 0.3/1.05,       1.0 uA in each branch
                        source 4 x 0.5/2.8
decoupling              cap_cmim of 1,333 um2 on G and on GC       2 pF each
======================  =========================================  ===============================

The record also carries the gate sizes of the sequencer and the drivers from the
specification's ``[logic]`` table (``nmos_w_um``, ``pmos_w_um``, ``length_um`` and
``delay_length_um``), so that ``eisdrive layout`` draws the logic cells from the record alone.

The staircase deck of the sizing holds each line's capacitor as a square of that area, 36.515
um a side, because it runs before the array is placed. ``eisdrive layout`` and ``eisdrive
schematic`` draw it 37.03 by 36.005 um to fit the array's height (``doc/layout.rst`` section 6).

3 Predictions
=============

The record predicts the figures in the next table at each corner, from ``make sizing JOBS=3``
of 2026-12-23 22:30. The table model solves the staircase of the load current step by step
with the output voltage it causes, from the tables. The transient is one period of the analog
part on the drawn topology (each unit its own pair of devices, each branch its switch pair and
dummy) behind the sixteen branch drivers of the schematic at the record's gate sizes, at
reltol 1e-3 and trtol 1 (``doc/schematic.rst``, section 2). The drivers take stage outputs
with ideal 100 ps edges, so the switch and dummy gates see the drivers' own edges, the
dummy's late by the delay inverter (design review R19). The transient also gives each
branch's source net, its drop below VDD while the switch is on and its fall over the step
after turn-off. Supply current is taken at VDD = 1.2 V at every corner, as the row asks. The
supply-to-output figure is the larger of the all-on and all-off states, as on the psrr bench,
from the model of section 6.

.. include:: tables/sizing_predictions.rst

At tt the mismatch share of HD2..HD9 is -48.0 dBc at the 99.7 % point and -54.9 dBc at the
median. The transient includes the bias-line coupling and no mismatch. The glitch with
source-net wiring is the same transient with the drawn array's extracted capacitance on each
branch source net (``--source-nets records/source_nets.toml``, ``doc/layout.rst`` section 4).

Each harmonic is recorded per corner (``harmonics_dbc`` from the tables and
``tran_harmonics_dbc`` from the transient), and their power sum is the HD2..HD9 figure above.
They are given in the next table in dBc (tables / transient). A harmonic below -200 dBc would be
recorded as -200 dBc.

.. include:: tables/sizing_harmonics.rst

The odd harmonics dominate. The third follows the output conductance, which bends the
staircase symmetrically about mid-supply, and it is smallest at ss, the corner at which the
cascode lengths were chosen. The fifth, seventh and ninth change little with the corner, as the
rounding of the counts (-55.6 dBc in all) sets them.

4 Budgets
=========

The record sets each budget share beside its worst prediction over the three corners and the
row's limit, as in the next table. The distortion share is the power sum of the rounding,
output, coupling and mismatch shares, and its prediction sums the mismatch share with the worse
of the two staircases at any corner.

.. include:: tables/sizing_budgets.rst

The supply current lies 0.9 uA over its share, because the three cascode-gate bias branches
draw 1 uA each beside the 24 uA reference, and the stage says so when it runs. The area is the
floorplan estimate of 69 x 108 um from the unit pitch, the switch cell, an estimate of the
flip-flop and driver cells and 2 pF of MIM on each of two lines. Of the 1,340 devices, 688 are
the analog part, 176 the dummy ring, 128 the sixteen drivers and 348 the sequencer. The device
limit of 1,500 is architecture section 6.5's. The budget was 1,400 with the windowed detector
(382 devices in the sequencer), fell by the 46 devices that the single correction gate freed
and rose by the 12 of the four-inverter clock buffers, so that freed devices do not become
units and the record keeps its 312 units.

5 Predictions against ngspice
=============================

``tests/test_predictions.py`` holds the record to ngspice runs that do not use the tables.
The unit sigma is compared with 200 pairs of mirror devices under the kit's mismatch sections,
the output conductance and the bias voltages with a DC sweep of the whole analog part with
every branch on. The test run of 2026-12-22 gave the figures in the next table (predicted and
simulated).

=====================  ===================  ===================  ===================
figure                 tt                   ss                   ff
=====================  ===================  ===================  ===================
unit current sigma     6.36 / 6.04 %        5.48 / 5.31 %        7.64 / 7.13 %
output conductance     481 / 437 nS         624 / 539 nS         364 / 367 nS
VDD - G                0.4379 / 0.4367 V    0.4733 / 0.4680 V    0.3969 / 0.3965 V
VDD - GC               0.5946 / 0.5940 V    0.6325 / 0.6320 V    0.5436 / 0.5429 V
GCN                    0.4580 / 0.4579 V    0.4975 / 0.4973 V    0.4195 / 0.4194 V
IREF (VGN)             0.2956 / 0.2954 V    0.3143 / 0.3141 V    0.2800 / 0.2800 V
=====================  ===================  ===================  ===================

Sigma and conductance must agree within 25 %, and voltages within 10 mV. Where ss and ff differ
by more than twice the tolerance, each prediction must also lie nearer its own corner's
simulation, so that a record with ss and ff swapped fails, which
``tests/faults/swap_ss_ff.patch`` shows. The test also recomputes the figures from the tables
as they are read now, and the fault ``wrong_l_axis`` (a lookup that reads the length axis
reversed) fails it under ``signoff run``.

``make check-predictions`` holds the record to the row benches' figures of the last
``signoff run`` and runs after it in ``make test`` (``doc/benches.rst``, section 10).

6 Supply to output
==================

With every branch on, the array's current is the sum of its units' responses to their
sources, gate line and well, which all follow VDD, and to their drains, which sit at the quiet
output. Over the 312 units the responses to the sources and to the gate line come to 570 to
920 uA/V each, of opposite sign, the well adds 110 to 130 uA/V, and together they leave about
1 uA/V, so a unit-by-unit reading of the tables, which are interpolated on 20 mV of VGS and
30 mV of VDS, cannot resolve the sum. The record's figure is therefore built on the
reference. Each unit that is on carries the reference's current per finger, so the array
moves with the feed by the unit ratio (312 / 185). The feed moves through its drain on the
gate line G and through its cascode gate GCN, and the sink through GCN alone. GCN follows VDD
at 0.03 to 0.06 V/V, because its diode is fed by a PMOS mirror from VDD whose output
conductance carries the ripple. The all-off figure is the sink's alone.

DC sweeps of VDD by 10 mV either way on the analog part alone, with ideal controls and every
branch on, and with zero-volt probes on the array's drains, the sink's drain and the
reference's drain, split the all-on figure into the terms of the next table (ngspice runs of
2026-12-23 between 21:53 and 22:15, not kept). The array's deviation from the reference is its
drain conductance and the switches' unequal drops. An AC analysis of the same deck at 100 kHz
gave 0.969, 1.451 and 0.760 uA/V all on and 0.392, 0.516 and 0.322 uA/V all off, the psrr
bench's figures within 0.3 %.

=======================================  =========  =========  =========
term, all on (uA/V)                      tt         ss         ff
=======================================  =========  =========  =========
array with the feed, through G           0.617      0.873      0.439
array with the feed, through GCN         0.791      1.010      0.667
array's deviation from the reference     -0.078     0.044      -0.041
sink, through GCN                        -0.373     -0.468     -0.316
sum, DC                                  0.957      1.460      0.749
psrr bench, signoff run of 2026-12-23    0.969      1.455      0.760
=======================================  =========  =========  =========

The first line is the hand figure (2A / I_ref) g_ds,feed of design review R1, times the gate
line's 1.006 to 1.027 V per volt of VDD. The record's ``feed_term_uav`` (0.61, 1.01 and
0.44 uA/V) is that figure from the tables, and ``make check-predictions`` prints it beside the
bench.

The earlier record took the derivative of the whole table model, unit by unit, and predicted
1.24, 0.73 and 0.81 uA/V against the bench's 0.97, 1.46 and 0.76 uA/V. Taken apart as above it
gave 1.38, 2.20 and 1.09 uA/V for the array with the feed, -0.36, -0.54 and -0.31 uA/V for the
sink, and 0.22, -0.93 and 0.02 uA/V for the array's deviation, the term that ngspice puts at
-0.08 to 0.04 uA/V. The present model leaves that term out and gives 1.03, 1.66 and
0.79 uA/V, 5.9 %, 13.9 % and 3.7 % over the bench, and 0.35, 0.54 and 0.31 uA/V all off (-9.6,
+5.0 and -4.9 %). The remaining ss error is the feed's conductance, which the tables read 17 %
high there (0.59 against 0.50 uS in ngspice).

The switch drops of the transient lie under those of the tables at ss, 15.5 to 15.8 mV
against 19.5 to 19.9 mV. The tables' VDS axis starts at 10 mV in steps of 30 mV, and the
logarithm of the current is interpolated linearly, which reads a triode current at 20 mV
about a fifth low. The reference switch is read low by the same amount, so in ngspice the
branches' drops stay within 0.3 mV of the reference's at ss, which is what the sizing asks
(review finding S1). The sizes are not changed.

7 Refusals
==========

A specification that cannot be sized stops the stage with exit status 2 and a message that
names the file and the field to change, and nothing is written. The unit count is settled from
the specification alone, before any table is measured. The best rounding within a total only
improves as the total grows, so the least device budget that meets the rounding share is found
by bisection. With the design's other fields, a device budget of 1,079 is refused and 1,080
(188 units) passes this check (``tests/test_sizing.py``). The next table gives the refusals and the value each names.

==============================  =====================================================
field                           refused when, and the value named
==============================  =====================================================
budget.devices                  fewer than 32 units are left, or their rounding misses
                                the rounding share; the least budget that meets it
budget.hd29_rounding_dbc        no unit count up to 20,000 meets the share
budget.hd29_mismatch_dbc        the longest mirror (10 um) misses the share; the
                                tightest share it meets
budget.amplitude_mismatch_pct   the longest NMOS mirror misses the share; the least
                                share it meets
load.resistance_kohm            no cascode length gives a working bias at ss over the
                                output swing
budget.area_um2                 the floorplan estimate exceeds it; the estimate
budget.devices                  the counted devices exceed it; the count
==============================  =====================================================

A prediction over its budget share but within the row's limit is reported with the field's
name and kept in the record, as the supply current is today.

8 Run time
==========

``make JOBS=4 sizing views spice`` took 2 min 13 s on 2026-12-23 with the tables present. The
run of 2026-12-22 on 8 cores spent about 75 s on the design steps on one thread, 35 s on the
table predictions and 17 s on each of the three transients, which run in parallel. With the
drivers in the transient, ``make sizing JOBS=3`` took 3 min 49 s on 2026-12-23 22:30 on six
cores that other ngspice runs shared, and one transient took 33 s beside two others.
