* cell_b, a hand-written extraction
.subckt cell_b A VBN VBP STBY VDD VSS
C0 VBN VSS 2.0e-15
C1 VBP VSS 0.5f
C2 VBP VBP 9f
C3 STBY VDD 1f
.ends
