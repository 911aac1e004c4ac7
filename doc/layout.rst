.. ----------------------------------------------------------------------
.. layout.rst  Layout datasheet of the output array and its decoupling
.. ----------------------------------------------------------------------

===========================================================
Stepped-sine generator: the output array and its decoupling
===========================================================

1 Design
========

``eisdrive layout build/sizing/stepsine.toml`` places the units of the sizing record
(``doc/sizing.rst``) and draws ``stepsine_array``. It writes the cell's schematic, symbol and
Magic script into ``build/views`` with a map of the pair sites by branch, and Magic draws the
GDS. The views are committed under ``views/`` and held to the rebuilt ones by signoff, which
runs drc, lvs and pex on the cell.

The array holds the 312 units of the sixteen branches at the sites of their placement, five
dummy pairs on the spare sites and one ring of 78 dummy units, 400 units in all, in 7 pair rows
of 23 sites inside the ring. Each unit
is the mirror PMOS over its cascode in one diffusion strip (``doc/cells.rst``). A unit shares
its source row with the mirrored unit above it and its drain row with the one below, so the two
units of a pair site always belong to one branch. Every dummy unit has its source and drain on
OUT and its gates on G and GC. It carries no current, and every gate line and diffusion column
stays whole from one side of the array to the other.

The nets are routed as given in the next table.

==========  ===================================================================================
net         route
==========  ===================================================================================
S1 to S16   Metal2 tracks in each pair row, three on either side of its source row, with a Metal3
            stub from every source row of the branch to its track, and a Metal3 trunk per branch
            outside the rings on the left, where the switches will stand
G           the Metal1 line of every unit row, joined by a Metal1 spine on the right, with a
            Metal2 exit below the array through both rings
GC          the Metal1 line of every unit row, joined by a Metal1 spine on the left, with a
            Metal2 exit below the array through both rings
OUT         a via stack on every drain row and dummy source row to a Metal4 column over every
            diffusion column, the columns joined by a Metal4 bus above the array
VDD         an n-tap ring on Metal1 inside the n-well around the array and spines; the units'
            own well taps reach it through the n-well only
VSS         a p-tap ring on Metal1 outside the n-well
==========  ===================================================================================

A pair row carries at most six tracks. Where it holds four branches or fewer, a free track is
left between their tracks, and the trunks stand two tracks apart with the largest branches
nearest the array, because the coupling between neighbouring source nets was most of their
wiring (design review finding A1). Rows 1, 6 and 7 hold five branches, so two of their tracks
run side by side, and the tracks nearest the source row lie over the G line (finding L1).

2 Placement
===========

The placement follows these rules, which ``tests/test_placement.py`` holds and
``eisdrive layout`` checks before it draws:

- the two units of a pair site belong to one branch, and no site is empty, so that no source
  row is split (design review R11, R14);
- each branch's centroid lies within one drawn pitch of the array centre on each axis, 1370 nm
  in x and 2060 nm in y, compared in integer nanometres (R15);
- the array has an odd number of pair rows, and spare sites hold dummy pairs;
- a pair row holds at most six branches (R13);
- the largest branches lie in the fewest central pair rows that hold them.

The rows of each branch are found by a depth-first search that tries, for each branch from the
largest, the centre row alone, then any two rows, then three rows about the centre, keeping
the centroid within half a pair row. The search first asks for the fewest branches in the
fullest row, and the drawn array has five. In each row the odd pairs take the sites nearest
the centre column, each on the side that pulls its branch's column centroid back, and the
rest are placed as mirrored pairs outward with the larger branches nearer the centre.

The drawn placement is given in the map below, top pair row first, where ``--`` marks a dummy
pair.

.. include:: ../views/stepsine_array.map
   :literal:
   :start-line: 2

The placement of the 188-unit set, which the least device budget of 1044 sizes, is refused:
the search finds no split over its 5 pair rows of 19 sites, although one exists. The 144-unit
set over 5 rows of 15 is refused too. This is a listed miss (``signoff/pending``).

3 Checks
========

The checks of the array gave the results in the next table (``signoff run signoff/stepsine.toml
--only drc,lvs,pex`` and ``make check-enclosure``, 2026-12-23). The seconds are those of each
check over the four drawn cells, of which the array is by far the largest.

=====================  ==========================================  =======
check                  result                                      seconds
=====================  ==========================================  =======
drc (kit deck)         no violation                                4.8
lvs                    800 devices and 21 ports match              2.9
pex                    498.7 fF of wiring                          1.4
make check-enclosure   closed n-tap and p-tap rings enclose the    under 1
                       array
=====================  ==========================================  =======

``make check-enclosure`` is the project's own check. It reads the GDS with the klayout module
and fails unless one closed ring of n-tap diffusion encloses every transistor of the array, and
one closed ring of p-tap diffusion encloses both.

4 Source nets
=============

