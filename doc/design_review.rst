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
     - char/ builds one deck per table and finds setup, hold and pulse width in six bisection steps: 29 runs and about 454 s of CPU per corner for the latch, 38 runs and 520 s for the library. A clean-clone CI took 832 s on 2 cores (doc/budget.md).
   * - 8
     - An area-only wire-capacitance estimate is 5 to 20 times low and cannot catch a factor of 2.
     - medium
     - The estimate adds the perimeter terms of Metal1 and Metal2, judged within 30%.
     - study/wirecap.tcl, step 7 (pending: plan:check:wirecap).
   * - 9
     - Doubling the output wire moves CLK to Q by about 2.5%, inside one band over both corners.
     - medium
     - A band per corner; a fault that stays inside its band is a listed miss.
     - Delay band rows and the output-wire fault, step 7 (pending: plan:row:delay_band).
   * - 10
     - Both planned LVS faults sit at netgen's 1% edge.
     - low
     - The length patch is sized from the clean extracted length; the swap is caught by the port-order item.
     - ``ports`` is set for every cell now; the faults come in step 7 (pending).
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
     - The model keeps x until CLK has been high for its minimum pulse width after the worst published wake-up time, checked against the extracted latch in the wake-up bench.
     - Sleep latches, step 4 (pending: plan:review:second_review_2).
   * - 3
     - Rails sized only for current density let VSS rise along a row and starve the far tails.
     - high
     - The rail bench puts the rail resistance of two rows between straps. With six x1 widths between straps the middle cell rose 4.4 mV and lost 5.3% of its tail current at tt, more than the case estimated, because the mirror runs at low overdrive. The datasheet now allows four x1 widths (90 um of rail) between straps.
     - Rows rail_vss_rise (at most 5 mV), rail_tail_drop (at most 3%) and rail_strap_current (at most 1.26 mA). The row wake-up bench takes the rail resistance in step 4 (pending: plan:review:second_review_3).
   * - 4
     - A VBN dip of 1/11 during a row wake-up cuts an always-on neighbour's tail by about 30%.
     - high
     - The rail bench shows the tail moving 1.2% per mV of VBN against its source, so a 10% fall allows about 8 mV of dip. The neighbour's limit is a fall of at most 10%, and the sleep cells' decoupling is sized from it.
     - Sleep latches and the row bench, step 4 (pending: plan:review:second_review_4).
