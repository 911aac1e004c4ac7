.. ----------------------------------------------------------------------
.. bias.rst  Datasheet of the drawn bias chain
.. ----------------------------------------------------------------------

======================================
Stepped-sine generator: the bias chain
======================================

1 Design
========

``eisdrive layout build/sizing/stepsine.toml`` draws ``stepsine_bias`` from the sizes of the
record's ``[reference]``, ``[nmos]`` and ``[bias]`` tables and writes its schematic, symbol and
Magic script with those of the array (``eisdrive/layout/bias.py``). The cell stands below the
array. Its PMOS part lies in one n-well inside an n-tap ring on VDD, its NMOS rows below that
well, and a p-tap ring on VSS closes round both. A full-width p-tap row between the n-well and
the NMOS rows closes a second p-tap ring round the NMOS rows alone.

The reference (MRM over MRC) is built from the output array's own unit, ``stepsine_unit``, so
that its units are drawn and placed as the array's are: each column is one diffusion strip, and
a unit shares its source row with the mirrored unit above it and its drain row with the one
below. The 185 units of the record stand in 5 rows of 37 with a dummy unit at each end of every
row. The G lines of every row run right to a Metal1 spine and the GC lines left to another, as
in the array, and a Metal2 strap over each column joins its drains to its G line. A Metal1 bar
along each source row and a Metal2 strap over one tap column join the sources (RS) and carry
them down to the always-on switch MRS.

MRS stands in a PMOS row below the reference, inside the same ring, with the PMOS of the
cascode-gate stacks (MP1 and MP2 sharing their source, and the GC diode MGD). The NMOS devices
lie in 15 rows below the n-tap ring. Each row is a run of horizontal strips on a p-tap rail of
its own. The mirror gates (IREF) join a poly bar between the strip and the rail, the cascode
gates (GCN) a poly bar on the other side, and two vertical poly straps at the row ends join the
bars of every row. Every other net leaves a row on its own Metal2 track and meets a Metal3
collector outside the p-tap ring. G, GC and OUT leave at the top, the side that faces the
array, with GC on the left and G on the right as the array brings them out, and IREF leaves at
the bottom.

2 Reference units and dummies
=============================

The schematic holds the reference as one instance of ``stepsine_unit`` per unit, with no m=,
as ``stepsine_core`` holds the branch units. A unit has S on RS, D and G on G and GC on GC.
Each dummy unit has S, D and G on G and GC on GC. It carries no current, because its source
and drain are one net. This is the array's own rule for its dummies (source and drain on the
drain net, gates on the lines), and it is the tie that the drawing forces: a short last column
meets its dummy units on shared drain rows, so the G lines and drain straps run through every
site whole. A record whose count is not a multiple of the rows puts the short column next to
the right-hand dummies, and the layout keeps its boundaries on drain rows.

The netlist of ``stepsine_bias`` changed as given in the next table. Every W, L and finger
count of the record is kept, and the NMOS devices keep their form.

===========================  ===============================================  ==============================
element                      before                                           drawn
===========================  ===============================================  ==============================
reference mirror             XMRM, 55.5/1.05 um, ng=185, RS to RM             185 unit instances (xref1 to
                                                                              xref185), M1 0.3/1.05 um, RS to
                                                                              each unit's own middle node
reference cascode            XMRC, 55.5/0.4 um, ng=185, RM to G               M2 0.3/0.4 um of each unit, to G
net RM                       one net                                          185 unit-internal nets
dummy units                  none                                             10 (xdummy1 to xdummy10), S, D,
                                                                              G on G, GC on GC
other devices                MRS, MIN, MFM, MFC, MKM, MKC, MGS, MGD, MNS,     unchanged
                             MP1, MP2, MND
===========================  ===============================================  ==============================

The dummies add 10 gates of 0.3/1.05 um on G and 10 of 0.3/0.4 um on GC, 2 % of the gate area
that the schematic's branch units and the reference hang on each line, and the units' drain
and source junctions are now those of single-finger devices. One tran run of the whole
schematic at tt (``signoff sim signoff/stepsine.toml tran --corner tt --schematic``, both runs
started 2026-12-23 22:26 on one core each) gave the figures in the next table.

