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

The repository holds the sizing stage, the whole-generator schematic with its own logic cells,
the drawn array cells stepsine_unit, stepsine_switch and stepsine_tile, the drawn output array
stepsine_array, the switch row, driver row, flip-flop and detector (``doc/rows.rst``), and the
row benches of the generator, which ``signoff run`` measures on the schematic
(``doc/benches.rst``). The top layout is not drawn, so no finding is covered on an extracted
netlist of the whole generator yet. Each row names the
test or run that covers it, and its last column says whether that exists: yes, partly (with
what is missing), not yet, or study only.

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
     - yes, on the schematic: the psrr bench (``doc/benches.rst``), and ``make
       check-predictions`` prints the analytic figure beside it at tt, 0.61 against 0.97 uA/V
       (finding P2)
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
     - partly: the tran bench at ss on the schematic, to which ``make check-predictions`` holds
       the prediction (``doc/benches.rst`` section 10); no extracted netlist yet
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
     - partly: doc/ci_budget.rst holds the whole run on 2 and 8 cores on the schematic; the
       extracted top cell is not drawn yet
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
     - partly: tests/test_sizing.py refuses a plan 1 um2 over the area budget; the top cell
       whose area signoff reports is not drawn yet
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
     - partly: ``make check-predictions`` holds the tran bench's tt amplitude within 1 % of the
       record's centre (20.09 uA, +0.46 %); the fault entries wait for the top layout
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
     - yes: tests/test_predictions.py applies tests/faults/swap_ss_ff.patch against the
       tool's own ngspice runs, and tests/test_bench_predictions.py against a report of the row
       benches, where the reference VSG and sink VGS at 1.2 V fail it
   * - R9
     - Johnson counter never leaves an illegal state
     - In a twisted ring of 16 plain flip-flops none of the 65,504 illegal states returns to the
       32-state cycle. After VDDD ramps with RST_N high into 0x0F0F, the fundamental falls to
       41 %.
     - minor
     - A self-correcting counter (architecture section 1.7). The first schematic cleared the
       counter on a second differing adjacent pair; since project issue 14 a detector on stages
       1 to 7 loads a zero into stage 7 while they hold both a 10 and a 01, and every start word
       returns within 41 clocks (``doc/schematic.rst``, section 2; review of section 3).
     - Exhaustive check of all 2^16 start states on the counter logic, and one transistor-level
       transient started from an illegal state.
     - yes: ``tests/test_schematic.py``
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
     - yes for the array: ``stepsine_array`` passes signoff's lvs (800 devices, 21 ports), and
       tests/test_placement.py refuses a pair of two branches; the top cell is not drawn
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
     - partly: records/source_nets.toml holds the extracted nets (6.7 to 21.6 fF on branches 6
       to 11, over the 5 fF, finding A1) and the record predicts each corner's glitch with them;
       the comparison waits for the extracted top cell (pending row
       eisdrive:stepsine:prediction:glitch_extracted)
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
     - yes: tests/test_placement.py passes six and refuses seven, and the drawn placement has
       at most five branches in a pair row
   * - R14
     - A diffusion break opens the abutted gate lines
     - A break inside a column (Act.b, 0.21 um) moves every unit above it by 0.51 um, so the
       neighbouring G and GC lines no longer meet and M1.b fails in every row above.
     - minor
     - No source row is split, and spare sites hold dummy pairs.
     - drc and lvs of the array under ``signoff run``.
     - yes: signoff's drc and lvs pass on ``stepsine_array``, whose five spare sites hold dummy
       pairs
   * - R15
     - The centroid tolerance cannot be met as a distance
     - In a 12 x 8 pair-site array the centre lies on a drain row, and the nearest site for a
       single-pair branch is 2.23 um away, more than one pitch as a distance.
     - minor
     - The tolerance is one drawn pitch per axis in integer nanometres (``doc/layout.rst``
       section 2 gives it), and the array has an odd number of pair rows.
     - The placement test with a placement exactly at the tolerance, which passes, and one
       5 nm past it, which is refused.
     - yes: tests/test_placement.py on each axis, at the drawn pitch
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
       budget. The switch is drawn in ``stepsine_bias`` (XMRS).
     - psrr bench at ss with all branches on and the drawn bias chain. The study deck in
       studies/ref_switch/ (``make -C studies/ref_switch``, lumped devices) confirms the case:
       10.4 uA/V at ss without the switch and 1.6 uA/V with it.
     - yes, on the schematic: the psrr bench at ss (``doc/benches.rst``)