Every capacitor of the extracted netlist that touches a source net is summed for that net,
whatever its other node, because the other nets stand still while a branch switches.
``make source-nets`` writes the figures to ``records/source_nets.toml``, and
``make check-source-nets`` fails in CI once they move by more than 1 % from the layout. The
figures of the drawn array are given in the next table against the 5 fF that design review R12
sets for branches 6 to 11.

.. include:: tables/source_nets.rst

Branch 7's drawn tracks, stubs, pads and trunk at the kit's area and fringe capacitance to the
substrate give 5.1 fF by hand against 6.7 fF extracted (``tests/test_array.py``). Of the
extracted figure only 0.7 fF is to VDD and VSS, and the rest is coupling to G (2.1 fF), other
source nets (2.2 fF) and OUT (1.4 fF), so the hand figure checks the scale only.

``eisdrive size --source-nets records/source_nets.toml`` puts each branch's wiring on its
source net in the staircase transient and records the glitch with it beside the schematic's,
as given in the next table (``make sizing JOBS=3``, 2026-12-23 22:30). The transient drives the
switches through the schematic's branch drivers (``doc/sizing.rst``, section 3).

==================================  =======  =======  =======
glitch                              tt       ss       ff
==================================  =======  =======  =======
schematic, behind the drivers       8.1 fC   9.0 fC   7.0 fC
with the source-net wiring          9.4 fC   11.4 fC  8.1 fC
==================================  =======  =======  =======

At ss the wiring adds 2.4 fC against the 1.2 fC line of R12, within the glitch row's limit of
20 fC. The prediction lumps each net's wiring to VSS, so the charge that one source net couples
into a floating neighbour or into G is not in it (finding L1). The pending row
``eisdrive:stepsine:source_net_wiring`` stays open until the 5 fF is met.

5 Size
======

The cell's bounding box is 52.6 by 37.2 um (1957 um2, signoff's stepsine_array.area_um2), of
which the n-well with the units, spines and n-tap ring takes 36.6 by 36.1 um. That is 6.3 um2
per active unit, or 4.9 um2 per unit with the dummies. The trunks, the rings and the gate exits
take the 14.6 um on the left of the n-well.

6 Decoupling
============

``stepsine_decap`` holds the MIM decoupling of the two bias lines, one ``cap_cmim`` from G to
VDD and one from GC to VDD, each of the record's ``bias.decoupling_pf``. ``eisdrive layout``
draws it from the record with the project's own shapes on the kit's layers: one Metal5 bottom
plate on VDD under both capacitors, the MIM of each line, and over each MIM a TopMetal1 top
plate of the same outline. No kit cell is placed or copied, and ``make check-original``
compares the cell's MIM, Metal5 and TopMetal1 with the kit's cells, as it compares diffusion,
poly and Metal1 for the other cells.

In Magic's sg13g2 technology the MIM is the layer ``mimcap`` and its top contact is ``mimcc``,
a contact between ``mimcap`` and ``metal6`` (TopMetal1). The cell paints both over the whole
MIM. Magic writes the MIM as 36/0, the contact as an array of 0.42 um Vmim squares (129/0) at
least 0.36 um inside it, and Metal5 under every MIM as well. Its extraction takes each
``mimcap`` region over Metal5 as one ``cap_cmim`` with ``w`` along x and ``l`` along y, top
plate first, which is the order of the schematic.

6.1 Rules
---------

The kit's rules that set the drawing are given in the next table, under the names of the
kit's manual (KLayout decks and Magic technology).

================  ==========  =================================================================
rule              value       effect on the cell
================  ==========  =================================================================
MIM.a, MIM.f      1.14 um,    least MIM width and area; the top plate rule below is larger
                  1.3 um2
MIM.b             0.6 um      MIM to MIM
MIM.c             0.6 um      Metal5 enclosure of the MIM, the bottom plate's margin
MIM.d             0.36 um     MIM enclosure of the vias, held by Magic's via array
MIM.e             0.6 um      unrelated TopMetal1 to MIM
MIM.g             5625 um2    largest MIM of one device (the extra deck); 2 pF is 1333 um2
MIM.h             none        vias over every MIM
MIM.i (Magic)     0.81 um     no Via4 this close to a MIM, so a via stack to the bottom plate
                              stands beyond that distance
TM1.a, TM1.b      1.64 um     least top plate side and the gap between the two lines' plates
Slt.c, Slt.e1     30 um       Metal5 and TopMetal1 over a MIM need no slits, and off it the
                              bottom plate is at most 1.64 um wide
M5.k, TM1.d       60 %, 70 %  largest global density of Metal5 and TopMetal1
MFil.k            75 %        largest Metal5 coverage of any 800 x 800 um window
MIM.gR            174,800     recommended largest MIM area of a chip
                  um2
================  ==========  =================================================================

The cell is all Metal5 and 93 % TopMetal1, above the global maxima, which apply to the chip
and not to one cell. At 2,861 um2 it is 0.45 % of an 800 x 800 um window. signoff runs the
density deck only on cells with ``density = true``, so density is judged with the chip.

