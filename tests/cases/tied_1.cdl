* tied_1.cdl: three inverters in a chain between four tie columns
.SUBCKT tied_1 A VGND VPWR X
*.PININFO A:I VGND:I VPWR:I X:O
MMP1 N1 A VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN1 N1 A VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMP2 N2 N1 VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN2 N2 N1 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMP3 X N2 VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN3 X N2 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
.ENDS tied_1
