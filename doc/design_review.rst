Design review
=============

The plan was reviewed twice before the cells were built. The first review hunted ordinary operation, limits and mode changes, and budgets, with schematic-level runs on the kit's models. The second review worked cases from the plan by reading only. This table takes each finding or case once, with the case that failed, its severity, what we changed (or why nothing), and the test, row or run that now covers it. Where the part is not built yet, the step of the order of work that builds it is named, and signoff/pending holds the row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Narrow pairs (2 um) at 200 uA lose the stored state in hold; the off clock device carries 14 to 27% of the tail.
     - high
     - Every pair runs at low overdrive: 8 um pairs of four 2 um fingers, in cml_buf_x1 and in all three pairs of cml_dlatch_r.
     - Latch bench rows latch_hold_margin_tt and _ss, latch_tail_vds_tt and _ss, latch_clock_vds_tt and _ss. The extracted latch holds 0.970 of its tracked differential at tt, 0.989 at ss and -40 C and 0.933 at ss and 125 C; its clock pair has 0.070 V or more across it.
   * - 2
     - The hold loop gain of a 2 um hold pair is about 1, so the held swing decays at ss.
     - high
     - The same wide pairs; the hold-margin row catches a weak hold pair.
     - latch_hold_margin_tt (at least 0.95) and latch_hold_margin_ss (at least 0.9 at -40 C and 125 C); tests/figures.test recomputes the margin from a second run's waveforms.
   * - 3
     - ss at 125 C is not the worst headroom corner; ss at -40 C left 0.131 V across the tail.
     - high
     - Headroom and hold rows run at ss at both -40 C and 125 C in CI through the ``at`` key.
     - The latch's ss rows run at -40 C and 125 C. At ss and -40 C the latch tail has 0.259 V across it, the least of the three runs (latch_tail_vds_ss, at least 0.2 V).
   * - 4
     - A PMOS load with its gate at VSS swings from 191 mV to 574 mV over the corners.
     - high
     - cml_dlatch_p takes its load gates from VBP, set by a replica loop in cml_bias: two fingers of the PMOS load against five rppd loads in series, both at a fifth of a tail's current over a copy of a latch's data and clock devices, an amplifier and a follower. VBP runs on its Metal2 track through every cell.
     - Rows bias_vbp, bias_vbp_match (replica drain within 10 mV of the rppd reference), bias_vbp_settle_light and _heavy and bias_vbp_ripple_light and _heavy (the IREF step settles without sustained ringing, also with 2 pF more on VBP); the latch_p rows at tt and ss. tests/figures.test opens the loop on the schematic netlist and holds its phase margin at 45 degrees or more, and compares the two latches' swings within 3%. The swings at every corner are in doc/corners.md.
   * - 5
     - The master's drain sat at 0.57 V and the tail at 0.32 V, so the tail gave 182 uA, not 200 uA.
     - medium
     - Mirror units of 4/0.5 um, and a replica of one data and one clock device at a tenth of their width holds the master's drain at a latch tail's voltage. A source follower drives VBN.
     - Rows bias_tail, buffer_tail and latch_tail_tt and _ss: the latch tail carries 202 to 203 uA at tt and at ss at both temperatures, the buffer's 211 uA because its tail sees more VDS than a latch's. tests/figures.test compares each with IREF times the unit ratio.
   * - 6
     - Sixteen sleep latches waking at once pull VBN from 0.57 V to 0.42 V and cut a neighbour's tail from 231 uA to 65 uA.
     - high
     - Local VBN decoupling in each sleep cell, and the follower in cml_bias recharges the line. The follower loop is compensated for 35 pF on VBN.
     - Rows bias_step_light and bias_step_heavy (no overshoot with 35 pF more on VBN). The row wake-up bench comes in step 4 (pending: plan:row:row_wakeup).
   * - 7
     - Full setup and hold tables would take 52 minutes on 2 cores.
     - high
     - One deck per table holds every point as its own copy; 2 by 2 constraint tables; six bisection steps.
     - char/ builds one deck per table and finds setup, hold and pulse width in six bisection steps: 29 runs and about 454 s of CPU per corner for the latch, 38 runs and 520 s for the library. A clean-clone CI took 832 s on 2 cores (doc/budget.md). Since then each point is a run of its own, and each search starts from the limit of the committed Liberty, which takes a latch from 159 to 79 runs per corner for the same tables.
   * - 8
     - An area-only wire-capacitance estimate is 5 to 20 times low and cannot catch a factor of 2.
     - medium
     - The estimate adds the perimeter terms of Metal1 and Metal2, judged within 30%.
     - study/wirecap.tcl (wirecap bench and row wirecap_ratio; tests/wirecap.test holds a net doubled and halved). Every one of the twelve output and tail nets lies 1.54 to 2.08 times its estimate, because the estimate has no term for coupling to the neighbouring nets of the dense latches. The row is open in signoff/pending (abba_latch:spec:wirecap_ratio), and doc/report.md notes that at this ratio the row does not guard the extraction against a factor of 2.
   * - 9
     - Doubling the output wire moves CLK to Q by about 2.5%, inside one band over both corners.
     - medium
     - A band per corner; a fault that stays inside its band is a listed miss.
     - Each CLK-to-Q row has a band per CI corner: the clean delay widened by the change that 30% more or less extracted wire capacitance on Q and Q_b makes at the measured sensitivities (doc/datasheet.md, CLK-to-Q bands). The fault output_wire_doubled moves cml_dlatch_r from 85.94 to 87.88 ps at tt, inside its band of 83.1 to 88.8 ps, and likewise at ss, so it is a listed miss (abba_latch:faults:output_wire_doubled).
   * - 10
     - Both planned LVS faults sit at netgen's 1% edge.
     - low
     - The length patch is sized from the clean extracted length; the swap is caught by the port-order item.
     - Faults load_past_lvs_tolerance (one load of cml_dlatch_r drawn 6.57 um against 6.5 um) and d_swap_subcircuit_line (D and D_b swapped in the symbol's pin list) both fail lvs of cml_dlatch_r, the second by its port-order item. Each was run by hand before it was listed, and a 6.56 um load still matched (doc/report.md, Loads).
   * - 11
     - cml_div2 has no start state.
     - medium
     - The same start state in ``start``, the Verilog initial value and the toggle-rate bench.
     - cml_div2, step 5 (pending: plan:cell:cml_div2).
   * - 12
     - The CI slow corner uses wcs resistors, which raise the rppd swing; the least swing is at tt with bcs.
     - medium
     - None to the CI corners. The least-swing corners run in ``make corners`` and the datasheet states each swing with its corner.
     - buffer_swing rises from 350 mV at tt to 390 mV at ss. ``make corners`` runs every bench and row at ss_cold, ff, sf, fs and tt_rlow as well, and doc/corners.md gives the least swing of each latch with its corner and run.

Second review
-------------

Each case was run with the shortest simulation that shows it, where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The VBP replica at a full tail's current would make cml_bias draw over 400 uA in standby, more than two sleeping latches save.
     - high
     - The VBP replica runs at a fifth of a tail's current on two whole fingers of the load (the load is ten fingers of 0.4 um), because an earlier schematic-level run with a replica a tenth of the load's width (0.2 um) set the load's drop 43% off at tt from narrow-width effects. The bench reports cml_bias's own supply current beside IREF, and the study charges the VBP part to the PMOS-load latches. The VBN part draws 20 uA of IREF and 20 uA in its follower.
     - Rows bias_supply (the VBN part, at most 25 uA besides IREF) and bias_vbp_supply (the VBP part, at most 130 uA). The bias bench parts the supply current by a second operating point with IREF cut and VBN held at its level. tests/figures.test compares the VBP part with its six mirror units and the VBN part with IREF.
   * - 2
     - The Verilog model of a sleep latch ends its x on the first CLK pulse after STBY falls, before the tail has its current.
     - high
     - The model of cml_dlatch_r_sleep keeps x from STBY rising until CLK has been high for its minimum pulse width after the published wake-up time of 100 ns. The wake-up bench runs the model in Icarus Verilog with the stimulus of the extracted latch and compares the two.
     - Rows wake_model_margin_tt and wake_model_margin_ss (the model's first defined Q at or after the time the circuit's Q took to follow D), and the model's own cases in tests/wake.test. cml_dlatch_p_sleep joins in step 4.
   * - 3
     - Rails sized only for current density let VSS rise along a row and starve the far tails.
     - high
     - The rail bench puts the rail resistance of two rows between straps. With six x1 widths between straps the middle cell rose 4.4 mV and lost 5.3% of its tail current at tt, more than the case estimated, because the mirror runs at low overdrive. The datasheet now allows four x1 widths (90 um of rail) between straps.
     - Rows rail_vss_rise (at most 5 mV), rail_tail_drop (at most 3%) and rail_strap_current (at most 1.26 mA). The row wake-up bench (benches/row.tcl) puts the same rail resistance, doubled for the flipped row that shares each rail, under 16 waking cml_dlatch_r_sleep with straps at most 90 um apart, and its rows row_vss_rise_tt and row_vss_rise_ss hold the greatest cell VSS to 5 mV. The case is closed.
   * - 4
     - A VBN dip of 1/11 during a row wake-up cuts an always-on neighbour's tail by about 30%.
     - high
     - The rail bench shows the tail moving 1.2% per mV of VBN against its source, so a 10% fall allows about 8 mV of dip. The neighbour's limit is a fall of at most 10%. Decoupling alone would take about 8 pF a cell, so the wake is paced instead: the 2 um gates of the transmission gate let the tail gate charge over tens of ns, and the follower of cml_bias supplies the charge. In a sizing run at tt (the extracted twin's core with its tail gate moved to the switch), 24 um^2 of NMOS gate on VBN in place of 4 um^2 took the neighbour's fall only from 4.6% to 4.2%, so the cell's own decoupling stays small (1.5/3 um, 4.5 um^2).
     - Rows wake_neighbour_fall_tt and wake_neighbour_fall_ss for one cml_dlatch_r_sleep waking beside an always-on cml_dlatch_r. The row bench wakes 16 cml_dlatch_r_sleep with the always-on latch at the far end of the VBN line, and its rows row_neighbour_fall_* and row_vbn_dip_* hold the fall to 10% and the dip to 8 mV. The pacing for a row is the soft start of the fourth round. At tt the fall is just over its row, so the case stays open (pending: plan:review:second_review_4).