I1 is rated major because the term alone can break a binding row.

The measurements of the first whole-generator schematic and the review of the bench and CI
plan that followed gave the findings R16 to R23 in the next table.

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
   * - R16
     - The tran budget cannot hold with the real sequencer
     - One period of the schematic takes 115 to 145 s on one thread (2,892 points), and the
       sequencer and drivers cause 75 to 80 % of it. 35 such runs and the schematic samples take
       about 80 minutes on 2 cores before extraction adds anything.
     - major
     - The 30 schematic samples leave CI once the layout exists (``make schematic-mc``,
       recorded), and the three schematic corners stay. The levers are the simulator options
       and then the sequencer's cost, each with a recorded run.
     - doc/ci_budget.rst with the whole run on 2 cores.
     - partly: the levers and their runs are in ``doc/ci_budget.rst``, section 3 (92 s at tt),
       and ``make schematic-mc`` exists; the samples stay in CI until the layout exists
   * - R17
     - A transient aborts at a branch source node
     - ff at 1.2 V, the supply row's own condition, stopped at 10.31 us with a time step too
       small at xcore.s1, the source net of a 4-unit branch. Gear integration and a 50 ns step
       limit stopped at the same node at tt. An aborted run voids every row it feeds.
     - major
     - The stops fell 0.5 to 0.9 ns after clock edges while the flip-flops switched, with the
       steps grown to 0.2 to 0.4 ns; any small change of the deck moved them, a looser
       truncation tolerance brought them earlier and ``trtol=0.5`` made them rarer without
       removing them. The message names the netlist's first node, not the trouble. The clock of
       the tran benches now carries vertices after each edge, which ngspice makes breakpoints,
       so the steps restart short through the flip-flops' switching. The waveform is
       unchanged. Eight vertices, 0.2 to 1.6 ns after each edge, cost about 68 % more points.
       Two vertices, at 0.4 and 1.6 ns, stopped again at ss and on sample 5
       (``doc/benches.rst``, section 4).
     - The tran bench at tt, ss, ff, at 1.2 V and on the 30 samples, every run completing under
       ``signoff run``.
     - yes: every tran run of the signoff run of 2026-12-23 completed (``doc/benches.rst``,
       section 6), and ``tests/test_benches.py`` holds the clock's breakpoints
   * - R18
     - Supply current as a mean of magnitudes reads high
     - VDDD returns current within each period (up to +47 uA at the clock edges), so the mean
       of abs(i(VDD)) + abs(i(VDDD)) gave 51.9 uA at tt against 50.4 uA of net charge.
     - minor
     - The row is the net charge drawn from VDD and VDDD over one period divided by the period
       (architecture section 2.3).
     - tests/test_bench.py holds the figure to a hand calculation on a supply current that
       reverses at every clock edge.
     - yes
   * - R19
     - The glitch prediction runs under the schematic
     - In the review's runs of the 1,468-device schematic, the record's transient drove the
       switches with ideal edges and predicted 7.4, 9.3 and 6.6 fC at tt, ss and ff, while the
       schematic with its drivers gave 8.84, 9.83 and 8.03 fC, 19 to 22 % apart and inside the
       25 % tolerance by 3 points. The signoff run of 2026-12-23 05:47 on the 1,374-device
       schematic gave 7.74, 9.12 and 6.89 fC against the current record's 7.86, 8.93 and
       7.06 fC.
     - minor
     - The prediction takes the drivers' edges into account: the record's transient drives the
       switches through the schematic's sixteen branch drivers.
     - The glitch prediction against the tran bench at tt, ss and ff.
     - yes, on the schematic: 8.05, 9.05 and 7.02 fC against the bench's 7.74, 9.11 and
       6.89 fC (``make check-predictions``, ``doc/benches.rst`` section 10)
   * - R20
     - The CI budget does not close once the layout is extracted
     - signoff makes 36 tran runs (tt at 1.2 V is its own point), ``signoff sim --schematic``
       6 more, the double-width faults 6, the stretch benches about 4. At 120 s a run that is
       60 minutes on 2 cores for the benches alone.
     - blocker
     - Architecture section 6.5 counts every run (about 57) and holds one tran run at tt on the
       extracted netlist to a ratio of today's schematic run (``doc/ci_budget.rst`` section 3),
       with the simulator options and then the sequencer's cost as levers. The prediction test reads signoff's figures.
     - doc/ci_budget.rst with the whole run on 2 cores.
     - partly: the whole run is measured on 2 and 8 cores, but on the schematic; no extracted
       netlist exists
   * - R21
     - The bench's settling contradicted itself
     - A settling period of 64 steps would cost about 69 minutes of CI, while a bench from reset
       into the all-off word starts 14 of the 16 turn-ons in its window from a source node at
       its DC state, about 3 fC away from the periodic one.
     - major
     - The tran bench starts in the all-on word, so every turn-on follows 16 steps off as in the
       periodic state, and the window is one period from the third edge. The psrr bench's
       all-on state is the same word.
     - The three-period comparison at tt, ss and ff in doc/benches.rst.
     - yes: ``doc/benches.rst``, section 5
   * - R22
     - The schematic samples could describe a netlist that no longer exists
     - The sequencer is redrawn after ``make schematic-mc`` has run, CI stays green and the
       datasheet shows sample figures of the old netlist.
     - major
     - The recorded table carries a hash of the netlist, models and options, and a CI check
       fails when it differs from the build or a figure misses a limit.
     - The check with a changed netlist (fails), a figure just past a limit (fails) and the
       recorded one (passes).
     - yes: ``make schematic-mc`` writes ``records/schematic_mc.toml``, ``make test`` runs
       ``make check-schematic-mc``, and ``tests/test_schematic_mc.py`` holds the cases
   * - R23
     - The glitch latency jumped between edge families
     - Up-steps arrive 4.3 to 5.3 ns after the clock and down-steps 3.1 to 3.8 ns, so the median
       of the 32 delays falls anywhere from 3.8 to 4.3 ns, and 0.25 ns moves the row by 1 fC on
       a 3.9 uA step.
     - minor
     - The latency is the mean of the delays weighted by the square of each step's change, and
       the up-to-down skew is printed as glitch_skew_ns (architecture section 2.3).
     - tests/test_bench.py on a staircase with two delay families and on one with four late
       small steps, and tests/test_measure.py, each against a hand calculation.
     - yes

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

