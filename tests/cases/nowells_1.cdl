* nowells_1.cdl: tapless inverter whose schematic has no VPB or VNB
.SUBCKT nowells_1 A VGND VPWR X
*.PININFO A:I VGND:I VPWR:I X:O
MMP1 X A VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN1 X A VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
.ENDS nowells_1
