# Budgets

The plan set its budgets before any cell existed, with a guessed 2.3 s for one transient of a latch. These are the figures measured once cml_dlatch_r existed, each with the run that gave it. Times are on this machine (8 cores; the CI figures restrict the run to 2 cores with `taskset -c 0,1`).

## One transient of the extracted latch

One copy of the extracted cml_dlatch_r with its cml_bias fixture, a 2.3 ns transient with a 2 ps maximum step (the length of a delay run), took 1.55 s wall and 1.52 s of CPU on a quiet machine and up to 2.7 s under load. About 0.6 to 0.75 s of that is ngspice's start-up and operating point. The latch bench (5 ns, 1 ps step, with a cml_buf_x1 load) takes 7.3 to 8.2 s. Both are `ngspice -b` runs of the decks in build/char and build/benches, timed with `/usr/bin/time` on 2026-12-19. The budget of 5 s per transient holds for the characterisation runs.

## Characterisation per corner

| Cell | ngspice runs | CPU time | What the runs are |
|---|---|---|---|
| cml_bias | 2 | about 1.5 s | leakage, bias-pin capacitance |
| cml_buf_x1 | 7 | about 60 s | leakage, pin capacitance, bias pins, 4 timing decks of 9 copies |
| cml_dlatch_r | 29 | about 454 s | leakage, capacitances, 8 timing decks, setup and hold by six bisection steps each, pulse width |
| library | 38 | about 520 s | |

These come from `tclsh char/characterise.tcl signoff/abba_latch.toml CELL CORNER build/char` at tt and at ss, on 2026-12-19 (the two corners took the same time within a few seconds). Both CI corners need about 1,040 s of CPU, so 2 cores take about 9 minutes, and the two latch jobs, which run side by side, set the wall time. The plan expected about 35 runs per latch and corner and 15 minutes on 2 cores; the multi-copy decks keep the latch at 29 runs.

## Whole CI

`.ci/run` on a fresh clone of commit b98c476, with a copy of the specification beside it, an empty HOME and `taskset -c 0,1`, took 832 s (13 min 52 s) of wall time on 2 cores and 23 min 44 s of CPU, on 2026-12-19. Of that, the build of all views and the characterisation take about 9 minutes, the project's tests about 1 minute, and `signoff run` about 3 minutes (drc, logic, arcs and spec are the long checks). The plan's 60 minutes on 2 cores holds with margin; it will shrink as cells are added, since the latch's characterisation is the largest part and every latch variant adds about 8 minutes of CPU per corner.

## Five cells

The redrawn latch core, the divider bench and cml_dlatch_r_sleep raised the cost. On a fresh clone of commit 1ee5fc2 (`taskset -c 0,1`, empty HOME, 2026-12-20, with other jobs on the remaining cores), `.ci/run` took 3,464 s (57 min 44 s) on 2 cores and counted 352 passed, 0 failed. The characterisation took these times per corner, two jobs side by side on the 2 cores:

| Cell | tt | ss |
|---|---|---|
| cml_buf_x1 | 62 s | 63 s |
| cml_dlatch_r | 714 s | 671 s |
| cml_dlatch_p | 855 s | 820 s |
| cml_dlatch_r_sleep | 726 s | 687 s |

That is about 4,600 s, or 38 minutes on 2 cores, against the plan's 15. The first step of each bisection holds three trials for every point of the table (24 copies) and takes about a third of a latch's time. In `signoff run` the arcs took 695 s, the spec rows 751 s and logic 167 s.

In that run the own tests simulated every bench a second time beside the sign-off run. Since commit 62330ac the tests read the sign-off run's bench folders (`make adopt`), so each bench runs once in CI. The same CI on a fresh clone of commit aa37e86, on a machine whose other cores were mostly idle, took 3,032 s (50 min 32 s) on 2 cores for the same 352 passed, 0 failed. The views and the characterisation took most of it, and `signoff run` reported arcs in 423 s, spec in 487 s and logic in 88 s. A later run of the same code (commit 37dfe55, which changed only documents and signoff/pending) took 3,582 s (59 min 42 s) on the same 2 cores, so runs of one tree differ by about 9 minutes and CI now sits at its limit. The divider bench's first run took 4 min 35 s of wall time and 383 s of CPU on 2 cores, inside its budget line of 8 minutes.

