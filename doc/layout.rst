.. ----------------------------------------------------------------------
.. layout.rst  Layout datasheet of the stepped-sine output array
.. ----------------------------------------------------------------------

========================================
Stepped-sine generator: the output array
========================================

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

The placement of the 188-unit set, which the least device budget of 1080 sizes, is refused:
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