The output array (project issue 15) found the case in the next table. It is the project's own
finding and does not change the architecture.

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
   * - A1
     - Source tracks couple to their neighbours
     - With six Metal2 tracks at the least pitch in a pair row and the trunks at the least
       Metal3 pitch, branch 8 carried 22.5 fF, of which 13.2 fF was to the track of branch 10
       beside it, and branches 6 to 11 carried 6.7 to 33.4 fF (extraction of 2026-12-23).
     - major
     - A free track is kept between the tracks of a row with few branches, the trunks stand
       two tracks apart with the largest branches nearest the array, and the placement fills
       each pair row with as few branches as it can (five at most in the drawn array). This
       brought branches 6 to 11 to 6.7 to 21.6 fF, still over the 5 fF of R12, which the
       pending row eisdrive:stepsine:source_net_wiring holds.
     - make check-source-nets holds records/source_nets.toml to the layout, and
       tests/test_array.py compares branch 7 with a hand estimate.
     - partly: the 5 fF is not met

The prediction check (project issue 17) found the cases in the next table. They are the
project's own findings and do not change the architecture.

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
   * - P1
     - The tables cannot resolve the all-on supply rejection
     - The record predicted 1.24, 0.73 and 0.81 uA/V at tt, ss and ff against the psrr bench's
       0.97, 1.46 and 0.76 uA/V, half the bench at ss and with ss under tt. Over the array the
       units' responses to their sources and to the gate line come to 570 to 920 uA/V each and
       cancel to about 1 uA/V. The tables put the array's deviation from the reference at
       -0.93 uA/V at ss, where ngspice gives +0.04 uA/V.
     - major
     - Each unit that is on carries the reference's current per finger, so the record's figure
       is the feed's change times the unit ratio less the sink's (``doc/sizing.rst``
       section 6). It gives 1.03, 1.66 and 0.79 uA/V, 5.9, 13.9 and 3.7 % over the bench.
     - ``make check-predictions`` at tt, ss and ff, with ss and ff paired.
     - yes
   * - P2
     - The hand figure leaves out the cascode gate
     - (2A / I_ref) g_ds,feed is 0.61 uA/V at tt against the bench's 0.97 uA/V. The NMOS
       cascode gate GCN follows VDD at 0.04 V/V, because the PMOS mirror that feeds its diode
       carries the ripple, and it moves the feed by 0.79 uA/V at the output and the sink by
       -0.37 uA/V (DC sweeps of the analog part, 2026-12-23).
     - minor
     - The record's figure takes the GCN path in, and the check prints the hand figure with its
       share. The row keeps 2.5 uA/V of margin at ss, so the bias chain is not changed.
     - ``make check-predictions`` prints the hand figure at tt.
     - yes
   * - P3
     - The tables read the switch drops high at ss
     - The tables give 19.5 to 19.9 mV at ss, and the transient 15.5 to 15.8 mV. The VDS axis
       starts at 10 mV in 30 mV steps, and the logarithm of the current is interpolated
       linearly, which reads a triode current at 20 mV about a fifth low.
     - minor
     - None to the sizes: the reference switch is read alike, and in ngspice the branches' drops
       stay within 0.3 mV of the reference's at ss, as finding S1 asks. The record also carries
       the transient's drops, which the check holds to the bench.
     - ``make check-predictions``, switch drop of branch 8.
     - yes
   * - E1
     - The extracted sequencer skipped the all-off word
     - With single-inverter clock buffers at the record's logic sizes, the drawn sequencer's CK
       rose 3.01 ns and CKN fell 0.98 ns after CLK at ss. Each slave conducted while its master
       still passed D, QB16 reached stage 1, and from 0xC000 the extracted sequencer gave
       0x8000 and then 0x0001 at tt, ss and ff, a cycle of 31 words. The schematic held.
     - blocker
     - Each clock buffer is four inverters in parallel (``logic.CLOCK_DRIVE``). CK now comes
       0.80 ns and CKN 0.28 ns after CLK at ss, and the device budget rose by the 12 devices.
     - ``test_extracted_sequencer_wraps_through_the_last_stage`` at tt, ss and ff, ``make
       sequencer-starts`` (``doc/rows.rst`` section 6)
     - yes
   * - E2
     - A reference of separate units costs a third more per tran run
     - The reference drawn from 185 array units, each with its own middle node, made the
       netlist 1,716 devices instead of 1,328, past the device budget of 1,400, and one tran
       run took 1.34 and 1.32 of the time (side by side, 2026-12-23 22:10 and 23:20).
     - major
     - The reference units are the array's unit with a contact on the middle node, strapped to
       RM, so the schematic holds the reference as MRM and MRC of 185 fingers and lvs merges
       the units. Their gates stand where the array's do; the gap between them grows from 0.18
       to 0.43 um (``doc/bias.rst`` section 2).
     - ``tests/test_bias.py``, signoff lvs on stepsine_bias, ``test_netlist_has_the_recorded_device_count``
     - yes
   * - E3
     - The psrr AC point fell into other words
     - With nodesets on the stage outputs only, the operating point of the all-on state fell
       into other words at ff and on samples 1 to 3 at every corner.
     - major
     - Nodesets on every latch node of every stage. The post script fails a run whose printed
       operating point is not the stopped word.
     - ``signoff sim`` of 2026-12-23 at about 22:30 and 22:33, ``test_psrr_refuses_a_wrong_word``
     - yes
   * - E4
     - A damped trapezoidal rule reads the glitch 7.3 % high at ff
     - At ``trtol=3`` and ``xmu=0.4`` the glitch read 2.9, 2.4 and 7.3 % over the converged
       reference at tt, ss and ff, and the runs took 1.02, 0.92 and 0.90 of the time.
     - minor
     - Not taken: it misses the 5 % of architecture section 6.5 at ff and gains nothing at tt.
     - ``doc/ci_budget.rst`` section 3
     - yes
   * - E5
     - Slow CLK edges make the counter skip words
     - With 40 ns edges the extracted sequencer left the cycle at three cold points.
     - major
     - None to the circuit. The port table states the limit.
     - ``make clock-edges``
     - yes

