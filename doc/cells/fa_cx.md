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
- Module 3 is a TG multiplexer selected by H and HN, COUTN = H ? CN : AN. An output inverter gives COUT.

Module 3 uses the paper's COUT = H' B + H CIN with A in place of B. Where H' is high A equals B, so the function is the same, and AN is steady whenever only B changes. The multiplexer's data input and its diffusion and wire then load AN, which is off the B path.

Every TG data input is an inverter output (AN, BN, BB, CN or CB), and H and HN drive gates only. No signal crosses two TGs in series between static drivers.

## Why module 1 is two TG multiplexers

The paper gives its module 1 only in Figure 3, which our text copy does not carry, so we do not compare it device by device. Section 2 asks that module 1 produce H and H' simultaneously, because they select the output multiplexers, and those select lines must also swing fully to turn the TGs on and off. We chose two TG multiplexers for these reasons:

- A TG passes both rails, so H and HN reach VGND and VPWR without a feedback pair. A cross-coupled restoring pair must be ratioed against the pass devices, and that ratio moves with corner and supply.
- Every cell input lands on gates only. A drives the AN inverter and the select gates of module 1, and B and CIN each drive one inverter. The pin load is gate capacitance only, no input current flows through the cell to another pin, and both outputs are static inverters. The cell therefore loads its drivers as an ordinary NLDM cell does. A module 1 that passed B itself through a TG would load the driving cell with diffusion and with whatever the TG reaches.
- The price is transistors. Module 1 is 8 TG devices plus the 6 devices of the AN, BN and BB inverters, 14 in all. The whole cell has 30 devices against 28 in the kit's sky130_fd_sc_hd__fa_1, and 18.3 um of total gate width against 13.4 um.

Pin loads are light, which helps the carry chain. Gate width on A is 3.18 um, on B 1.65 um and on CIN 1.06 um, against 3.36, 3.36 and 2.52 um on fa_1.

## Devices

Every device has L = 0.15 um, nf = 1 and no stack. The n devices are nfet_01v8 and the p devices are pfet_01v8_hvt.

| stage | n devices | n W (um) | p devices | p W (um) |
|---|---|---|---|---|
| B inverters | MN_BN, MN_BB | 0.65 | MP_BN, MP_BB | 1.0 |
| A and CIN inverters | MN_AN, MN_CN, MN_CB | 0.42 | MP_AN, MP_CN, MP_CB | 0.64 |
| module 1 (H, HN) | MN_H1, MN_H0, MN_N1, MN_N0 | 0.42 | MP_H0, MP_H1, MP_N0, MP_N1 | 0.64 |
| module 2 (SUMN) | MN_S1, MN_S0 | 0.42 | MP_S0, MP_S1 | 0.64 |
| module 3 (COUTN) | MN_C1, MN_C0 | 0.42 | MP_C0, MP_C1 | 0.64 |
| output inverters | MN_SUM, MN_COUT | 0.65 | MP_SUM, MP_COUT | 1.0 |

## Sizing

The generator limits a finger to 0.65 um in the n row and 1.0 um in the p row. Most internal devices are n 0.42 / p 0.64. The routing channel in the layout depends on these widths, so we keep them wherever speed allows. The output inverters use n 0.65 / p 1.0, the same as the output stage of fa_1, so the cell drives the same load as the kit cell.

The critical path is B to BN to BB, through module 1 to H or HN, then through the select gates of modules 2 and 3 to the outputs. When B changes, one of H and HN follows BN and the other follows BB one inverter later. The early one turns on one device of each TG that must turn on, but the TG that must turn off keeps its other device on until the late select arrives, and holds the output until then. So every slow arc ends on the BB side, and the BN and BB inverters are at the largest finger. BN drives the BB inverter and the module 1 TGs into H or HN (2.12 um of select gates on each), and BB drives the other module 1 TGs.

An inverter at n 0.65 / p 1.0 leaves a channel of 0.60 um, which holds one poly contact height and few trunks. The BN and BB inverters therefore sit at the left end, where only B, BN and BB cross them. In the earlier order, with AN and BN sharing a run in front of module 1, no channel assignment existed with them at this size (below).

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

