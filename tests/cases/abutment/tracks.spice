* an array of cell_a and cell_b, hand-written
.subckt cml_row VDD VSS VBN VBP STBY VBN_upper VBP_upper STBY_upper
C0 VBN VSS 5.5f
C1 VBN net_1 0.055f
C2 VBP VSS 1.98e-15
C3 STBY VSS 4f
C4 VBN_upper VSS 3.5f
C5 VBP_upper VSS 1.5f
C6 STBY_upper VDD 3.03f
C7 VSS VSS 1p
.ends
