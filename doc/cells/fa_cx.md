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

The critical path is B to BN, through module 1 to H or HN, then through the select gates of modules 2 and 3 to the outputs. BN is the most heavily loaded internal node. It drives the BB inverter, the module 1 TG into H or HN (2.12 um of select gates on each), and the data input of module 3, which reaches the COUT inverter when H is low. At tt the rising edge of BN through MP_BN takes about 90 ps.

We tried the following changes on the same bench (worst delay over all 56 transitions at FO4):

| change | tt (ps) | ss (ps) |
|---|---|---|
| none (source) | 294 | 462 |
| MP_BN 1.0 | 287 | 460 |
| MN_BN 0.65, MP_BN 1.0 | 266 | 418 |
| BN and BB inverters n 0.65 / p 1.0 | 259 | 394 |
| p 1.0 in every internal inverter | 266 | 424 |
| p 1.0 in module 1 | 305 | 483 |
| p 1.0 in every internal device | 292 | 467 |
| sky130_fd_sc_hd__fa_1 | 394 | 654 |

We keep the source sizing. It is full swing at both corners, every transition is correct, and the cell is 25 % faster than fa_1 at tt and 29 % faster at ss. Wider p devices in the TGs make the cell slower, because they add load on BN and BB without shortening the path. If the B arcs must be faster, the one change worth making is MN_BN / MP_BN to n 0.65 / p 1.0, which takes about 10 % off at both corners. It raises the gate width on B from 1.06 to 1.65 um and leaves the CIN to COUT arcs unchanged.

## Simulation

These are schematic figures before extraction. The run is a pre-layout simulation of the source netlist at tt_025C_1v80 and ss_100C_1v60 with gmin 1e-15 and abstol 1e-15, on ngspice-45 with one thread and the kit's combined models. The decks (fa_cx_src_tt.spice and fa_cx_src_ss.spice) are generated from cells/fa_cx_1.toml and are kept outside the repository. The source devices carry no ad or as, so junction capacitance is not modelled.

The bench is the same for fa_cx_1 and for fa_1, which sits in the same deck with its own drivers and loads:

- Each input is driven through two inverters of n 0.65 / p 1.0. This gives edges of about 25 to 65 ps (10 to 90 %) at the cell pins at tt, the slowest on A, which carries the most gate.
- Each output is loaded by four such inverters (FO4).
- The 8 static states are solved by operating point. The 56 ordered transitions are applied in one transient as a single tour of the state graph, with 20 ps source edges and 2 ns (tt) or 4 ns (ss) per state.
- Delay is measured from the 50 % point of the first input pin to change to the last 50 % crossing of the output.
- Leakage is the current from the cell's VPWR, with VPB tied to VPWR.

### Function and swing

SUM and COUT are correct in all 8 states and after all 56 transitions at both corners. The static levels are full rail at every node. VDD minus the lowest high level is below 0.1 uV at every node, which is the print resolution.

| node | highest low, tt (nV) | highest low, ss (nV) |
|---|---|---|
| H | 17.0 | 16.3 |
| HN | 17.0 | 16.2 |
| SUMN | 13.6 | 12.9 |
| COUTN | 17.0 | 16.3 |
| SUM | 2.1 | 1.6 |
| COUT | 2.1 | 1.6 |

### Delay at FO4

| arc | fa_cx_1 tt rise / fall (ps) | fa_1 tt rise / fall (ps) | fa_cx_1 ss rise / fall (ps) | fa_1 ss rise / fall (ps) |
|---|---|---|---|---|
| A to SUM | 226 / 205 | 385 / 358 | 359 / 332 | 638 / 609 |
| B to SUM | 292 / 294 | 394 / 347 | 454 / 462 | 654 / 593 |
| CIN to SUM | 223 / 191 | 369 / 354 | 341 / 310 | 611 / 604 |
| A to COUT | 225 / 228 | 157 / 286 | 358 / 361 | 245 / 477 |
| B to COUT | 273 / 289 | 161 / 296 | 437 / 453 | 248 / 494 |
| CIN to COUT | 152 / 169 | 154 / 270 | 233 / 264 | 237 / 451 |
| worst, any transition | 294 | 394 | 462 | 654 |