From `signoff run signoff/ubmorph.toml` on the commit that sized the B path (the layout described under Layout in ubm_sh, 28 sites), run locally and again by .ci/run on a fresh clone, which gave the same figures. The states are read A B CIN, and ss_100C_1v60 runs at 1.6 V. The split of the power between the adder and its buffers was read from the same run's waveforms.

| figure | fa_cx_1 tt | fa_1 tt | ratio tt | fa_cx_1 ss | fa_1 ss | ratio ss |
|---|---|---|---|---|---|---|
| delay (ps) | 445.0 | 635.4 | 0.700 | 704.2 | 1094.1 | 0.644 |
| settling time (ps) | 445.0 | 635.4 | 0.700 | 704.2 | 1094.1 | 0.644 |
| power, adder and buffers (uW) | 40.81 | 29.16 | 1.400 | 32.46 | 22.96 | 1.414 |
| of which the adder's own supply (uW) | 30.15 | 15.07 | | 23.90 | 11.77 | |
| of which the input buffers (uW) | 10.66 | 14.10 | | 8.56 | 11.19 | |
| PDP (fJ) | 18.16 | 18.53 | 0.980 | 22.86 | 25.12 | 0.910 |
| largest pulse on a steady output | 1.068 V, 131 ps | 1.117 V, 149 ps | 0.957 | 0.879 V, 139 ps | 1.049 V, 298 ps | 0.838 |
| wrong settled outputs | 0 | 0 | | 0 | 0 | |

At tt the delay is set by 111 to 100 on COUT, and the next arcs (110 to 100 and 011 to 001 on COUT) are within 11 ps of it. fa_1's is set by 101 to 001 on SUM. In the CI run the ngspice runs took 32.6 s at tt and 32.8 s at ss inside the whole sign-off run, against budgets of 60 and 120 s.

