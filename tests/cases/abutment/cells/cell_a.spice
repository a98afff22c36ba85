* cell_a, a hand-written extraction
.subckt cell_a A VBN VBP STBY VDD VSS
C0 VBN VSS 1f
C1 VBN A 0.5f
C2 VBP VSS 1e-15
C3 STBY VSS 2f
C4 A VSS 3f
.ends
