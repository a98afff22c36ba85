# abba-latch

abba-latch is a small library of MOS current-mode logic (CML) cells for the IHP SG13G2 process at 1.2 V, and a study that tells an optical-link team which D-latch to put in a clock path that is powered down between bursts. It is meant for designers who place these cells in a block with OpenROAD, and for the link team that reads the study.

Every cell is a LEF block on one template (15.12 um high, 0.48 um column grid), so cells abut in a row and share their VDD and VSS rails and the Metal2 bias tracks VBN, VBP and STBY. Differential signals are pairs named X and X_b, with CML levels (high at VDD, low at VDD less the swing). The design is described in the project's architecture document; doc/datasheet.md gives the cells' figures, doc/report.md the study, doc/corners.md the figures at the corners beyond CI, and doc/design_review.rst the review findings with the test or run that covers each.

## Cells

| Cell | Function | State |
|---|---|---|
| cml_bias | VBN from IREF (20 uA) for every tail, VBP for the PMOS loads by a replica loop | built |
| cml_buf_x1 | Y = A | built |
| cml_dlatch_r | Q = D while CLK is high, rppd loads | built |
| cml_dlatch_p | Q = D while CLK is high, PMOS loads on VBP | built |
| cml_dlatch_r_sleep | as cml_dlatch_r, tail cut with STBY high | built |
| cml_dlatch_p_sleep | as cml_dlatch_p, tail cut with STBY high | built |

The remaining cells of the architecture are listed in signoff/pending with the step that builds them.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every cell and view (netlists, layouts, LEF, extracted netlists, Liberty) and the abutment array cml_row, installs the LEF and Liberty into lef/ and lib/, and regenerates the report tables in doc/ |
| `make block` | places and routes the block cml_clockpath (block/cml_clockpath.v) with OpenROAD on block/flow.tcl and merges the cells' layouts into its GDS with KLayout, all under build/block/; `make` and `make test` run it too |
| `make test` | builds every view and the routed block under build/, runs `signoff run` on each configuration and prints signoff/pending, then runs the project's own tests on the sign-off run's bench folders |
| `make edge` | takes the input edge of characterisation again from the extracted cml_buf_x1 and rewrites signoff/edge.toml (committed, so a build does not run it) |
| `make corners` | runs every bench and spec row at the corners beyond CI (benches/corners.toml, through `signoff run --only spec`) and regenerates doc/corners.md, then the block's start from power-up at every crossing of supply and temperature at tt, ss and ff, judged 500 ns after the ramp, and at 125 C with typical and fast transistors 200 ns after it (benches/block_corners.toml) |
| `make montecarlo` | simulates the random offset of cml_dlatch_r's track pair with the kit's mismatch models at tt, 200 samples in 20 ngspice runs at fixed seeds (study/montecarlo.tcl, about four minutes), and regenerates its table in doc/report.md; CI does not run it |
| `make bands` | simulates CLK to Q of every latch with a capacitor added on Q, on Q_b or between them at tt and ss (benches/bands.toml, 52 runs in about six minutes on 2 cores), regenerates the band table in doc/datasheet.md with study/bands.tcl, and fails when a band differs from its row in signoff/abba_latch.toml; CI does not run it |

`make -j` spreads layouts, extractions and characterisation over the cores. Every step writes under build/.

Characterisation starts each setup, hold and pulse width search from the limit that the committed Liberty of its corner holds, and tries the neighbouring grid points until it has a working and a failing one. Where the verdicts rise once along the bracket, the limit it finds does not depend on that start, which only sets how many runs it takes. A cell or table that the committed Liberty lacks is bisected.

## Sign-off

The project is signed off with the `signoff` command (version 1.6c on this machine), which the project needs but does not contain. It judges DRC, LVS, extraction, LEF, originality, the Verilog and Liberty models against ngspice, the specification rows of signoff/abba_latch.toml and the rebuilt views. The load and wire-capacitance studies (study/loads.tcl and study/wirecap.tcl) run as benches of that configuration, with their rows loads_hand and wirecap_ratio. signoff/matching.toml signs off the study layout cml_dlatch_r_aabb beside cml_dlatch_r (DRC, LVS, extraction) and holds the gradient rows of the matching study. signoff/block.toml signs off the routed block cml_clockpath against its schematic xschem/cml_clockpath.sch (DRC, LVS, extraction, and the block bench's divide, wake-up and supply rows, its 1 and 2 GHz points at every crossing of supply and temperature at tt, ss and ff, and a start from power-up with the kit's mismatch) and cml_row (DRC, LVS, extraction), the array that layout/cml_row.py writes from the library's cell list with every ordered pair of cells side by side, each cell beside its mirror image, in a row and in a flipped row on its VDD rail; tests/abutment.test fails when a library cell or pair is missing from it. The `[routed]` entry of signoff/abba_latch.toml names the routed block's database and GDS, on which the command runs the kit's DRC and LVS. That check judges only the cells the block uses, so tests/block.test fails when a library cell is missing from block/cml_clockpath.v. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met or not built yet.

The locked part of the specification (kinds, kit, corners and the acceptance rows) is in signoff/abba_latch.limits.toml and signoff/matching.limits.toml. They are copies of the specification's lock and are never edited. The lock holds no limits for signoff/block.toml, whose kind, kit and corners are the project's own.

## Tools

| Tool | Version used | Note |
|---|---|---|
| signoff | 1.6c | required |
| Magic | 8.3.629 | layouts, extraction |
| Netgen | 1.5.321 | LVS, through signoff |
| xschem | 3.4.7 | the specification names 3.4; 3.4.7 is installed and used |
| ngspice | 45 | with the kit's OSDI models |
| KLayout | 0.30.8 | DRC through signoff, and the Python module for GDS post-processing |
| tclsh with tcllib | 8.6.16, tcllib 2.0 | characterisation, reports and tests |
| OpenROAD | 26Q2 | places and routes the block; the kit's technology LEF, tracks and layer map come from the installed flow's IHP platform (`$FLOW_HOME/platforms/ihp-sg13g2`) |
| Icarus Verilog | 13.0 | runs the sleep latches' Verilog models in the wake-up benches and their tests |
| Python | 3.11 or newer | tomllib reads the configuration; the klayout module writes cml_row, merges the routed block's GDS and post-processes GDS |

The PDK is IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2`, with the kit's Magic device generators, xschem symbols and ngspice models. .ci/run installs the Debian packages it uses where they are missing, calls `make test`, and ends with the count of test cases over every tcltest file that ran, as a line `N passed, N failed` (tests/count.tcl). A test file whose totals are missing or garbled fails the run.