The settling and PDP rows hold at both corners, and the stretch row on the pulse (no higher than fa_1's) holds too. The PDP stretch row (0.7 times fa_1) does not. The power is 1.40 times fa_1's, as before the PDP step, and the PDP comes down through the delay alone.

### The B path

Each change below was built, extracted by signoff and run through adder56_sh at both corners with `signoff sim signoff/ubmorph.toml adder56_sh`. The worst-state leakage comes from a one-off operating-point run over the 8 input states on the same extracted netlist (below, under Leakage). The first row is the cell before the PDP step, the step that made these changes.

| change | PDP tt | PDP ss | settling tt | settling ss | width | leakage tt / ss (pA) | kept |
|---|---|---|---|---|---|---|---|
| none (the cell with pin landings) | 1.379 | 1.304 | 0.991 | 0.926 | 28 sites | 11.89 / 34.81 | |
| BN and BB inverters at n 0.65 / p 1.0 in the earlier order, AN at the same size to share BN's runs | no channel assignment | | | | | | no |
| the BB inverter alone at n 0.65 / p 1.0 in the earlier order, with a break before MP_BB | no channel assignment | | | | | | no |
| BN and BB inverters at n 0.65 / p 1.0 as a pair at the left end, AN inverter after them | 1.045 | 0.969 | 0.747 | 0.685 | 28 sites | 12.04 / 38.69 | yes |
| the same with the AN inverter first | 1.050 | 0.974 | 0.743 | 0.682 | 28 sites | 12.04 / 38.93 | no |
| opposite nets weighed in the channel assignment | 1.044 | 0.968 | 0.747 | 0.685 | 28 sites | | yes |
| module 3 takes AN in place of BN | 0.980 | 0.910 | 0.700 | 0.644 | 28 sites | 13.44 / 39.15 | yes |
| the same with the AN inverter first | 1.018 | 0.950 | 0.715 | 0.661 | 29 sites | 13.43 / 39.24 | no |
| the same with the AN inverter beside module 3, sharing AN | 0.993 | 0.945 | 0.704 | 0.664 | 28 sites | 13.44 / 38.91 | no |
| H and HN also listed as opposite to BN and BB | 0.981 | 0.910 | 0.701 | 0.644 | 28 sites | | no |

- With BN and BB at n 0.65 / p 1.0 in front of module 1, where the trunks of A, AN, BN and BB all cross, the 0.60 um channel of those columns left the channel assignment without a solution, with or without landings.
- The opposite-net term left the layout as it was. H and HN ran beside each other on neighbouring tracks over about 3 um, and no assignment of the same width separated them. With module 3 on AN the solution changed, and no opposite pair runs on neighbouring tracks in the kept cell.
- In the extracted netlists (the sum of each net's wire capacitances, at tt) the kept cell has 20.56 fF of wiring against 20.85 fF before the PDP step. H went from 2.75 to 2.43 fF, HN from 2.17 to 1.53 fF and BN from 2.95 to 2.39 fF, while AN, which now reaches module 3, went from 2.07 to 2.78 fF and BB from 2.32 to 2.68 fF. The coupling of H to HN fell from 0.63 to 0.20 fF and that of H to BN from 0.66 to 0.11 fF, and the coupling of H to BB rose from 0.14 to 0.30 fF.
- Listing H and HN as opposite to BN and BB as well (each pair switches in opposite directions in half the states) gave the same width and the same PDP, and H still runs beside BB, so the source lists only the pairs that always switch in opposite directions.

### Leakage and the PDP

The kept cell leaks more than the cell before the PDP step (13.44 against 11.89 pA at tt and 39.15 against 34.81 pA at ss, state 101 at both corners). At tt every pfet_01v8_hvt that is off with 1.8 V from gate to drain leaks about 1.45 pA, and in state 101 both terminals of MP_C0 (COUTN and AN) are low, so it leaks twice. At ss the off nfet_01v8 of 0.65 um leak about 4.2 pA each against 1.1 pA at 0.42 um, and MN_BN is now one of them. Four further layouts were built to recover the leakage, and none kept the PDP row:

| change from the kept cell | PDP tt | PDP ss | width | leakage tt / ss (pA) |
|---|---|---|---|---|
| MP_C0 takes BN and MN_C0 AN, so MP_C0 has one low terminal in state 101 | 1.016 | 0.948 | 29 sites | 12.06 / 38.74 |
| the same, with MN_BN, MN_BB, MN_SUM and MN_COUT at 0.50 um | 1.052 | 0.995 | 28 sites | 11.95 / 33.74 |
| AN, CN and CB inverters at n 0.42 / p 1.0 um, L 0.18 um | 1.011 | 0.965 | 30 sites | 11.20 / 40.24 |
| BN, BB, SUM and COUT inverters at n 0.50 / p 1.0 um, L 0.18 um | 1.111 | 1.067 | 28 sites | 10.97 / 32.01 |

The first two were built with H and HN also listed as opposite to BN and BB, which gave the kept cell the same width and a PDP within 0.001. The last layout meets both leakage limits of this step (11.89 pA at tt, 32.69 pA at ss) but not the PDP row, and the kept layout meets the PDP row but not the leakage. Both are 28 sites. The choice between them stays open on signoff/pending. Sizing for sleep leakage is the purpose of the ubm_dh cell, which the sleep-leakage step sizes from its own study.

### Estimates on the extracted netlist

Before building, we edited the extracted netlist of the cell and reran the bench in a scratch script, not kept, to rank the changes. Device sizes were changed with their diffusion areas in proportion, and coupling capacitances were removed or scaled. On the cell with pin landings, BN and BB at n 0.65 / p 1.0 gave a PDP of 1.072 and 0.989 (tt, ss), and removing the H to HN coupling alone took that to 0.983 and 0.916. On the kept cell, removing the coupling of H to BB and to AN gave 0.939 and 0.871, and all wiring at 0.8 times 0.870 and 0.811. A sweep of 27 sizings of the BN and BB n devices, the output n devices and the AN, CN and CB p devices found none that held the PDP row at both corners and both leakage limits on the same wiring.

### Earlier figures

The 26-site cell of the dense-layout work gave a PDP of 1.353 (tt) and 1.271 (ss), a settling ratio of 0.982 and 0.913 and a SUM pulse of 1.815 V for 375 ps at tt, from the commit that added the bench. Its power split was 29.99 uW in the adder's own supply and 10.52 uW in the buffers at tt. The pin-access work took it to 28 sites and a PDP of 1.379 and 1.304. Three sizing changes on the 26-site cell, each built and run through the bench, moved the adder's power by under 4 %:

| change on the 26-site cell | PDP ratio tt | PDP ratio ss | settling ratio tt | settling ratio ss | width |
|---|---|---|---|---|---|
| output inverters n 0.42 / p 0.64 | 1.341 | 1.281 | 0.987 | 0.933 | 27 sites |
| p devices of modules 1, 2 and 3 and of the BB inverter at 0.42 um | 1.321 | 1.376 | 0.987 | 1.018 | 26 sites |
| MN_CN at L = 0.30 um, to slow CN's fall against H | 1.346 | 1.269 | 0.972 | 0.905 | 27 sites |

Those changes moved the power, which was the wrong lever. The delay on the B path and the coupled wires set the PDP.

### Leakage

The one-off run held each extracted cell in all 8 input states by operating point, with the decks' model lines and gmin and abstol at 1e-15, and read the current from each cell's own supply (VPWR and VPB joined). It was run on the netlists that the sign-off run above extracted and is not committed.

| figure | fa_cx_1 tt | fa_1 tt | ratio tt | fa_cx_1 ss | fa_1 ss | ratio ss |
|---|---|---|---|---|---|---|
| worst state leakage (pA) | 13.44 (101) | 7.19 (111) | 1.870 | 39.15 (101) | 12.95 (111) | 3.023 |
| best state leakage (pA) | 9.17 (010) | 3.10 (000) | | 33.73 (010) | 8.24 (000) | |

The same run on the cell before the PDP step gave 11.89 pA at tt (101, 110 and 111) and 34.81 pA at ss (101). The 26-site cell of the dense-layout work gave 11.89 and 32.69 pA. The leakage bench of the studies step will hold these as a committed bench.

### A second measurement

ngspice's own .meas on a copy of the tt run of the 26-site cell gave, for 011 to 001, B at 50 % at 45.07676 ns and COUT at 50 % at 45.69576 ns, 619.00 ps apart, as the analysis printed, and mean currents of 16.6626 uA (adder) and 5.8432 uA (buffers) over the 56 transitions, 40.510 uW at 1.8 V against the analysis' 40.509 uW. tests/test_adder_bench.py checks the analysis against hand readings of piecewise-linear waves: a delay within 1 ps, a power within 1 %, a settling time set by a pulse on a steady output, and unequal delays in both orders. It also checks the ratios, the pulse ratio included, against figures worked by hand in both orders.

## Hazards

H and HN are not simultaneous when B switches. The one fed from BB trails the one fed from BN by one inverter. The withdrawn pre-layout bench put that at up to 84 ps at tt and 133 ps at ss; it is not measured after extraction yet. During that window one device of each TG pair in modules 2 and 3 is on in both branches, so the two data inputs briefly fight through single devices. This costs energy, and the adder bench sees no wrong settled output.

When B and CIN change together, CN reaches modules 2 and 3 before H does, and the output pulses to the wrong value before it settles:

- 110 to 101 gives a pulse on SUM, which stays low, of 1.068 V for 131 ps past 50 % at tt (0.879 V and 139 ps at ss).
- 010 to 001 gives a pulse on COUT, which also stays low, of 0.924 V for 51 ps at tt (0.623 V at ss, which never crosses 50 %).

These are the adder bench's figures on the extracted cell. fa_1 moves by at most 3 mV on the same two transitions, and its largest pulse anywhere in the bench is 1.117 V for 149 ps at tt and 1.049 V for 298 ps at ss, so fa_cx_1's largest pulse is now under fa_1's at both corners. Before the B path was sized the same two pulses reached the far rail (1.815 V for 375 ps and 1.808 V for 398 ps at tt), because H arrived later. The pulses end before fa_cx_1's worst changing edge, so they do not set its settling time, and the settled values are correct. They must be kept in mind if SUM or COUT ever reaches a clock, a reset or an asynchronous input. In a ripple chain CIN normally arrives well after A and B, and the pulse does not occur.

AN is both a select of module 1 and a data input of module 3. While A is between the rails, H and HN can both be high, and module 3 then ties AN to CN. This can hold AN low and keep the old COUT (B = 0, CIN = 1) or SUM (B = 1, CIN = 1) after A has fallen. With the kit's sf devices at -40 C, a fall of A within the kit's max_transition was seen to leave COUT wrong, with A at VGND, in some mismatch samples. The cell is checked at tt_025C_1v80 and ss_100C_1v60 only.

## Layout in ubm_sh

The 30 devices sit in 15 gate columns, each an nfet under a pfet on one poly gate. From the left, the BB and BN inverters share a supply contact, the AN inverter stands alone, and module 1 is one diffusion run in each row, so its four muxes share their data contacts and H and HN each join their n and p devices in one column. Module 3 comes before module 2, and both keep the breaks that their p rows need. The CB and CN inverters and then the SUM and COUT inverters sit in pairs on a shared supply contact. There are six diffusion breaks in all.

The channel is routed by one constraint model for the whole cell (the channel assignment, ubmorph/layout/assign.py). Each net is one trunk, a trunk per row joined by a third, or a trunk from each of its columns to the next. Each trunk takes a track and a layer. met1 trunks run only on the block's met1 tracks (0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um), and li1 trunks may also run at the poly contact heights. A met1 trunk reaches each branch through a via on the trunk, whose pad takes the 0.06 um of m1.5 in x (0.29 by 0.23 um) or in y (0.23 by 0.29 um), or drops to a via on the terminal's own strip or poly contact. Each poly contact takes one of four heights in its channel (the lowest and highest that the rules allow, the middle, and 0.48 um above the lowest), or of the lowest and highest where the channel is under channel.staggered, and sits on its gate or 0.13 um to either side. Every signal pin keeps two landings free for a block router (below). Shapes of different nets in one column must keep their spacing. Shapes in neighbouring columns may come closer than their spacing at the contacted pitch, and the model counts the push that the compactor would then give and takes the assignment with the least sum. Among assignments of equal width it keeps the trunks of opposite nets (each inverter's input and output, and H and HN, as the source lists them under [routing]) off neighbouring tracks, weighing each pair by the length over which it would run side by side. Then it takes the fewest met1 trunks, the fewest drops and contacts off centre and the least li1 grown to landings. Every spacing is measured along the diagonal, as both signoff decks measure it.

| figure | ubm_sh__fa_cx_1 | kit fa_1 | kit fah_1 |
|---|---|---|---|
| width | 12.88 um (28 sites) | 7.36 um (16 sites) | 12.42 um (27 sites) |
| area | 35.03 um2 | 20.02 um2 | 33.78 um2 |
| transistors | 30 | 28 | 32 |
| met1 trunks off the rails | 11, 48.66 um in all | 3 lines | 12 shapes |
| li1 trunks | 6 | | |
| mcon vias off the rails | 37 | 9 | 16 |

Our figures come from `python -m ubmorph build fa_cx_1` on the commit that last changed this table, and the kit's met1 and mcon counts from reading its GDS (shapes that lie wholly between the rails). The kit's fa_1 carries A and B on two of its three met1 lines, with 9 vias. On the same commit the cell passed drc, lvs, pex, lef, abutment, logic and the faults in `signoff run signoff/ubmorph.toml`, and the pin-access check in all four orientations.

### Pins and pin access

The LEF PIN of each signal port holds every li1 and met1 shape of its net. The channel assignment keeps two landings free on each pin: a via pad of the kit's L1M1_PR on one of the block's tracks over the pin's own li1, with a stub leaving it east or west, which other metal must clear by m1.2. A's two landings lie on its own met1 trunk at 0.85 um. B's gate stands in the 0.60 um channel of the BN inverter, and its li1 runs from 0.765 to 1.615 um to reach its landings at 0.85 and 1.53 um. CIN's two landings are on neighbouring tracks of one column, which is allowed because a router takes one access point per pin.

`python -m ubmorph pinaccess build/lef/*.lef` on the commit that last changed this table found these access points, with every pin routed and no violation in every orientation:

| pin | N | FN | FS | S |
|---|---|---|---|---|
| A | 5 | 5 | 5 | 5 |
| B | 2 | 2 | 2 | 2 |
| CIN | 4 | 4 | 4 | 4 |
| SUM | 3 | 3 | 3 | 3 |
| COUT | 3 | 3 | 3 | 3 |

The check took 8 s on 8 cores. Before the pin-access work the same check on the committed LEF, whose pins were the largest li1 piece of each net with the pin's own met1 in OBS, found no access point for A, B and SUM in any orientation, and 4 and 6 for CIN and COUT.

### Where the width goes

Before rounding to sites the cell is 12.835 um, and 28 sites are 12.88 um.

| part | um |
|---|---|
| 15 gate columns at the contacted pitch of 0.42 um, and both cell ends | 6.82 |
| 6 diffusion breaks, 0.52 um each beyond a shared contact | 3.12 |
| routing: pushes between shapes of different nets in neighbouring columns | 2.795 |
| five diffusion ends whose contacts lack 0.06 um above and below (licon.5c in place of licon.5a) | 0.10 |
| rounding to 28 sites | 0.045 |

The routing term is the channel assignment's own sum, and the compacted width agrees with it to the step. Of the routing term:

- 0.975 um is li1: a poly contact beside a strip that reaches into the channel, B's li1 beside the VGND strip, and CIN's beside the VPWR strip.
- 1.03 um is met1, a via pad of one net beside a via pad of another in the next column, in modules 1, 2 and 3.
- 0.79 um is met1 beside the landings of B, CIN, SUM and COUT, 0.455 um of it between the landings of SUM and COUT at the right end, where the output inverters' 0.60 um channel already cost as much in li1.

`python -m ubmorph build fa_cx_1 --explain` prints the critical path, the largest push in each gap, the landings, the width that the same routing would take without their keep-outs (12.76 um here, still 28 sites), and the opposite nets that run on neighbouring tracks (none here).

The cell of the dense-layout work was 26 sites. The pin-access work took it to 28, for two reasons, each measured by a solve of its own:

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
| BN and BB inverters at n 0.65 / p 1.0 as a pair at the left end, module 3 on AN | 12.835 um before rounding, 12.88 um (28 sites) |

### Still open

The cell is 28 sites, two over the 26 that the dense-layout work and the PDP step ask for, one over the kit's fah_1 (which has two transistors more) and 12 over fa_1. Its worst-state leakage is over the limits of the PDP step (under Leakage and the PDP). Both stay on signoff/pending.

- Every TG mux joins its output in one column, so most gates have a strip crossing the channel on one side. A contact can move off its gate, away from the strip, only where a break or the cell edge lies beyond, because elsewhere it meets the next gate's poly. The placer does not choose device orientations, so a column whose n and p nets differ cannot be asked for where a crossing would cost width.
- Changes tried on the model with the grid tracks, each solved to a proof: li1 trunks also at the old track heights gave 12.825 um, and the grid heights as extra poly contact heights 12.85 um. Neither saves a site, so neither is kept.
- A search over 467 device orders with 4 to 8 breaks, run once with the channel assignment before the grid tracks (two contact heights per channel, work limits of 8 and 20 units), routed none with fewer than six breaks, and every one of the 30 six-break orders that routed keeps module 1 as one run and modules 2 and 3 as one block, as this order does. Four breaks is the least for this netlist with every column on one gate net (a constraint model of the two rows' Euler paths, run once and not kept, finds no order with three). In the four-break orders that the model could not route before the grid tracks, a column inside a run carries one net from the n row to the p row (BN, BB or CN), and every net that passes that column must take met1.
- The model's cell ends assume licon.5a at the end contact (0.26 um from the edge to the contact centre), while the right end of fa_cx_1 takes licon.5c (0.28 um). A landing's push against a cell edge is then overstated by up to 0.02 um, which never narrows a cell wrongly.

## Double height

The double-height sizing comes with the retargeting step.