One fresh reviewer went through the drawn array, its placement, the enclosure check and the
source-net record (project issue 15). The findings are given in the next table.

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
   * - L1
     - Coupling of source nets is left out of the glitch prediction
     - Rows 1, 6 and 7 hold five branches, so pairs of tracks run 210 nm apart for 22 to
       42 um (S14 to S3 11.7 fF), and the tracks next to the source row lie over the G line
       (29.6 fF from the source nets to G in all). The prediction lumps each net to VSS, so the
       kick into a floating neighbour (up to 3.5 fC by hand) and into G is not in it.
     - major
     - None yet. The prediction on the extracted netlist with its coupling capacitors, tracks
       off the gate lines, or four branches per row.
     - signoff/pending eisdrive:stepsine:source_net_wiring
     - not yet
   * - L2
     - The units' own well taps are not wired to VDD
     - The 200 tap pads have no via and reach VDD through the n-well only; the worst PMOS
       diffusion is 17.1 um from the ring, 21.2 um at 29 columns.
     - major
     - None yet. A Metal3 VDD column over every tap column.
     - signoff/pending eisdrive:stepsine:array_well_taps
     - not yet
   * - L3
     - 5 fF cannot be met by routing from one side
     - Branch 7, in one row with free tracks beside it and the shortest trunk, extracts 6.7 fF.
     - minor
     - None yet. Trunks and switches on both sides.
     - signoff/pending eisdrive:stepsine:source_net_wiring
     - not yet
   * - L4
     - The hand-estimate test claimed substrate wiring
     - Of branch 7's 6.72 fF only 0.72 fF is to VDD and VSS.
     - minor
     - The test and doc/layout.rst say that the estimate checks the scale only.
     - tests/test_array.py
     - yes
   * - L5
     - The n-tap check refused NMOS outside the well
     - An NMOS inside the p-tap ring beside the well failed the n-tap test.
     - minor
     - The n-tap ring must enclose the PMOS channels only.
     - tests/test_enclosure.py with an NMOS beside the well
     - yes
   * - L6
     - Counts and the listed miss misstated
     - The ring holds 78 dummy units and the spare sites 10; the 144-unit set is refused too.
     - minor
     - doc/layout.rst and the pending row corrected; the search is not widened (a wider search
       tried gave six branches in a row on the drawn set and still refused 188 units).
     - signoff/pending eisdrive:stepsine:placement_small
     - partly
   * - L7
     - Tracks past the sixth were dropped silently
     - array_cell zipped six slots with the branches of a row.
     - minor
     - array_cell raises when a row holds more branches than tracks.
     - eisdrive layout refuses first through placement.check
     - yes

