v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tail: five two-finger units, ten 4/0.5 mirror fingers, 200 uA from VBN through the gate switch; each side of a pair two two-finger units of 2/0.13, 2.86/0.13 in the hold pair} 40 -520 0 0 0.3 0.3 {}
T {loads: rppd w = 1 um, l = (1760 - 70) x 1 / 260 = 6.5 um} 40 -490 0 0 0.3 0.3 {}
T {dummies: one finger of the strip's width at each end of a pair strip, drain on the strip's source, gate and source on VSS} 40 -430 0 0 0.3 0.3 {}
T {transparent while CLK is high: the clock pair steers the tail to the track pair (ts) or the hold pair (hs)} 40 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MT l=0.5u w=8u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=tg}
C {lab_pin.sym} 320 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MC l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l5 lab=ts}
C {lab_pin.sym} 180 80 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 110 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 80 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=MCB l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 50 0 1 {name=l9 lab=hs}
C {lab_pin.sym} 400 80 0 0 {name=l10 lab=CLK_b}
C {lab_pin.sym} 440 110 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 440 80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=MD l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l13 lab=Q_b}
C {lab_pin.sym} 80 -50 0 0 {name=l14 lab=D}
C {lab_pin.sym} 120 -20 0 1 {name=l15 lab=ts}
C {lab_pin.sym} 120 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -50 0 0 {name=MDB l=0.13u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 240 -50 0 0 {name=l18 lab=D_b}
C {lab_pin.sym} 280 -20 0 1 {name=l19 lab=ts}
C {lab_pin.sym} 280 -50 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -50 0 0 {name=MH l=0.13u w=5.72u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -80 0 1 {name=l21 lab=Q_b}
C {lab_pin.sym} 400 -50 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 440 -20 0 1 {name=l23 lab=hs}
C {lab_pin.sym} 440 -50 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -50 0 0 {name=MHB l=0.13u w=5.72u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 560 -50 0 0 {name=l26 lab=Q_b}
C {lab_pin.sym} 600 -20 0 1 {name=l27 lab=hs}
C {lab_pin.sym} 600 -50 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RA w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 120 -170 0 1 {name=l30 lab=Q_b}
C {sg13g2_pr/rppd.sym} 280 -200 0 0 {name=RB w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 -170 0 1 {name=l32 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 80 0 0 {name=MXC l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 50 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 720 80 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 760 110 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 760 80 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -50 0 0 {name=MXT l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -80 0 1 {name=l44 lab=ts}
C {lab_pin.sym} 720 -50 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 760 -20 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 760 -50 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -50 0 0 {name=MXH l=0.13u w=2.86u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -80 0 1 {name=l48 lab=hs}
C {lab_pin.sym} 860 -50 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 900 -20 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 900 -50 0 1 {name=l51 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=D_b}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=CLK_b}
C {opin.sym} -120 -300 0 0 {name=p5 lab=Q}
C {opin.sym} -120 -270 0 0 {name=p6 lab=Q_b}
C {iopin.sym} -200 -180 0 1 {name=p7 lab=VBN}
C {iopin.sym} -200 -150 0 1 {name=p8 lab=VBP}
C {ipin.sym} -200 -120 0 0 {name=p9 lab=STBY}
C {iopin.sym} -200 -90 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 -60 0 1 {name=p11 lab=VSS}
T {standby: STBY high opens the transmission gate from VBN and pulls the tail gate tg to VSS} 40 -400 0 0 0.3 0.3 {}
T {the 2 um gates of the transmission gate pace the wake, so VBN dips little when tg charges} 40 -370 0 0 0.3 0.3 {}
T {soft start: the weak MIP charges MSC on stby_b, so the gate of MGN opens over tens of ns and a row waking together shares VBN's charge} 40 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MGN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l60 lab=VBN}
C {lab_pin.sym} 1080 200 0 0 {name=l61 lab=stby_b}
C {lab_pin.sym} 1120 230 0 1 {name=l62 lab=tg}
C {lab_pin.sym} 1120 200 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MGP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l64 lab=VBN}
C {lab_pin.sym} 1280 200 0 0 {name=l65 lab=STBY}
C {lab_pin.sym} 1320 230 0 1 {name=l66 lab=tg}
C {lab_pin.sym} 1320 200 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l68 lab=tg}
C {lab_pin.sym} 1080 350 0 0 {name=l69 lab=STBY}
C {lab_pin.sym} 1120 380 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1120 350 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=MIP l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1280 350 0 0 {name=l73 lab=STBY}
C {lab_pin.sym} 1320 380 0 1 {name=l74 lab=stby_b}
C {lab_pin.sym} 1320 350 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l76 lab=stby_b}
C {lab_pin.sym} 1280 480 0 0 {name=l77 lab=STBY}
C {lab_pin.sym} 1320 510 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1320 480 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MDC l=3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1080 480 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 1120 510 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1120 480 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 610 0 0 {name=MSC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 580 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1080 610 0 0 {name=l91 lab=stby_b}
C {lab_pin.sym} 1120 640 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1120 610 0 1 {name=l93 lab=VSS}