The arcs are the worst single-input transitions. Transitions in which two or three inputs change were no slower. fa_1 is faster from A and B to a rising COUT, because its carry is a single complex gate. The ripple arc from CIN to COUT is as fast as fa_1 on the rising edge and 100 ps faster (tt) on the falling edge.

As a check on the missing junction capacitance, we added ad = as = 0.29 W and pd = ps = 2 (W + 0.29) to every device of both cells. The worst delay became 374 ps against 461 ps for fa_1 at tt, and 608 ps against 798 ps at ss. fa_cx_1 is more sensitive to diffusion than fa_1 but stays ahead, and function and swing are unchanged.

### Leakage

| A B CIN | fa_cx_1 tt (pA) | fa_1 tt (pA) | fa_cx_1 ss (pA) | fa_1 ss (pA) |
|---|---|---|---|---|
| 0 0 0 | 10.63 | 3.23 | 5.92 | 1.80 |
| 0 0 1 | 10.70 | 6.28 | 8.88 | 5.11 |
| 0 1 0 | 10.70 | 4.11 | 8.88 | 4.55 |
| 0 1 1 | 12.10 | 6.29 | 8.72 | 5.12 |
| 1 0 0 | 10.64 | 4.11 | 8.69 | 4.56 |
| 1 0 1 | 12.11 | 4.11 | 9.52 | 4.55 |
| 1 1 0 | 12.11 | 4.17 | 9.52 | 4.59 |
| 1 1 1 | 12.11 | 7.28 | 11.49 | 7.85 |

At these levels the off current of pfet_01v8_hvt in the kit models is mostly GIDL (about 1.5 pA per um at 1.8 V), which the models hold constant with temperature. The ss figures at 100 C are therefore no higher than the tt figures at 25 C. fa_cx_1 leaks about twice as much as fa_1 because it has 47 % more p width.

### Switching energy

Over the 56 transitions the cell draws 41.5 fJ per transition from VPWR at tt (fa_1 26.3 fJ) and 32.2 fJ at ss (fa_1 20.2 fJ). Part of the difference comes from the two glitches below.

## Hazards

H and HN are not simultaneous when B switches. The one fed from BB trails the one fed from BN by one inverter, up to 84 ps at tt and 133 ps at ss. During that window one device of each TG pair in modules 2 and 3 is on in both branches, so the two data inputs briefly fight through single devices. This costs energy but no output error was seen.

When B and CIN change together, CN reaches modules 2 and 3 before H does, and the output pulses to the wrong value before it settles:

- 110 to 101 gives a pulse on SUM of 1.32 V and 130 ps at tt (1.20 V and 210 ps at ss).
- 010 to 001 gives a pulse on COUT of 1.05 V and 95 ps at tt (0.94 V and 150 ps at ss).

The settled values and the single-input arcs are correct, so timing analysis is not affected. The pulses must be kept in mind if SUM or COUT ever reaches a clock, a reset or an asynchronous input. In a ripple chain CIN normally arrives well after A and B, and the pulse does not occur. fa_1 shows at most 0.29 V on a steady output on the same bench.

## Layout in ubm_sh

The 30 devices sit in 15 gate columns, each an nfet under a pfet on one poly gate. Module 1 is one diffusion run in each row, so its four muxes share their data contacts, and H and HN each join their n and p devices in one column. Module 3 comes before module 2, and both keep the breaks that their p rows need. The inverters sit in pairs on a shared supply contact (AN and BN, CB and CN, SUM and COUT), and BB stands alone. There are six diffusion breaks in all.

The channel is routed by one constraint model for the whole cell (the channel assignment, ubmorph/layout/assign.py). Each net is one trunk, a trunk per row joined by a third, or a trunk from each of its columns to the next. Each trunk takes a track and a layer. A met1 trunk reaches each branch through a via on the trunk, whose pad takes the 0.06 um of m1.5 in x (0.29 by 0.23 um) or in y (0.23 by 0.29 um), or drops to a via on the terminal's own strip or poly contact. Each poly contact takes one of four heights in its channel (the lowest and highest that the rules allow, the middle, and 0.48 um above the lowest), or of the lowest and highest where the channel is under channel.staggered, and sits on its gate or 0.13 um to either side. Shapes of different nets in one column must keep their spacing. Shapes in neighbouring columns may come closer than their spacing at the contacted pitch, and the model counts the push that the compactor would then give and takes the assignment with the least sum. Among assignments of equal width it takes the fewest met1 trunks, then the fewest drops and contacts off centre. Every spacing is measured along the diagonal, as both signoff decks measure it.

