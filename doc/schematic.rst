.. ----------------------------------------------------------------------
.. schematic.rst  Transistor-level schematic of the stepped-sine generator
.. ----------------------------------------------------------------------

=====================================
Stepped-sine generator: the schematic
=====================================

1 Design
========

``eisdrive schematic`` writes the whole generator as xschem schematics and symbols from the
sizing record (``doc/sizing.rst``) and the logic sizes of ``designs/stepsine.toml``, and xschem
netlists the top cell ``stepsine`` in batch into ``build/spice/stepsine.spice``. The same cell
objects give the SPICE netlist of the tool's own decks, so the record's device count and the
schematic's are one count, except that the record of 2026-12-23 was sized before the bias was
drawn and counts its reference as two devices (``signoff/pending``). The generated views are
committed under ``views/`` and held to the rebuilt ones by signoff.

The top cell's ports are given in the next table.

======  =========  ==============================================================
port    direction  function
======  =========  ==============================================================
VDD     supply     analog supply: array, bias and drivers
VDDD    supply     sequencer supply
VSS     ground     common ground
IREF    input      bias current into the cell, sunk by the input diode
CLK     input      sequencer clock, 32 times the output frequency, with transitions
                   of at most 30 ns (10 to 90 %). Slower edges make the counter
                   skip words.
RST_N   input      active-low reset, all branches off (see below)
OUT     output     sine current into the load
======  =========  ==============================================================

The cells are given in the next table, with the device count of each once flattened.

===================  ========================================================  =======
cell                 content                                                   devices
===================  ========================================================  =======
stepsine             analog part, sixteen drivers, sequencer                   1,340
stepsine_core        312 units, 88 dummy units, branch switches and dummies,   864
                     bias, decoupling
stepsine_bias        input diode, cascoded feed and sink, reference of 185     14
                     fingers with its cascode, drawn as the array's unit with
                     a contact on its middle node, always-on switch,
                     cascode-gate bias
stepsine_decap       one 2 pF cap_cmim on G and one on GC, 37.03 x 36.005 um   2
stepsine_unit        mirror 0.3/1.05 um over cascode 0.3/0.4 um                2
stepsine_driver      blocking inverter, two inverters to C, delay inverter     8
                     (L = 1.0 um) to NC
stepsine_sequencer   clock and reset buffers of four inverters each, sixteen   348
                     stages, correction gate
stepsine_dff         static master-slave flip-flop with asynchronous reset     20
stepsine_correction  four-input OR-AND-invert gate and an inverter             10
===================  ========================================================  =======

RST_N must be held low until VDDD and CLK are stable and the bias has settled after the
supplies ramp. A release right after a fast supply ramp gives a wrong first period. A counter
that starts in an illegal word, as after a supply ramp with RST_N high, returns to the sine
within 87 clocks (section 2). RST_N drives the reset inputs of all sixteen flip-flops and one
inverter with no buffer. The review run of 2026-12-23 measured 39.8 fC drawn from it at a
release at ss on the schematic, about 37 fF, and the drawn sequencer's wiring adds to it.

Every unit is its own instance, and no instance of an own cell carries m=. The dummy units
of ``stepsine_core`` have every terminal on VDD. The reference of ``stepsine_bias`` is made of
the same unit, and its dummy units have source, drain and G on G and GC on GC, as the layout
draws them (``doc/bias.rst``). The branch switches and their charge dummies are placed in
``stepsine_core`` with the sizes of the record, one pair and one dummy per branch.

1.1 Sheets
----------

Each sheet is drawn with wires between the device terminals, the supply on a rail above and
ground on a rail below, and carries its cell name, title and a short note. Labels join the
nets between blocks that are placed apart. ``make svg`` prints every sheet to ``build/svg``,
and ``make figures-schematic`` copies the three below into ``doc/figures``.

.. figure:: figures/stepsine.svg

   The top cell, in which each row carries one branch from its sequencer stage through its
   driver to its switch controls on the core.

.. figure:: figures/stepsine_core.svg

   The core, with one column per branch of switches, charge dummy and units on the branch
   source, the dummy units on the right and the bias with its decoupling cell on the left.

.. figure:: figures/stepsine_dff.svg

   The flip-flop, drawn left to right as the master latch and the slave latch. In each latch
   the pass gate and the NAND or NOR stand between the rails, and the inverter and the
   feedback transmission gate below them lead back to the latch's input node.

2 Sequencer
===========

The sixteen stages form a Johnson counter: stage 1 takes the inverse of stage 16, and each
other stage takes the one before it. A legal word is monotonic, with at most one pair of
neighbouring stages that differ, so a legal word never holds a 10 pair and a 01 pair at once.
The input of stage 7 is not Q6 but the output of one correction gate, D7 = Q6 and (Q8 or (Q2
and Q5)). In a legal word Q6 is high only while the ones fill the counter, with Q2 and Q5 high,
or while the zeros fill it, with Q8 high, so D7 follows Q6 and the legal cycle is untouched.
Any other word with Q6 high loads a zero into stage 7, and the zeros it loads merge the runs of
ones until the word is legal. RST_N clears every stage at once. Each branch control comes
straight from a stage output, through the branch's driver.

