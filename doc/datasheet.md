# abba-latch datasheet

abba-latch cells are MOS current-mode logic for IHP SG13G2 at 1.2 V. A cell steers the current of its tail between two resistive loads, so its outputs swing from VDD down by the tail current times the load, about 350 mV. Every tail is a group of identical mirror units whose gates share VBN, which cml_bias sets from a 20 uA reference current. A block therefore holds one cml_bias and any number of cells on its VBN track.

## Template

Every cell is a LEF block of CLASS BLOCK, 15.12 um high (36 tracks of 0.42 um) and a whole number of 0.48 um columns wide. Cells abut in a row and in flipped rows.

| Item | Layer | Place |
|---|---|---|
| VSS rail | Metal1, 1.26 um | centred on the bottom edge |
| VDD rail | Metal1, 1.26 um | centred on the top edge |
| VBN track | Metal2, 0.30 um | full width, centred at y = 5.46 um |
| VBP track | Metal2, 0.30 um | full width, centred at y = 6.30 um |
| STBY track | Metal2, 0.30 um | full width, centred at y = 7.14 um |
| Signal pins | Metal2, 0.30 um wide, at least 0.84 um long | vertical stubs on the 0.48 um grid, above y = 7.50 um, reached from Metal3 |

Metal1 and Metal2 are obstructed over the whole cell apart from the pins, so a router passes over a cell on Metal3 and above.

### Edges

A p+ tap runs along the bottom edge under VSS, and a p+ tie runs up each side from the tap to y = 14.15 um. Their Activ and pSD are drawn to the edges, so the ties of two neighbours merge into one, and their contacts stand at least 0.10 um inside. The left tie is the side of the guard ring. Near every edge, every other shape keeps half its layer's largest spacing rule from the edge, so two cells side by side, or two rows that share a rail, meet DRC in any order and flip.

| Layer | Clearance from an edge | Drawn to the edge |
|---|---|---|
| Activ | 0.105 um | the tap (y 0 to 0.33 um) and the side ties (y 0 to 14.15 um) |
| pSD | 0.155 um | over the tap and the side ties, 0.03 um beyond each |
| GatPoly | 0.15 um, so that a neighbour's pSD stays 0.30 um from an NFET gate (pSD.j) | none |
| Cont | 0.10 um | none |
| Metal1 | 0.11 um | the rails |
| Via1 | 0.11 um | none |
| Metal2 | 0.12 um | the bias tracks |
| EXTBlock | 0.155 um | none |
| SalBlock | 0.21 um | none |
| NWell | 0.31 um | none |

A load or switch keeps the kit's rules from the right tie as well (EXTBlock 0.31 um from its pSD, an n-well 0.24 um from its Activ), which set the widths of the cells with loads at the right edge. tests/template.test holds every built cell to this rule. The abutment array cml_row places every ordered pair of the six cells side by side, each cell beside its mirror image on both sides, in a row and in a flipped row that shares the first row's VDD rail: 98 cells, 96 junctions side by side and 95 pairs of cells facing each other across the rail. `signoff run signoff/block.toml` passes its DRC, LVS and extraction, and its bench finds each bias track of either row at 0.9973 to 0.9984 of the sum of its cells' own extracted capacitance, which the row bench strings together (both in `.ci/run` of commit 0b17c4f).

### Supply straps

Two abutting rows share each rail. The tail sources sit on the local VSS, while VBN is referred to the VSS of cml_bias, so a rail that rises along the row takes current from the far tails. A tail loses about 1.2% of its current for each mV of rise. A row must therefore have a strap to both rails at least every four cml_buf_x1 widths (69 um of rail, 1.7 mA of tail current in two rows). The rail bench below holds this rule at 2 mV of rise, which also keeps each strap under the 1.26 mA that the kit's 1 mA/um allows on the rail.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| A, A_b, D, D_b, CLK, CLK_b | input | CML input pairs: high at VDD, low at VDD less the swing |
| Y, Y_b, Q, Q_b | output | CML output pairs |
| VBN | inout | gate voltage of the NMOS tail mirror, driven by cml_bias |
| VBP | inout | gate voltage of the PMOS loads of cml_dlatch_p, driven by cml_bias |
| STBY | input | standby request, CMOS level, asserted high; read by cml_dlatch_r_sleep, passed through by the other cells |
| IREF | input (cml_bias) | 20 uA reference current sunk into cml_bias |
| VDD, VSS | supply | 1.2 V and ground |