Third round: the latch redrawn for speed
----------------------------------------

The third round of the design review took up the change that makes the latch core faster. Each finding is listed with what we changed and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4 um track pair pushes the clock device into triode (0.052 V at tt against the 0.07 V row), and narrower hold pairs lose their state.
     - high
     - The pair widths stay at 8 um, and the speed is taken from the layout. Every pair unit is a two-finger 2/0.13 um device with its drain between the fingers, the units of a pair stand A B B A in one diffusion strip sharing their sources, and the dummy at each end shares the end source with its gate and outer diffusion on VSS. The tail row is drawn the same way. Q and Q_b run short and side by side.
     - The latch rows of both latches (latch_clock_vds_*, latch_tail_vds_*, latch_hold_margin_*) stay binding and pass. The extracted wiring on Q fell from 20.7 fF to 5.6 fF in cml_dlatch_r and from 22.6 fF to 7.9 fF in cml_dlatch_p, and CLK to Q at tt from 131.7 ps to 85.9 ps and from 134.3 ps to 87.1 ps (benches/latch.inc). The dummies' outer diffusion sits on VSS because Magic gives a dummy tied to the strip's source the whole net's diffusion again; each dummy is now an off device from ts, hs or tail to VSS, listed in the schematics.
   * - 2
     - The kit divider never toggles at CML levels, so a ratio to it would compare with zero.
     - high
     - The sg13g2_dfrbp_1 divider (Q_N to D, extracted by ``signoff extract``) is clocked by a rail-to-rail sine over the same list, a divider that never divides fails the bench, and the ratio row asks for 1.5 at tt.
     - benches/divider.tcl and the rows divider_kit_ratio_r and divider_kit_ratio_p. The kit divider divides up to 3 GHz at tt, so the rows measure 1.33 and 1.0 and are listed in signoff/pending.
   * - 3
     - The toggle rate was not defined: a slow sine makes the divider self-oscillate, and a period-only check passes with 185 mV per side.
     - medium
     - A point divides when every output period of a steady window is within 2% of twice the clock period and the differential output reaches 350 mV peak to peak into the next latch. The rate is the highest point up to which every point from 2 GHz divides, the lowest dividing point is its own figure, and a square clock from cml_buf_x1 must divide at 0.1 and 1 GHz.
     - tests/divider.test checks the arithmetic (a period just past 2%, a swing just under 350 mV, a list that fails in the middle, missing and garbled logs) and repeats the tt rate with the divider clocked through a real cml_buf_x1 just below and above it.
   * - 4
     - The divider benches would not fit the CI budget.
     - medium
     - The whole list runs at tt only; at ss the bench goes up from 2 GHz to the first point that fails. High frequencies run fewer cycles.
     - The first complete run of the bench took 4 min 35 s of wall time and 383 s of CPU on 2 cores (``signoff sim`` of the divider bench at tt and ss), inside the 8 minutes of the budget.
   * - 5
     - A real buffer edge is not accepted as ``[models] waveform`` because it first dips.
     - low
     - char/edge.tcl takes the edge from its last upward crossing of share 0 before 50% and keeps it rising with a running maximum. The dip it removes is 2.5% of the swing at tt (8.9 mV), larger than the 0.1% the review expected, because the driving buffer's coupling bump passes on.
     - signoff/edge.toml, the tests char-waveform-* and char-edge-* of tests/char.test, and the arcs check, which passes at tt and ss with the declared edge. The independent bench now agrees with the tables within 2.1%.

