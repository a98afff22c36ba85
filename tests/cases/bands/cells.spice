* made-up latches: hand has 3 fF from Q to other nets, 4 fF from Q_b and 1.5 fF between them
.subckt hand D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS
XM1 Q D tail VSS sg13_lv_nmos l=0.13u w=2u
XR1 VDD Q rppd w=0.5u l=6.5u
Cw0 CLK VSS 7.0e-16
Cw1 Q VSS 2e-15
Cw2 D Q 1.0e-15
Cw3 Q_b VSS 3.5f
Cw4 hs Q_b 5e-16
Cw5 Q Q_b 1.2e-15
Cw6 Q_b Q 0.3f
.ends hand

.subckt no_qq D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS
Cw0 Q VSS 2e-15
Cw1 Q_b VSS 3.5e-15
.ends no_qq

.subckt no_wires D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS
XM1 Q D tail VSS sg13_lv_nmos l=0.13u w=2u
.ends no_wires

.subckt garbled D D_b CLK CLK_b Q Q_b VBN VBP STBY VDD VSS
Cw0 Q VSS 2e-15
Cw1 Q_b VSS 3.5O-15
Cw2 Q Q_b 1.5e-15
.ends garbled
