v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tail: five two-finger units, ten 4/0.5 mirror fingers, 200 uA from VBN; each side of the pair two two-finger units of 2/0.13} 40 -420 0 0 0.3 0.3 {}
T {dummies: one 2/0.13 finger at each end of the pair strip, drain on the shared source, gate and source on VSS} 40 -360 0 0 0.3 0.3 {}
T {loads: rppd w = 1 um, l = (1690 - 70) x 1 / 260 = 6.23 um} 40 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MT l=0.5u w=8u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MA l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l5 lab=Y_b}
C {lab_pin.sym} 80 -50 0 0 {name=l6 lab=A}
C {lab_pin.sym} 120 -20 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 120 -50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MB l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 280 -50 0 0 {name=l10 lab=A_b}
C {lab_pin.sym} 320 -20 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 -50 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RA w=1e-6 l=6.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 120 -170 0 1 {name=l14 lab=Y_b}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=RB w=1e-6 l=6.23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l16 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MX l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 480 -50 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 520 -20 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 520 -50 0 1 {name=l43 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=A_b}
C {opin.sym} -120 -300 0 0 {name=p3 lab=Y}
C {opin.sym} -120 -270 0 0 {name=p4 lab=Y_b}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VBN}
C {iopin.sym} -200 -190 0 1 {name=p6 lab=VBP}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=STBY}
C {iopin.sym} -200 -130 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 -100 0 1 {name=p9 lab=VSS}