Fourth round: a row of sleep latches waking together
----------------------------------------------------

The fourth round took up the row wake-up bench and the cost of characterising five latches.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pacing chosen for one cell does not hold a row. Sixteen cml_dlatch_r_sleep waking together cut the always-on neighbour's tail by 34.5% at tt (VBN 33 mV down at the far end of the line), because the NMOS of the transmission gate opens fully on the STBY edge and the tail gates draw their charge from VBN at once.
     - high
     - A soft start. The STBY inverter's PMOS is a weak 0.15/3 um device and a 2/1 um NMOS gate on stby_b slows its rise, so the transmission gate opens over about 20 ns and tg follows stby_b up. cml_bias is unchanged. We sized it with benches/row.tcl at tt on the compact layout's extracted netlist, with the two devices resized in the netlist. With the 2 um^2 capacitor, PMOS lengths of 2, 3, 3.5 and 4 um gave falls of 14.0%, 10.3%, 9.2% and 9.4% and row wake-up times of 45, 50, 52 and 55 ns; 2 um with 1 um^2 gave 17.9% and 42 ns. A single cell at ss 125 C wakes within the published 100 ns only up to 3 um (96.9 ns at 3 um, 107.7 ns at 4 um). Three times the cell's VBN decoupling made the fall worse (11.0%).
     - The row bench's rows (row_vbn_dip_*, row_neighbour_fall_*, row_vss_rise_*, row_wake_*) and the wake-up rows of both sleep latches. The fall at tt, the dip and the single cell's time to Q following D are listed misses in signoff/pending with their figures, since no soft start meets them together with the published wake-up time.
   * - 2
     - The STBY wiring of the first soft-start layout coupled 2.37 fF into VBN in each sleep cell, and its edge alone took about 7% off the neighbour in a row of 16.
     - medium
     - The switch blocks were redrawn more compactly (58 and 60 columns): the VBN decoupling stands above the tracks and the inverter's PMOS upright beside the loads. The coupling fell to 1.22 fF, and the fall from the edge alone to about a third of the row's.
     - The extracted netlists (Cw between STBY and VBN) and the row bench.
   * - 3
     - One deck holding every point of a table as its own copy costs more CPU than a run per point. Each copy's PWL sources add breakpoints that step every other copy: a setup step of 8 copies took 22.6 s against 1.85 s for copy 0 alone, and a delay run of 9 copies 28.0 s against 2.1 s. Ten latch jobs took about 44 minutes on 2 cores.
     - high
     - Every point is its own ngspice run in its own folder. The stimulus, measures, six bisection steps and options are unchanged.
     - tests/char.test, the Liberty files compared before and after, and the CI time in doc/budget.md.


