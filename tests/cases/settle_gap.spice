* code pins with S2 left out
.subckt gap_1 A S0 S1 S3 VGND VNB VPB VPWR X
R1 A X 1k
.ends gap_1