A further latch variant adds about 1,400 s of CPU, or about 12 minutes on 2 cores, which the 60 minutes of the plan cannot hold. The next variant needs a cheaper characterisation first.

## Shared delay runs and bisection by middles

Two changes make the characterisation cheaper without changing a figure. The arcs whose related pin makes the same edge from the same state share one delay run, which measures every output they serve (D_rise_Q_rise_Q_b_fall holds D to Q rising and D to Q_b falling), so a latch has 4 timing runs and the buffer 2. Each bisection step tries only the middles; a point whose middles all worked or all failed has its original ends tried in one more run (setup_ends and so on), which none of the points below needed.

| Cell and corner | Before | After |
|---|---|---|
| cml_buf_x1 at tt | 7 runs, 94.9 s | 5 runs, 46.8 s |
| cml_dlatch_r at tt | 29 runs, 829.2 s | 25 runs, 485.0 s |
| cml_dlatch_p at ss | 29 runs, 1,016.4 s | 25 runs, 630.2 s |

These are `tclsh char/characterise.tcl` runs of commit 17d23d3 and of the changed tree on 2026-12-20, each job on 2 cores of its own (`taskset -c 2,3` or `4,5`) beside other jobs on the machine. Each pair gave the same .lib, and every measure of the shared runs equals that of the separate runs to the last digit printed. The first bisection step now holds 8 copies instead of 24, so its shared time step differs and its race measures moved by up to 1.5 mV. No verdict changed, but one came close: a hold trial of cml_dlatch_p at ss lay 0.33 mV inside its criterion and moved by 0.06 mV. A trial that near its criterion can turn over when the copies of its run change, and its limit then moves by one step.

## One run per point

Each point of a delay table and each trial of a bisection step is now a run of its own, with one copy of the cell. In a deck of several copies the PWL breakpoints of each copy force time steps on all of them: a setup step of 8 copies took 22.6 s against 1.85 s for its first copy alone, and a delay run of 9 copies 28.0 s against 2.1 s. The runs go up about sixfold and the time of a latch goes down by about a third.

| Cell and corner | Shared decks | One run per point |
|---|---|---|
| cml_buf_x1 at tt | 5 runs, 51.6 s | 21 runs, 40.1 s |
| cml_dlatch_r at tt | 25 runs, 432.2 s | 159 runs, 294.9 s |
| cml_dlatch_p at ss | 25 runs, 635.8 s | 159 runs, 403.5 s |

These are `tclsh char/characterise.tcl` runs of commit 9e23de1 and of the changed tree on 2026-12-20, each pair at the same time on cores of its own (`taskset -c 4,5` and `6,7`) beside other jobs on the machine. A second run of the changed tree for cml_dlatch_p at ss took 419.5 s and gave the same .lib.

The setup, hold and pulse width tables of cml_dlatch_r are unchanged. For cml_dlatch_p one setup entry (D falling, D slew 0.02 ns, CLK slew 0.12 ns) moved from 0.0425 to 0.0400 ns, one final bisection step: its trial at 0.040 ns lies on its criterion within the numerical scatter (least -1.28 mV in the shared deck, +1.50 mV alone, -1.73 mV and +0.66 mV alone with longest steps of 1 ps and 2 ps).

The delays moved by up to 0.07 ps for cml_dlatch_r and 0.26 ps for cml_dlatch_p, the slews by up to 0.27 ps and 0.55 ps. The shared decks were the more accurate ones, since the other copies' breakpoints made their steps shorter. Against the same decks with a longest step of 1 ps, at the four points of cml_dlatch_p at ss that moved most, the shared decks were within 0.08 ps, one copy with the longest step of 10 ps within 0.26 ps (delays) and 0.61 ps (slews), and one copy with 5 ps within 0.13 ps. A characterisation of cml_dlatch_p at ss with 5 ps took 474.3 s beside 419.5 s for 10 ps, and its delays lay within 0.11 ps of the shared decks'.

## Six cells and the matching configuration

With cml_dlatch_p_sleep, the row bench, the wake-up bench of cml_dlatch_p_sleep and the matching configuration, `.ci/run` on a fresh clone of commit 1cd4b80 (`taskset -c 0,1`, empty HOME, 2026-12-20) took 3,243 s (54 min 3 s) on 2 cores and counted 483 passed, 0 failed. It failed only the rebuilt check, because the study layout's LEF lay in build/lef; commit 3535232 writes none. The characterisation took 27 minutes (one run per point), `signoff run` of the library 19 minutes (arcs 979 s and spec 1,104 s side by side, logic 130 s), the matching configuration under a minute and the own tests 7 minutes.

