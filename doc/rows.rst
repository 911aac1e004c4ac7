.. ----------------------------------------------------------------------
.. rows.rst  Datasheet of the rows beside the array and the sequencer
.. ----------------------------------------------------------------------

===================================================
Switch row, driver row, logic cells and sequencer
===================================================

1 Logic cells
=============

The flip-flop ``stepsine_dff``, the correction gate ``stepsine_correction`` and the branch
driver ``stepsine_driver`` are drawn by ``eisdrive layout`` from their schematics, at the gate
sizes that the sizing record carries in its ``[logic]`` table. Each is one PMOS row over one
NMOS row with a Metal2 channel between them. A PMOS and an NMOS with the same gate net share a
column, so their gate runs straight through the channel in poly, and neighbouring devices
share a contact wherever both rows have the same net there. Every other gate or contact leaves
its row on a poly or Metal1 wire of its own column and meets its net's Metal2 track through a
via. The tracks lie 0.5 um apart and are assigned from the top down by the left-edge rule,
with each column's PMOS net kept above its NMOS net. The supply rail (VDDD or VDD) lies over
the n-tap row at the top and VSS over the p-tap row at the bottom, and every other port is
labelled on its Metal2 track.

The drawn cells are given in the next table. Areas and wiring are those of ``signoff run
signoff/stepsine.toml --only drc,lvs,pex`` of 2026-12-23 23:04.

===================  =======  =======  ==================  ==========  ===========
cell                 devices  tracks   bounding box (um)   area (um2)  wiring (fF)
===================  =======  =======  ==================  ==========  ===========
stepsine_dff         20       5        14.8 x 5.7          84.80       18.60
stepsine_correction  10       4        6.0 x 5.2           31.38       5.34
stepsine_driver      8        3        6.0 x 4.7           28.38       4.28
===================  =======  =======  ==================  ==========  ===========

The windowed detector that the correction gate replaced was 34.0 x 10.2 um with 56 devices and
14 tracks (347.82 um2, 73.65 fF).

The widths are 1.0 um for PMOS and 0.5 um for NMOS at 0.13 um, and 1.0 um for the driver's
delay inverter. A gate longer than 0.42 um takes four columns between its contacts instead of
two. Gate lengths that are odd multiples of 5 nm are drawn with the odd 5 nm to the right, so
that every edge stays on the grid (``tests/test_gates.py`` draws a driver at 0.135 um). The row
layout refuses a gate on a supply net, a contact on the other row's rail, a port that reaches
no device and a set of column constraints with a cycle, naming the cell and the nets.

2 Switch row
============

``stepsine_switches`` holds the sixteen branch switches in one column beside the array, each
drawn from the switch cell at its own branch's size from the record (0.3/1.165 um for branches
1 and 16 down to 0.32/0.13 um for branches 7 to 10). Each switch reads VDD, C, S, NC, S, C, VDD
along its strip. Its source net leaves to the right on Metal2, toward the array's source
trunks, and its C and NC pads leave to the left on Metal2, toward the drivers. The supply rails
of all switches join a Metal1 spine at the left, and one n-well covers the column. The
schematic holds the devices flat under the names of ``stepsine_core`` (MSmA, MSmB, MDm).

The switches stand at a common pitch of 2.55 um, which is set by the switch cell and by half a
driver. A switch outside its trunk's span will need the trunk drawn longer in the top cell, and
that adds to the branch's source net, so the heights are assigned by a least-cost assignment
in which each branch's distance outside its trunk counts with its unit count. The row is
40.5 um tall against the array's 37.2 um. All nine branches of 24 units and more stand within
their trunks. The seven others lie outside by the distances in the next table, from the record
of 2026-12-23.

======  =====  ==================
branch  units  outside its trunk
======  =====  ==================
1       4      11.17 um
2       8      5.57 um
3       14     1.09 um
4       20     0.49 um
13      20     2.22 um
15      8      14.95 um
16      4      5.78 um
======  =====  ==================

Branches 2, 7 and 15 each have a trunk of one pair row (0.74 um), and at a 2.55 um pitch only
one switch fits into that height, so at least two of the three trunks must be drawn longer.

