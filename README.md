# Ubmorph

Ubmorph is a Python tool and standard-cell library for SKY130. Each cell is written once as a device list with a relative placement (cells/BASE.toml), and the tool places, routes and compacts it against the rule table (rules/sky130.toml) and writes GDS, LEF, CDL and a Verilog model. The layout is never hand drawn, and the CDL comes from the device list alone.

We build two libraries from the same sources. ubm_sh uses a single-height template of 2.72 um on the kit's unithd site, so its cells abut sky130_fd_sc_hd. ubm_dh uses a double-height template of 5.44 um (VGND, VPWR, VGND) on our own ubm_dh site, into which a retargeter will move every single-height cell. The cells built so far are listed below.

| library | cells |
|---|---|
| ubm_sh | the full adder ubm_sh__fa_cx_1 (doc/cells/fa_cx.md), the tap ubm_sh__tap_1, the fillers ubm_sh__fill_1, fill_2, fill_4 and fill_8 |
| ubm_dh | the tap ubm_dh__tap_1 (a p-tap at each VGND rail and one n-tap across the middle n-well), the fillers ubm_dh__fill_1 to fill_8, and the site LEF lef/ubm_dh_site.lef, read after the kit's technology LEF |

The ubm_dh logic cells come with the retargeter. The cells are checked at tt_025C_1v80 and ss_100C_1v60 only, with inputs driven to the rails by static CMOS cells.

## Prerequisites

| tool | use |
|---|---|
| python3.11 with venv | the ubmorph package and its tests |
| make, patch | the build, and the planted faults that signoff applies |
| iverilog, yosys | signoff's checks of the Verilog models and Liberty |
| openroad | the pin-access check (pin access and detailed routing of every logic cell beside kit cells) |
| signoff | the project's sign-off, with Magic, Netgen, KLayout and ngspice under it |
| sky130A | the kit, under $PDK_ROOT |

`signoff` is a tool that the project needs but does not install. It is on PATH on the project's machines, as are the kit, OpenROAD and the other EDA tools. `make` installs gdstk, networkx, OR-Tools and pytest from PyPI into .venv. OR-Tools is pinned (9.15.6755) because the channel assignment's answer is repeatable only within one release.

The sign-off limits (signoff/ubmorph.limits.toml) are locked. The locked copy lives in the shared folder beside the project (../shared/lock), and `signoff run` compares our copy with it as its first check. When the lock changes, copy it in with `rsync -rl --exclude pending ../shared/lock/ .` from the project root.

## Setting up and running

On a fresh machine, two commands do everything:

```sh
make          # creates .venv and builds every cell and view into build/
make check    # unit tests, rebuild, our kit-rule and pin-access checks, then signoff run signoff/ubmorph.toml
```

On this machine (8 cores), in the CI run of a fresh clone with an empty HOME at the commit that sized the B path of fa_cx_1, `make` took about 102 s (44 s to create .venv and 58 s to build) and `make check` 381 s. Most of the build is the channel assignment of fa_cx_1, which solves for about 50 s on one thread. The build prints one line when a solve starts (cell, nets, model size) and one when it ends (status, seconds, core-seconds), and afterwards reads the solution from ~/.cache/ubmorph (or $UBMORPH_CACHE), so later builds take seconds. `make check` prints the time of each of its parts.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. Today `make check` ends with `SIGNOFF OPEN` and exit status 0. This is the expected result while the library is incomplete: every check that fails has a row in signoff/pending with the reason it is still open, and that file also holds a `library:` row for every cell, study and fault of the plan that is not built yet. CI prints the file at the end of every run. A failing check without a row gives `SIGNOFF FAIL` and exit status 1.

The tool runs from the venv, from the project root:

```sh
.venv/bin/python -m ubmorph build fa_cx_1              # one cell, ubm_sh, into build/
.venv/bin/python -m ubmorph build tap_1 --templates dh # one cell, ubm_dh
.venv/bin/python -m ubmorph build fa_cx_1 --explain    # with the reasons for its width
.venv/bin/python -m ubmorph kitrules build/gds/*.gds   # the kit rules that signoff's decks do not code
.venv/bin/python -m ubmorph pinaccess build/lef/*.lef  # OpenROAD's pin access on every logic cell
.venv/bin/python -m ubmorph views                      # copy built LEF, CDL and Verilog into lef/, cdl/, verilog/
```

`ubmorph build` also takes the path of a source instead of a base name. A layout that cannot be built stops the build with one line that names the cell, the stage (place, route or compaction) and the cause, with exit status 1, and the cell's old views in build/ are removed.

## Build outputs and committed views

Everything generated goes to build/ and is never committed: build/gds/, build/lef/, build/cdl/ and build/verilog/ from `make build`, and signoff's reports under build/signoff/ubmorph/ (report.json and each tool's log).

The committed views in lef/, cdl/ and verilog/ (and the site LEF lef/ubm_dh_site.lef) must equal a rebuild, which signoff's rebuilt check enforces. `make build` does not touch them. After a change to a source, the rule table or the generator, `make views` rebuilds and copies the new LEF, CDL and Verilog over the committed ones, to be committed with the change.

