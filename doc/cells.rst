.. ----------------------------------------------------------------------
.. cells.rst  Datasheet of the output array's central cells
.. ----------------------------------------------------------------------

==========================
Output array central cells
==========================

1 Unit cell
===========

``stepsine_unit`` holds the mirror PMOS above its cascode PMOS in one vertical diffusion
strip, with the drain row at the bottom and the branch source row at the top. The poly
contacts of both gates sit right of the strip, and an n-well tap sits beside the drain row.
The mirror gate (G) and cascode gate (GC) run as Metal1 lines across the full pitch, so units
placed side by side join both lines by abutment. A unit placed above is mirrored and shares
the source row, and a unit placed below is mirrored and shares the drain row.

The ports are listed in the next table.

====  ============================================
port  function
====  ============================================
S     branch source net, from the branch switch
G     mirror gate line
GC    cascode gate line
D     drain, to OUT
VDD   n-well tap
====  ============================================

2 Switch cell
=============

``stepsine_switch`` holds one diffusion strip that reads VDD, C, S, NC, S, C, VDD. The two
outer devices are the parallel source switches, and the middle one is the charge dummy with
drain and source on the branch source net. The switch gates join above the strip and the
dummy gate leaves below it. A Metal1 rail over the n-well tap ties both outer sources to VDD.

The ports are listed in the next table.

====  ============================================
port  function
====  ============================================
VDD   supply, switch sources and n-well
S     branch source net
C     switch gate, low while the branch is on
NC    dummy gate
====  ============================================

3 Unit tile
===========

``stepsine_tile`` holds eight units of one branch, in two columns of two source-sharing pairs
at the writer's pitch. Each column stacks a unit, its mirror above sharing the source row, a
third unit sharing the drain row and its mirror, so the tile is the smallest piece of the
array that contains every junction of a column. The units are the writer's own shapes, placed
flat, and the schematic holds eight instances of ``stepsine_unit``.

The nets are joined in the tile so that signoff's LVS sees one branch. The source rows run
across the tile on Metal1 to a spine at the left, and the mirror gate lines run out to a spine
at the right. The cascode gate lines are joined by a Metal2 strap over the first tap column,
and the n-well taps of the second column by a strap over its tap column. The taps of the first
column reach VDD through the shared n-well. A Metal2 strap over each strip joins the drains,
and a bridge joins the two straps at the top drain row. The ports are listed in the next table.

====  =====================================  ======
port  function                               layer
====  =====================================  ======
S     branch source net                      Metal1
G     mirror gate line                       Metal1
GC    cascode gate line                      Metal2
D     drain, to OUT                          Metal2
VDD   n-well taps                            Metal2
====  =====================================  ======

4 Sizes
=======

The cells are drawn at the sizes that the sizing stage writes into ``build/sizing/cells.toml``
(committed as ``views/sizing/cells.toml``): the unit at the record's mirror and cascode, and the
switch cell at the size of the largest branch's switch. They give the figures in the next table.
Cell sizes are the bounding boxes that signoff reports (``signoff run signoff/stepsine.toml``,
run of 2026-12-22), and the pitch is the writer's.

===============  ======================  ==================  ============  ==================
cell             devices (W/L, um)       bounding box (um)   area (um2)    array pitch (um)
===============  ======================  ==================  ============  ==================
stepsine_unit    0.3/1.05 and 0.3/0.4    1.68 x 2.98         5.01          1.37 x 2.06
stepsine_switch  3 x 0.32/0.13           2.45 x 2.26         5.54          not arrayed
stepsine_tile    8 units                 3.69 x 9.16         33.80         not arrayed
===============  ======================  ==================  ============  ==================

The architecture's starting sizes (0.5/1 and 0.5/0.5 um units, 0.5/0.13 um switches) are kept
as ``tests/cases/cells_starting.toml``, and the writer's tests draw them too. Drawn at those
sizes the unit was 1.88 x 3.01 um with a pitch of 1.57 x 2.09 um, the switch cell 2.45 x 2.44 um
and the tile 4.02 x 9.28 um (runs of 2026-12-22).

The horizontal pitch is set by the spacing of the next unit's PMOS from the n-well tap
(pSD.i with pSD.d1), and the vertical pitch by the shared contact rows. The tile is drawn at
this pitch and passes drc, lvs and pex under ``signoff run`` (16 devices, 5 ports, 11.0 fF of
wiring). The least sizes of ``tests/cases/cells_least.toml`` and the larger ones of
``tests/cases/cells_other.toml`` gave clean tiles too, in scratch copies of the project run on
2026-12-22.

Scratch runs drew the tile of the starting sizes 5 nm tighter on each axis. Magic's rules in the layout
script refuse both (pFET spacing to tap, pSD.i + pSD.d1, in x, and Gat.d in y). With that stop
removed, the kit's KLayout deck under signoff reported Gat.d for the tighter y pitch and no
violation for the tighter x pitch, because Magic's GDS output of the flat tile draws pSD clear
of the tap. The writer keeps Magic's 0.33 um, because an array of unit instances 5 nm tighter
in x failed pSD.d1 in the kit deck (the array test of the first cells, run of 2026-12-22).

The writer accepts strip widths from 0.3 um, the narrowest that holds a contact, and lengths
from 0.13 to 10 um. The unit's two widths must be equal.
