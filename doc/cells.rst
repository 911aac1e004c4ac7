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

3 Sizes
=======

The starting sizes of ``designs/cells.toml`` give the figures in the next table. Cell sizes
are the bounding boxes that signoff reports (``make test``, run of 2026-12-22), and the
pitch is the writer's.

===============  ===================  ==================  ============  ==================
cell             devices (W/L, um)    bounding box (um)   area (um2)    array pitch (um)
===============  ===================  ==================  ============  ==================
stepsine_unit    0.5/1 and 0.5/0.5    1.88 x 3.01         5.66          1.57 x 2.09
stepsine_switch  3 x 0.5/0.13         2.45 x 2.44         5.98          not arrayed
===============  ===================  ==================  ============  ==================

The horizontal pitch is set by the spacing of the next unit's PMOS from the n-well tap
(pSD.d1), and the vertical pitch by the shared contact rows. ``tests/test_drawn.py`` places
three columns of five mirrored units at this pitch and runs the kit's KLayout DRC deck, which
finds no violation. The same array 5 nm tighter in x fails pSD.d1, and 5 nm tighter in y fails
CntB.f and CntB.a1. The writer accepts strip widths from 0.3 um, the narrowest that holds a
contact, and lengths from 0.13 to 10 um. The unit's two widths must be equal.