| figure | ubm_sh__fa_cx_1 | kit fa_1 | kit fah_1 |
|---|---|---|---|
| width | 11.96 um (26 sites) | 7.36 um (16 sites) | 12.42 um (27 sites) |
| area | 32.53 um2 | 20.02 um2 | 33.78 um2 |
| transistors | 30 | 28 | 32 |
| met1 lines off the rails | 14 trunks, 53.44 um in all, 11 shapes once merged | 3 | 12 shapes |
| li1 trunks | 5 | | |
| mcon vias off the rails | 39 | 9 | 16 |

Our figures come from `python -m ubmorph build fa_cx_1` on the commit that last changed this table, and the kit's met1 and mcon counts from reading its GDS (shapes that lie wholly between the rails). The kit's fa_1 carries A and B on two of its three met1 lines, with 9 vias. On the same commit the cell passed drc, lvs, pex, lef, abutment, logic and the four faults in `signoff run signoff/ubmorph.toml`, and the fill cells' LU.2 and LU.3 items passed beside it.

### Where the width goes

Before rounding to sites the cell is 11.96 um, exactly 26 sites.

| part | um |
|---|---|
| 15 gate columns at the contacted pitch of 0.42 um, and both cell ends | 6.82 |
| 6 diffusion breaks, 0.52 um each beyond a shared contact | 3.12 |
| routing: pushes between shapes of different nets in neighbouring columns | 1.94 |
| four diffusion ends whose contacts lack 0.06 um above and below (licon.5c in place of licon.5a) | 0.08 |
| rounding to 26 sites | 0.00 |

The routing term is the channel assignment's own sum, and the compacted width agrees with it to the step. Of the routing term:

- 0.78 um is li1 between a poly contact and a strip that reaches into the channel beside it, in 6 gaps at 0.13 um each.
- 0.40 um is li1 of a poly contact against a supply strip along the diagonal: B and CN at their highest contact heights beside VPWR, and the two output inverters, whose 0.60 um channel keeps one contact height, beside VGND.
- 0.76 um is met1, a via pad of a gate net beside a via pad of a diffusion net in the next column. Module 1 holds all of it but 0.005 um.

The build's solve proves this sum the least for this device order within its work limit of 100 units. `python -m ubmorph build fa_cx_1 --explain` prints the critical path and the largest push in each gap.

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

### Still open

The cell meets the 26 sites (11.96 um) that the dense-layout work asks for with no margin: one grid step more in any push takes it to 27. It is one site under the kit's fah_1, which has two transistors more, and four sites over the 22 that the work aims at.

- Every TG mux joins its output in one column, so most gates have a strip crossing the channel on one side. A contact can move off its gate, away from the strip, only where a break or the cell edge lies beyond, because elsewhere it meets the next gate's poly. The placer does not choose device orientations, so a column whose n and p nets differ cannot be asked for where a crossing would cost width.
- A search over 467 device orders with 4 to 8 breaks, run once with the channel assignment while the previous order was chosen (two contact heights per channel, work limits of 8 and 20 units), routed none with fewer than six breaks, and every one of the 30 six-break orders that routed keeps module 1 as one run and modules 2 and 3 as one block, as this order does. In one four-break order, where module 1 and the AN and BN inverters form one run, the model has no assignment for the seven nets A, AN, BB, BN, CB, H and HN, and it has one as soon as any of A, AN, BB, H or HN is left out. The model has no dogleg through a column that holds no terminal of the net.
- Four breaks is the least for this netlist with every column on one gate net: a constraint model of the two rows' Euler paths, run once for this change and not kept, finds no order with three. In the 30 four-break orders it listed, module 1 forms one run with the BB and BN inverters and modules 2 and 3 form another. Six of those four-break orders, two five-break orders that keep modules 2 and 3 as one run, and two six-break orders with module 1 in one run with the BB and BN inverters have no channel assignment in the model as it stood before tall pads; each proof took under a minute. In all of them a column inside a run carries one net from the n row to the p row (BN, BB or CN), and every net that passes that column must take met1.
- With the earlier order the model's least sum is 12.12 um, with tall pads as well.

## Double height

The double-height sizing comes with the retargeting step.
