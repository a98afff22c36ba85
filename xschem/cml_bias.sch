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
T {VBP replica: two fingers of a PMOS load at a fifth of a tail; reference: five r-loads in series at the same current} 40 230 0 0 0.3 0.3 {}
T {track and clock replicas under vr and vp at a fifth of the latch's width, so the sinks see a tail's VDS} 40 260 0 0 0.3 0.3 {}
T {vp drives the diode side (MA1) and vr the output side (MA2), so the loop is negative} 40 290 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RV1 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 100 430 0 1 {name=l34 lab=r1}
C {sg13g2_pr/rppd.sym} 180 400 0 0 {name=RV2 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 370 0 1 {name=l35 lab=r1}
C {lab_pin.sym} 180 430 0 1 {name=l36 lab=r2}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=RV3 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 1 {name=l37 lab=r2}
C {lab_pin.sym} 260 430 0 1 {name=l38 lab=r3}
C {sg13g2_pr/rppd.sym} 340 400 0 0 {name=RV4 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 370 0 1 {name=l39 lab=r3}
C {lab_pin.sym} 340 430 0 1 {name=l40 lab=r4}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RV5 w=1e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=r4}
C {lab_pin.sym} 420 430 0 1 {name=l42 lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=MVT l=0.13u w=0.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l43 lab=vr}
C {lab_pin.sym} 80 550 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 120 580 0 1 {name=l45 lab=vrm}
C {lab_pin.sym} 120 550 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 650 0 0 {name=MVC l=0.13u w=0.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l47 lab=vrm}
C {lab_pin.sym} 80 650 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 120 680 0 1 {name=l49 lab=vrs}
C {lab_pin.sym} 120 650 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MVS l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 1 {name=l51 lab=vrs}
C {lab_pin.sym} 80 750 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 120 780 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 120 750 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 550 0 0 {name=MPR l=0.13u w=0.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 580 0 1 {name=l55 lab=vp}
C {lab_pin.sym} 280 550 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 320 520 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 320 550 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MPT l=0.13u w=0.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l59 lab=vp}
C {lab_pin.sym} 280 650 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 320 680 0 1 {name=l61 lab=vpm}
C {lab_pin.sym} 320 650 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MPC l=0.13u w=0.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l63 lab=vpm}
C {lab_pin.sym} 280 750 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 320 780 0 1 {name=l65 lab=vps}
C {lab_pin.sym} 320 750 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MPS l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l67 lab=vps}
C {lab_pin.sym} 280 850 0 0 {name=l68 lab=VBN}
C {lab_pin.sym} 320 880 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 320 850 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 550 0 0 {name=ML1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 580 0 1 {name=l71 lab=ad}
C {lab_pin.sym} 480 550 0 0 {name=l72 lab=ad}
C {lab_pin.sym} 520 520 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 520 550 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 550 0 0 {name=ML2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l75 lab=oa}
C {lab_pin.sym} 680 550 0 0 {name=l76 lab=ad}
C {lab_pin.sym} 720 520 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 720 550 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=MA1 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l79 lab=ad}
C {lab_pin.sym} 480 650 0 0 {name=l80 lab=vp}
C {lab_pin.sym} 520 680 0 1 {name=l81 lab=at}
C {lab_pin.sym} 520 650 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MA2 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l83 lab=oa}
C {lab_pin.sym} 680 650 0 0 {name=l84 lab=vr}
C {lab_pin.sym} 720 680 0 1 {name=l85 lab=at}
C {lab_pin.sym} 720 650 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MAT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l87 lab=at}
C {lab_pin.sym} 580 750 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 620 780 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 550 0 0 {name=RZ w=1e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 520 0 1 {name=l91 lab=oa}
C {lab_pin.sym} 900 580 0 1 {name=l92 lab=ca}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=CC l=6u w=13u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 880 700 0 0 {name=l94 lab=ca}
C {lab_pin.sym} 920 730 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=MFO l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1080 550 0 0 {name=l98 lab=oa}
C {lab_pin.sym} 1120 580 0 1 {name=l99 lab=VBP}
C {lab_pin.sym} 1120 550 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MFS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l101 lab=VBP}
C {lab_pin.sym} 1080 700 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 1120 730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l104 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -270 0 1 {name=p2 lab=VBN}
C {iopin.sym} -200 -240 0 1 {name=p3 lab=VBP}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=STBY}
C {iopin.sym} -200 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 1 {name=p6 lab=VSS}