A signal pair must switch together (A rises as A_b falls). Liberty and the Verilog models describe each cell by its true input (A), and the complement input is assumed to follow it.

## cml_bias

IREF flows through a replica of one data and one clock device of a latch, at a tenth of their width, into the master, a single mirror unit. The replica holds the master's drain at the voltage a latch tail has, so the tails copy IREF times their unit count. A source follower of 8 by 4/0.13 um drives VBN, loaded by one more mirror unit, and a 1 pF gate capacitor with a 21 kOhm series device on IREF keeps the loop stable with up to 35 pF more on VBN. The IREF pin sits 0.29 V below VDD at ss and 125 C, which is the headroom the reference source has.

VBP is set by a replica loop. Two fingers of the PMOS load of cml_dlatch_p (a fifth of the load) carry a fifth of a tail's current, and five copies of the rppd load of cml_dlatch_r in series carry the same current. Under each branch sit two devices that copy a latch's conducting data and clock devices at a fifth of their width, and two mirror units, so both branches see a latch's voltages. An amplifier (an 8/1 um NMOS pair on a 16/1 um PMOS mirror, one mirror unit of tail) compares the replica's drain (vp) with the reference node (vr), and an 8/0.13 um NMOS follower on one mirror unit drives VBP from the amplifier's output. The follower shifts the amplifier's output down, so VBP can sit from 0.15 V (ss, -40 C) to 0.55 V (ff, -40 C). A 234 um^2 gate capacitor behind a 1.4 kOhm rppd on the amplifier's output sets the loop's dominant pole. Opened at the follower's gate on the schematic netlist, the loop has 55 degrees of phase margin at tt and at ss with 3 pF on VBP, and 96 degrees with 0.2 pF (test vbp-loop-margin of tests/figures.test, which requires 45). 3 pF is therefore the load the line may carry, about a hundred cml_dlatch_p with their wiring.

cml_bias draws IREF, about 20 uA in the VBN follower and about 120 uA in the VBP part, also in standby. The study charges the VBP part to the PMOS-load latches. The bias bench parts the two by a second operating point with IREF cut and VBN held at its level, where only the VBP part still draws current. cml_bias has no logic, so its bench stands in for the logic and timing checks.

## cml_buf_x1

