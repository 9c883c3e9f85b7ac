* tiedwells_1.cdl: tied inverters whose schematic keeps VPB and VNB
.SUBCKT tiedwells_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MMP1 N1 A VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN1 N1 A VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMP2 N2 N1 VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN2 N2 N1 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMP3 X N2 VPWR VPWR pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN3 X N2 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
.ENDS tiedwells_1
