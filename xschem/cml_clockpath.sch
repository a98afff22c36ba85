v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -300 0 0 {name=p0 lab=IN}
C {ipin.sym} 200 -300 0 0 {name=p1 lab=IN_b}
C {opin.sym} 400 -300 0 0 {name=p2 lab=OUT}
C {opin.sym} 600 -300 0 0 {name=p3 lab=OUT_b}
C {ipin.sym} 800 -300 0 0 {name=p4 lab=STBY}
C {ipin.sym} 1000 -300 0 0 {name=p5 lab=IREF}
C {iopin.sym} 1200 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1400 -300 0 0 {name=p7 lab=VSS}
C {cml_bias.sym} 0 400 0 0 {name=xbias}
C {lab_pin.sym} -80 380 0 0 {name=l0 lab=IREF}
C {lab_pin.sym} 80 380 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} 80 400 0 1 {name=l2 lab=VBP}
C {lab_pin.sym} -80 420 0 0 {name=l3 lab=STBY}
C {lab_pin.sym} 0 320 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 480 0 0 {name=l5 lab=VSS}
C {cml_buf_x1.sym} 0 0 0 0 {name=xinput_buffer}
C {lab_pin.sym} -80 -40 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -80 -20 0 0 {name=l7 lab=IN_b}
C {lab_pin.sym} 80 -40 0 1 {name=l8 lab=clock}
C {lab_pin.sym} 80 -20 0 1 {name=l9 lab=clock_b}
C {lab_pin.sym} -80 20 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} -80 40 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} -80 60 0 0 {name=l12 lab=STBY}
C {lab_pin.sym} 0 -100 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 100 0 0 {name=l14 lab=VSS}
C {cml_dlatch_r_sleep.sym} 400 0 0 0 {name=xfirst_master_latch}
C {lab_pin.sym} 320 -40 0 0 {name=l15 lab=half_b}
C {lab_pin.sym} 320 -20 0 0 {name=l16 lab=half}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=clock}
C {lab_pin.sym} 320 10 0 0 {name=l18 lab=clock_b}
C {lab_pin.sym} 480 -40 0 1 {name=l19 lab=first_master}
C {lab_pin.sym} 480 -20 0 1 {name=l20 lab=first_master_b}
C {lab_pin.sym} 320 20 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 320 40 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 320 60 0 0 {name=l23 lab=STBY}
C {lab_pin.sym} 400 -100 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 400 100 0 0 {name=l25 lab=VSS}
C {cml_dlatch_r.sym} 800 0 0 0 {name=xfirst_slave_latch}
C {lab_pin.sym} 720 -40 0 0 {name=l26 lab=first_master}
C {lab_pin.sym} 720 -20 0 0 {name=l27 lab=first_master_b}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=clock_b}
C {lab_pin.sym} 720 10 0 0 {name=l29 lab=clock}
C {lab_pin.sym} 880 -40 0 1 {name=l30 lab=half}
C {lab_pin.sym} 880 -20 0 1 {name=l31 lab=half_b}
C {lab_pin.sym} 720 20 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 720 40 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 720 60 0 0 {name=l34 lab=STBY}
C {lab_pin.sym} 800 -100 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 800 100 0 0 {name=l36 lab=VSS}
C {cml_dlatch_p_sleep.sym} 1200 0 0 0 {name=xsecond_master_latch}
C {lab_pin.sym} 1120 -40 0 0 {name=l37 lab=quarter_b}
C {lab_pin.sym} 1120 -20 0 0 {name=l38 lab=quarter}
C {lab_pin.sym} 1120 0 0 0 {name=l39 lab=second_clock}
C {lab_pin.sym} 1120 10 0 0 {name=l40 lab=second_clock_b}
C {lab_pin.sym} 1280 -40 0 1 {name=l41 lab=second_master}
C {lab_pin.sym} 1280 -20 0 1 {name=l42 lab=second_master_b}
C {lab_pin.sym} 1120 20 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 1120 40 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 1120 60 0 0 {name=l45 lab=STBY}
C {lab_pin.sym} 1200 -100 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1200 100 0 0 {name=l47 lab=VSS}
C {cml_dlatch_p.sym} 1600 0 0 0 {name=xsecond_slave_latch}
C {lab_pin.sym} 1520 -40 0 0 {name=l48 lab=second_master}
C {lab_pin.sym} 1520 -20 0 0 {name=l49 lab=second_master_b}
C {lab_pin.sym} 1520 0 0 0 {name=l50 lab=second_clock_b}
C {lab_pin.sym} 1520 10 0 0 {name=l51 lab=second_clock}
C {lab_pin.sym} 1680 -40 0 1 {name=l52 lab=quarter}
C {lab_pin.sym} 1680 -20 0 1 {name=l53 lab=quarter_b}
C {lab_pin.sym} 1520 20 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1520 40 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 1520 60 0 0 {name=l56 lab=STBY}
C {lab_pin.sym} 1600 -100 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1600 100 0 0 {name=l58 lab=VSS}
C {cml_buf_x1.sym} 2000 0 0 0 {name=xoutput_buffer}
C {lab_pin.sym} 1920 -40 0 0 {name=l59 lab=quarter}
C {lab_pin.sym} 1920 -20 0 0 {name=l60 lab=quarter_b}
C {lab_pin.sym} 2080 -40 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 2080 -20 0 1 {name=l62 lab=OUT_b}
C {lab_pin.sym} 1920 20 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 1920 40 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 1920 60 0 0 {name=l65 lab=STBY}
C {lab_pin.sym} 2000 -100 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2000 100 0 0 {name=l67 lab=VSS}
C {cml_buf_x1.sym} 2400 0 0 0 {name=xstage_buffer}
C {lab_pin.sym} 2320 -40 0 0 {name=l68 lab=half}
C {lab_pin.sym} 2320 -20 0 0 {name=l69 lab=half_b}
C {lab_pin.sym} 2480 -40 0 1 {name=l70 lab=half_buffered}
C {lab_pin.sym} 2480 -20 0 1 {name=l71 lab=half_buffered_b}
C {lab_pin.sym} 2320 20 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 2320 40 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 2320 60 0 0 {name=l74 lab=STBY}
C {lab_pin.sym} 2400 -100 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2400 100 0 0 {name=l76 lab=VSS}
C {cml_buf_x1.sym} 2800 0 0 0 {name=xsecond_clock_buffer}
C {lab_pin.sym} 2720 -40 0 0 {name=l77 lab=half_buffered}
C {lab_pin.sym} 2720 -20 0 0 {name=l78 lab=half_buffered_b}
C {lab_pin.sym} 2880 -40 0 1 {name=l79 lab=second_clock}
C {lab_pin.sym} 2880 -20 0 1 {name=l80 lab=second_clock_b}
C {lab_pin.sym} 2720 20 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 2720 40 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 2720 60 0 0 {name=l83 lab=STBY}
C {lab_pin.sym} 2800 -100 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2800 100 0 0 {name=l85 lab=VSS}
