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

The reference (MRM over MRC) is drawn as a block of the output array's unit, ``stepsine_unit``,
with one change: each unit carries a contact row on its middle node, the node between the
mirror and the cascode. Every unit has the array unit's W and L for both gates, its strip, its
column pitch and its gates at the same distance from the drain row (cascode) and from the source
row (mirror). Each column is one diffusion strip, and a unit shares its source row with the
mirrored unit above it and its drain row with the one below. The 185 units of the record stand
in 5 rows of 37 with a dummy unit at each end of every row. The G lines of every row run right
to a Metal1 spine and the GC lines left to another, as in the array, and a Metal2 strap over
each column joins its drains to its G line. A Metal1 bar along each source row and a Metal2
strap over one tap column join the sources (RS) and carry them down to the always-on switch MRS.
A Metal1 bar along each row of middle contacts and a Metal2 strap over the neighbouring tap column join
the middle nodes of every reference unit into one net, RM.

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

Every reference unit carries the same current between RS and G, so the middle nodes of all
units stand at one voltage and tying them together changes nothing in the circuit. With RM
strapped, the schematic holds the reference as two devices, XMRM (RM, G, RS) and XMRC (G, GC,
RM), each of the record's 185 fingers. signoff's lvs merges the 185 drawn units into those two
devices as parallel devices. A schematic that holds the reference as one instance of
``stepsine_unit`` per unit and dummy, each with its own middle node, made the whole
generator's netlist 1,716 devices instead of 1,328 (before the four-inverter clock buffers).
That was over the record's device budget of 1,400, and it made one tran run of the schematic at tt take 183 s of CPU time against 146 s
(``signoff sim signoff/stepsine.toml tran --corner tt --schematic``, both runs started
2026-12-23 22:26 on one core each, 4,701 time points each, the same amplitude, distortion and
supply current).

The contact row needs room between the two gates. The gap grows from 0.18 um (Gat.b) to
0.43 um, set by the contact (Cnt.a) and, on the cascode side, by the Metal1 space (M1.b) from
the contact's pad to the GC line rather than by the contact's gate spacing (Cnt.f). The unit
is given in the next table, for the record's 0.3 um strip.

===========================  ==================  ==================
figure                       array unit          reference unit
===========================  ==================  ==================
strip height                 2.36 um             2.61 um
row pitch                    2.06 um             2.31 um
column pitch                 1.37 um             1.37 um
gap between the gates        0.18 um             0.43 um
contact on the middle node   none                one row, on RM
===========================  ==================  ==================

Each dummy unit has every terminal on G. Its source and drain rows and its middle contact go
to the column's drain strap, its mirror gate is on the G line, and its cascode gate has no
poly contact of its own and is joined to the mirror gate by a poly bridge over the tap column,
so the GC line passes over it. Both devices of a dummy then have all their terminals on one
net, and signoff's lvs drops them as shorted dummies. A record whose count is not a multiple of
the rows puts the short column next to the right-hand dummies, and the layout keeps its
boundaries on drain rows.

The schematic's netlist is given in the next table. Every W, L and finger count of the record
is kept, and the NMOS devices keep their form.

===========================  ===============================================
element                      netlist
===========================  ===============================================
reference mirror             XMRM, 55.5/1.05 um, ng=185, RS to RM, gate G
reference cascode            XMRC, 55.5/0.4 um, ng=185, RM to G, gate GC
dummy units                  none (10 drawn, every terminal on G)
other devices                MRS, MIN, MFM, MFC, MKM, MKC, MGS, MGD, MNS,
                             MP1, MP2, MND
===========================  ===============================================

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
``signoff run signoff/stepsine.toml --only drc,lvs,pex,rebuilt`` of 2026-12-23 23:33 UTC. The
sizing's floorplan gives the bias a square of 8 um2 per um2 of the gate area of the reference,
the input diode and the feed and sink with their cascodes (393.6 um2).

=======================  ==================  ==========
view                     bounding box (um)   area (um2)
=======================  ==================  ==========
floorplan estimate       56.12 x 56.12       3149
drawn ``stepsine_bias``  63.73 x 55.51       3538
=======================  ==================  ==========

The drawn cell is 12.3 % larger than the estimate, and its middle contacts make it 1.25 um
taller than the reference without them. It holds 412.9 um2 of gate, dummies and the
cascode-gate stacks included, so it takes 8.6 um2 per um2 of gate. The extracted netlist holds
790 transistors and 60 capacitors with 1,141 fF of wiring.

6 Checks
========

``signoff run`` passes drc, lvs and pex on the cell. Its lvs matches 14 devices and 6 ports
after the 20 dummy devices are dropped, and its views are committed under ``views/`` and held
by the rebuilt check. ``make check-original`` takes its GDS with the other drawn cells.
``tests/test_bias.py`` draws the cell from records of 185 and 61 reference units, netlists it
with xschem and finds XMRM and XMRC with the record's finger count, refuses 0 and 100001 units
and strips narrower than a contact row with the record's field, runs Magic on the 61-unit cell
and holds its drawn gate area to the schematic's with the dummies added, and checks that no two
nets meet on one layer, that the middle pad of every reference unit lies on an RM bar crossed by
the RM strap while no dummy's does, that every reference row has a dummy at each end and that
G and GC leave at the top.