## Kit rules checked by the project

Two kit rules are not coded, as written, by the decks that signoff runs, so `make check` runs our own check (`ubmorph kitrules`) on every built GDS before signoff and fails on any finding.

| rule | what it asks | why we check it |
|---|---|---|
| licon.9 | every poly contact 0.11 um from psdm | the KLayout deck does not code it, and Magic checks poly contact to p diffusion instead |
| licon.15 | npc encloses every poly contact by 0.1 um | the KLayout deck does not code it, and Magic did not flag an enclosure of 0.095 um |

doc/sources.md says more about both.

## Channel assignment

The channel of a logic cell is routed by one constraint model (ubmorph/layout/assign.py, solved with OR-Tools CP-SAT). Every net picks how it splits into trunks, every trunk a track and a layer, every met1 trunk a via on each branch (with a wide or a tall pad) or a drop to a via on the terminal's own strip or pad, and every poly contact a height and a place on or beside its gate. Shapes of different nets in one column must keep their spacing, and the model takes the choice with the least sum of the pushes that shapes in neighbouring columns would give the compactor. Among choices of equal width it keeps apart the nets that a cell source lists as switching in opposite directions (`[routing] opposite`, such as an inverter's input and output): two trunks of such a pair on tracks no more than one met1 pitch (0.34 um) apart, on either layer, cost the length over which they run side by side. Then it takes the fewest met1 trunks, drops and contacts off centre. `--explain` lists the opposite nets that still run side by side. The solve runs on one thread with a fixed seed and a fixed amount of solver work, so it gives the same answer on every run of the same OR-Tools release. A solution is kept by the hash of the model, so only a changed cell is solved again. fa_cx_1's solve ends with a proof that no assignment in the model is narrower.

To see why a cell has its width, `--explain` prints the chain of rules along the critical path of the compaction, and for each gap between columns that the routing widens, the push and the pair of shapes that causes most of it.

## Pins and pin access

A block router reaches an li1 pin only through an up-via, the kit's L1M1_PR with its 0.29 by 0.23 um met1 pad, and OpenROAD keeps such a via only where the pad lies inside the cell and a met1 stub can leave it east or west along its track. The cells are drawn for that:

- The LEF PIN of a signal port holds every li1 and met1 shape of its net, and OBS holds the rest of the cell's li1 and met1.
- The cell's met1 tracks are the block's (y = 0.17 + 0.34k: 0.51 to 2.21 um in ubm_sh, and the mirror in the upper half of ubm_dh), so a trunk in the cell and a wire in the block share tracks in every flip.
- The channel assignment keeps at least two landings free on every signal pin (`landings` under `[pins]` in the rule table). A landing is the via pad and its stub on one of the pin's tracks over the pin's own li1, which grows along its column to the track where it must. Other metal keeps m1.2 from it, landings of different pins included, and the compactor holds it open as a keep-out that is never drawn. The landing box is in the rule table (landing.pad_x, landing.pad_y, landing.stub), and `--explain` lists the landings and the width the cell would take without their keep-outs.

`ubmorph pinaccess` checks the result with OpenROAD. It reads the kit's technology and cell LEFs and ours, places each logic cell between kit buffers in all four orientations (N and FN in an N row, FS and S in an FS row), connects every signal pin to a buffer, and runs pin access and detailed routing with `set_routing_layers -signal met1-met5`, as the kit's flows set it. It prints the access points of every pin and fails, naming the cell and pin, on DRT-0073, DRT-0085, any routing violation, or a pin with fewer than two access points. Its runs go to build/pinaccess/. `make check` runs it before signoff.

## Benches

The adder bench (benches/adder56_sh.sp) puts ubm_sh__fa_cx_1 and the kit's fa_1 in one deck by the method of the lead paper, Section 4, and signoff runs it at both corners on the extracted netlists as the [[bench]] adder56_sh. The deck is written by `python -m ubmorph.study.adder deck sh` and must equal that output, which a unit test checks, and CI checks it once more from a plain (not editable) install of the package. After each run `python -m ubmorph.study.adder analyse` reads the waveforms and prints the delay, settling time, power, PDP, largest pulse on a steady output and wrong settled outputs of each adder, their ratios to fa_1 (the pulse too), and the run's own time (sim_seconds). While working, `signoff sim signoff/ubmorph.toml adder56_sh` prints them without a whole sign-off. doc/cells/fa_cx.md gives the figures.

## Layout of the tree

| folder | contains |
|---|---|
| rules/ | sky130.toml, the rule table with both templates |
| cells/ | the single-height cell sources |
| ubmorph/ | the Python package (source reader, layout, writers, command line, the kit-rule and pin-access checks, and ubmorph/study for the benches' analysis) |
| benches/ | the generated bench decks |
| lef/, cdl/, verilog/ | the committed views, named by full cell name |
| signoff/ | ubmorph.toml, the locked ubmorph.limits.toml, and pending |
| doc/ | cell notes, the source format and the design review |
| tests/ | pytest, with tests/cases (our own inputs), tests/fixtures (files from elsewhere, none so far) and tests/faults (planted patches) |