The review after the array and the benches (architecture sections 1.7, 2.4, 5, 6.1, 6.3 and
6.5) ran the drawn array's extracted netlist in the schematic, timed simulator settings side by
side and drew planted faults at random into the measurement and placement code. Its findings
R24 to R29 are listed in the next table.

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
   * - R24
     - The CI recount left out the layout work
     - The tran and psrr runs alone were counted. drc, lvs and pex of the top cell, the KLayout
       LVS stand-in, four layout faults and the expmirror sign-off add 10 to 12 minutes on
       2 cores, so a tran run at 0.7 of today's gives about 55 minutes, past the 50-minute
       trigger.
     - blocker
     - Architecture section 6.5 counts the fixed work and derives the tran-run target from the
       whole run, about 0.6 of today's schematic run (``doc/ci_budget.rst`` section 3).
     - doc/ci_budget.rst with the whole run on 2 cores after the top assembly.
     - not yet: the top cell is not drawn
   * - R25
     - The named levers could not reach the target
     - The single gate gives 0.91, fewer saved vectors 0.98, fewer forced points 0.84 but stops at
       ss and on sample 5, and damped trapezoidal settings move the glitch by 6 to 17 %. The
       psrr runs, a fifth of the simulation time, were touched by none.
     - major
     - The psrr bench's operating points start from the stopped states first, then the single
       gate, and an integration setting is taken only against a converged reference (R29).
     - The ratios recorded in doc/ci_budget.rst, each from one session.
     - partly: the psrr start took the tt run to 0.59 and a sample to 0.56 of its time
       (``doc/ci_budget.rst`` section 3, session of 2026-12-23 18:39), and the single gate took
       a tran run to 0.93 and 0.95 in two pairs (session of 2026-12-23 22:05)
   * - R26
     - The prediction test ran before the report that it reads
     - ``make test`` runs the unit tests before ``signoff run``, so on a clean clone the
       comparisons with the benches find no report, and on a working tree they read the report
       of an older netlist.
     - major
     - The comparisons with the benches run as their own make step after ``signoff run``, and a
       missing report fails it. The comparisons with the tool's own ngspice runs stay unit tests
       (architecture section 6.3).
     - The step run on a tree without a report, which must fail.
     - yes: ``make test`` runs ``make check-predictions`` after ``signoff run``, and
       tests/test_bench_predictions.py fails it on a missing report and a missing figure
   * - R27
     - The schematic record's hash left out the measurement
     - A change like R23 or R18 to the measurement lands after ``make schematic-mc``; netlist,
       decks, models and options are unchanged, so the check stays green while the table holds
       figures of the old definition.
     - major
     - The record also hashes the source of ``eisdrive/measurement``, which the post scripts run,
       and signoff's version, which sets the sample seeds (architecture section 6.1).
     - tests/test_schematic_mc.py: a changed measurement module and another signoff version each
       fail the check and are named, and a missing signoff fails it.
     - yes
   * - R28
     - The glitch was paired against the wrong corner
     - The glitch differs by 32 % between ss and ff on the schematic, under twice the 25 %
       tolerance, so a correct ss prediction 13 % low lies nearer the ff bench and fails the
       pairing.
     - major
     - The glitch leaves the pairing, and the record carries the source-net fall and switch
       drop per corner, which mark it (architecture section 6.3).
     - The ss/ff swap patch fails the comparison with the benches.
     - yes: the record carries branch 8's switch drop and source-net fall from its transient,
       the tran bench prints them, and the swap patch fails ``make check-predictions`` on the
       source-net fall (tests/test_bench_predictions.py)
   * - R29
     - The glitch figure had no converged reference
     - The same deck at tt read the glitch at 7.74 fC with today's settings, 8.19 fC at trtol=3
       and xmu=0.4, 9.03 fC at trtol=7 and xmu=0.3 and 7.96 fC at reltol=1e-4, while the other
       figures agreed within 0.03 dB and 0.01 %.
     - major
     - The reltol=1e-4 run is the reference, and a setting is taken only within 5 % of it at
       tt, ss and ff (architecture section 6.5).
     - doc/benches.rst records the reference runs beside today's settings.
     - yes: ``doc/benches.rst`` section 9, runs of 2026-12-23 17:52; today's setting reads the
       glitch 2.75, 3.04 and 0.09 % under the reference at tt, ss and ff

