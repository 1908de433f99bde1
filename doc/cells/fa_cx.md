# fa_cx_1 full adder

ubm_sh__fa_cx_1 is a one-bit full adder of the centralized (XOR-XNOR) class described in "Design of New High-Performance Full Adder Using Hybrid-CMOS Logic Style for High-Speed Applications", Section 2. The XOR and XNOR of A and B (H and HN) are formed once and select two multiplexers, one for the sum and one for the carry, as in Section 3 of the same paper. The cell has 30 transistors and its source is cells/fa_cx_1.toml.

| port | direction | function |
|---|---|---|
| A, B, CIN | input | |
| SUM | output | A ^ B ^ CIN |
| COUT | output | (A & B) \| (CIN & (A ^ B)) |
| VPWR, VGND, VPB, VNB | supply | |

## Structure

We use the paper's equations (3) and (4), SUM = H ^ CIN and COUT = H' B + H CIN, and build each module from transmission gates (TG) driven by static inverters:

- Input inverters make AN from A, BN from B and CN from CIN. Two more inverters make BB from BN and CB from CN.
- Module 1 is two TG multiplexers selected by A and AN. H = A ? BN : BB gives A xor B, and HN = A ? BB : BN gives A xnor B.
- Module 2 is a TG multiplexer selected by H and HN, SUMN = H ? CB : CN. An output inverter gives SUM.
- Module 3 is a TG multiplexer selected by H and HN, COUTN = H ? CN : BN. An output inverter gives COUT.

Every TG data input is an inverter output (BN, BB, CN or CB), and H and HN drive gates only. No signal crosses two TGs in series between static drivers.

## Why module 1 is two TG multiplexers

The paper gives its module 1 only in Figure 3, which our text copy does not carry, so we do not compare it device by device. Section 2 asks that module 1 produce H and H' simultaneously, because they select the output multiplexers, and those select lines must also swing fully to turn the TGs on and off. We chose two TG multiplexers for these reasons:

- A TG passes both rails, so H and HN reach VGND and VPWR without a feedback pair. A cross-coupled restoring pair must be ratioed against the pass devices, and that ratio moves with corner and supply.
- Every cell input lands on gates only. A drives the AN inverter and the select gates of module 1, and B and CIN each drive one inverter. The pin load is gate capacitance only, no input current flows through the cell to another pin, and both outputs are static inverters. The cell therefore behaves as an ordinary NLDM cell. A module 1 that passed B itself through a TG would load the driving cell with diffusion and with whatever the TG reaches.
- The price is transistors. Module 1 is 8 TG devices plus the 6 devices of the AN, BN and BB inverters, 14 in all. The whole cell has 30 devices against 28 in the kit's sky130_fd_sc_hd__fa_1, and 17.1 um of total gate width against 13.4 um.

Pin loads are light, which helps the carry chain. Gate width on A is 3.18 um, on B 1.06 um and on CIN 1.06 um, against 3.36, 3.36 and 2.52 um on fa_1.

## Devices

Every device has L = 0.15 um, nf = 1 and no stack. The n devices are nfet_01v8 and the p devices are pfet_01v8_hvt.

| stage | n devices | n W (um) | p devices | p W (um) |
|---|---|---|---|---|
| input inverters | MN_AN, MN_BN | 0.42 | MP_AN, MP_BN | 0.64 |
| data inverters | MN_BB, MN_CN, MN_CB | 0.42 | MP_BB, MP_CN, MP_CB | 0.64 |
| module 1 (H, HN) | MN_H1, MN_H0, MN_N1, MN_N0 | 0.42 | MP_H0, MP_H1, MP_N0, MP_N1 | 0.64 |
| module 2 (SUMN) | MN_S1, MN_S0 | 0.42 | MP_S0, MP_S1 | 0.64 |
| module 3 (COUTN) | MN_C1, MN_C0 | 0.42 | MP_C0, MP_C1 | 0.64 |
| output inverters | MN_SUM, MN_COUT | 0.65 | MP_SUM, MP_COUT | 1.0 |

## Sizing

The generator limits a finger to 0.65 um in the n row and 1.0 um in the p row. Every internal device is n 0.42 / p 0.64. The routing channel in the layout depends on these widths, so we keep them wherever speed allows. The output inverters use n 0.65 / p 1.0, the same as the output stage of fa_1, so the cell drives the same load as the kit cell.