Y follows A. The tail is ten mirror units (200 uA nominal, 211 uA with a buffer's tail voltage), the pair is two two-finger units of 2/0.13 um a side, drawn A B B A in one diffusion strip that shares their sources, and each load is an rppd of 1 by 6.23 um, 1.69 kOhm by the hand formula R = 260 Ohm/sq x l / w + 2 x 35 Ohm um / w. The ss corner uses the kit's wcs resistors, so the swing is higher there, and the least swing (tt with bcs resistors) comes with `make corners`.

## cml_dlatch_r

Q follows D while CLK is high and holds while CLK is low. The tail (ten mirror units) feeds a clock pair that steers the current either to the track pair, whose gates are D and D_b, or to the cross-coupled hold pair. Each side of a pair is two two-finger units with the drain between the fingers, and the four units of a pair stand A B B A in one diffusion strip that shares their sources, so the pattern keeps its centroid. The clock and track pairs use the 2/0.13 um unit of cml_buf_x1. The hold pair's fingers are 2.86/0.13 um, so that at 125 C, with the swing of the bcs loads, the hold pair still switches the whole tail and a divider does not rest balanced. A dummy at each end of a strip shares the end source, with its gate and its outer diffusion on VSS, so no dummy sits on an island of its own. The tail row is drawn the same way from five two-finger 4/0.5 um units. The loads are rppd of 1 by 6.5 um (1.76 kOhm by the hand formula), and Q and Q_b run short and side by side, with less than 8 fF of wiring each in the extracted netlist. With the clock at the data's common mode the clock pair runs nearly in triode, so the latch table bounds the voltage across it, across the tail, and the stored differential after 1 ns of hold against an opposing D. The tail node (tail) and the clock pair's drains (ts and hs) carry labels for the benches.

## cml_dlatch_p

cml_dlatch_p is cml_dlatch_r with PMOS loads in triode in place of the rppd loads, drawn by the same generator, so the load type is the only difference. Each load is one sg13_lv_pmos of ten 0.4/0.13 um fingers whose gates sit on VBP, and both loads share one n-well inside an n+ ring tied to VDD. cml_bias sets VBP so that the loads drop the rppd swing, and the swing of cml_dlatch_p follows the rppd corner as that of cml_dlatch_r does. Near the edge of saturation a PMOS load has a higher incremental resistance than the rppd on its low side, so the low level settles with a longer tail (about 0.6 ns at 40 fF at ss, five times the rppd load's), which the characterisation runs allow for.

The ss corner uses wcs resistors, so both latches swing most there. The least swing of cml_dlatch_p is 318 mV at ff (-40 C) and that of cml_dlatch_r 319 mV at tt_rlow, both from `signoff run benches/corners.toml --only spec` (`make corners`) on tree 07ca0db, whose figures at every corner are in doc/corners.md. The same run holds standby_ratio_r and standby_ratio_p at every corner, at 27 C and 125 C, each with its least margin at ff and 125 C (0.0094 against 0.01).

## cml_dlatch_r_sleep and cml_dlatch_p_sleep

The sleep latches are cml_dlatch_r and cml_dlatch_p with a switch on the gate of their tail, drawn by the same generator. The tail gates sit on a local net (tg) in place of VBN. With STBY low a transmission gate (0.15/2 um NMOS and PMOS) joins tg to VBN. With STBY high it opens and a 0.3/0.13 um NMOS pulls tg to VSS, so the tail and its mirror branch carry only leakage and both outputs rise to VDD. No device stands in series with the tail, so the active figures are the twins'.

The wake is paced by a soft start. The inverter that makes the complement of STBY has a weak 0.15/3 um PMOS, and a 2/1 um NMOS gate on its output slows its rise, so the NMOS of the transmission gate opens over about 20 ns and tg follows its gate up. The tail gates then draw their charge from VBN slowly enough for the follower of cml_bias to supply a row of them. The row bench wakes 16 cml_dlatch_r_sleep together on one cml_bias, with the rails and the VBN line as resistors and an always-on cml_dlatch_r at the far end of the line. Its table below gives the VBN dip and the share of its tail current that the always-on latch loses. At tt that share is just over the 10% of its row, so a block that wakes 16 sleep latches at once should give always-on latches a VBN line of their own or stagger STBY. A 1.5/3 um NMOS on VBN is the cell's own decoupling.

The switch devices stand inside the p+ ring right of the tail row, the decoupling above the tracks, and the two PMOS right of the loads in one n-well with an n+ tap to VDD. cml_dlatch_r_sleep is 59 columns wide and cml_dlatch_p_sleep 60.

The state is lost in standby and is undefined after STBY falls until the first transparent phase. The Verilog models give x on Q and Q_b from STBY rising until CLK has been high for its minimum pulse width after the published wake-up time of 100 ns (the limit of rows wake_tail_ss, wake_p_tail_ss and row_wake_ss). The sign-off command holds STBY low in its logic and arcs checks, so standby and wake-up are judged only by the standby, wake and row benches and their rows.

Timing and capacitance tables for every cell are in lib/abba_latch_tt.lib and lib/abba_latch_ss.lib, characterised on the extracted netlists at 50% of each pin's own levels. Every input is driven with the normalised output edge of the extracted cml_buf_x1 (signoff/edge.toml, written by `make edge`), stretched to each table's 20% to 80% transition, because a real CML edge passes 50% early and then settles slowly. The sign-off command re-simulates the arcs with the same edge.

## CLK-to-Q bands

Each latch's CLK-to-Q row holds a band at each CI corner, which the latch benches measure with Q falling, a 30 ps clock ramp and one cml_buf_x1 on Q. A band is the clean delay widened on each side by two terms, and rounded outward to 0.1 ps:

- the wire term, the delay change that the wire-capacitance rule's window allows, taken as 30% more or less extracted wire capacitance on Q and Q_b at the measured sensitivities,
- 0.01 ps of numerical scatter.

At ss the band spans the clean delays at -40 C and 125 C, and the larger wire term of the two widens both ends.

The wire term is 0.3 (S_Q C_Q + S_Qb C_Qb + S_QQb C_QQb). C_Q and C_Qb are the wire capacitors from Q or Q_b to every net but the other output, and C_QQb the capacitors between them, all from the netlist of `signoff extract`. S_Q, S_Qb and S_QQb are the sensitivities of CLK to Q to a capacitor added from Q to VSS, from Q_b to VSS, or between Q and Q_b (2 fF, 2 fF and 1 fF). A capacitor between the outputs counts about twice, since both ends swing in opposite directions.

`make bands` measures the sensitivities. It runs the latch benches with one capacitor added (benches/probe.inc, in the probe benches of benches/bands.toml) at each CI corner and at every temperature of the latch's CLK-to-Q row, and runs cml_dlatch_r once more at tt with equal capacitors of 0.5, 1, 2 and 4 fF on both outputs, to show that the sensitivities are linear over that range. Without an added capacitor a probe bench is the latch bench, so the clean delays are those of the CI rows. study/bands.tcl reads the logs of these runs and the extracted netlists, writes the table below, and compares each band with the limits of its row in signoff/abba_latch.toml. The rows are set by hand from this table, so `make bands` fails when a band and its row differ.

<!-- generated by study/bands.tcl; do not edit by hand -->

Figures from `make bands` on tree 7605b7e-dirty, 2026-12-21.

| Latch | C_Q, C_Qb, C_QQb (fF) | Corner | Clean CLK to Q (ps) | S_Q, S_Qb, S_QQb (ps/fF) | Wire term (ps) | Band (ps) |
|---|---|---|---|---|---|---|
| cml_dlatch_r | 4.03, 4.42, 1.67 | tt | 102.11 | 0.64, 0.59, 2.54 | 2.84 | 99.2 to 105.0 |
| | | ss, -40 C and 125 C | 107.81, 109.31 | 0.70, 0.64, 2.77 and 0.70, 0.67, 2.82 | 3.08, 3.15 | 104.6 to 112.5 |
| cml_dlatch_r_sleep | 4.19, 5.06, 1.73 | tt | 102.43 | 0.64, 0.58, 2.53 | 3.01 | 99.4 to 105.5 |
| | | ss, -40 C and 125 C | 108.24, 109.54 | 0.70, 0.63, 2.76 and 0.71, 0.66, 2.81 | 3.27, 3.34 | 104.8 to 112.9 |
| cml_dlatch_p | 6.40, 6.09, 1.65 | tt | 103.40 | 0.37, 0.97, 2.46 | 3.69 | 99.6 to 107.1 |
| | | ss, -40 C and 125 C | 111.06, 112.58 | 0.37, 1.14, 2.75 and 0.41, 1.06, 2.77 | 4.16, 4.11 | 106.8 to 116.8 |
| cml_dlatch_p_sleep | 6.57, 6.74, 1.72 | tt | 107.06 | 0.37, 1.02, 2.57 | 4.11 | 102.9 to 111.2 |
| | | ss, -40 C and 125 C | 116.79, 116.04 | 0.37, 1.23, 2.92 and 0.41, 1.11, 2.86 | 4.73, 4.54 | 111.2 to 121.6 |

With equal capacitors of 0.5, 1, 2 and 4 fF on both outputs of cml_dlatch_r at tt, CLK to Q rose by 1.251 to 1.252 ps/fF from each size to the next, against 1.235 ps/fF for S_Q + S_Qb.

Every band equals the limits of its row in signoff/abba_latch.toml.

<!-- end of generated tables -->

The PMOS-load latches are two to three times as sensitive on Q_b, which rises while Q falls, as on Q.

The scatter of 0.01 ps comes from a separate check. For cml_dlatch_r, shifting the clock edges by 0.13 to 3.1 ps left CLK to Q unchanged to 0.001 ps, and a time step of 0.25 ps in place of 1 ps moved it by at most 0.005 ps at tt and at ss. These runs used copies of the latch bench with the clock edges moved and the time step changed, run with `signoff sim` in a worktree of tree f3a372d, 2026-12-21. The probe benches carry neither change.

### The doubled output wire

The fault output_wire_doubled makes the Metal2 drain bus that carries each output from the track and hold drains to its link double back on itself. In cml_dlatch_r the wire of Q grows from 10.35 um to 20.69 um and that of Q_b from 12.33 um to 24.65 um. The extracted netlist then has 1.15 fF more on Q and 0.73 fF more on Q_b, of which 0.60 fF lies between the two. The area and perimeter estimate of the added Metal2 is 0.74 fF on Q and 0.89 fF on Q_b, 1.63 fF together against 1.88 fF, the sum of the two nets' extracted changes.

| Corner | Clean (ps) | Doubled wire (ps) | Band (ps) |
|---|---|---|---|
| tt | 102.11 | 104.06 | 99.2 to 105.0 |
| ss, -40 C | 107.81 | 109.94 | 104.6 to 112.5 |
| ss, 125 C | 109.31 | 111.47 | 104.6 to 112.5 |

The figures come from `signoff sim signoff/abba_latch.toml latch` on tree 7605b7e-dirty, with the hold pair's 2.86 um fingers, with the patch applied and without it, 2026-12-21. The sensitivities of that tree, applied to the extracted change measured on tree f3a372d, predict 1.95 ps at tt, against 1.95 ps simulated. The doubled wire moves the delay by less than the wire term, because it adds less than 30% to each output's wire, so the fault stays inside every band. It stands in signoff/pending as a miss, and the bands are not narrowed to catch it.

## Placing and routing with OpenROAD

The cells are LEF blocks, and OpenROAD places and routes them in rows. The block cml_clockpath (block/cml_clockpath.v) is a divide-by-4 clock path that uses every cell: a cml_buf_x1 takes IN and IN_b, two divide-by-2 stages follow (cml_dlatch_r_sleep with cml_dlatch_r, then cml_dlatch_p_sleep with cml_dlatch_p, each slave's outputs crossed back into its master, the second stage clocked through two cml_buf_x1 in a row), and a fourth cml_buf_x1 drives OUT and OUT_b. One cml_bias serves it. `make block` runs block/flow.tcl and writes build/block/, and the routed check of `signoff run signoff/abba_latch.toml` runs the kit's DRC and LVS on its GDS. A designer who places these cells must do what the flow does:

- **Rows.** The cells name no site. The flow reads block/site.lef (cml_site, 0.48 by 15.12 um) for its rows, and every odd row is flipped (MX) onto the VDD rail of the row below, so two rows share each rail.
- **Placement.** The cells stand abutted in their rows, placed by script (block/placement.tcl), because the macro placer's halos would keep them apart while the rails and bias tracks join only by abutment. OpenDB turns an instance about its origin when its orientation is set, so a flipped cell is moved by its bounding box after its orientation is set.
- **Tracks and pin access.** The tracks are the platform's (make_tracks.tcl). The signal pins are Metal2 stubs 0.30 um wide on the 0.48 um column grid, reached by Via2 from Metal3. The cells obstruct Metal1 and Metal2, so signal nets are routed on Metal3 to Metal5.
- **Bias nets.** VBN, VBP and STBY join by abutment along a row, and the router joins the rows as ordinary nets. It does not see the abutment, so the flow routes each bias net from the first cell of each row and joins the other cells' pins to the net again after routing. The layout is the same either way.
- **Straps.** pdngen draws Metal1 followpins over the rails (1.26 um) and straps on TopMetal1 (2.2 um, VDD and VSS 2 um apart, pitch 60 um), with via stacks where they cross. The strap rule above allows 69.12 um of rail between straps and half of that past a row's last strap, and the flow fails when a strap plan leaves more. pdngen cuts a core grid around blocks and the cells' LEF obstructions cover most of the VDD band of cml_bias and the PMOS-load latches, so the flow declares the cells core cells of cml_site while check_placement and pdngen run, and blocks again for routing.

In `signoff run signoff/abba_latch.toml` on tree c6047ca-dirty (2026-12-22) the routed check passed the kit's DRC and LVS of the block (118 devices). A placement that check_placement refuses, a strap plan over the rule and a route that ends with violations each fail `make block` with the tool's message. tests/block.test holds the placement arithmetic, the strap spans, a flow with one LEF missing and a flow with one latch moved off its site, and it fails when a library cell is missing from block/cml_clockpath.v.

The block is signed off a second time as a cell of signoff/block.toml, whose LVS holds its routed GDS to xschem/cml_clockpath.sch, drawn apart from the Verilog. The fault block_feedback_uncrossed (the first stage's feedback joined uncrossed in the Verilog, routed by `make block`) fails that LVS. The block bench (benches/clockpath.tcl) runs on the block's extracted netlist. It drives IN and IN_b with a sine at the CML levels, loads OUT and OUT_b with a cml_buf_x1 on a cml_bias and supply of its own, and judges OUT by the divider bench's rule with four input periods to an output period. For the wake-up run the input runs at 1 GHz, STBY is high for 5 ns and then falls, and the wake-up time is taken from the fall to the first of the output periods that divide up to the end of the run.

In the runs of the tables below, the block divides at 1, 2 and 3 GHz and fails at 4 GHz at both corners, where the divider of two cml_dlatch_r divides up to 4 GHz. At 4 GHz its output periods are 3.7% off at tt and 38.7% at ss and 125 C, against the rule's 2%, and signoff/pending lists the row. Two cml_buf_x1 in a row between the stages clock the second stage. The first stage's outputs already carry their own master's D pair and their wire, and with both clock pairs of the second stage on them as well they swing too little at 125 C with typical and fast transistors. Through one buffer, their slow edges leave the second stage too small a clock with fast transistors at 125 C, with which it does not keep dividing in some mismatch samples, and the second buffer squares it. With the states set apart, the block divides at 1 and 2 GHz at every crossing of 1.08 V and 1.32 V with -40 C and 125 C at tt, ss and ff (block_crossings). From power-up, 200 ns after a 1 ns supply ramp with no state set, it divides at 2 GHz in two mismatch samples at tt and at ss and 125 C (block_powerup). Judged 500 ns after the ramp, which tells a slow start from one that never comes, it divides in six mismatch samples at ff and 125 C at 1.08 V and at 1.32 V, and in two at every other crossing of 1.08 V and 1.32 V with -40 C and 125 C at tt, ss and ff (the block_powerup_late rows of benches/block_corners.toml, which `make corners` runs). After STBY falls the block divides again within 31.8 ns at tt and 60.8 ns at ss and 125 C. The supply current is within 2% of the sum of the cells' own currents (1.814 mA at tt). The bench takes at least 20 time steps in an input period. A run at tt with 40 (`signoff sim` on tree c6047ca-dirty, 2026-12-22) gave the same verdicts and a wake-up time 0.01 ns shorter.

<!-- generated by report/block.tcl; do not edit by hand -->

The routed block cml_clockpath, from `make block` on tree c6047ca-dirty, 2026-12-22.

| Figure | Value | Unit |
|---|---|---|
| Die | 142.08 x 39.84 | um |
| Core | 132.48 x 30.24 | um |
| Rows | 2 | |
| Cells | 9 | |
| Cell area | 3926.36 | um^2 |
| Utilisation of the core | 98.0 | % |
| Straps on TopMetal1, VDD and VSS | 3 and 3 | |
| Longest rail between straps (ends doubled), against the strap rule | 60.00 of 69.12 | um |
| Signal wire on Metal3 | 502 | um |
| Signal wire on Metal4 | 147 | um |
| Signal wire in all | 650 | um |
| Vias of signal nets | 85 | |
| Global router's overflow | 0 | |
| Detailed router's violations after each iteration | 3, 1, 0 | |


The routed block on its extracted netlist (the clockpath bench), and the divider of two cml_dlatch_r on the latches' own (the divider bench), from `signoff sim signoff/block.toml clockpath` and `signoff sim signoff/abba_latch.toml divider` on tree c6047ca-dirty, 2026-12-22.

| Figure | tt | ss, 125 C | Unit |
|---|---|---|---|
| Highest list point from 2 GHz up to which cml_clockpath divides by four (the list ends at 4 GHz) | 3 | 3 | GHz |
| List points from 1 to 4 GHz at which it divides | 3 | 3 |  |
| Toggle rate of the divider of two cml_dlatch_r | 4 | 4 | GHz |
| Supply current of the block at 2 GHz, IREF included | 1.790 | 1.785 | mA |
| STBY falling to the first of the output periods that divide, input at 1 GHz | 31.8 | 60.8 | ns |

Wiring of each differential pair in the extracted block (the cells' own wiring of the net included), from the same run.

| Pair | True wire | Complement | Difference | Unit |
|---|---|---|---|---|
| IN, IN_b | 2.75 | 2.75 | 0.00 | fF |
| clock, clock_b | 9.16 | 10.08 | 0.92 | fF |
| first_master, first_master_b | 9.03 | 9.53 | 0.50 | fF |
| half, half_b | 12.51 | 13.04 | 0.54 | fF |
| half_buffered, half_buffered_b | 8.29 | 8.82 | 0.53 | fF |
| second_clock, second_clock_b | 18.12 | 16.57 | 1.54 | fF |
| second_master, second_master_b | 15.57 | 16.80 | 1.22 | fF |
| quarter, quarter_b | 19.19 | 18.11 | 1.08 | fF |
| OUT, OUT_b | 3.75 | 4.62 | 0.87 | fF |

<!-- end of generated tables -->

## Measured figures

Every figure comes from the extracted netlist of the layout, simulated in ngspice with the kit's models. The tables are written by report/datasheet.tcl from the ngspice logs of the benches in benches/, which `make` runs through `signoff sim` at the two CI corners (tt: 1.2 V, 27 C; ss: 1.08 V, 125 C, wcs resistors and capacitors).

<!-- generated by report/datasheet.tcl; do not edit by hand -->

Figures from `signoff sim signoff/abba_latch.toml BENCH` on tree c6047ca-dirty, 2026-12-22.

### cml_bias

Area 1233.79 um^2 (81.600 by 15.120 um, from its LEF).

| Figure | tt | ss | Unit | Bench |
|---|---|---|---|---|
| VBN | 0.385 | 0.400 | V | bias |
| Tail current of one x1 tail | 210.8 | 211.4 | uA | bias |
| VDD less V(IREF) | 0.417 | 0.289 | V | bias |
| Own supply current besides IREF | 140.1 | 140.4 | uA | bias |
| VBN part of it (follower) | 19.7 | 21.4 | uA | bias |
| VBP part of it (reference, replica, amplifier, follower) | 120.4 | 119.0 | uA | bias |
| Overshoot after a 10% IREF step | 0.00 | 0.00 | A/A | bias |
| Same, with 35 pF more on VBN | 0.07 | 0.12 | A/A | bias |
| VBP | 0.357 | 0.189 | V | bias |
| Replica drain less rppd reference | 3.8 | -0.8 | mV | bias |
| VBP settling to 2 mV after the IREF step | 18.8 | 22.5 | ns | bias |
| Same, with 35 pF more on VBN and 2 pF on VBP | 17.1 | 34.7 | ns | bias |

### cml_buf_x1

Area 261.27 um^2 (17.280 by 15.120 um, from its LEF).

| Figure | tt | ss | Unit | Bench |
|---|---|---|---|---|
| Single-ended swing | 350 | 390 | mV | buffer |
| Tail current | 210.7 | 211.1 | uA | buffer |
| Tail VDS | 0.504 | 0.375 | V | buffer |
| Delay between two of its kind, rising | 36.0 | 38.9 | ps | buffer |
| Delay between two of its kind, falling | 36.4 | 39.3 | ps | buffer |

### cml_dlatch_r

Area 384.65 um^2 (25.440 by 15.120 um, from its LEF).

| Figure | tt | ss, -40 C | ss, 125 C | Unit | Bench |
|---|---|---|---|---|---|
| Single-ended swing | 353 | 386 | 388 | mV | latch |
| Tail current | 202.8 | 202.1 | 202.7 | uA | latch |
| Tail VDS, least of track and hold | 0.434 | 0.259 | 0.305 | V | latch |
| Clock-pair VDS, least of track and hold | 0.075 | 0.070 | 0.080 | V | latch |
| Hold margin against an opposing D | 0.996 | 1.007 | 0.981 | V/V | latch |
| CLK to Q, Q falling, into one cml_buf_x1 | 102.1 | 107.8 | 109.3 | ps | latch |

### cml_dlatch_p

Area 399.17 um^2 (26.400 by 15.120 um, from its LEF).

| Figure | tt | ss, -40 C | ss, 125 C | Unit | Bench |
|---|---|---|---|---|---|
| Single-ended swing | 349 | 382 | 385 | mV | latch_p |
| Tail current | 202.8 | 202.1 | 202.6 | uA | latch_p |
| Tail VDS, least of track and hold | 0.434 | 0.259 | 0.304 | V | latch_p |
| Clock-pair VDS, least of track and hold | 0.075 | 0.070 | 0.080 | V | latch_p |
| Hold margin against an opposing D | 1.012 | 1.042 | 0.992 | V/V | latch_p |
| CLK to Q, Q falling, into one cml_buf_x1 | 103.4 | 111.1 | 112.6 | ps | latch_p |

### cml_dlatch_r_sleep

Area 428.20 um^2 (28.320 by 15.120 um, from its LEF).

| Figure | tt | ss, -40 C | ss, 125 C | Unit | Bench |
|---|---|---|---|---|---|
| Single-ended swing | 350 | 382 | 386 | mV | latch_r_sleep |
| Tail current | 202.8 | 202.1 | 202.7 | uA | latch_r_sleep |
| Tail VDS, least of track and hold | 0.434 | 0.259 | 0.305 | V | latch_r_sleep |
| Clock-pair VDS, least of track and hold | 0.075 | 0.070 | 0.080 | V | latch_r_sleep |
| Hold margin against an opposing D | 1.017 | 1.034 | 0.997 | V/V | latch_r_sleep |
| CLK to Q, Q falling, into one cml_buf_x1 | 102.4 | 108.2 | 109.5 | ps | latch_r_sleep |
| Wake-up, STBY falling to 90% tail current | 49.6 | 89.3 | 96.6 | ns | wake |
| Wake-up, STBY falling to Q following D | 29.5 | 46.5 | 50.5 | ns | wake |
| Tail-current fall of an always-on neighbour | 0.014 | 0.010 | 0.012 | A/A | wake |
| VBN dip while it wakes | 1.20 | 0.88 | 1.34 | mV | wake |

### cml_dlatch_p_sleep

Area 435.46 um^2 (28.800 by 15.120 um, from its LEF).

| Figure | tt | ss, -40 C | ss, 125 C | Unit | Bench |
|---|---|---|---|---|---|
| Single-ended swing | 345 | 377 | 384 | mV | latch_p_sleep |
| Tail current | 202.8 | 202.1 | 202.6 | uA | latch_p_sleep |
| Tail VDS, least of track and hold | 0.434 | 0.259 | 0.304 | V | latch_p_sleep |
| Clock-pair VDS, least of track and hold | 0.075 | 0.070 | 0.080 | V | latch_p_sleep |
| Hold margin against an opposing D | 1.086 | 1.143 | 1.050 | V/V | latch_p_sleep |
| CLK to Q, Q falling, into one cml_buf_x1 | 107.1 | 116.8 | 116.0 | ps | latch_p_sleep |
| Wake-up, STBY falling to 90% tail current | 49.5 | 89.2 | 96.5 | ns | wake_p |
| Wake-up, STBY falling to Q following D | 37.5 | 64.4 | 65.5 | ns | wake_p |
| Tail-current fall of an always-on neighbour | 0.025 | 0.023 | 0.023 | A/A | wake_p |
| VBN dip while it wakes | 1.17 | 0.87 | 1.31 | mV | wake_p |

### Standby current, STBY asserted

| Figure | tt, 27 C | tt, 125 C | ss, 27 C | ss, 125 C | Unit | Bench |
|---|---|---|---|---|---|---|
| cml_dlatch_r_sleep | 13.4 | 634 | 2.15 | 162 | nA | standby |
| cml_dlatch_p_sleep | 13.5 | 634 | 2.16 | 162 | nA | standby |
| cml_dlatch_r | 202.8 | 204.4 | 202.2 | 202.7 | uA | standby |
| cml_dlatch_p | 202.8 | 204.4 | 202.1 | 202.6 | uA | standby |
| cml_bias, own supply besides IREF | 140.1 | 140.6 | 141.0 | 140.4 | uA | standby |
| VBN part of it | 19.7 | 19.1 | 22.4 | 21.4 | uA | standby |
| VBP part of it | 120.4 | 121.5 | 118.6 | 119.0 | uA | standby |
| sg13g2_dlhq_1, for comparison | 0.261 | 10.8 | 0.0243 | 1.47 | nA | standby |

### Dividers of two latches, sine clock at the CML levels

| Figure | tt | ss, -40 C | ss, 125 C | Unit | Bench |
|---|---|---|---|---|---|
| Toggle rate, cml_dlatch_r | 4 | 4 | 4 | GHz | divider |
| Toggle rate, cml_dlatch_p | 3 | 4 | 3 | GHz | divider |

### Dividers at tt, with the kit's for comparison

| Figure | tt | Unit | Bench |
|---|---|---|---|
| Lowest dividing point, cml_dlatch_r | 0.5 | GHz | divider |
| Lowest dividing point, cml_dlatch_p | 0.5 | GHz | divider |
| Toggle rate, sg13g2_dfrbp_1 (rail-to-rail sine) | 3 | GHz | divider |
| Lowest dividing point, sg13g2_dfrbp_1 | 0.5 | GHz | divider |

These lowest points hold at tt. At 125 C with fast transistors a 0.5 GHz sine at the CML levels does not clock the cml_dlatch_p divider, so a slow clock must first be squared by a cml_buf_x1.

### Rails (two rows of cml_buf_x1 sharing one rail)

| Figure | tt | ss | Unit | Bench |
|---|---|---|---|---|
| VSS rise, four x1 widths between straps | 1.54 | 1.55 | mV | rail |
| Tail current lost by the middle cell | 1.89 | 1.46 | % | rail |
| Current into one strap | 0.83 | 0.84 | mA | rail |

### Row of 16 cml_dlatch_r_sleep waking together

| Figure | tt | ss, 125 C | Unit | Bench |
|---|---|---|---|---|
| VBN dip at the far end of the row | 8.80 | 8.84 | mV | row |
| Tail-current fall of the always-on latch at the far end | 0.102 | 0.075 | A/A | row |
| VSS rise, greatest of any cell | 1.70 | 1.69 | mV | row |
| STBY falling to every sleep latch at 90% tail current | 49.7 | 96.1 | ns | row |

<!-- end of generated tables -->