-----------------------------------------
3 Review of the windowed self-correction
-----------------------------------------

Project issue 14 replaced the sequencer's clearing detector, which saw all fifteen pairs and
cleared the counter through a seventeenth flip-flop, by a detector on stages 1 to 7 that loads
a zero into stage 7 (``doc/schematic.rst``, section 2). Because that changes architecture
section 1.7, one reviewer who had not worked on the change went through it on 2026-12-23. The
reviewer read the logic module, its tests, the benches and the sequencer's netlist in full,
derived the counter's behaviour again with an own model, and ran short ngspice decks of the
sequencer and detector at ss and ff. The findings are given in the next table, with the ID
prefix Q.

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
   * - Q1
     - An illegal word now takes up to 41 clocks to return
     - 113 start words need exactly 41 clocks (the least is 0x0140), 12.8 us at 100 kHz,
       against 2 clocks before. One flipped bit of a legal word returns within 1 to 32 clocks
       (mean 11.6), so one upset can spoil a period. A runt clock pulse can also leave an
       illegal word, since CK lags CKN by 0.24 ns at ff and 0.59 ns at ss.
     - minor
     - No row measures the return. ``doc/schematic.rst`` states that RST_N must be held low
       until VDDD and CLK are stable and gives the bound of 41 clocks, taken from the model.
     - ``test_every_start_returns_to_the_cycle`` holds the bound to the model, and
       ``test_datasheet_gives_the_drawn_return_bound`` the document to the model.
     - yes
   * - Q2
     - Texts still describe the clear stage
     - Architecture sections 1.7 and 6.5 and finding R9 of the shared review, the tran bench
       document and the sequencer's pending row still describe a counter that clears. A
       Verilog view written from that text would clear the counter, and a behavioural test of
       the legal cycle alone would not see it.
     - minor
     - The project's documents and pending rows now describe the gated stage 7. Architecture
       sections 1.7 and 6.5 describe the windowed correction too, and R9 of the shared review is
       kept as the finding it was, so no shared text is still wrong.
     - Once the Verilog view exists, a d_cosim run from 0x1FE1 must give the nine words of
       the transistor-level recovery test.
     - partly: the texts agree; the Verilog view and its d_cosim run are not built
   * - Q3
     - The transistor tests missed ff and most detector patterns
     - The sequencer transient ran at tt and ss only, while the master-slave race is tightest
       at ff, where Q16 falls through half supply 355 ps after CLK and CK crosses only at
       468 ps. The detector test drove 44 words, 22 of the 128 patterns of stages 1 to 7.
     - minor
     - The sequencer transient also runs at ff, and the detector test drives all 128 patterns
       of stages 1 to 7, each followed by its complement, at tt, ss and ff.
     - ``tests/test_schematic.py``
     - yes
   * - Q4
     - RST_N loads the pin with every flip-flop
     - RST_N drives the sixteen master NAND gates and the reset inverter directly and drew
       39.8 fC (about 37 fF) at a release at ss, against 5.3 fC with the old internal gates.
     - minor
     - The pin load is stated in ``doc/schematic.rst``; the LEF, when it is written, carries
       it. A release that races the first clock edge leaves 0x0000 or 0x0001, both legal.
     - ``test_reset_release_near_a_clock_edge_leaves_a_legal_word`` at ss and ff, with the
       release 0.5 ns before, at and 0.5 ns after an edge.
     - yes
   * - Q5
     - A single gate corrects the counter with 46 devices fewer
     - A four-input OR-AND-invert gate and an inverter giving D7 = Q6 and (Q8 or (Q2 and Q5))
       keep the legal cycle and return every start word within 87 clocks; the tran bench took
       9 % less time with it (81.5 against 89.5 s, run side by side).
     - minor
     - Taken: ``stepsine_correction`` replaces the windowed detector, the exhaustive check
       passes on it with 87 clocks, and the sequencer's transistor tests pass at tt, ss and ff.
       The return time does not matter at start-up (27 us). It took a tran run to 0.93 and 0.95
       of its time.
     - ``test_every_start_returns_to_the_cycle``, ``test_correction_transistors_match_the_model``,
       ``doc/ci_budget.rst`` section 3
     - yes
   * - Q6
     - The floorplan estimate had no place for the detector
     - The estimate sized the sequencer as two columns of eight flip-flops and left out the
       56-device detector and the clock and reset buffers, about three flip-flop footprints.
     - minor
     - The estimate adds a ninth row to the sequencer's columns.
     - ``test_sequencer_column_sets_the_height_of_a_short_array`` in ``tests/test_sizing.py``
     - yes