The critical path is B to BN, through module 1 to H or HN, then through the select gates of modules 2 and 3 to the outputs. BN is the most heavily loaded internal node. It drives the BB inverter, the module 1 TG into H or HN (2.12 um of select gates on each), and the data input of module 3, which reaches the COUT inverter when H is low.

The first landing quoted a 25 % lead in delay over fa_1 from a pre-layout bench whose drivers were stronger than the method's inv_1. That bench, its sizing trials and its delay, swing, leakage and energy tables are withdrawn. The figures below come from the adder bench on the extracted cells. Swing and leakage after extraction come with the swing and leakage benches.

## The adder bench

benches/adder56_sh.sp follows the method of the paper's Section 4. It is written by `python -m ubmorph.study.adder deck sh`, and ubmorph/study/adder.py reads the waveforms it writes and prints the figures. signoff runs it as the [[bench]] adder56_sh at both corners on the netlists that it extracts from our GDS and from the kit's fa_1, with gmin and abstol at 1e-15.

- ubm_sh__fa_cx_1 and the kit's sky130_fd_sc_hd__fa_1 sit in one deck. Each of A, B and CIN of each adder comes from an ideal source with 20 ps edges through two kit inv_1 in series, and each of SUM and COUT drives four kit inv_1. Each adder has three supplies of its own: the adder, its input buffers and its loads.
- One transient steps through 57 input states, 2.5 ns each, that hold all 56 ordered transitions between the 8 states once (an Euler circuit of the complete directed graph on 8 states, from state 000). It is stepped at 1 ps with a 10 ps maximum step.
- Delay: from the last changing input's 50 % crossing at the adder pin to the crossing after which a changing output stays on its new side, worst over transitions and outputs. An output that does not change in a transition gives no delay there.
- Settling time: from the same input crossing to the last 50 % crossing of either output in the state, changing or not, so a pulse on a steady output counts.
- Power: the mean, over the 56 transitions, of the power drawn from the adder's supply and from its buffers' supply. PDP is delay times power.
- Pulse: the largest excursion from its rail of an output that should stay steady, and the time it spends past 50 %.
- Wrong outputs: settled outputs, read at the end of each state, that differ from the function.

### Figures

From `signoff sim signoff/ubmorph.toml adder56_sh` on the commit that added the bench, with the layout of the dense-layout work (26 sites). The states are read A B CIN, and ss_100C_1v60 runs at 1.6 V.

| figure | fa_cx_1 tt | fa_1 tt | ratio tt | fa_cx_1 ss | fa_1 ss | ratio ss |
|---|---|---|---|---|---|---|
| delay (ps) | 619.0 | 635.4 | 0.974 | 991.1 | 1094.1 | 0.906 |
| settling time (ps) | 624.1 | 635.4 | 0.982 | 998.9 | 1094.1 | 0.913 |
| power, adder and buffers (uW) | 40.51 | 29.16 | 1.389 | 32.22 | 22.96 | 1.403 |
| of which the adder's own supply (uW) | 29.99 | 15.07 | | 23.78 | 11.77 | |
| of which the input buffers (uW) | 10.52 | 14.10 | | 8.44 | 11.19 | |
| PDP (fJ) | 25.08 | 18.53 | 1.353 | 31.93 | 25.12 | 1.271 |
| largest pulse on a steady output | 1.815 V, 375 ps | 1.117 V, 149 ps | | 1.619 V, 596 ps | 1.049 V, 298 ps | |
| wrong settled outputs | 0 | 0 | | 0 | 0 | |

