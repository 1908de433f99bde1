Design review findings
======================

The plan was reviewed once, before any design work, and the findings are listed in the design review of the architecture. The architecture already carries each fix. This table holds every finding with the fix we made, the test or run that covers it and where it stands in the project. The status is that of the present main: fa_cx_1, tap_1 and the fill cells are built in ubm_sh, tap_1 and the fill cells in ubm_dh, and the adder bench runs on the ubm_sh adder.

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
     - Not built yet. flow.tcl and the routed block come with the routed-block step.
   * - DR-2
     - The two halves of a ubm_dh cell were compacted as two graphs that shared only the outline. A feedthrough (H or H') or a tall p finger across the middle rail then gets two x positions, which opens the net or shorts gates.
     - high
     - Each cell is compacted as one constraint graph. A shape that crosses the middle is a single node, and facing shapes of the two halves that come within a rule's reach are joined by x arcs.
     - drc and lvs of every ubm_dh cell, and a compactor unit test with a feedthrough and a facing poly pair.
     - Not built yet. The double-height compactor comes with the retargeting step.
   * - DR-3
     - The characteriser measured leakage at gmin 1e-15, while signoff re-simulates at the ngspice default of 1e-12 S, which adds 3.2 pW per junction at 1.8 V. The kit's fa_1 leaks 1.6 pW with all inputs high, so the two results would be a factor of 5 apart and the arcs check would fail at tt.
     - high
     - The [spice] options of signoff/ubmorph.toml set gmin=1e-15 and abstol=1e-15. The characteriser and our benches read that line instead of setting their own.
     - signoff's arcs check at tt_025C_1v80 (leakage within 1.35), and a unit test that the characteriser's deck carries the options of the configuration.
     - Fix in place. Not built yet: the unit test and the arcs run come with the characterisation step.
   * - DR-4
     - At ss_100C_1v60 the 7 by 7 tables take about 114 core-seconds for fa_cx_1 and about 330 for dfsr_1, twice the earlier budget. With signoff's own 114 ngspice sessions, CI on 2 cores needed at least 47 min before install and tests.
     - high
     - Budgets are set per corner and CI on 2 cores has 50 min, with every stage time printed. Transients are sized to their grid point, bisection is bounded, and each fault names the item it must fail and rebuilds only the patched cell.
     - The stage times that .ci/run prints, and the timing of fa_cx_1 and dfsr_1 at ss_100C_1v60 when each is first characterised.
     - Stage times are printed, and ``make check`` prints the time of each of its parts. Not built yet: the ss timing of fa_cx_1 comes with the characterisation step and that of dfsr_1 with the flip-flop step.
   * - DR-5
     - Tap and fill sources have no devices, so the reader's check for a port with no device refused them and the first build step could not complete.
     - high
     - Tap and fill have a source kind of their own, with a list of taps and no devices. tap_1 has only VGND and VPWR, as the kit's rail-tied tap does.
     - tests/test_source.py (tap and fill accepted, a logic cell whose signal port reaches no device refused, with the case tests/cases/bad_port_no_device.toml), signoff's drc and abutment checks on tap_1 and the four fill cells of both templates, and tests/test_readback.py on the same cells (every contact that fits in each tap, every pin holding its own label).
     - Covered now. The drc items LU.2 and LU.3, open while fa_cx_1 was 16.56 um wide, pass in the present sign-off run and have no row on signoff/pending.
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
     - Not built yet. It comes with the retargeting step.
   * - DR-8
     - The accumulator as first described left a tie_1, an xox2_1 and some fill sizes and taps without an instance, so signoff's routed check that the block uses every row cell would fail.
     - medium
     - Every row cell has an instance in each template. flow.tcl places one of each fill size and both taps as fixed instances, and stops with an error that names any library cell left unused.
     - signoff's routed check, and a test of the unused-cell error on a netlist that lacks one cell.
     - Not built yet. flow.tcl and the first routed block come with the routed-block step, and the accumulator with the accumulator step.
   * - DR-9
     - The first-pass DRC-clean rate was counted over both templates and asked for "no change to the source", which report.json cannot show. 3 misses among 14 retargets would read 89% instead of 79%, and the misses would drop out of the report once fixed.
     - medium
     - The rate is taken over the ubm_dh retargets only, from the drc items of the current run. Each miss stays listed in reports/retarget.md together with the change that cleared it.
     - A unit test of the rate on a report with unequal pass and fail counts, and one hand count on a real run.
     - Not built yet. The first-pass report comes with the retargeting step.
   * - DR-10
     - The H' cut as first planned leaves a dangling net. The source reader refuses the patched file, the fault's build stops and the fault is never caught.
     - medium
     - The cut splits H' between its pull-up and pull-down drivers. Each piece keeps a diffusion terminal, so the reader accepts the patched source.
     - The [[fault]] run, which must fail logic:ubm_sh__fa_cx_1, and a unit test that the reader accepts the patched source.
     - Not built yet. The H' fault comes with the swing-study step.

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
     - Not built yet. The budgets become 35 and 90 core-seconds at tt_025C_1v80 and 70 and 200 at ss_100C_1v60 (combinational and flip-flop), 3,000 core-seconds in all. They are proved on fa_cx_1 and on an early dfsr_1 netlist before the studies are built.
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
     - psdm is drawn per cell as graph shapes. Each p run gets its own piece, 0.125 um (nsd.5a) below its diffusion, the pieces are joined at the breaks at the higher level, and psdm stays at the template level for 0.38 um (nsd.1) from each cell edge so that it merges with any neighbour. The compactor keeps every poly contact 0.11 um from psdm, measured along the diagonal. licon.9 is in the rule table, and our kit-rule check (``ubmorph kitrules``, which also checks licon.15) reads every built GDS in ``make check`` before signoff.
     - tests/test_kitrules.py, with contacts at 0.105 um and overlapping psdm that must fail, one at exactly 0.110 um that must pass, two diagonal cases and a stepped psdm, and a missing GDS, a GDS with no psdm and a garbled file that must fail. ``make check`` runs the check on every built cell.
     - Covered now. fa_cx_1 has no poly contact within 0.11 um of psdm.
   * - RR-2
     - Staggered poly contacts still got an npc.2 arc of 0.27 um between their npc squares, which sit 0.11 um apart in y, so their gates came to a 0.62 um pitch instead of 0.42 um.
     - medium
     - Neighbouring poly contacts share one npc box while that box keeps npc.4 (0.09 um) from every diffusion under it, and no npc.2 arc is made inside such a run. The box is a shape of its own in the constraint graph and takes the npc.2 arcs to every other npc shape. The channel assignment places each contact at one of up to four heights in the channel.
     - tests/test_dense.py (two inverters whose gates sit at 0.42 um with their contacts 0.48 um apart under one npc box, and tests/cases/npc_corner.toml, in which a box's corner would come 0.25 um from the next contact's npc without the box's own arcs), and drc of fa_cx_1.
     - Covered now.
   * - RR-3
     - Diagonal distances are not whole grid steps. Rounding sqrt(0.21^2 - 0.15^2) = 0.147 gives 0.145, which is 0.2086 diagonally and under poly.2, and a ceil of 0.14 / 0.005 in floats gives 29 steps instead of 28.
     - medium
     - The rule table converts every length rule to whole 5 nm steps once with round() and refuses a value off the grid. The graph is solved in integers, and a diagonal arc is the least n with n^2 + dy^2 >= d^2 in grid steps.
     - tests/test_compact.py (0.21 over 0.15 gives 30 steps, 0.14 over 0.11 gives 18, a cycle whose rules sum to zero builds) and tests/test_rules.py (an off-grid table value is refused).
     - Covered now. Every same-layer spacing of the compactor, licon.9 and licon.14 use diagonal arcs.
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
     - Covered now. The row holds at both corners (0.700 at tt, 0.644 at ss, in the sign-off run of the commit that sized the B path of fa_cx_1).
   * - BR-2
     - Rows "fa_cx_1 no worse than fa_1" would bind ubm_dh too, whose pull-ups are sized for sleep leakage, so it would fail by design.
     - high
     - Delay and PDP rows bind ubm_sh only; ubm_dh is held to settling and leakage, with delay and PDP as stretch rows.
     - The spec rows of signoff/ubmorph.toml name the ubm_sh deck only (adder56_sh); the ubm_dh deck and its rows come with the sleep-leakage step.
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
     - The bench's rows after the PDP step, which sized the B path of fa_cx_1: delay 0.700 and 0.644 times fa_1's, PDP 0.980 and 0.910 times (tt, ss).
     - Covered now. The PDP row holds at both corners and has left signoff/pending. The width (28 sites against 26) and the worst-state leakage of that step stay there with their figures.

Third review
------------

A review of main ran CI on a fresh clone, the README's two commands as a new user would, and 14 faults drawn at random, each planted in a scratch copy and run through ``make build`` and ``make check``. Each row gives what it found, the repair and the test that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - found
     - repair
     - covered by
   * - TR-1
     - ubm_dh__tap_1 with the licon of its lower p-tap dropped, or with its middle n-tap's contacts removed, passed every check, because the read-back test built ubm_sh cells only.
     - The read-back test builds every cell that the configuration's cell list names, in its own template, and runs both contact checks on each.
     - tests/test_readback.py, and the faults dh_tap_drops_ptap_contact and dh_tap_drops_ntap_contacts, each of which fails "fewer contacts than fit".
   * - TR-2
     - SUM's pin shape moved onto COUT's strip, and CIN's pin shape replaced by a met1 copy of the VGND rail pin, passed, because lvs and lef go by the labels and the LEF.
     - The read-back test checks that every label lies in a pin shape of its own layer, that no pin shape holds two ports' labels, and that every pin shape lies on drawn metal.
     - tests/test_readback.py (made-up pins at and one step past each edge, two labels in both orders, the CIN case), and the fault gds_moves_sum_pin, which fails "no pin shape holds its label".
   * - TR-3
     - The channel assignment's mcon piece of one met1 state dropped from the model passed, because another assignment of the same cost was found.
     - Two tests of the model itself.
     - tests/test_assign.py: every met1 state carries exactly one mcon piece on its via, and every pair of vias in one column closer than ct.2 is proved infeasible together. Between different nets met1 spacing keeps vias apart already, so the second test bites on vias of one net.
   * - TR-4
     - npc enclosure of poly contacts lowered from 0.100 to 0.095 um passed drc and abutment, because the KLayout deck does not code licon.15 and Magic did not flag it.
     - Our kit-rule check (``ubmorph kitrules``, which replaces ``ubmorph licon9``) checks licon.15 on every built GDS as well as licon.9.
     - tests/test_kitrules.py (0.095 fails, 0.100 passes, unequal enclosures in both orders, a merged box, no npc, missing and garbled GDS), and ``make check``.
   * - TR-5
     - The npc box over a chain of poly contacts was drawn after compaction, while the npc.2 arcs were set between single contacts, so a box's corner could end 0.15 um from the next contact's npc.
     - The box of a chain is one shape in the constraint graph with npc.2 arcs to every other npc shape. fa_cx_1 is unchanged by it.
     - tests/test_dense.py with tests/cases/npc_corner.toml, which gave 0.25 um before the repair and 0.27 um after. No case has the box's left corner near a contact on its left.
   * - TR-6
     - tests/test_cdl.py compared only the set of nets, so a gate and source swapped on one device line passed.
     - Each device line's terminals are compared in order with the source device's.
     - tests/test_cdl.py, with five one-line edits of the fa_cx_1 CDL (gate and source swapped, drain and source swapped, body left out, a line left out, a line written twice), each of which must name its device.
   * - TR-7
     - pyproject.toml left out ubmorph.study, which the editable install hid. .ci/run ran the unit tests twice. The README was out of order and said things that were no longer true. The first build was silent during its solve.
     - pyproject.toml finds every subpackage. .ci/run installs a copy of the package plainly into a scratch venv and checks ``ubmorph --help`` and the adder deck, then runs ``make check`` once, which prints the time of each part. The README is rewritten. A solve prints one line when it starts and one when it ends.
     - .ci/run, and tests/test_assign.py (a solve prints both lines, a read from the store prints neither).


Pin access
----------

A routing probe placed four ubm_sh__fa_cx_1 in a 4-bit ripple adder beside kit buffers, and OpenROAD's detailed router found no access point for A, B and SUM in either placed flip. The design review of the architecture turned that into five findings, PA-1 to PA-5. Each row gives the fix, the test or run that holds it and how far it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 22 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - PA-1
     - A stretch of a met1 track clear of other nets was taken as a landing. OpenROAD keeps an up-via only if its L1M1_PR pad lies inside the cell and a stub east or west along the track is clean, about 0.92 um along the track and 0.51 um across it with the m1.2 halo.
     - high
     - The landing box is in the rule table (landing.pad_x 0.29, landing.pad_y 0.23, landing.stub 0.42 um, with m1.1 and m1.2), and the channel assignment reserves exactly that box: the pad, the stub to one side, and m1.2 to every other shape, in its own column and in the columns the stub reaches.
     - tests/test_landings.py (a pin between two via pads held in place: the box fits at 0.430 and 0.775 um, and one grid step less on either side, or across the track, is refused) and tests/test_rules.py (the pad equals L1M1_PR in the kit's technology LEF); the pin-access check.
     - Built.
   * - PA-2
     - The model saw columns at their nominal pitch and the compactor packed them after. A landing is empty metal, so nothing held it open, and the width the model predicted did not count it.
     - high
     - Each chosen landing is a met1 keep-out of its pin's net in the compactor's graph, with spacing arcs like any other shape, and never drawn. The model counts the pushes and the cell edges that its pad and stub cause, so its sum stays the width that the compactor finds.
     - tests/test_landings.py (in good_crossing the landings of Y between the two gate columns hold them 0.04 um further apart than the graph without them, and in three cells every keep-out keeps m1.2 from other nets' met1 after compaction), and tests/test_assign.py (the pushes add up to fa_cx_1's compacted width).
     - Built.
   * - PA-3
     - The cell's met1 tracks (0.495 to 2.225 um) were off the block's grid and not mirror-symmetric, so a via1 pad on a trunk came 0.135 um from the next trunk and a flipped cell's tracks missed the block's.
     - high
     - The tracks are 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um in ubm_sh and the same with their mirror in ubm_dh, met1 trunks and landings take no other height, and the rule table refuses a track off the grid in either flip.
     - tests/test_rules.py (every track of both templates on the grid of the kit's tracks.info in N and FS, and a track one grid step off refused); the pin-access check in all four orientations.
     - Built.
   * - PA-4
     - Two points per pin is not an access pattern. Landings of different pins may overlap, 0.11 um apart on neighbouring tracks, and the old check looked at a pin with no point, in N and FS only.
     - high
     - Landings of different pins keep m1.2 apart with their stubs. ``ubmorph pinaccess`` routes every logic cell between kit buffers in N, FN, FS and S and fails on DRT-0073, DRT-0085, any routing violation, or a pin with fewer than two access points.
     - tests/test_pinaccess.py (a pin with two clean landings passes; a pin under another net's met1 OBS, two pins whose only landings clash, and a pin with one access point fail and are named; a missing or garbled LEF and a missing OpenROAD fail), and the fault lef_pin_met1_as_obs, which fails "pin A: no access point".
     - Built. ``make check`` runs it before signoff.
   * - PA-5
     - No budget covered the larger model or the check.
     - medium
     - fa_cx_1 is solved to a proof with its landings on one thread, and CI prints the solve as a benchmark line against 120 core-seconds. Each landing is an optional choice in the model, kept apart from other landings by the model's spacing constraints between pieces rather than by one no-overlap per track, because pads on neighbouring tracks clash as well (0.11 um apart in y). The check prints its own time against 60 s on 8 cores. The ubm_dh fallback that fixes each pin's landing half comes with the retargeting step.
     - .ci/run's benchmark lines.
     - Built for ubm_sh. The ubm_dh landings come with the double-height router.