=================  ===================  ===================
figure             reference as XMRM    reference as units
=================  ===================  ===================
amplitude          20.092 uA            20.092 uA
HD2 to HD9         -53.969 dBc          -53.969 dBc
glitch             7.7389 fC            7.7370 fC
supply current     48.306 uA            48.306 uA
time points        4,701                4,701
CPU time           146 s                183 s
=================  ===================  ===================

The whole generator's netlist grows from 1,374 to 1,762 devices, over the record's device
budget of 1,400 (``signoff/pending``, ``eisdrive:stepsine:device_budget``).

The NMOS devices stay as multi-finger devices of the record's W (for example XMFM, 51/2.8 um,
ng=102). Magic extracts each drawn finger as its own device, and netgen merges the parallel
fingers into one, so signoff's lvs takes both forms.

3 NMOS rows
===========

The feed (MFM with MFC) and the sink (MKM with MKC) are drawn in pairs of fingers that share
their drain, each finger a mirror in series with its cascode through a contact on its middle
node (FM or KM). The pairs fill the rows to about equal length, and within a row the feed
pairs stand at evenly spread places among the sink pairs. Where that pattern cannot be
symmetric about the row's middle, every other such row mirrors it. The four pairs of the input
diode MIN stand in the middle of the middle row, each tied to its mirror bar by a poly contact.
The cascode-gate sources MGS and MNS take the middle of the second row from the top and from
the bottom, and the GCN diode MND starts the top row next to the GCN strap. A device with an
odd finger count ends a row with its single finger.

The centroids of the drawn fingers lie from the centre of the NMOS rows (53.7 x 34.2 um) as
given in the next table, for the record of 2026-12-23.

======  =======  ============  ============
device  fingers  x offset      y offset
======  =======  ============  ============
MFM     102      +0.26 um      -0.02 um
MKM     81       +0.03 um      +0.18 um
MIN     8        0.00 um       +0.21 um
======  =======  ============  ============

4 Ports
=======

The ports are given in the next table.

=====  ======  ================================================================
port   layer   place
=====  ======  ================================================================
G      Metal3  top edge, right of the reference, from the G spine and the feed
GC     Metal3  top edge, left of the reference, from the GC spine and MGS, MGD
OUT    Metal3  top edge, right, from the sink's cascodes
IREF   Metal3  bottom edge, right, from the IREF strap
VDD    Metal1  left side of the n-tap ring
VSS    Metal1  left side of the p-tap ring
=====  ======  ================================================================

5 Size
======

The cell's size is given in the next table, from ``eisdrive layout`` of the record and from
``signoff run signoff/stepsine.toml --only drc,lvs,pex,rebuilt`` of 2026-12-23 22:44. The
sizing's floorplan gives the bias a square of 8 um2 per um2 of the gate area of the reference,
the input diode and the feed and sink with their cascodes (393.6 um2).

=======================  ==================  ==========
view                     bounding box (um)   area (um2)
=======================  ==================  ==========
floorplan estimate       56.12 x 56.12       3149
drawn ``stepsine_bias``  63.73 x 54.26       3458
=======================  ==================  ==========

The drawn cell is 9.8 % larger than the estimate. It holds 412.9 um2 of gate, dummies and the
cascode-gate stacks included, so it takes 8.4 um2 per um2 of gate. The extracted netlist holds
790 transistors and 444 capacitors with 1,072 fF of wiring.

6 Checks
========

``signoff run`` passes drc, lvs (402 devices and 6 ports) and pex on the cell, and its views
are committed under ``views/`` and held by the rebuilt check. ``make check-original`` takes
its GDS with the other drawn cells. ``tests/test_bias.py`` draws the cell from records of 185
and 61 reference units and netlists it with xschem, refuses 0 and 100001 units and strips
narrower than a contact row with the record's field, runs Magic on the 61-unit cell and holds
its drawn gate area to the schematic's, and checks that no two nets meet on one layer, that
every reference row has a dummy at each end and that G and GC leave at the top.