| Cell | tt | ss |
|---|---|---|
| cml_buf_x1 | 34 s | 27 s |
| cml_dlatch_r | 312 s | 316 s |
| cml_dlatch_p | 375 s | 376 s |
| cml_dlatch_r_sleep | 329 s | 338 s |
| cml_dlatch_p_sleep | 405 s | 421 s |

The last of these jobs ran alone on one core for about five minutes, so the Makefile now starts the longest characterisations first. In the spec check the row bench is the largest part (about 230 s at tt and 390 s at ss and 125 C), and it runs at ss only at 125 C in CI.

With the longest characterisations first and no LEF for the study layout, `.ci/run` on a fresh clone of commit 3535232 (`taskset -c 2,3`, empty HOME, 2026-12-20) passed in 3,141 s (52 min 21 s) on 2 cores with 483 passed, 0 failed. Another CI run of the previous commit shared the machine for its first 16 minutes. The characterisation ended after 25 minutes, `signoff run` of the library reported arcs in 756 s and spec in 1,145 s, and the own tests took about 7 minutes.


## Cells that abut and cml_row

The edge rule widened four cells by a column or two, and signoff/block.toml signs off cml_row, the abutment array of 98 cells. `.ci/run` on a fresh clone of commit 74fc680 (`taskset -c 0,1`, empty HOME, 2026-12-20, nothing else running on the machine) passed in 2,715 s (45 min 15 s) on 2 cores with 521 passed, 0 failed. There the own tests ran one after another for about 6 minutes, and tests/figures.test alone took 223 s of it. Since commit 0b17c4f each test file and the independent bench are a make job of their own with their own log, so they share the 2 cores, and they took 182 s on them.

`.ci/run` on a fresh clone of commit 0b17c4f (`taskset -c 0,1`, empty HOME, 2026-12-20, nothing else running on the machine) passed in 2,508 s (41 min 48 s) on 2 cores with 521 passed, 0 failed. `signoff run` of the library reported arcs in 706 s, spec in 1,006 s and logic in 162 s, against 593 s, 998 s and 116 s in the run of 74fc680. Writing cml_row and its schematic takes about a second. The block configuration's checks ran side by side:

| Check of signoff/block.toml | Time |
|---|---|
| drc | 75 s |
| lvs | 57 s |
| pex | 57 s |
| spec (the extraction and benches/tracks.tcl) | 61 s |
| faults (edge_tie_inset, the cells and cml_row rebuilt and its DRC run) | 52 s |

Their times add up to 302 s, so on 2 cores the configuration takes about 2.5 minutes, inside its budget line of 4 minutes.

A third run, of commit 61b1ada (which changed only how tests/abutment.test writes its cases and a Makefile target list), under the same conditions passed in 2,909 s (48 min 29 s) with 521 passed, 0 failed: arcs 744 s, spec 1,094 s and logic 138 s, and every other part slower too. Runs of nearly the same tree thus differ by about 7 minutes, and one of the three ran past the 45 minutes the project keeps to. The saving of at least 15 minutes in step 4 is what gives CI its margin back.

## The routed block

`make block` places and routes cml_clockpath and merges its GDS in about 6 s of one core: OpenROAD takes about 5 s (its detailed router about 1 s) and the KLayout merge under half a second (`time make block` on the tree of commit 03fd4d1, 2026-12-21, with nothing else running). The routed check of `signoff run` adds the kit's DRC and LVS of the block, 50 s and 36 s in the two CI runs below, and tests/block.test runs OpenROAD three more times (one LEF missing, a latch off its site, a route cut short), a few seconds each.

| Commit | What changed | `.ci/run` on 2 cores | Tests |
|---|---|---|---|
| 03fd4d1 | the routed block, `[routed]` and tests/block.test | 3,029 s (50 min 29 s) | 554 passed, 0 failed |
| 47aefb8 | characterisation decks read only the model files their netlists use | 3,173 s (52 min 53 s) | 554 passed, 0 failed |

