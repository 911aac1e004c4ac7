.. ----------------------------------------------------------------------
.. design_review.rst  Review findings and their covering tests
.. ----------------------------------------------------------------------

======================
eisdrive design review
======================

--------
1 Design
--------

The stepsine cell sums sixteen weighted PMOS mirror branches into one output node, and a
Johnson counter switches each branch at its source (architecture section 1.1). The expmirror
cell scales the bias current ahead of it in 6 dB steps (architecture section 3). The design
review of the first plan looked for three kinds of failure across both cells: ordinary
operation, limits and mode changes, and budgets. Each case was worked out
analytically and with short ngspice decks on the ihp-sg13g2 models, and the plan was changed
where a case failed.

The repository holds only the foundation so far (package skeleton, the array cells
stepsine_unit and stepsine_switch and the unit tile stepsine_tile with their xschem
schematics and Magic layouts, signoff configuration, unit tests of the cell writer). None of the findings below is covered by a
test of the signed-off block yet, and each row names the test or run that will cover it.

----------
2 Findings
----------

The findings R1 to R15 of the design review and the case I1 from a second review of the plan
(project issue 7, case 1) are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 7 26 22 6

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists
   * - R1
     - Supply rejection lost through the reference feed
     - With all branches on, the PMOS gate line follows VDD, so the drain of the uncascoded NMOS
       mirror feeding the 16 uA reference sees the full ripple. The term (2A / I_ref) * g_ds,feed
       came to 3.7 to 23 uA/V at 100 kHz for mirror lengths of 1 to 8 um (5.7 to 6.0 uA/V at
       L = 4 um across the corners) against 4 uA/V. It also spread the amplitude from 21.6 to
       24.6 uA between ss and ff.
     - blocker
     - The reference feed and the sink are cascoded NMOS mirrors with the cascode gate referred
       to VSS (architecture section 1.6), which gives 0.6 to 1.6 uA/V. The budget and the
       prediction carry the term, and the amplitude is centred including the ratio error of
       every mirror.
     - psrr bench in the all-on state at tt, ss and ff with the drawn bias chain. The analytic
       figure (2A / I_ref) * g_ds,feed is compared once with the bench.
     - not yet
   * - R2
     - Attenuator cannot feed the generator
     - IOUT of the NMOS attenuator and IREF of the generator both sink current, so the joined
       node falls to 0 V and both carry 0 A at every code. The planned bench held IOUT at an
       ideal 0.6 V and could not show this, while the real IREF node sits near 0.3 V.
     - blocker
     - A PMOS output mirror sources IOUT, and the step bench loads it with an NMOS diode sized
       like the generator input (architecture section 3).
     - Combined bench with expmirror IOUT driving stepsine IREF for ATT = 0 to 7, expecting
       I(IREF) = 2 uA * 2^-ATT and the amplitude in 6 dB steps.
     - not yet
   * - R3
     - Off-switch leakage swamps the smallest step
     - At ATT = 7 one unit (16 nA) is on and 127 source switches are off. At ff, 85 degC and
       1.08 V they leak 31 to 35 nA, and the last step is 2.5 to 2.9 dB short (0.6 to 1.06 dB at
       tt, 85 degC). The ss-hot and ff-cold corners show only 0.05 dB.
     - major
     - Unselected groups are steered at their drains to a dump node held at the output line's
       potential, because longer switches and gates pulled to VSS did not help. ff at 1.08 V and
       85 degC is added to the locked corners of the attenuator.
     - steps bench at ff, 1.08 V, 85 degC (locked corner) and at tt, 85 degC (crossing).
     - not yet
   * - R4
     - No glitch margin at ss
     - The study topology with a 16 uA reference gave 17.1 fC at ss with lumped branches and
       20.6 fC with per-unit devices, before extraction, real drivers and mismatch. About 200 fF
       of OUT wiring adds 1 fC, 0.5 ns edges 0.3 fC and a real cascode line 0.4 fC. The worst
       edges are turn-offs of the largest branches (about 3.9 ns times the step current).
     - major
     - The budget is 14 fC at ss on the per-unit schematic with 6 fC reserve, and the reference
       starts at 24 uA. The levers are applied in order with a recorded run each (unit area
       against the mismatch share, reference current, source-net capacitance). At 24 uA the
       study gave 14.0 fC for 0.5/1 um units and 10.3 to 11.5 fC for quarter-area units. A park
       switch gives no gain, and the switch stays per branch (Digitally Controlled Analog
       Circuits, section 5.4).
     - tran bench at ss on the schematic and on the extracted netlist, with the glitch
       prediction compared against it.
     - not yet
   * - R5
     - CI cannot finish in 60 minutes
     - A 388-unit array drawn unit by unit (1,940 devices) ran at 40 s per simulated
       microsecond with a 1 ns maximum step. The 35 tran runs of the rows took at least 48
       minutes, and the whole run took over 7 hours on 2 cores.
     - blocker
     - The CI budget of architecture section 6.5 allows at most 1,500 extracted devices and one
       period after a two-step lead-in at reltol 1e-3 (within 0.8 fC and 0.0 dB of the tight
       run). psrr runs with the clock stopped, stretch benches run at tt only and each fault aims
       at its cheapest row. The unit count follows from this budget.
     - Per-check seconds from report.json recorded in doc/ci_budget.rst, and ``make test``
       timed on a 2-core machine.
     - not yet
   * - R6
     - Area row fails with the first floorplan
     - One row of 16 reset flip-flops is at least 207 um wide (a kit cell is 12.96 x 3.78 um),
       and 16 control tracks at 0.41 um pitch make each array row 6.6 um tall. The bounding box
       came to about 212 x 159 um (33,700 um2), and 5 pF of MIM on each of two lines needs
       6,700 um2.
     - major
     - Two columns of eight own flip-flops beside the array, at most 2 pF of MIM per line over
       the array, and a bounding-box estimate in the tool that stops above 16,000 um2
       (architecture section 5).
     - stepsine.area_um2 from the signoff LVS, and a tool test that refuses a plan over
       16,000 um2.
     - not yet
   * - R7
     - Double-width fault could pass the amplitude row
     - Doubling branch 8 raises the fundamental by 12.4 %. With the study amplitude at 19.4 uA
       the fault gave 21.8 uA, inside 18 to 22 uA, and only the distortion row failed
       (-26 dBc).
     - major
     - The amplitude is centred on 20.0 uA at tt including the ratio errors of the bias chain,
       so the fault gives 22.5 uA. The fault is two named ``[[fault]]`` entries, one per row.
       The design is not changed to catch it, because 20.0 uA is the centre of the window.
     - The two fault entries under ``signoff run``, and a prediction test that holds the tt
       amplitude within 1 % of 20.0 uA.
     - not yet
   * - R8
     - Swapped corners cannot be told apart by supply current
     - Supply current is set by ratios and differs by 2.4 % between ss and ff at 1.2 V. A
       correct prediction 3 % high at ss lies closer to ff and fails, and a swapped record
       passes whenever the errors fall the other way.
     - major
     - Pairing is used only where the ss-to-ff spread is more than twice the tolerance. The
       supply-current record carries its bias voltages (reference VSG, sink VGS, about 0.1 V
       apart between corners), and the test holds those too (architecture section 6.3).
     - A deliberate patch that swaps ss and ff in the sizing record must fail the prediction
       test, and the clean record must pass.
     - not yet
   * - R9
     - Johnson counter never leaves an illegal state
     - In a twisted ring of 16 plain flip-flops none of the 65,504 illegal states returns to the
       32-state cycle. After VDDD ramps with RST_N high into 0x0F0F, the fundamental falls to
       41 %.
     - minor
     - A self-correcting counter clears on a second differing adjacent pair (architecture
       section 1.7).
     - Exhaustive check of all 2^16 start states on the counter logic, and one transistor-level
       transient started from an illegal state.
     - not yet
   * - R10
     - Optimistic mismatch share of distortion
     - With the kit coefficients (A_VT 2.2 mV um, A_beta 0.33 % um, sigma_W 4 nm) a 0.5/1 um
       unit at gm/ID 20.5 has 6.4 % current sigma. The 99.7 % point of HD2..HD9 is -48.4 dBc
       rather than -55 dBc, and -42.6 dBc at L = 0.5 um.
     - minor
     - The budget uses -48 dBc and sums to -45 dBc. A shorter mirror is therefore the last
       glitch lever.
     - ``make mc200`` on the schematic, with the HD2..HD9 distribution against the prediction.
     - not yet
   * - R11
     - Shared source rows can join two branches
     - The unit shares its source contact row with the mirrored unit above. A placement that
       puts units of branches 3 and 9 into one such pair makes their source nets one net, so
       while switch 3 is on branch 9 never turns fully off and both weights are wrong in every
       step. Counts in multiples of four, which would keep point symmetry, cost 4 to 12 dB of
       rounding distortion (-53.6 against -49.3 dBc within 300 units, -61.0 against -53.6 dBc
       within 400).
     - major
     - Source-sharing pairs belong to one branch, and pairs are spread so that each branch's
       centroid lies at the array centre within one pitch (architecture section 5).
     - LVS of the drawn array and top cell under ``signoff run``, where a joined source net
       fails, and a placement test that checks every pair and centroid and refuses a wrong
       placement. The unit tile (``stepsine_tile``, eight units of one branch in source-sharing
       pairs) passes drc, lvs and pex under ``signoff run``, which covers the pair geometry
       but not the placement.
     - not yet
   * - R12
     - No glitch share for the branch source nets
     - One 18-unit branch with its switch pair, dummy and a 24 uA reference gave 12.2 fC at ss,
       1.08 V, 85 degC with no wiring, and 14.6, 16.9 and 21.1 fC with 10, 20 and 40 fF on the
       source node (0.23 fC per fF). A route from the edge switch row is 5 to 12 fF when compact
       and 8 to 26 fF when dispersed, against a reserve of which 1.7 fC was spent.
     - major
     - A budget line of 1.2 fC (at most 5 fF on branches 6 to 11), the largest branches
       compact in the central pair rows with their switches at that height, and the extracted
       source nets in the glitch prediction.
     - The glitch prediction from the extracted source-net capacitance against the tran bench
       at ss.
     - not yet
   * - R13
     - Point-symmetric halves contradict the pair rule
     - With pairs as atoms, ten branches of the 188-unit set have odd pair counts, so halves
       cannot be point-symmetric. A tool following the old rule refuses every placement or
       forces multiples of four (-42.2 dBc of rounding at 176 units, -40.7 dBc with the other
       shares). A dispersion order also puts up to 14 source nets in one pair row, where 6 to 8
       Metal2 tracks fit.
     - major
     - The point-symmetry sentence is removed. The pair rule is the only symmetry rule, with at
       most six branches per pair row.
     - The placement test counts the branches in each pair row.
     - not yet
   * - R14
     - A diffusion break opens the abutted gate lines
     - A break inside a column (Act.b, 0.21 um) moves every unit above it by 0.51 um, so the
       neighbouring G and GC lines no longer meet and M1.b fails in every row above.
     - minor
     - No source row is split, and spare sites hold dummy pairs.
     - drc and lvs of the array under ``signoff run``.
     - not yet
   * - R15
     - The centroid tolerance cannot be met as a distance
     - In a 12 x 8 pair-site array the centre lies on a drain row, and the nearest site for a
       single-pair branch is 2.23 um away, more than one pitch as a distance.
     - minor
     - The tolerance is per axis in integer nanometres (abs(dx) at most 1570 nm, abs(dy) at
       most 2090 nm), and the array has an odd number of pair rows.
     - The placement test with a placement exactly at the tolerance, which passes, and one
       5 nm past it, which is refused.
     - not yet
   * - I1
     - Reference diode has no source switch
     - Every output branch has a source switch with about 20 mV drop at ss, 1.08 V, 85 degC,
       and the PMOS reference diode has none. The switch overdrive tracks VDD, so the drop moves
       by about 33 mV per volt of supply while the gate line follows VDD. With about 0.48 mS of
       array gm this gives roughly 13 uA/V of supply-to-output transadmittance against 4 uA/V,
       and the 2 uA/V budget leaves the term out.
     - major
     - An always-on PMOS switch (gate at VSS) is placed in the source of the reference diode,
       scaled to the same drop as the branches, and the term is added to the supply_to_output
       budget. It is not built yet. The bias block is drawn in the schematic issue, and the
       rule is carried in the pending row for ``stepsine:spec:supply_to_output``.
     - psrr bench at ss with all branches on and the drawn bias chain. The study deck in
       studies/ref_switch/ (``make -C studies/ref_switch``, lumped devices) confirms the case:
       10.4 uA/V at ss without the switch and 1.6 uA/V with it.
     - study only