The row has the ports in the next table.

=========  ======  ================================================
port       layer   function
=========  ======  ================================================
S1..S16    Metal2  branch source net, at the row's right edge
C1..C16    Metal2  switch gate, at the row's left edge
NC1..NC16  Metal2  dummy gate, at the row's left edge
VDD        Metal1  switch sources and n-well, the left spine
=========  ======  ================================================

3 Driver row
============

``stepsine_drivers`` holds one driver per branch on the analog supply, each at the height of
its branch's switch. A driver is 4.7 um tall and the switch pitch is 2.55 um, so the drivers
stand in two columns, the lower of each two neighbours in the column next to the switch row.
Each column's VDD rails join a Metal1 spine at its far side and its VSS rails one at its near
side, and Metal2 bars below and above the drivers join the spines of both columns. The row is
15.2 x 44.8 um (680.2 um2) and has 79.8 fF of wiring. INm, Cm and NCm are labelled on driver
m's own Metal2 tracks, and VDD and VSS on the spines of the near column. The wiring from the
driver row to the switch row is drawn with the top cell.

4 Sequencer
===========

``stepsine_sequencer`` is drawn by ``eisdrive layout`` from the sequencer cell of
``eisdrive/schematic/logic.py`` and the driver row's heights, in
``eisdrive/layout/sequencer.py``. It holds flat copies of sixteen drawn flip-flops and of the
drawn correction gate, and draws its own clock and reset buffers (CLK to CKN to CK, RST_N to
RST) as one more logic row. Stages 1 to 8 stand in the far column from the bottom up and
stages 9 to 16 in the near column from the top down, so that each stage stands beside the one
it feeds. Neighbouring rows are mirrored and share their rails, and the two columns, 14.76 um
apart, share each rail, so the eight rows take 41.28 um at the flip-flop's rail pitch of
5.16 um. The ninth row, above stages 8 and 9, holds the correction gate and the buffers. A
p-tap ring on VSS surrounds the cell, the cells' own n-tap rows carry VDDD, and the VDDD rails
meet a Metal2 spine right of the stages. The layout stage, not ``eisdrive schematic``, writes
the cell's sheet and symbol, and the netlist of the whole generator is the same as before
(``build/spice/stepsine.spice`` compared line by line).

The rows are centred on the driver row's IN tracks. The output of stage m leaves on Metal4 at
the cell's right side at the height of driver m's IN track, so that the top cell joins each
pair with a straight wire across the driver row, and the outputs follow the drivers when the
record's counts or switch sizes change their order. The layout stage refuses a switch row whose
IN tracks span more than the eight rows, which at the recorded logic sizes is a switch pitch
above 2.75 um, naming the record and its field (``tests/test_sequencer.py``).