6.2 Plates
----------

Each plate takes the footprint's height less the 0.6 um enclosure at top and bottom, and the
width that its area needs at the kit's 1.5 fF/um2, rounded to the 5 nm grid. The footprint is
the array's box as Magic writes it, 52.605 by 37.205 um, which includes the pSD that Magic
grows 30 nm around the p-tap ring. G stands against the right edge of the footprint, on the
side of the G spine, and GC 1.64 um to its left. A plate that would be narrower than 1.64 um
keeps that width and becomes shorter instead. ``eisdrive layout`` and ``eisdrive schematic``
both place the array to find the footprint, so the schematic holds the same two devices as the
layout. The schematic stage therefore refuses a record whose units cannot be placed, as the
layout stage does.

The drawn plates of the record are given in the next table (``eisdrive layout
build/sizing/stepsine.toml``, 2026-12-23 22:29).

====  ======  ==================  ===========  ==========  ===============================
line  device  MIM (um)            area (um2)   C (pF)      over the array
====  ======  ==================  ===========  ==========  ===============================
G     CG      37.03 x 36.005      1333.27      1.99990     all of it
GC    CGC     37.03 x 36.005      1333.27      1.99990     480.13 um2, 13.335 um of its width
====  ======  ==================  ===========  ==========  ===============================

Each line lies 0.10 fF under the record's 2.0 pF, within the 0.14 fF of half a grid step along
its 36.005 um side. The cell is 76.9 by 37.205 um (2,861.1 um2, signoff's
``stepsine_decap.area_um2``) against the array's 52.605 by 37.205 um (1,957.2 um2). The MIM
covers 1,813.4 um2 of the array's box, all of it but the Metal5 margin at the right, top and
bottom and the 1.64 um gap between the plates.

The two plates need 2,666.5 um2 of MIM and the array's box holds 1,813.4 um2 of it, so 853.1
um2 of GC's plate lies in the 24.3 um of the cell left of the array. That strip lies over the
switch row (7.3 by 40.5 um) and the driver row (15.2 by 44.8 um), which stand on the array's
left side (``doc/rows.rst``), 22.5 um together and both taller than the plate. Both rows use
Metal1 and Metal2 only. The cell is drawn in the array's coordinates, for the top cell to
place it at the array's origin with the two rows under the strip.

The Metal5 plate on VDD lies over the array's OUT columns and bus on Metal4, the source
trunks on Metal3 and the source tracks on Metal2. The kit's extraction rules give 67.2, 23.1
and 14.0 aF/um2 and 42.0, 24.8 and 16.5 aF/um of fringe from those metals to Metal5 above.
Summed over each branch's drawn tracks, stubs, pads and trunk, that adds 2.1 to 6.0 fF to its
source net, and 107 fF from OUT to VDD, by hand without the screening of the layers between
(``tests/test_decap.py``). The source-net record of section 4 is the array's alone, so this
wiring enters the glitch prediction only once the top cell is extracted.

6.3 Netlist
-----------

``stepsine_core`` instances ``stepsine_decap`` as ``xdecap`` on G, GC and VDD in place of its
own two capacitors. The change is given in the next table.

==============  ========================================  ========================================
item            before                                    after
==============  ========================================  ========================================
devices         CG and CGC in ``stepsine_core``           CG and CGC in ``stepsine_decap``
CG              G to VDD, w = l = 36.515 um               G to VDD, w = 37.03 um, l = 36.005 um
CGC             GC to VDD, w = l = 36.515 um              GC to VDD, w = 37.03 um, l = 36.005 um
area per line   1333.345 um2 (2.00002 pF)                 1333.265 um2 (1.99990 pF)
perimeter       146.06 um                                 146.07 um
==============  ========================================  ========================================

The device count stays 1,374. With the model's 40 aF/um at the edges each line moves from
2,005.86 to 2,005.74 fF. The sizing's staircase deck runs before the array is placed, so it
holds each line as a square of the record's area, 36.515 um a side.

A record with ``bias.decoupling_pf = 0`` is refused by ``eisdrive layout`` and ``eisdrive
schematic``, naming the field, because the flow's cell lists hold ``stepsine_decap`` and a
core without it would stand beside an earlier record's decoupling cell. Below 0.004034 pF a
line (a 1.64 um square) the record is refused too, and above 2.0 pF the record reader refuses
it.

6.4 Checks
----------

The checks of the cell gave the results in the next table (``signoff run signoff/stepsine.toml
--only drc,lvs,pex``, 2026-12-23 22:29).

======  =================================================================
check   result
======  =================================================================
drc     no violation in the kit's main and extra decks (MIM.a to MIM.h)
lvs     2 devices and 3 ports match
pex     44.76 fF of wiring, of which 2.95 fF from G to GC
======  =================================================================
