* dlcs1_1 with its ports out of the CDL order, continued on a second line
.subckt dlcs1_1 X VPWR VGND S3 S2
+ S1 S0 A VNB VPB
R1 A X 1k
.ends dlcs1_1
