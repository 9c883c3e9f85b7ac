* wide_1.cdl: one-device schematic for the over-wide tapless recipe
.SUBCKT wide_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MMN1 X A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS wide_1
