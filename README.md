# Ubmorph

Ubmorph is a Python tool and standard-cell library for SKY130. Each cell is written once as a device list with a relative placement (cells/BASE.toml), and the tool places, routes and compacts it against the rule table (rules/sky130.toml) and writes GDS, LEF, CDL and a Verilog model. The layout is never hand drawn, and the CDL comes from the device list alone.

We build two libraries from the same sources. ubm_sh uses a single-height template of 2.72 um on the kit's unithd site, so its cells abut sky130_fd_sc_hd. ubm_dh will use a double-height template of 5.44 um (VGND, VPWR, VGND) on our own ubm_dh site, into which a retargeter moves every single-height cell. The cells built so far in ubm_sh are the full adder ubm_sh__fa_cx_1 (doc/cells/fa_cx.md), the tap ubm_sh__tap_1 and the fillers ubm_sh__fill_1, ubm_sh__fill_2, ubm_sh__fill_4 and ubm_sh__fill_8. In ubm_dh the tap ubm_dh__tap_1 (a p-tap at each VGND rail and one n-tap across the middle n-well) and the four fillers are built, and `make build` writes lef/ubm_dh_site.lef, the site LEF to read after the kit's technology LEF. The ubm_dh logic cells come with the retargeter.

## Setting up and running

On a fresh machine, two commands are needed:

```sh
make          # creates .venv (gdstk, networkx, ortools, pytest from PyPI) and builds every cell and view into build/
make check    # unit tests, rebuild, our licon.9 check, then signoff run signoff/ubmorph.toml, whole
```

`signoff` is a tool that the project needs but does not install. It is on PATH on the project's machines. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every check that failed has a row in signoff/pending, together with the reason it is still open.

| tool | use |
|---|---|
| python3.11 | the ubmorph package and its tests |
| make, patch | the build, and the planted faults that signoff applies |
| iverilog, yosys | signoff's checks of the Verilog models and Liberty |
| signoff | sign-off, with Magic, Netgen, KLayout and ngspice under it |
| sky130A | the kit, under $PDK_ROOT |

The kit's licon.9 keeps every poly contact 0.11 um from psdm, and neither of signoff's decks checks it as written, so `make check` runs our own check first (`python -m ubmorph licon9 build/gds/*.gds`). It lists every poly contact that overlaps psdm or comes closer than 0.11 um, and fails on any.

A layout that cannot be built stops `ubmorph build` with one line that names the cell, the stage (place, route or compaction) and the cause, exit status 1, and the cell's old views in build/ removed. `ubmorph build` also takes the path of a source instead of a base name.

The channel of a logic cell is routed by one constraint model (ubmorph/layout/assign.py, solved with OR-Tools CP-SAT). Every net picks how it splits into trunks, every trunk a track and a layer, every met1 trunk a via on each branch (with a wide or a tall pad) or a drop to a via on the terminal's own strip or pad, and every poly contact a height and a place on or beside its gate. Shapes of different nets in one column must keep their spacing, and the model takes the choice with the least sum of the pushes that shapes in neighbouring columns would give the compactor, then the fewest met1 trunks, drops and contacts off centre. The solve runs on one thread with a fixed seed and a fixed amount of solver work, so it gives the same answer on every run of the same OR-Tools release, which pyproject.toml pins. A solution is kept under ~/.cache/ubmorph (or $UBMORPH_CACHE) by the hash of the model, so only a changed cell is solved again. fa_cx_1 takes about two minutes on its first build, and its solve ends with a proof that no assignment in the model is narrower.

The committed views in lef/, cdl/ and verilog/ must equal a rebuild, which signoff's rebuilt check enforces. After a change to a source, the rule table or the generator, `make views` rebuilds and copies the new LEF, CDL and Verilog into those folders. To see why a cell has its width, `python -m ubmorph build CELL --explain` prints the chain of rules along the critical path of the compaction, and for each gap between columns that the routing widens, the push and the pair of shapes that causes most of it (for example `.venv/bin/python -m ubmorph build fa_cx_1 --explain`).

## Benches

The adder bench (benches/adder56_sh.sp) puts ubm_sh__fa_cx_1 and the kit's fa_1 in one deck by the method of the lead paper, Section 4, and signoff runs it at both corners on the extracted netlists as the [[bench]] adder56_sh. The deck is written by `python -m ubmorph.study.adder deck sh` and must equal that output, which a unit test checks. After each run `python -m ubmorph.study.adder analyse` reads the waveforms and prints the delay, settling time, power, PDP, largest pulse on a steady output and wrong settled outputs of each adder, their ratios to fa_1, and the run's own time (sim_seconds). While working, `signoff sim signoff/ubmorph.toml adder56_sh` prints them without a whole sign-off. doc/cells/fa_cx.md gives the figures.

## Layout

| folder | contains |
|---|---|
| rules/ | sky130.toml, the rule table with both templates |
| cells/ | the single-height cell sources |
| ubmorph/ | the Python package (source reader, layout, writers, command line, and ubmorph/study for the benches' analysis) |
| benches/ | the generated bench decks |
| lef/, cdl/, verilog/ | the committed views, named by full cell name |
| signoff/ | ubmorph.toml, the locked ubmorph.limits.toml, and pending |
| doc/ | cell notes, the source format and the design review |
| tests/ | pytest, with tests/cases (our own inputs), tests/fixtures (files from elsewhere, none so far) and tests/faults (planted patches) |

build/ holds everything that is generated (GDS, the rebuilt views and signoff's reports) and is never committed.