Both are fresh clones beside a copy of the specification, with an empty HOME and `taskset -c 0,1`, and nothing else running on the machine (2026-12-21). In the run of 47aefb8 the views and characterisation took 1,506 s, `signoff run` of the library 1,154 s (arcs 626 s, spec 1,075 s, logic 152 s, routed 36 s), the matching configuration 31 s, the block configuration 183 s and the own tests about 5 minutes. In that of 03fd4d1 the same parts took 1,421 s, 1,180 s, 26 s, 161 s and 4 minutes.

Reading only the model files in use leaves both Liberty files byte for byte the same and took a hold trial of cml_dlatch_p at ss from 2.74 s to 2.22 s (the mean of five `ngspice -b` runs of one deck). In CI it did not show: the characterisation took 1,506 s against 1,421 s, with cml_dlatch_p_sleep faster and cml_dlatch_p slower than before, so the machine's own spread hides it. CI is now over the 45 minutes that the project keeps to, though under the 60 allowed. Most of the characterisation is the setup, hold and pulse width bisections (120 of a latch's 159 runs at about 2.5 s each, of which about 1 s is the start and the operating point), not the delay runs, which the plan expected to be the largest part. The saving of step 4 has to come from there.

## The block's own sign-off and its bench

signoff/block.toml now holds the routed block beside cml_row, with the block bench and the fault block_feedback_uncrossed. The block bench runs four divide points and one wake-up run at each of tt and ss. With 40 time steps in an input period its two corners took 3 min 17 s side by side (`signoff sim signoff/block.toml clockpath`, 2026-12-21, other cores idle); with 20 they took 96 s at tt alone, for the same verdicts.

Since commit 3328801, `make signoff` runs the three configurations side by side (two at a time under `make -j2`), so that one fills the core that the end of another's spec check leaves idle. `.ci/run` on a fresh clone of that commit (`taskset -c 0,1`, empty HOME, 2026-12-21, nothing else running on the machine) passed in 2,909 s (48 min 29 s) on 2 cores with 576 passed, 0 failed. The views and characterisation took 1,278 s. The matching configuration then ended at 1,353 s and the block configuration at 1,921 s, while the library's ran to 2,691 s. The own tests took the remaining 218 s. Run side by side, each check reports a longer time of its own: the library's arcs 1,226 s and spec 1,360 s; the block configuration's lvs 136 s, drc 186 s, spec 358 s and faults 206 s.

| Part of `.ci/run` of 3328801 | Wall time on 2 cores |
|---|---|
| views and characterisation | 1,278 s |
| the three `signoff run`, side by side | 1,413 s |
| own tests | 218 s |