I1 is rated major because the term alone can break a binding row.

The sizing stage (project issue 4) found the two cases in the next table while it was
built. They are the project's own findings, not the review's, and neither changes the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 7 26 22 6

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Exists
   * - S1
     - Switch drops set each branch's gate voltage
     - The mirror gate line is shared, so each branch's VSG is the reference's VSG plus the
       difference between the reference switch's drop and its own. With the shortest
       switch on every branch, the drops ran from about 2 to 20 mV at ss, and the table
       model gave -35 dBc of HD2..HD9 at ss (sizing run of 2026-12-22).
     - major
     - Every branch switch and the reference switch are sized for the same 20 mV drop at ss:
       one finger of 0.3 um lengthened per branch, and the 30-unit branches widened to
       0.32 um at the shortest length. The drops still spread by about 1 mV at tt and ff,
       because short and long switches change differently between corners, which leaves
       about -51 dBc of HD2..HD9 in the table model there (-52 to -54 dBc in the transient).
     - tests/test_sizing.py holds a switch's drop at ss to 20 mV, and the record lists each
       branch's drop per corner.
     - yes
   * - S2
     - Tables of wide devices misjudge narrow fingers
     - At one bias a 0.3 um PMOS carried 11 % more current per um than a 1 um one, and a
       0.3 um NMOS 12 % more, while ten fingers of 0.3 um in one device carried exactly ten
       times one finger (ngspice, tt, 2026-12-22). Tables of 1 um devices would misplace
       the unit's VSG by about 8 mV.
     - minor
     - The tables are measured at one finger width per type (0.3 um PMOS, 0.5 um NMOS), and
       every device of the generator is drawn in fingers of that width.
     - tests/test_tables.py compares table points with a two-finger device.
     - yes

--------------------------
3 Readings and issue sizes
--------------------------

The fault list's "one output unit" is read as one of the sixteen weighted branches
(architecture section 6.2). A single unit transistor is 1/388 of full scale, and doubling it
moves the amplitude by 0.3 % and the distortion to about -54 dBc, which no row can see.

A full signoff run does not fit inside a three-hour issue, and the layout generator spans
several issues (unit cell, array and rings, control routing, flip-flop and driver cells, bias
and MIM, top assembly). Issues are therefore sized so that their own check runs in minutes,
such as DRC and LVS of one cell or one ``signoff sim`` at one corner. The full run is left to
CI.
