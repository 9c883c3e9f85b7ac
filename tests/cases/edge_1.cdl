* edge_1.cdl: inverter at the minimum width and length
.SUBCKT edge_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MMP1 X A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN1 X A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS edge_1