Every one of the 65,536 start words returns to the legal cycle within 87 clocks, 0x24D4 being
the least of the three slowest. The windowed detector that the gate replaces looked at the six
pairs of stages 1 to 7 and returned every word within 41 clocks, with 46 devices more (382
against 336 for the whole sequencer) that every time step of a tran run evaluates
(``doc/ci_budget.rst`` section 3). No row depends on how soon an illegal word returns, because
the counter meets one only after the digital supply ramps with RST_N high or after a runt
clock pulse (``doc/design_review.rst``, Q1 and Q5), and 87 clocks are 27 us at 100 kHz.

``tests/test_schematic.py`` holds the logic to the model in ``eisdrive/schematic/logic.py``. The
exhaustive check runs all 65,536 start words on the model, refuses a gate that changes a step of
the legal cycle or leaves a word outside it, and the model's word-by-word step agrees with the
array form that the check uses. The gate's transistors agree with the model on all sixteen
patterns of Q2, Q5, Q6 and Q8, each followed by its complement, at tt, ss and ff. The sequencer
started in 0x1FE1 at tt, ss and ff counts as the model does for ten clocks, through four
gated loads on clocks 6 to 9, into the legal word 0xC000 and one step on. The longer starts of
the extracted sequencer (0x24D4, all ones and 0x5555) are given in ``doc/rows.rst``. A reset
released 0.5 ns before, at or 0.5 ns after a clock edge at ss and ff leaves 0x0000 or 0x0001,
from which the counter follows the model.

The flip-flops need a tighter truncation tolerance than ngspice's default at the benches'
steps. With the trapezoidal rule at its default ``trtol`` and steps of 0.5 ns or more, the slave
node of a stage rang through a falling clock edge and set the clear stage of the first
sequencer, while a run at 0.02 ns held, and full-period runs of the schematic aborted with a time step too small. Gear
integration held the flip-flops but read the glitch low. The runs of 2026-12-22 at ss, on the
tool's transient deck, are given in the next table against references with a 0.25 ns step.

=================================  ==========  ============
integration                        glitch      run time
=================================  ==========  ============
trapezoidal, 0.25 ns step          9.38 fC     410 s
Gear, 0.25 ns step                 9.44 fC     426 s
trapezoidal, default tolerance     9.01 fC     21 s
trapezoidal, ``trtol=1``           9.26 fC     26 s
Gear, ``trtol=1``                  7.26 fC     24 s
Gear, ``trtol=1``, 3 ns step       8.04 fC     57 s
=================================  ==========  ============

The signoff configuration therefore sets ``trtol=1`` for every simulation, and the tool's own
transient does the same. With it the sequencer test passes at tt and ss and the whole schematic
runs a full period. The tran bench then showed that its runs at ss and on three of the 30
samples still stopped with a time step too small shortly after a clock edge, and the clock of
the tran benches now bounds the time steps while the flip-flops switch (``doc/benches.rst``,
section 4; design review R17).

3 Driver
========

The driver runs on the analog supply. Its blocking inverter takes the stage output, two
inverters give C and a longer delay inverter gives NC, so that at turn-off the switch gate's
edge leads the dummy's, as architecture section 1.5 asks. The delay inverter's length was chosen
from a sweep at tt with a branch's switches as load (2026-12-22), given in the next table as the
delay of NC's edge after C's.

==============  ==========  =========
delay length    turn-off    turn-on
==============  ==========  =========
0.13 um         -33 ps      -33 ps
0.4 um          -22 ps      +2 ps
0.6 um          -2 ps       +32 ps
0.8 um          +25 ps      +67 ps
1.0 um          +57 ps      +107 ps
1.3 um          +114 ps     +176 ps
==============  ==========  =========

At 1.0 um NC follows C at both edges. ``tests/test_schematic.py`` holds the turn-off order at
tt, ss and ff.

4 One period
============

``make period`` runs the bench ``benches/period.sp`` through ``signoff sim ... --schematic`` at
tt: the netlist of ``build/spice/stepsine.spice`` with an ideal 2 uA into IREF, the 10 kOhm load
to mid-supply, a 3.2 MHz clock and a reset for the first 50 ns. It writes the load current to
``build/period/load.data`` and draws it to ``build/period/load.svg``. No row uses the bench, so
``signoff run`` does not run it. The run of 2026-12-22 gave the figures in the next table,
measured with ``eisdrive.measurement.measure`` over the period that starts two steps after the
first clock edge. They are the schematic's own figures, with real drivers and sequencer, and no
row is signed off with them.

==============================  ============
figure                          tt
==============================  ============
amplitude                       20.09 uA
HD2..HD9                        -53.9 dBc
glitch                          8.8 fC
glitch against the bare edge    24.0 fC
latency                         3.9 ns
devices                         1,468
time steps                      2,892
wall time on one thread         2 min 26 s
==============================  ============

These figures are of the 1,468-device netlist with the clearing detector, and the bench
has not been run again since; the tran bench's figures of the current netlist are in
``doc/benches.rst``. The glitch was 1.5 fC above the transient of the sizing record of that
time at tt (7.4 fC), which drove the switches with ideal edges. The device count is inside the
1,500 of architecture section 6.5, but the period's cost on one thread kept the row benches
outside the CI budget, which ``doc/ci_budget.rst`` states. That stands in ``signoff/pending``
with the rows the benches hold.
