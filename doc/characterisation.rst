.. ----------------------------------------------------------------------
.. characterisation.rst  Device tables and mismatch fit of the MOS devices
.. ----------------------------------------------------------------------

=======================
Device characterisation
=======================

1 gm/ID tables
==============

``eisdrive tables`` measures sg13_lv_nmos and sg13_lv_pmos from the kit's models, so that the
sizing works from the same PSP models that signoff simulates. Each corner is one ngspice deck
with one load of ``cornerMOSlv.lib``. It holds one test transistor per channel length for
each device type, and runs a nested DC sweep of gate and drain voltage at each source-bulk
voltage. The PMOS sees the same swept sources through inverting controlled sources, so the
tables hold magnitudes of VGS, VDS, VSB and the current. The deck saves the PSP
operating-point variables ids, gm, gds, cgg, cgs, cgd and vth at every point. The plan is
``designs/characterisation.toml`` and the grid is given in the next table.

===============  ==============================================================
axis             points
===============  ==============================================================
L                14 lengths from 0.13 to 10 um, about a factor of 1.4 apart
VSB              0, 0.1, 0.2, 0.3, 0.45 and 0.6 V
VGS              0 to 1.32 V in 20 mV steps (67 points)
VDS              0.01 to 1.33 V in 30 mV steps (45 points)
W                one finger of 0.5 um (NMOS) or 0.3 um (PMOS)
===============  ==============================================================

Every device of the generator is drawn in fingers of its type's table width, because a narrow
finger carries 11 to 12 % more current per um than a wide one at the same bias (review
finding S2), while a device of several such fingers scales exactly. The source-bulk axis is
there for the cascodes, whose sources sit 0.1 to 0.3 V from their bulk.

The corners are tt (27 degC), ss (85 degC) and ff (-40 degC), which are the signed-off corners,
and the crossings sf and fs (27 degC), ss at -40 degC, and ff and tt at 85 degC. Each corner runs
in its own folder under ``build/runs/`` with its own copy of the kit's ``.spiceinit`` and one
thread, and up to ``--jobs`` corners run at once. The tables are stored in
``build/tables/ihp-sg13g2-VERSION/grid-KEY/``, where VERSION is a hash of the kit's MOS model
files and KEY a hash of the grid. A table whose kit, grid, corner and device match is reused.
Results are written only when every corner has run, so a failed run leaves earlier tables as
they were, and the stage stops with the run folder and the end of its log.

Lookups interpolate linearly in (log L, VSB, VGS, VDS), with current and conductances on a log
scale, and find the VGS of a given gm/ID on the strong-inversion side of the gm/ID peak, or of a
given current. A request outside the table stops with the quantity and the range, and no value
is extrapolated. ``tests/test_tables.py`` holds every table quantity at two grid points, and
current and gm at points between grid lines in VGS, VDS and VSB, to a direct operating point of
a two-finger device within 1 % at tt and ss, both device types. The direct deck biases the PMOS
from a supply rather than through the inverting sources.

The figures in the next table are read from the tables of the run of 2026-12-22
(``make tables``) at L = 1 um, VDS = 0.3 V and VSB = 0. ID/W is the current per um of width.
A VSB of 0.3 V raises VT by 35 mV (NMOS) and 44 mV (PMOS) at tt.

=========  ======  ========  ==================  ==================  ==================
device     corner  VT (mV)   VGS at gm/ID = 20   ID/W at gm/ID = 20  ID/W at gm/ID = 10
=========  ======  ========  ==================  ==================  ==================
nmos       tt      250       285 mV              0.651 uA/um         5.00 uA/um
nmos       ss      264       263 mV              0.315 uA/um         3.22 uA/um
nmos       ff      238       304 mV              1.306 uA/um         8.13 uA/um
pmos       tt      353       387 mV              0.235 uA/um         1.67 uA/um
pmos       ss      373       372 mV              0.124 uA/um         1.21 uA/um
pmos       ff      323       385 mV              0.426 uA/um         2.39 uA/um
=========  ======  ========  ==================  ==================  ==================

2 Mismatch fit
==============

``eisdrive mismatch`` runs pairs of identical square transistors (W = L) at five sizes from
0.5 to 3.2 um, 200 pairs a size, with the kit's ``mos_tt_mismatch`` section at 27 degC and a
fixed seed (``.options seed``). All pairs of one device type sit in one deck and are biased at
VGS = 0.75 V and VDS = 0.6 V. The threshold difference of a pair comes from the vth of each
device. The current-factor difference follows from dI/I = dbeta/beta - (gm/ID) dVT. Both are
taken per device, so the pair sigma is divided by sqrt(2). A_VT and A_beta are fitted to
sigma = A / sqrt(W L) by least squares through the origin.

The kit draws delvto and factuo with a sigma that falls as 1 / sqrt(W L) and, beside them,
W and L with sigmas of 4 nm and 2 nm that do not scale with area. For a square device the
edge terms scale with area too, so the kit's own A_beta for these pairs is
sqrt(factuo^2 + dW^2 + dL^2) with the lengths in um. The stage stops and writes nothing when a
fitted coefficient lies more than 15 % from the kit's. The run of 2026-12-22 (``make
mismatch``) gave the coefficients in the next table.

=========  ===============  ================  =================  ==================
device     A_VT fit         A_VT kit          A_beta fit         A_beta kit
=========  ===============  ================  =================  ==================
nmos       3.92 mV um       3.90 mV um        0.687 % um         0.671 % um
pmos       2.21 mV um       2.20 mV um        0.530 % um         0.556 % um
=========  ===============  ================  =================  ==================

The largest difference is 4.6 % (PMOS A_beta). For the architecture's starting unit of
0.5/1 um PMOS the edge terms dominate the current factor (0.8 % from W against 0.47 % from
factuo), so a prediction for a unit that is not square must add them. The record's unit of
0.3/1.05 um is narrower, so its width term weighs more still.

3 Run times
===========

The stages took the wall times in the next table on this machine, from an empty
``build/tables`` (run of 2026-12-22, ``eisdrive tables`` then ``eisdrive mismatch``, held to the
cores with ``taskset``). The tables of eight corners take 88 MB. With the results present, both
stages together take about 1 s.

==========  =========  =========
stage       8 cores    2 cores
==========  =========  =========
tables      14.7 s     36.5 s
mismatch    6.0 s      6.3 s
==========  =========  =========
