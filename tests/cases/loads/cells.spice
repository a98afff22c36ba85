* made-up extracted cells for the load study's tests
.subckt chain OUT VDD VSS
X0 OUT G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X1 net_2 net_1 VSS rppd l=6.5u w=1u
X2 VDD net_1 VSS rppd l=6.5u w=1u
X3 net_2 OUT VSS rppd l=5u w=1u
Cw0 net_1 VSS 1.5e-16
Cw1 net_2 OUT 2e-17
.ends

.subckt pair Q Q_b VDD VSS
X0 VDD Q_b VSS rppd l=6.5u w=1u
X1 Q VDD VSS rppd l=6.5u w=1u
.ends

.subckt tapped OUT G VDD VSS
X0 VDD mid VSS rppd l=6.5u w=1u
X1 mid OUT VSS rppd l=6.5u
+ w=1u
X2 mid G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt ring OUT VDD VSS
X0 net_1 net_2 VSS rppd l=6.5u w=1u
X1 net_2 net_1 VSS rppd l=6.5u w=1u
X2 VDD OUT VSS rppd l=6.5u w=1u
.ends

.subckt bent Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=1u b=1
.ends

.subckt doubled Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=1u m=2
.ends

.subckt unbent Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=1u b=0 m=1
.ends

.subckt short Q VDD VSS
X0 VDD Q VSS rppd w=1u
.ends

.subckt garbled Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=1x
.ends

.subckt two_terminals Q VDD
X0 VDD Q rppd l=6.5u w=1u
.ends

.subckt twin Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=1u
X1 Q VDD VSS rppd l=6.5u w=1u
.ends

.subckt pmos_load Q Q_b VBP VDD VSS
X0 Q VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
X1 Q_b VBP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends

.subckt narrow Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=0.5u
.ends

.subckt wide Q VDD VSS
X0 VDD Q VSS rppd l=6.5u w=1u
.ends
