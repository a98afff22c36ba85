v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {master and follower load: mirror units of 4/0.5, as in every tail} 40 -560 0 0 0.3 0.3 {}
T {replica of one data and one clock device at a tenth of their width, so the master sees a tail's VDS} 40 -530 0 0 0.3 0.3 {}
T {follower drives VBN; the series RC on IREF sets the loop's dominant pole and zero} 40 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MM l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=mdrain}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MH l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MRD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l11 lab=rmid}
C {lab_pin.sym} 120 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MRC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=rmid}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=mdrain}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MF l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 320 -70 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 320 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MCA l=7u w=11.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=comp}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=comp}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MRZ l=3.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l25 lab=comp}
C {lab_pin.sym} 480 50 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 520 80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 50 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MCV l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=VBN}
C {iopin.sym} -200 -240 0 1 {name=p3 lab=VBP}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=STBY}
C {iopin.sym} -200 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 1 {name=p6 lab=VSS}