Against the run of 47aefb8 (3,173 s, without the block's own sign-off), the block bench and the block's LVS, extraction and fault cost less than running the configurations side by side saved.

A further run, of commit 80aaf5a (four test cases more in tests/char.test), under the same conditions passed in 2,636 s (43 min 56 s) with 580 passed, 0 failed: views 1,169 s, the three sign-off runs until 2,431 s, and the own tests 205 s. It is the only one of the four runs of this day under the 45 minutes. The spread of a few minutes between runs of nearly the same tree remains, so CI has no margin yet, and step 4 must find its saving.


## Constraint searches from the committed limits

The setup, hold and pulse width searches made 120 of a latch's 159 runs at each corner, six bisection steps for each of the 20 points. Each search now starts from the limit that the committed Liberty of its corner holds for that point. It tries that grid point and the one below it, and where the limit has not moved, these two runs prove it. A limit that has moved is found by trying grid points at strides of 1, 2, 4 and so on away from the start until one works and one fails, and then halving between them. A cell or table that the committed Liberty lacks is bisected as before. Where the verdicts rise once along the bracket, both searches end on the same grid point, and tests/char.test holds the seeded search to the bisection's limit for every start on the bracket and for limits at both ends and in between.

| Cell | Runs per corner, bisected | Seeded | tt, bisected | tt, seeded | ss, bisected | ss, seeded |
|---|---|---|---|---|---|---|
| cml_bias | 2 | 2 | 2.7 s | 3.9 s | 3.3 s | 3.5 s |
| cml_buf_x1 | 21 | 21 | 32.8 s | 45.5 s | 30.2 s | 41.6 s |
| cml_dlatch_r | 159 | 79 | 338.1 s | 103.8 s | 351.8 s | 106.0 s |
| cml_dlatch_p | 159 | 79 | 388.3 s | 127.2 s | 402.7 s | 128.1 s |
| cml_dlatch_r_sleep | 159 | 79 | 345.1 s | 114.1 s | 349.5 s | 109.5 s |
| cml_dlatch_p_sleep | 159 | 79 and 81 | 437.2 s | 162.4 s | 485.4 s | 169.0 s |

Over both corners the library's characterisation went from 1,318 runs and 3,167 s of job time to 680 runs and 1,115 s. The bisected columns are the `make -j8 views` of tree f3a372d on 2026-12-21 (eight jobs on the eight cores). The seeded columns are `tclsh char/characterise.tcl` of every cell and corner on the changed tree, each job on one core of its own (`taskset -c`), twelve jobs on eight cores, on the same day; the buffer and the bias cell shared their cores with a latch job, which is why they took longer. The seeded runs gave every Liberty figure of the bisected runs to the last digit printed. Only the comment that says how a limit lies in its bracket changed. In cml_dlatch_p_sleep at ss one value of the pulse width lies a grid step below the other, while the Liberty holds only the wider, so its search takes two runs more.

`make edge` took the input edge again from the extracted cml_buf_x1 (tree f3a372d-dirty, 31 s). The table is the same as the committed one to the last digit, so the Liberty files did not change by it.

## CI with the seeded searches, the studies and the bands

`.ci/run` on a fresh clone of commit 67fae4c, which has the seeded searches, both studies, the three faults and the bands (`taskset -c 0,1`, empty HOME, 2026-12-21, nothing else running on the machine), passed in 2,060 s (34 min 20 s) on 2 cores with 711 passed, 0 failed.

| Part of `.ci/run` | 80aaf5a | 67fae4c |
|---|---|---|
| views and characterisation | 1,169 s | 555 s |
| the three `signoff run`, side by side | 1,262 s | 1,293 s |
| own tests | 205 s | 212 s |
| whole | 2,636 s | 2,060 s |

The views and characterisation took 614 s less. The sign-off runs took 31 s more, with the two studies and the three faults, and the own tests 7 s more, with three more test files. Against the run of 80aaf5a that is 576 s, or 9.6 minutes, less, short of the 15 minutes that step 4 asked for. The earlier runs of nearly the same tree took 2,909 to 3,173 s (3328801, 03fd4d1, 47aefb8), which would make the saving 14 to 19 minutes, but the run of 80aaf5a is the one just before this change. This machine is a virtual one, and the same ngspice deck takes from 1.35 to 2.0 s of CPU from one run to the next, so we compare the characterisation by its runs and job time above rather than by one CI run.

A record of the idle time of both cores every 10 s showed them busy throughout the sign-off runs, except for about 90 s at their end, where one core waited for the library's last checks. In the own tests one core was idle for the last 90 s while tests/figures.test ran alone. That file took 200 s, of which 74 s and 70 s went to latch-wrdata and clk-q-wrdata, which reran the same latch decks with different wrdata columns. Since commit 30f58f2 both tests read one rerun of each deck in tests/latch_runs.test, a file of their own, and tests/figures.test keeps the other comparisons. On a quiet machine the two files took 44 s and 76 s, where figures.test took 250 s before.

A run of commit 30f58f2, under the same conditions, passed in 2,379 s (39 min 39 s) with 711 passed, 0 failed: views 631 s, the sign-off runs until 2,205 s, and the own tests 174 s, where tests/latch_runs.test ended last. Its sign-off runs took 1,574 s against 1,293 s for the same checks in the run of 67fae4c, and its views 631 s against 555 s, so this machine's speed moved by up to a fifth between two runs an hour apart. Against the four quiet runs of the same day before the change (2,636 to 3,173 s), the two runs after it are 4 to 19 minutes shorter, by which pair is taken. The measured saving of the change itself is the job time of the characterisation above, 2,052 s, or about 17 minutes on 2 cores, and 70 s of CPU in the own tests. The 15 minutes of step 4 are not shown by one CI run against the run just before, and signoff/pending lists that as plan:budget:ci_saving.

A run of commit 3e92d2c, which makes the centroid and wire studies share one Magic step and the load study share the benches' run step, under the same conditions passed in 1,801 s (30 min 1 s) with 711 passed, 0 failed: views 539 s, the sign-off runs until 1,670 s, and the own tests 131 s, where tests/latch_runs.test ended last. That is 835 s, or 13.9 minutes, less than the run of 80aaf5a.

| Part of `.ci/run` | 80aaf5a | 67fae4c | 30f58f2 | 3e92d2c |
|---|---|---|---|---|
| views and characterisation | 1,169 s | 555 s | 631 s | 539 s |
| the three `signoff run`, side by side | 1,262 s | 1,293 s | 1,574 s | 1,131 s |
| own tests | 205 s | 212 s | 174 s | 131 s |
| whole | 2,636 s | 2,060 s | 2,379 s | 1,801 s |

A run of commit 4bce091, which only makes the benches share one figure printer, under the same conditions passed in 2,290 s (38 min 10 s) with 711 passed, 0 failed: views 586 s, the sign-off runs until 2,107 s, and the own tests 183 s.

| Study or fault | Time in `.ci/run` of 67fae4c |
|---|---|
| loads bench (study/loads.tcl), tt | 4 s |
| wirecap bench (study/wirecap.tcl), tt | 8 s |
| fault load_past_lvs_tolerance (GDS of cml_dlatch_r, lvs) | 5 s |
| fault d_swap_subcircuit_line (netlist of cml_dlatch_r, lvs) | 4 s |
| fault output_wire_doubled (GDS of cml_dlatch_r, extraction, latch bench at tt) | 14 s |
| tests/loads.test, tests/wirecap.test, tests/bands.test | a few seconds each |

These are the spans of their run folders, with the other checks running beside them. `make bands`, which is not in CI, took 6 min 17 s on 2 cores (52 ngspice runs). `make corners` took 412 s for its spec check on 8 cores.

## Start-up and crossing benches

The repair of the hot latches added three kinds of runs to CI: the startup bench (both dividers from a supply ramp, 216 ns at 1 GHz) at tt and ss at -40 C and 125 C, the block's 1 and 2 GHz points at twelve crossings of supply and temperature, and the block from a supply ramp (214 ns at 2 GHz) in two mismatch samples at tt and ss. `.ci/run` of commit 9164a09, on a fresh clone beside a copy of the specification with HOME=$(mktemp -d), `taskset -c 0,1` and nothing else running, passed in 890 s (14 min 50 s) with 718 passed, 0 failed. In that run the spec check took 595 s for signoff/abba_latch.toml and 344 s for signoff/block.toml, beside the other checks.

| Bench | Runs in CI | Span of one run folder in `.ci/run` of 9164a09 |
|---|---|---|
| startup (signoff/abba_latch.toml) | 4 | 68 to 124 s |
| clockpath_crossings (signoff/block.toml) | 12 | 14 to 17 s |
| clockpath_powerup (signoff/block.toml) | 4 | 67 to 83 s |

These spans overlap with the other checks, as in the table above. The same machine ran the same kind of CI in 1,801 to 2,290 s earlier on 2026-12-21, and the platform's CI of 98e8e02 reported 920 s, so the machine's speed has moved by a factor of two within the day. No run of a tree without these benches was repeated at today's speed, so their share of the 890 s is known only from the spans above.


## Power-up judged late

The block's starts from power-up judged 500 ns after the ramp run in `make corners` only. In `signoff run benches/block_corners.toml --only spec` on tree c6047ca-dirty (2026-12-22, on 8 cores shared with a sign-off run of the library), each of the 32 run folders of clockpath_powerup_late took 272 to 511 s, and the spec check 1,973 s.

The second stage buffer adds one cml_buf_x1 to every block run of CI. `.ci/run` of commit 508aa37, on a fresh clone beside a copy of the specification, with an empty HOME, `taskset -c 0,1` and nothing else running (2026-12-22), passed in 2,520 s (42 min) with 722 passed, 0 failed. Its arcs took 1,312 s, the library's spec check 1,700 s and the block's 1,056 s. The same CI of commit 591994e, which changes only this file, passed in 2,820 s (47 min) with the same count, its arcs taking 1,414 s. The run of deea069 the day before took 868 s, so the machine's speed has moved by a factor of about three. At this speed CI lies about at the 45 minutes that the project keeps to, one run inside and one 2 minutes past, and under the 60 allowed.
