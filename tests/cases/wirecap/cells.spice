* made-up latches: every net's Metal1 and Metal2 estimate is 3.0705 fF

.subckt good D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 2.0705e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 2.5705fF
.ends good

.subckt doubled D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 5.141e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 2.5705fF
.ends doubled

.subckt halved D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 2.0705e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 1.03525e-15
C3 tail Q 0.5f
C4 VSS tail 2.5705fF
.ends halved

.subckt inside_high D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 2.0705e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 3.488579fF
.ends inside_high

.subckt outside_high D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 2.0705e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 3.49472fF
.ends outside_high

.subckt inside_low D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 1.15242e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 2.5705fF
.ends inside_low

.subckt outside_low D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 1.146279e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 2.5705fF
.ends outside_low

.subckt high_low D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 2.6846e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 1.802875fF
.ends high_low

.subckt low_high D D_b Q Q_b VSS
X0 Q_b D tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Q D_b tail VSS sg13_lv_nmos w=2u l=0.13u
C0 Q VSS 2.899535e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
C3 tail Q 0.5f
C4 VSS tail 1.9564fF
.ends low_high

.subckt no_tail D D_b Q Q_b VSS
C0 Q VSS 2.5705e-15
C1 Q Q_b 0.5f
C2 Q_b VSS 2.5705e-15
.ends no_tail

.subckt garbled_value D D_b Q Q_b VSS
C0 Q VSS 2.57O5e-15
C1 Q Q_b 0.5f
.ends garbled_value

.subckt garbled_short D D_b Q Q_b VSS
C0 Q VSS 2.5705e-15
C1 Q Q_b
.ends garbled_short

.subckt garbled_long D D_b Q Q_b VSS
C0 Q VSS 2.5705e-15 m=2
.ends garbled_long

.subckt open D D_b Q Q_b VSS
C0 Q VSS 2.5705e-15
