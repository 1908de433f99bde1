Design review findings
======================

The plan was reviewed once, before any design work, and the findings are listed in the design review of the architecture. The architecture already carries each fix. This table holds every finding with the fix we made, the test or run that covers it and where it stands in the project. The status is that of the first build step, in which the rule table, the generator and its writers build fa_cx_1, tap_1 and the fill cells in ubm_sh and take them through layout sign-off in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - pdngen draws followpins from every row. A ubm_dh row is VGND, VPWR, VGND, so at y = 5.44, 16.32 and so on a VPWR rail is drawn over a VGND rail and the routed block fails LVS.
     - high
     - flow.tcl takes the met1 followpins from the unithd rows alone (or draws met1 straps at a pitch of 5.44 um) and stops before placement when a VPWR and a VGND met1 shape overlap.
     - signoff's routed check on the block, and a flow test in which a floorplan with a planted overlap must stop.
     - Not built yet. flow.tcl and the routed block come with build step 3.
   * - DR-2
     - The two halves of a ubm_dh cell were compacted as two graphs that shared only the outline. A feedthrough (H or H') or a tall p finger across the middle rail then gets two x positions, which opens the net or shorts gates.
     - high
     - Each cell is compacted as one constraint graph. A shape that crosses the middle is a single node, and facing shapes of the two halves that come within a rule's reach are joined by x arcs.
     - drc and lvs of every ubm_dh cell, and a compactor unit test with a feedthrough and a facing poly pair.
     - Not built yet. The double-height compactor work comes with the double-height step.
   * - DR-3
     - The characteriser measured leakage at gmin 1e-15, while signoff re-simulates at the ngspice default of 1e-12 S, which adds 3.2 pW per junction at 1.8 V. The kit's fa_1 leaks 1.6 pW with all inputs high, so the two results would be a factor of 5 apart and the arcs check would fail at tt.
     - high
     - The [spice] options of signoff/ubmorph.toml set gmin=1e-15 and abstol=1e-15. The characteriser and our benches read that line instead of setting their own.
     - signoff's arcs check at tt_025C_1v80 (leakage within 1.35), and a unit test that the characteriser's deck carries the options of the configuration.
     - Fix in place. Not built yet: the unit test and the arcs run come with characterisation in build step 4.
   * - DR-4
     - At ss_100C_1v60 the 7 by 7 tables take about 114 core-seconds for fa_cx_1 and about 330 for dfsr_1, twice the earlier budget. With signoff's own 114 ngspice sessions, CI on 2 cores needed at least 47 min before install and tests.
     - high
     - Budgets are set per corner and CI on 2 cores has 50 min, with every stage time printed. Transients are sized to their grid point, bisection is bounded, and each fault names the item it must fail and rebuilds only the patched cell.
     - The stage times that .ci/run prints, and the timing of fa_cx_1 and dfsr_1 at ss_100C_1v60 when each is first characterised.
     - Stage times are printed from this step on. Not built yet: the ss timing of fa_cx_1 comes with build step 4 and that of dfsr_1 with build step 7.
   * - DR-5
     - Tap and fill sources have no devices, so the reader's check for a port with no device refused them and the first build step could not complete.
     - high
     - Tap and fill have a source kind of their own, with a list of taps and no devices. tap_1 has only VGND and VPWR, as the kit's rail-tied tap does.
     - tests/test_source.py (tap and fill accepted, a logic cell whose signal port reaches no device refused, with the case tests/cases/bad_port_no_device.toml), and signoff's drc and abutment checks on ubm_sh__tap_1 and the four fill cells.
     - Covered now, except that the fill cells' drc items LU.2 and LU.3 are open on signoff/pending. They fail in signoff's row test because the neighbouring fa_cx_1 is 16.56 um wide, not because of the fill cells themselves.
   * - DR-6
     - The planted poly-to-contact fault is caught only if the rule table holds 0.050 um. Magic's licon.11a is 0.050 um under areaid.standardc and the KLayout deck has no such rule, so a table value of 0.055 patched down to 0.050 would still pass drc and the fault would be missed.
     - medium
     - The rule table holds licon.11a = 0.050 um, with a note that only Magic's full rules check it. The fault patch lowers the compactor's constraint to 0.045 um.
     - The [[fault]] run, which must fail drc on Magic's contact-to-gate rule for standard cells (reported as licon.11), and tests/test_faults.py, which applies the patch to a copy and shows that a contact in fa_cx_1 has moved.
     - Covered now.
   * - DR-7
     - The target of half the single-height width cannot be met. One gate column needs 0.94 um (3 sites) and the n rows gain no height, so stacks and longer L cost width. Full-adder cells need about 9 sites against a target of 8.
     - medium
     - Each cell gets a least double-height width from its column count and must come within a site of it. A cell is never wider than its ubm_sh cell unless ubmorph prints the chain of rules that makes it so.
     - reports/retarget.md, and a retargeter unit test in which a cell comes out wider and the reason is printed.
     - Not built yet. Retargeting comes with the double-height step.
   * - DR-8
     - The accumulator as first described left a tie_1, an xox2_1 and some fill sizes and taps without an instance, so signoff's routed check that the block uses every row cell would fail.
     - medium
     - Every row cell has an instance in each template. flow.tcl places one of each fill size and both taps as fixed instances, and stops with an error that names any library cell left unused.
     - signoff's routed check, and a test of the unused-cell error on a netlist that lacks one cell.
     - Not built yet. flow.tcl and the first routed block come with build step 3, and the accumulator with build step 8.
   * - DR-9
     - The first-pass DRC-clean rate was counted over both templates and asked for "no change to the source", which report.json cannot show. 3 misses among 14 retargets would read 89% instead of 79%, and the misses would drop out of the report once fixed.
     - medium
     - The rate is taken over the ubm_dh retargets only, from the drc items of the current run. Each miss stays listed in reports/retarget.md together with the change that cleared it.
     - A unit test of the rate on a report with unequal pass and fail counts, and one hand count on a real run.
     - Not built yet. The first-pass report comes with the double-height step.
   * - DR-10
     - The H' cut as first planned leaves a dangling net. The source reader refuses the patched file, the fault's build stops and the fault is never caught.
     - medium
     - The cut splits H' between its pull-up and pull-down drivers. Each piece keeps a diffusion terminal, so the reader accepts the patched source.
     - The [[fault]] run, which must fail logic:ubm_sh__fa_cx_1, and a unit test that the reader accepts the patched source.
     - Not built yet. The H' fault comes with the studies step.

Finding not taken
-----------------

All three reviewers pointed out that a ubm_sh fill cell holds only the rails, wells and implants of the template, and so is equal to the kit's fill cell in diffusion, poly and metal. We left this as it is.

The fill geometry is fixed by the template, which must match the kit's for abutment, and our generator draws it from the rule table like every other cell. signoff's original check does not compare cells that have no device and states this in its report, as a probe run with a rails-only fill showed. We do not add shapes to a cell only to make it differ from the kit's.

Second review of the plan
-------------------------

A second reading of the plan (issue 5) raised four cases, all in characterisation and its budgets. No simulation was run for them, because the characteriser does not exist yet. Each ruling will be built into the characteriser or its budgets, and each case is held by a row of signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 35 20

   * - case
     - failing case
     - where
     - our ruling
     - pending row
   * - 1
     - A table built only in the slowest side state is also used for the shortest path. Hold analysis then never sees the fast state, and a re-simulation of the written arc agrees with it.
     - characterisation, arcs with side inputs
     - Not built yet. Every arc whose output depends on side inputs is written once per side state with its ``when``, for each state in which the input controls the output. The option of a single slowest-state table is dropped.
     - ``library:review2-1``
   * - 2
     - Near the failing point a flip-flop still captures, but its clock-to-Q grows well past the delay table. A setup time that only asks for the right final value makes the two figures unusable together.
     - characterisation, setup and hold searches
     - Not built yet. A search point passes only when the data is captured and clock-to-Q is at most 10% above its value with ample setup and hold. The passing end of the final interval is written.
     - ``library:review2-2``
   * - 3
     - No constraint limits the width of a clock, set or reset pulse, so a runt pulse that the Verilog model obeys can fail to flip the latch.
     - characterisation, Liberty tables of the flip-flops
     - Not built yet. Minimum widths of CLK high and low and of SET_B and RESET_B low are characterised at both corners and written as ``min_pulse_width`` in Liberty and as ``$width`` checks in the Verilog models.
     - ``library:review2-3``
   * - 4
     - The per-cell budgets add up to 5,160 core-seconds, more than the plan's total, so CI on 2 cores would run past its time although every cell meets its own budget.
     - budgets
     - Not built yet. The budgets become 35 and 90 core-seconds at tt_025C_1v80 and 70 and 200 at ss_100C_1v60 (combinational and flip-flop), 3,000 core-seconds in all. They are proved on fa_cx_1 and on an early dfsr_1 netlist before build step 5.
     - ``library:review2-4``

Review of the router change
---------------------------

The design review of the architecture lists its findings on the router change (met1 crossings, vias on diffusion strips, staggered poly contacts, diagonal spacing and integer solving). Each row below gives the fix, the test that holds it and how far it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - RR-1
     - ubm_sh drew psdm as one strip from y = 1.355 um, so 9 of the 16 poly contacts of fa_cx_1 lay inside psdm and 4 more within 0.11 um of it, against licon.9. The KLayout deck does not code licon.9 and Magic checks poly contact to p diffusion instead, so signoff passed the cell.
     - high
     - psdm is drawn per cell as graph shapes. Each p run gets its own piece, 0.125 um (nsd.5a) below its diffusion, the pieces are joined at the breaks at the higher level, and psdm stays at the template level for 0.38 um (nsd.1) from each cell edge so that it merges with any neighbour. The compactor keeps every poly contact 0.11 um from psdm, measured along the diagonal. licon.9 is in the rule table, and ``ubmorph licon9`` checks every built GDS in ``make check`` before signoff.
     - tests/test_licon9.py, with contacts at 0.105 um and overlapping psdm that must fail, one at exactly 0.110 um that must pass, two diagonal cases and a stepped psdm, and a missing GDS, a GDS with no psdm and a garbled file that must fail. ``make check`` runs the check on every built cell.
     - Covered now. fa_cx_1 has no poly contact within 0.11 um of psdm.
   * - RR-2
     - Staggered poly contacts still got an npc.1 arc of 0.27 um between their npc squares, which sit 0.11 um apart in y, so their gates came to a 0.62 um pitch instead of 0.42 um.
     - medium
     - Neighbouring poly contacts share one npc box while that box keeps npc.4 (0.09 um) from every diffusion under it, and no npc.1 arc is made inside such a run. Shared gates take one of two contact heights 0.48 um apart, alternating along each run of gates one contact apart.
     - tests/test_dense.py (two inverters whose gates sit at 0.42 um with their contacts 0.48 um apart under one npc box), and drc of fa_cx_1.
     - Covered now.
   * - RR-3
     - Diagonal distances are not whole grid steps. Rounding sqrt(0.21^2 - 0.15^2) = 0.147 gives 0.145, which is 0.2086 diagonally and under poly.2, and a ceil of 0.14 / 0.005 in floats gives 29 steps instead of 28.
     - medium
     - The rule table converts every length rule to whole 5 nm steps once with round() and refuses a value off the grid. The graph is solved in integers, and a diagonal arc is the least n with n^2 + dy^2 >= d^2 in grid steps.
     - tests/test_compact.py (0.21 over 0.15 gives 30 steps, 0.14 over 0.11 gives 18, a cycle whose rules sum to zero builds) and tests/test_rules.py (an off-grid table value is refused).
     - Covered now. Diagonal arcs are used for licon.9 so far, and the dense-layout work extends them to the other spacing rules.
   * - RR-4
     - A drain column whose li1 crosses the channel sits 0.21 um from the centred contacts of both neighbouring gates, 0.04 um apart against li.3 of 0.17 um, so those gates fall back to a 0.68 um pitch.
     - medium
     - Pads off the gate centre, away from a crossing column, and a placer that alternates crossing and non-crossing columns.
     - tests/test_dense.py (gate, crossing output, gate at 0.42 um, with the two contacts 0.13 um off their gate centres, away from the strip), tests/test_assign.py (in fa_cx_1 a contact moves only away from a strip beside it), and drc of fa_cx_1.
     - Partly built. The channel assignment gives every poly contact a place on its gate or 0.13 um to either side and counts what each costs, li1 against the strip on one side and poly against the next gate on the other, and the contact moves where that makes the cell narrower. The placer does not choose device orientations or alternate crossing and non-crossing columns, and li1 beside strips that reach into the channel still costs fa_cx_1 0.78 um.
   * - RR-5
     - The channel height is not budgeted. Staggered contacts need 1.075 um between n and p diffusion and a split-gate column 1.135 um, so a 1.0 um pull-up beside a 0.42 um nfet in ubm_dh leaves room for neither.
     - medium
     - Channel minima in the rule table, checked per column, with a fallback to one contact height that the least-width estimate counts.
     - tests/test_rules.py (both minima equal the sum of their rules), tests/test_dense.py (a 0.65 / 1.0 um column keeps one contact height and ``--explain`` says so, a 0.42 / 0.64 um column takes two). The ubm_dh case of a split column beside a 1.0 um pull-up is not written yet.
     - Partly built. channel.staggered and channel.split are in the rule table, and a gate column takes the second contact height only where its channel holds channel.staggered (the output inverters of fa_cx_1 keep one). Split-gate columns are not checked against channel.split yet, because no cell has one and ubm_dh is not drawn.

Review of the adder bench step
------------------------------

The design review of the architecture lists four findings on the adder bench step. Each row below gives the fix, the test or run that holds it and how far it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - BR-1
     - The paper's delay leaves out pulses on outputs that should stay steady. At ss fa_cx_1's delay was 1097.5 ps against fa_1's 1094.8, but its SUM pulse on 110 to 101 ended at 1116 ps, so a slightly faster B arc would pass a delay row while the cell still settled after fa_1.
     - high
     - The paper's delay stays the reported figure; the binding row is the settling time, to the last 50 % crossing of either output, changing or not.
     - tests/test_adder_bench.py (a pulse on a steady output that ends after the changing edge sets the settling time), and the spec row adder_sh_settle.
     - Covered now. The row holds at both corners (0.982 at tt, 0.913 at ss).
   * - BR-2
     - Rows "fa_cx_1 no worse than fa_1" would bind ubm_dh too, whose pull-ups are sized for sleep leakage, so it would fail by design.
     - high
     - Delay and PDP rows bind ubm_sh only; ubm_dh is held to settling and leakage, with delay and PDP as stretch rows.
     - The spec rows of signoff/ubmorph.toml name the ubm_sh deck only (adder56_sh); the ubm_dh rows come with the retarget step.
     - Covered for ubm_sh. The ubm_dh deck and rows are not built yet.
   * - BR-3
     - The bench was not budgeted. At a 1 ps maximum step it took 233 s (tt) and 447 s (ss) for two adders, and a failing ubm_dh netlist would void the ubm_sh run.
     - high
     - A 10 ps maximum step, one deck per template with its own fa_1, and a budget of 60 s at tt and 120 s at ss per deck.
     - The bench prints sim_seconds, ngspice's own elapsed time, and .ci/run prints it per corner as a benchmark line after the sign-off run.
     - Covered now. The ubm_sh deck took 24.5 s at tt and 26.4 s at ss alone (signoff sim), and 34.1 and 32.2 s inside a whole sign-off run.
   * - BR-4
     - Step 2 had no exit: the schematic beat fa_1, and extraction took the first landing to 1.06 times fa_1's delay and 1.58 times its PDP, so the gap was mostly wiring, which a circuit change cannot recover.
     - medium
     - Step 2 is judged on the dense layout; unmet rows stay pending with their attempts, and retargeting starts once the bench exists.
     - The bench's rows after the dense-layout work: delay 0.974 and 0.906 times fa_1's, PDP 1.353 and 1.271 times (tt, ss).
     - Open. The PDP row ubmorph:spec:adder_sh_pdp is on signoff/pending with its figures.
