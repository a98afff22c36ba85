* wires.magic as Magic extracts it alone: each wire to the substrate only
.subckt wires Q Q_b tail VSS
C0 Q VSS 1.70812e-15
C1 Q_b VSS 0.746239e-15
C2 tail VSS 1.23405e-15
.ends wires