At tt fa_cx_1's delay is set by 011 to 001 on COUT and fa_1's by 101 to 001 on SUM. The ngspice run took 24.5 s at tt and 26.4 s at ss alone (the bench's sim_seconds), and 34.1 and 32.2 s inside a whole sign-off run beside the other checks, against budgets of 60 and 120 s.

fa_cx_1's delay and settling time are under fa_1's at both corners, so the settling row holds. Its PDP is 1.35 times fa_1's at tt and 1.27 times at ss, so the PDP row does not hold and stays on signoff/pending. The buffers draw less for fa_cx_1, because its pins carry less gate, but the adder's own supply draws twice what fa_1's does: seven inverters, H and HN each driving four select gates, and the fights and pulses described under Hazards. 
Three sizing changes were built and run through the bench on their extracted layouts, and none is kept:

| change | PDP ratio tt | PDP ratio ss | settling ratio tt | settling ratio ss | width |
|---|---|---|---|---|---|
| none (the 26-site cell of the dense-layout work) | 1.353 | 1.271 | 0.982 | 0.913 | 26 sites |
| output inverters n 0.42 / p 0.64 | 1.341 | 1.281 | 0.987 | 0.933 | 27 sites |
| p devices of modules 1, 2 and 3 and of the BB inverter at 0.42 um | 1.321 | 1.376 | 0.987 | 1.018 | 26 sites |
| MN_CN at L = 0.30 um, to slow CN's fall against H | 1.346 | 1.269 | 0.972 | 0.905 | 27 sites |

Sizing moves the adder's own power by under 4 %. The gap to fa_1 is the number of nodes that switch: seven inverters and the two select nets H and HN, each with its diffusion and wiring. Closing it needs a circuit with fewer switching nodes inside the paper's class, which is not tried yet.

### Figures on the 28-site layout

Pin access (below, under Layout in ubm_sh) took the cell from 26 to 28 sites. The CI run of the commit that added it gave these figures from the same bench, at both corners:

| figure | fa_cx_1 tt | ratio tt | fa_cx_1 ss | ratio ss |
|---|---|---|---|---|
| delay (ps) | 626.8 | 0.987 | 1008.4 | 0.922 |
| settling time (ps) | 629.3 | 0.991 | 1013.5 | 0.926 |
| power, adder and buffers (uW) | 40.75 | 1.398 | 32.47 | 1.414 |
| PDP (fJ) | 25.54 | 1.379 | 32.74 | 1.304 |
| wrong settled outputs | 0 | | 0 | |

fa_1's figures are those of the table above. The settling row still holds, by 1 % at tt, and the PDP row moved from 1.353 to 1.379 at tt. A first solve with landings that did not yet let one pin's two landings share a column gave a 29-site cell whose settling time was 1.033 times fa_1's at tt, so the routing around the pins matters to the delay as well as to the width.

### Leakage

A one-off run, not committed, held each extracted cell in all 8 input states by operating point, with the decks' model lines and gmin and abstol at 1e-15, and read the current from each cell's own supply (VPWR and VPB joined).

| figure | fa_cx_1 tt | fa_1 tt | ratio tt | fa_cx_1 ss | fa_1 ss | ratio ss |
|---|---|---|---|---|---|---|
| worst state leakage (pA) | 11.89 (101, 110, 111) | 7.19 (111) | 1.654 | 32.69 (111) | 12.95 (111) | 2.524 |
| best state leakage (pA) | 10.41 (000) | 3.10 (000) | | 28.79 (000) | 8.24 (000) | |

The leakage bench of the studies step will hold these as a committed bench.

### A second measurement

ngspice's own .meas on a copy of the tt run gave, for 011 to 001, B at 50 % at 45.07676 ns and COUT at 50 % at 45.69576 ns, 619.00 ps apart, as the analysis prints, and mean currents of 16.6626 uA (adder) and 5.8432 uA (buffers) over the 56 transitions, 40.510 uW at 1.8 V against the analysis' 40.509 uW. tests/test_adder_bench.py checks the analysis against hand readings of piecewise-linear waves: a delay within 1 ps, a power within 1 %, a settling time set by a pulse on a steady output, and unequal delays in both orders.

## Hazards

H and HN are not simultaneous when B switches. The one fed from BB trails the one fed from BN by one inverter. The withdrawn pre-layout bench put that at up to 84 ps at tt and 133 ps at ss; it is not measured after extraction yet. During that window one device of each TG pair in modules 2 and 3 is on in both branches, so the two data inputs briefly fight through single devices. This costs energy, and the adder bench sees no wrong settled output.

When B and CIN change together, CN reaches modules 2 and 3 before H does, and the output pulses to the wrong value before it settles:

- 110 to 101 gives a pulse on SUM, which stays low, that rises 1.815 V from VGND, to the far rail, and stays past 50 % for 375 ps at tt (1.619 V and 596 ps at ss).
- 010 to 001 gives a pulse on COUT, which also stays low, of 1.808 V and 398 ps at tt (1.614 V and 631 ps at ss).

These are the adder bench's figures on the extracted cell. fa_1 moves by at most 3 mV on the same two transitions, and its largest pulse anywhere in the bench is 1.117 V for 149 ps at tt. The pulses end before fa_cx_1's worst changing edge, so they do not set its settling time at either corner, and the settled values are correct. They must be kept in mind if SUM or COUT ever reaches a clock, a reset or an asynchronous input. In a ripple chain CIN normally arrives well after A and B, and the pulse does not occur. One attempt timed the CIN data path against H: MN_CN at L = 0.30 um slows CN's fall, which both pulses follow. The SUM pulse fell to 1.764 V and 313 ps at tt (1.578 V and 498 ps at ss), but the cell grew to 27 sites, so it is not kept (the table under Figures).

## Layout in ubm_sh

The 30 devices sit in 15 gate columns, each an nfet under a pfet on one poly gate. Module 1 is one diffusion run in each row, so its four muxes share their data contacts, and H and HN each join their n and p devices in one column. Module 3 comes before module 2, and both keep the breaks that their p rows need. The inverters sit in pairs on a shared supply contact (AN and BN, CB and CN, SUM and COUT), and BB stands alone. There are six diffusion breaks in all.

The channel is routed by one constraint model for the whole cell (the channel assignment, ubmorph/layout/assign.py). Each net is one trunk, a trunk per row joined by a third, or a trunk from each of its columns to the next. Each trunk takes a track and a layer. met1 trunks run only on the block's met1 tracks (0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um), and li1 trunks may also run at the poly contact heights. A met1 trunk reaches each branch through a via on the trunk, whose pad takes the 0.06 um of m1.5 in x (0.29 by 0.23 um) or in y (0.23 by 0.29 um), or drops to a via on the terminal's own strip or poly contact. Each poly contact takes one of four heights in its channel (the lowest and highest that the rules allow, the middle, and 0.48 um above the lowest), or of the lowest and highest where the channel is under channel.staggered, and sits on its gate or 0.13 um to either side. Every signal pin keeps two landings free for a block router (below). Shapes of different nets in one column must keep their spacing. Shapes in neighbouring columns may come closer than their spacing at the contacted pitch, and the model counts the push that the compactor would then give and takes the assignment with the least sum. Among assignments of equal width it takes the fewest met1 trunks, then the fewest drops and contacts off centre and the least li1 grown to landings. Every spacing is measured along the diagonal, as both signoff decks measure it.

| figure | ubm_sh__fa_cx_1 | kit fa_1 | kit fah_1 |
|---|---|---|---|
| width | 12.88 um (28 sites) | 7.36 um (16 sites) | 12.42 um (27 sites) |
| area | 35.03 um2 | 20.02 um2 | 33.78 um2 |
| transistors | 30 | 28 | 32 |
| met1 trunks off the rails | 13, 52.17 um in all | 3 lines | 12 shapes |
| li1 trunks | 4 | | |
| mcon vias off the rails | 40 | 9 | 16 |

Our figures come from `python -m ubmorph build fa_cx_1` on the commit that last changed this table, and the kit's met1 and mcon counts from reading its GDS (shapes that lie wholly between the rails). The kit's fa_1 carries A and B on two of its three met1 lines, with 9 vias. On the same commit the cell passed drc, lvs, pex, lef, abutment, logic and the faults in `signoff run signoff/ubmorph.toml`, and the pin-access check in all four orientations.

### Pins and pin access

The LEF PIN of each signal port holds every li1 and met1 shape of its net. The channel assignment keeps two landings free on each pin: a via pad of the kit's L1M1_PR on one of the block's tracks over the pin's own li1, with a stub leaving it east or west, which other metal must clear by m1.2. A's two landings lie on its own met1 trunk at 0.85 um. B is reached by no track in the channel, where the trunks of A and AN cross its column, so its li1 runs over its gate from 0.425 to 2.295 um and its landings are over the two diffusion rows (0.51 and 2.21 um). CIN's two landings are on neighbouring tracks of one column, which is allowed because a router takes one access point per pin.

`python -m ubmorph pinaccess build/lef/*.lef` on the commit that last changed this table found these access points, with every pin routed and no violation in every orientation:

| pin | N | FN | FS | S |
|---|---|---|---|---|
| A | 4 | 4 | 4 | 4 |
| B | 2 | 2 | 2 | 2 |
| CIN | 3 | 3 | 3 | 3 |
| SUM | 4 | 4 | 4 | 4 |
| COUT | 6 | 6 | 6 | 6 |

The check took 8 s on 8 cores. Before this work the same check on the committed LEF, whose pins were the largest li1 piece of each net with the pin's own met1 in OBS, found no access point for A, B and SUM in any orientation, and 4 and 6 for CIN and COUT.

### Where the width goes

Before rounding to sites the cell is 12.85 um, and 28 sites are 12.88 um.

| part | um |
|---|---|
| 15 gate columns at the contacted pitch of 0.42 um, and both cell ends | 6.82 |
| 6 diffusion breaks, 0.52 um each beyond a shared contact | 3.12 |
| routing: pushes between shapes of different nets in neighbouring columns | 2.83 |
| four diffusion ends whose contacts lack 0.06 um above and below (licon.5c in place of licon.5a) | 0.08 |
| rounding to 28 sites | 0.03 |

The routing term is the channel assignment's own sum, and the compacted width agrees with it to the step. Of the routing term:

- 1.22 um is li1: a poly contact beside a strip that reaches into the channel, B's li1 beside the VGND strip and BN's, and CIN's beside CN's.
- 1.22 um is met1, a via pad of one net beside a via pad of another in the next column, in modules 1, 2 and 3.
- 0.39 um is met1 between the landings of SUM and COUT at the right end, where the output inverters' 0.60 um channel already cost as much in li1.

`python -m ubmorph build fa_cx_1 --explain` prints the critical path, the largest push in each gap, the landings, and the width that the same routing would take without their keep-outs (12.85 um here, so no keep-out holds a column open in this solution).

The cell is two sites over the 26 of the dense-layout work, for two reasons, each measured by a solve of its own:

- The met1 tracks moved onto the block's grid. With no landings the cell is then 12.68 um (28 sites), where the old tracks gave 11.96 um. On a 0.34 um pitch two via pads (0.23 um tall) on neighbouring tracks are 0.11 um apart, under m1.2, so they cannot share a column and push 0.17 um across one. The old top tracks were 0.37 um apart, and the old solution ran A and HN at a poly contact height 0.325 um above H's track, which met1 may no longer use. Modules 1, 2 and 3 take the whole 0.72 um.
- Two landings on every pin add 0.17 um, most of it for B.

### History of the width

| step | width |
|---|---|
| first landing, a dogleg through a break for every crossing | 16.56 um (36 sites) |
| diagonal spacing, licon.5a at end contacts, one npc box per run | 16.10 um (35 sites) |
| staggered poly contacts | 16.10 um |
| met1 trunks over the rows with vias on the strips | 15.18 um (33 sites) |
| cycles broken on met1 first, row tracks offered first | 15.18 um |
| contacts off centre beside crossing strips, COUT inverter before SUM | 14.72 um (32 sites) |
| channel assignment by constraint model, eight breaks as before | 13.34 um (29 sites) |
| module 1 in one run per row, six breaks | 12.88 um (28 sites) |
| four poly contact heights per channel, work limit 100 units | 12.42 um (27 sites) |
| module 3 before module 2, CB and CN inverters after them (same solver settings) | 12.615 um before rounding |
| the solve weighs width before every tie-breaker and uses linearization level 1, so it ends with a proof | 11.965 um before rounding |
| a via on a trunk may take a tall pad | 11.96 um (26 sites) |
| met1 tracks on the block's grid, met1 trunks on those tracks only (no landings) | 12.68 um before rounding |
| two landings per signal pin | 12.85 um before rounding, 12.88 um (28 sites) |

### Still open

The cell is 28 sites, two over the 26 that the dense-layout work asks for, one over the kit's fah_1 (which has two transistors more) and 12 over fa_1.

- Every TG mux joins its output in one column, so most gates have a strip crossing the channel on one side. A contact can move off its gate, away from the strip, only where a break or the cell edge lies beyond, because elsewhere it meets the next gate's poly. The placer does not choose device orientations, so a column whose n and p nets differ cannot be asked for where a crossing would cost width.
- Changes tried on the model with the grid tracks, each solved to a proof: li1 trunks also at the old track heights gave 12.825 um, and the grid heights as extra poly contact heights 12.85 um. Neither saves a site, so neither is kept.
- A search over 467 device orders with 4 to 8 breaks, run once with the channel assignment before the grid tracks (two contact heights per channel, work limits of 8 and 20 units), routed none with fewer than six breaks, and every one of the 30 six-break orders that routed keeps module 1 as one run and modules 2 and 3 as one block, as this order does. Four breaks is the least for this netlist with every column on one gate net (a constraint model of the two rows' Euler paths, run once and not kept, finds no order with three). In the four-break orders that the model could not route before the grid tracks, a column inside a run carries one net from the n row to the p row (BN, BB or CN), and every net that passes that column must take met1.
- The model's cell ends assume licon.5a at the end contact (0.26 um from the edge to the contact centre), while the right end of fa_cx_1 takes licon.5c (0.28 um). A landing's push against a cell edge is then overstated by up to 0.02 um, which never narrows a cell wrongly.

## Double height

The double-height sizing comes with the retargeting step.