The reviewer found every one of the 65,536 start words returning within 41 clocks with the
own model, the legal cycle unchanged, and a window of six stages leaving 24,320 words outside
the cycle. The netlist matched D7 = Q6 and not (a 10 and a 01 in stages 1 to 7). At
transistor level the sequencer followed the model from 0x0F0F at ss and from 0x0140 at ss and
ff, D7 settled within 2.06 ns of the clock at ss, and stage 7 had at least the hold margin of
the other stages. Not checked: an extracted netlist, mismatch samples, a supply ramp at
transistor level, metastability at the reset release and the crossing corners.

--------------------------
4 Readings and issue sizes
--------------------------

The fault list's "one output unit" is read as one of the sixteen weighted branches
(architecture section 6.2). In the study deck a single unit transistor was 1/388 of full scale,
and doubling it moved the amplitude by 0.3 % and the distortion to about -54 dBc, which no row
can see. The drawn array has 312 units, so a unit is 1/312 of full scale and the reading holds.

A full signoff run does not fit inside a three-hour issue, and the layout generator spans
several issues (unit cell, array and rings, control routing, flip-flop and driver cells, bias
and MIM, top assembly). Issues are therefore sized so that their own check runs in minutes,
such as DRC and LVS of one cell or one ``signoff sim`` at one corner. The full run is left to
CI.