Each stage's output reaches the next stage's D on a Metal2 track 0.41 um above the rail line
between their rows, where the cells have no Metal2, and stage 16's QB returns to stage 1 along
the bottom rail. RST_N and RST run on one Metal3 spine per column over the stages' RN and RST
pins. CK and CKN each run as a balanced tree from a root between the columns. A Metal3 trunk
comes down from the buffers to the middle rail line, and three levels follow, each splitting
at the middle of the one below, the CK tree turning on Metal4 and the CKN tree on Metal2 along
the rail lines. Every stage is reached over 54.86 um of CK wire and 57.27 um of CKN wire from
the buffer's pin. The layout stage measures these along the drawn wires and refuses a tree in
which two stages differ by more than 5 nm. The remaining nets (outputs, the correction gate's
inputs and output, the buffers' connections and the two inputs) are routed by a shortest-path
search on a 0.41 um grid of Metal3 columns and Metal4 rows that keeps Mn.b to every drawn
shape, and each finished route is checked whole before it is drawn.

The cell's ports are given in the next table. Every port stands at the right side, which
faces the driver row and the array.

=========  ======  ==========================================================
port       layer   place
=========  ======  ==========================================================
Q1..Q16    Metal4  output of stage m, at the height of driver m's IN track
CLK        Metal4  clock input, on the ninth row
RST_N      Metal4  active-low reset input, on the ninth row
VDDD       Metal2  supply spine right of the stages
VSS        Metal1  right side of the p-tap ring
=========  ======  ==========================================================

The cell is 31.94 by 48.53 um (1549.6 um2, signoff's ``stepsine_sequencer.area_um2`` in the run
of section 7). The estimate of ``eisdrive/sizing/floorplan.py``, two columns of a 13.0 by 3.8 um
flip-flop with a ninth row inside a 1.5 um ring, is 29.0 by 37.2 um (1078.8 um2). The drawn cell
is 2.9 um wider and 11.3 um taller, 1.44 times the area, and the drawn flip-flop's rail pitch of
5.16 um against the estimate's 3.8 um accounts for 10.9 um of the height.

5 Extracted flip-flop
=====================

``make extracted`` writes the flip-flop's extracted netlist with ``signoff extract``, and
``tests/test_schematic.py`` runs the sequencer with it in place of the schematic flip-flop.
From the word 0x1FE1 the counter clears the illegal word and follows the logic model for nine
clocks at tt, ss and ff, as it does on the schematic.

The same tests measure the delay from CK to Q of one toggling flip-flop, driven through two
inverters like the sequencer's clock buffers and loaded with the next stage's D and a driver.
The figures of the run of 2026-12-23 17:00 (``pytest -s``) are given in the next table.

======  ===============  ===============  ===============  ===============
corner  Q rising, sch.   Q rising, ext.   Q falling, sch.  Q falling, ext.
======  ===============  ===============  ===============  ===============
tt      139.2 ps         195.6 ps         62.3 ps          93.2 ps
ss      225.8 ps         329.4 ps         100.1 ps         154.7 ps
ff      91.6 ps          124.7 ps         41.1 ps          59.4 ps
======  ===============  ===============  ===============  ===============

The wiring adds 40 to 55 % to each delay. A delay common to all stages leaves the glitch row
alone, because the bench removes the common latency, but the difference between rising and
falling Q adds to the skew of up-steps against down-steps. It grows by 49 ps at ss, against
the 0.25 ns that would move the glitch row by 1 fC, and the test holds it below that.

6 Extracted sequencer
=====================

``make extracted`` writes the sequencer's extracted netlist with ``signoff extract``. Like
every other cell it carries its wiring as capacitance only (465.7 fF). The transistor runs of
``eisdrive/schematic/counter.py`` put it in place of the schematic sequencer in the
generator's netlist. Their clock is the tran benches' clock (``doc/benches.rst``, section 4)
with vertices up to 4.0 ns after each edge instead of 1.6 ns, since the extracted stages
switch up to 3.8 ns after CLK at ss. It is written out period by period, because in its
repeating form every long run of the extracted sequencer stopped with a time step too small at
the start of a period (0x24D4 at tt after 0.47 us).

``tests/test_schematic.py`` starts the extracted sequencer in 0x1FE1 at tt, ss and ff, and it
follows the model for ten clocks into the legal cycle, as the schematic does. It also starts
both in 0xC000, where stage 16 falls on the second clock and stage 1 must take the QB16 held
before that edge, and both give 0x8000 and then 0x0000 at all three corners.

The first drawing of the sequencer failed that wrap. Its CKN and CK buffers were single
inverters of the record's ``[logic]`` sizes, driving 16 stages and 120 fF of CK wiring and
137 fF of CKN wiring, of which 66 fF and 77 fF lie inside the flip-flops themselves. At ss CKN
fell 0.98 ns after CLK and CK rose 3.01 ns after it (``make sequencer-clock`` of 2026-12-23
23:28). In between, each stage's slave already conducted through its PMOS while its master
still passed D through its PMOS, QB16 rose one inverter after Q16, and stage 1 took it, so the
extracted sequencer followed 0x8000 with 0x0001 at tt, ss and ff and ran a cycle of 31 words
without the all-off word. Each clock buffer is now four inverters in parallel
(``logic.CLOCK_DRIVE``), which adds 12 devices to the sequencer (348) and draws in the same
ninth row, and the wrap holds at every corner.

``make sequencer-starts`` runs the three long starts of the issue on the extracted sequencer
at tt, ss and ff, three at a time, and prints one line per run. The run of 2026-12-23 23:57
(cores 0 to 3, 2 min 19 s in all) gave the results in the next table.

=====================  ======  =======================================  =======
start                  corner  result                                   seconds
=====================  ======  =======================================  =======
0x24D4 (slowest)       tt      legal after 87 clocks, as the model      107
0x24D4 (slowest)       ss      legal after 87 clocks, as the model      114
0x24D4 (slowest)       ff      legal after 87 clocks, as the model      106
0xFFFF (all ones)      tt      legal word, counts as the model          3
0xFFFF (all ones)      ss      legal word, counts as the model          3
0xFFFF (all ones)      ff      legal word, counts as the model          3
0x5555 (alternating)   tt      legal after 21 clocks, as the model      25
0x5555 (alternating)   ss      legal after 21 clocks, as the model      26
0x5555 (alternating)   ff      legal after 21 clocks, as the model      25
=====================  ======  =======================================  =======

Every run follows the model word for word and runs one clock past the legal cycle. All ones is
a legal word, and its two clocks do not reach a fall of stage 16, which the wrap test covers.
With the single-inverter buffers the runs of 0x24D4 and 0x5555 left the model at clock 3 and
clock 2 at the same wrap (run of 23:22).

``make sequencer-clock`` measures the clock skew and the clock-to-output delay at ss. The skew
needs the wires' resistance, which the signed-off extraction leaves out, so the target
extracts the sequencer a second time with ``parasitics = "rc"`` into ``build/extracted/rc/``
and shorts the resistors of every net but CK and CKN. With all of them kept, an earlier
drawing of the cell gave supply nets as a mesh of 0.009 Ohm to 7e14 Ohm resistors, on which
the 0x1FE1 run at tt reached 0.47 us in 129 s and stopped. The clock at each stage is the mean
crossing of the stage's four CK or CKN gate nodes after the second and third rising edges. The
clock-to-output delay runs one period from the all-off word and takes each stage's rising
output at edge m and its falling output at edge 16 + m. The runs of 2026-12-23 23:28 (single
buffers) and 23:56 (four-inverter buffers) gave the figures in the next table.

==============================  ==================  ====================  ==================
figure at ss                    schematic           extracted, single     extracted, four
==============================  ==================  ====================  ==================
CK at the stages after CLK      not run             3010.4 to 3011.5 ps   804.0 to 805.8 ps
CK skew between stages          not run             1.13 ps               1.83 ps
CKN at the stages after CLK     not run             980.0 to 981.2 ps     277.0 to 280.7 ps
CKN skew between stages         not run             1.23 ps               3.79 ps
CLK to Q rising                 506.2 to 541.8 ps   3564.9 to 3753.3 ps   1170.1 to 1328.6 ps
CLK to Q falling                328.1 to 356.9 ps   1808.8 to 2339.7 ps   689.2 to 827.2 ps
mean rising less mean falling   178.0 ps            1458.4 ps             486.4 ps
==============================  ==================  ====================  ==================

The schematic column is of the four-inverter buffers (23:56); with single buffers the
schematic gave 1228.5 to 1268.3 ps rising, 692.7 to 770.5 ps falling and 498.4 ps between
them. The skew of a few picoseconds comes from the routed nets that couple into different
branches of the trees, since every branch has the same length. The delays include the
buffers. With the wiring the rising less falling difference grows by 0.31 ns, where section 5
gives 0.25 ns as the amount that moves the glitch row by 1 fC, because it adds to the skew of
up-steps against down-steps that the bench does not remove.

One tran run of the whole generator at tt with the extracted sequencer in place of its
schematic took 1.05 to 1.10 of the schematic run's time, side by side in one session
(``doc/ci_budget.rst`` section 3).

``make clock-edges`` runs the extracted sequencer with the extracted driver row as its load
and CLK driven by linear edges of 2 to 60 ns, timed from 10 to 90 % and alike for both edges.
It runs at tt and at each process corner at the four crossings of 1.08 and 1.32 V with -40 and
85 degC. RST_N is released 20 ns after the start, and the word is read before the first edge
and after each of 34 clocks, a whole cycle and two words more, and compared with the Johnson
cycle from reset. The runs use the trapezoidal rule with ``reltol=1e-4``, because at ngspice's
default the trapezoidal and Gear rules left the cycle at different clocks of the same run. A
run that stops with a time step too small is tried once more with a largest step of 0.5 ns,
and one that stops again is no pass. The largest edge at which every point counts is run once
more under Gear's rule, and every point counted there too. The record of 2026-12-24 14:40 in
``records/clock_edges.toml``, which read the finished runs of the pass of 11:56 again, gives
the results in the next table. The two passes took 31 and 37 min on 7 cores. A star marks a run that finished only with
the 0.5 ns step, "wrap" a run that followed 0x8000 with 0x0001, and a number the wrong words
out of 35.

====================  ========  ========  ========  ========  ========  ========  ========  ========
point                 2 ns      5 ns      10 ns     20 ns     30 ns     40 ns     50 ns     60 ns
====================  ========  ========  ========  ========  ========  ========  ========  ========
tt, 1.2 V, 27 degC    counts    counts*   counts    counts    counts*   counts    20 wrong  wrap
tt, 1.08 V, -40 degC  counts    counts*   counts*   counts*   counts*   counts*   wrap      wrap
tt, 1.08 V, 85 degC   counts    counts    counts    counts    counts*   counts    counts    wrap
tt, 1.32 V, -40 degC  counts    counts*   counts*   counts    counts*   24 wrong  32 wrong  34 wrong
tt, 1.32 V, 85 degC   counts    counts    counts    counts    counts    counts    counts    counts
ss, 1.08 V, -40 degC  counts    counts*   counts*   counts*   counts*   counts*   counts*   counts*
ss, 1.08 V, 85 degC   counts    counts    counts    counts    counts*   counts    counts*   counts*
ss, 1.32 V, -40 degC  counts    counts*   counts*   counts*   counts*   counts*   wrap      wrap
ss, 1.32 V, 85 degC   counts    counts    counts    counts    counts    counts    counts*   counts
ff, 1.08 V, -40 degC  counts    counts*   counts    counts    counts*   wrap      18 wrong  29 wrong
ff, 1.08 V, 85 degC   counts    counts    counts    counts    counts    counts    counts    wrap
ff, 1.32 V, -40 degC  counts    counts*   counts    counts    counts    27 wrong  13 wrong  wrap
ff, 1.32 V, 85 degC   counts    counts    counts    counts    counts    counts    counts    wrap
====================  ========  ========  ========  ========  ========  ========  ========  ========

While CLK crosses the threshold of the clock buffers slowly, the master and slave pass gates of
each stage conduct together, and a stage takes the word that the stage before it has just
taken. The wrap, where stage 1 takes QB16, is the shortest such path. The port table of
``doc/schematic.rst`` states the limit on CLK transitions that follows from these runs. They
hold nominal devices only, without mismatch samples.

7 Checks
========

Every cell of this datasheet is listed in ``signoff/stepsine.toml``, and ``signoff run
signoff/stepsine.toml --only drc,lvs,pex`` of 2026-12-23 23:51 passes drc, lvs and pex on each.
For the sequencer, drc finds no violation, lvs matches 348 devices and 20 ports against the
schematic's sixteen flip-flop instances, correction gate and buffers, in the configuration's
port order, and pex extracts 465.7 fF of wiring. The views are committed under ``views/`` and
held by the rebuilt check. signoff's kind analog has no check that a cell is not a copy of a kit
cell, so ``make check-original`` stands in (``eisdrive.layout.original``). It compares the
diffusion, poly and first metal of every drawn cell, in all eight orientations, with every cell
of the kit's standard-cell, device, I/O and SRAM libraries, and fails on an equal pair. It
passes on all ten drawn cells, the sequencer included.
