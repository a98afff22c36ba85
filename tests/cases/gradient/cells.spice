* made-up pair cells in the extracted netlist's form
.subckt pair D D_b Q Q_b VSS
X0 Q_b D ts VSS sg13_lv_nmos w=2u l=0.13u
X1 ts D Q_b VSS sg13_lv_nmos w=2u
+ l=0.13u
X2 Q D_b ts VSS sg13_lv_nmos w=2u l=0.13u
X3 ts D_b Q VSS sg13_lv_nmos w=2u l=0.13u
X4 ts VSS VSS VSS sg13_lv_nmos w=2u l=0.13u
X5 ts D_b Q VSS sg13_lv_nmos w=2u l=0.13u
X6 Q D_b ts VSS sg13_lv_nmos w=2u l=0.13u
X7 Q_b D ts VSS sg13_lv_nmos w=2u l=0.13u
X8 ts D Q_b VSS sg13_lv_nmos w=2u l=0.13u
X9 VDD Q VSS rppd l=6.5u w=1u
Cw0 D D_b 1e-16
.ends
.subckt short D D_b Q Q_b VSS
X0 Q_b D ts VSS sg13_lv_nmos w=2u l=0.13u
X1 ts D Q_b VSS sg13_lv_nmos w=2u l=0.13u
X2 Q D_b ts VSS sg13_lv_nmos w=2u l=0.13u
X3 ts D_b Q VSS sg13_lv_nmos w=2u l=0.13u
X5 ts D_b Q VSS sg13_lv_nmos w=2u l=0.13u
X6 Q D_b ts VSS sg13_lv_nmos w=2u l=0.13u
X7 Q_b D ts VSS sg13_lv_nmos w=2u l=0.13u
.ends
.subckt open D D_b Q Q_b VSS
X0 Q_b D ts VSS sg13_lv_nmos w=2u l=0.13u
