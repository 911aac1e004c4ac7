.. ----------------------------------------------------------------------
.. rows.rst  Datasheet of the switch row, driver row and logic cells
.. ----------------------------------------------------------------------

=========================================
Switch row, driver row and logic cells
=========================================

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

The drawn cells are given in the next table. Sizes, areas and wiring are those of ``signoff
run signoff/stepsine.toml --only drawn`` of 2026-12-23 16:52, and for the correction gate of
``signoff run signoff/stepsine.toml --only drc,lvs,pex,rebuilt`` of 22:02.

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

4 Extracted flip-flop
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

5 Checks
========

Every cell of this datasheet is listed in ``signoff/stepsine.toml``, and ``signoff run``
passes drc, lvs and pex on each. Their views are committed under ``views/`` and held by the
rebuilt check. signoff's kind analog has no check that a cell is not a copy of a kit cell, so
``make check-original`` stands in (``eisdrive.layout.original``). It compares the diffusion,
poly and first metal of every drawn cell, in all eight orientations, with every cell of the
kit's standard-cell, device, I/O and SRAM libraries, and fails on an equal pair.