Block review: the routed block and the sleeping bias
----------------------------------------------------

The block review took up the routed block, the sleeping bias, the refinement of the toggle rate and the budgets, and a routing probe at the same review placed five cells in two rows. The parts that are not built yet are named with the step of the order of work that builds them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sleeping bias that grounds IREF wakes its tails after 69 ns at tt and 89 ns at ss 125 C, against 1.0 to 1.4 ns with the node held.
     - high
     - The IREF node of cml_bias_sleep is held near its level through standby, judged by the path's standby and wake-up rows.
     - Step 6 (cml_bias_sleep); signoff/pending lists the cell.
   * - 2
     - Two bias cells on one VBN and IREF halve every tail (203 uA to 102 uA).
     - high
     - Bias domains sit in rows of their own with their own IREF pin and STBY net, drawn apart in the block schematic.
     - Step 6 (cml_bias_sleep, with its own rows, IREF pin and STBY net) and step 3 (the block schematic that draws the domains apart); signoff/pending lists both. The routed block of step 2 has one domain, cml_bias and the cells it serves.
   * - 3
     - The command's routed check does not ask a block of LEF-block cells to use every library cell.
     - low
     - A short own test of the block's Verilog, and a pending row starting 'tool:'.
     - tests/block.test runs check/blockcells.py on block/cml_clockpath.v against the library's configuration, with a case that leaves cml_dlatch_p out, one without either cml_buf_x1, a garbled and a missing Verilog file. The row tool:routed:unused_cells in signoff/pending records what the command does not check.
   * - 4
     - Cells without a sleep switch lose their state on a sleeping bias while their models keep running.
     - medium
     - Only sleep cells sit on cml_bias_sleep; the datasheet states the rule and the path bench compares the models with the circuit.
     - Step 6 (cml_bias_sleep); signoff/pending lists the cell.
   * - 5
     - The budget lines add up to more than the 60 minutes of CI.
     - medium
     - CI gets cheaper by at least 15 minutes before the load and wire studies, and each addition is timed when it lands.
     - Step 4, the CI saving that comes before the load and wire studies; doc/budget.md gives each CI time with its run, the block flow's included.
   * - 6
     - The cells do not abut. Side by side, each ring's p+ implant stood 0.09 um and its Activ 0.12 um inside the left edge, and the tap under VSS 0.02 um and 0.05 um inside both edges, so two neighbours failed pSD.b and Act.b. The array of every ordered pair of the six cells, built before this fix, gave 323 pSD.b, 153 Act.b, 5 EXTB.b and 2 Sal.b errors in the kit's DRC; the last two came from the rppd heads, 0.129 um under the top edge, facing a flipped row's.
     - high
     - An edge rule in the template. The tap under VSS and a p+ tie up each side paint Activ and pSD to the edge in bands that every cell draws alike, so neighbours merge there, and every other shape keeps half its spacing rule from the edge (GatPoly 0.15 um, for pSD.j). The left tie is the guard ring's side. The rppd heads moved 25 nm down. Where a load or switch stood nearer the right edge than EXTB.c or NW.f allow from the new right tie, the cell grew: cml_buf_x1 by two columns, cml_dlatch_r, cml_dlatch_p and cml_dlatch_r_sleep by one.
     - tests/template.test judges every built cell against the edge rule, with a case just inside each edge's clearance and one at it. cml_row (layout/cml_row.py) places every ordered pair of library cells, each cell beside its mirror image on both sides, in a row and in a flipped row on its VDD rail, and signoff/block.toml signs off its DRC, LVS and extraction. tests/abutment.test fails when a library cell or pair is missing from it.
   * - 7
     - From power-up with fast transistors at 125 C, the block's second stage could rest balanced.
     - high
     - Two cml_buf_x1 in a row clock the second stage.
     - The block_powerup_late rows of benches/block_corners.toml.
