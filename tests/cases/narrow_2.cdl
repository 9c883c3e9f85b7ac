* narrow_2.cdl: PMOS switch under the minimum width
.SUBCKT narrow_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MMP1 X A VPWR VPB pfet_01v8_hvt m=1 w=0.30 l=0.15
.ENDS narrow_2
