* tied cell with the rails alone, ports out of the CDL order
.subckt tied_2 X VPWR VGND S1 S0 A
R1 A X 1k
.ends tied_2
