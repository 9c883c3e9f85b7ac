* dlcs1_1.cdl: single current-starved inverter delay cell
.SUBCKT dlcs1_1 A S0 S1 S2 S3 VGND VNB VPB VPWR X
*.PININFO A:I S0:I S1:I S2:I S3:I VGND:I VNB:I VPB:I VPWR:I X:O
* Code inverters, minimum NMOS; PMOS at 0.45 um to share the source strip
MMNI3 SB3 S3 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI3 SB3 S3 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI2 SB2 S2 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI2 SB2 S2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI1 SB1 S1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI1 SB1 S1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI0 SB0 S0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI0 SB0 S0 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
* PMOS sources: L 4, 8, 16 and 32 times minimum set the range and code weights;
* W 0.45 um because the ss pfet_01v8_hvt model stops at W 0.42 um, L 0.45 to 0.60 um
MMP3 VP S3 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.60
MMP2 VP S2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=1.20
MMP1 VP S1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=2.40
MMP0 VP S0 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=4.80
* NMOS sources: same lengths at minimum width
MMN3 VN SB3 VGND VNB nfet_01v8 m=1 w=0.42 l=0.60
MMN2 VN SB2 VGND VNB nfet_01v8 m=1 w=0.42 l=1.20
MMN1 VN SB1 VGND VNB nfet_01v8 m=1 w=0.42 l=2.40
MMN0 VN SB0 VGND VNB nfet_01v8 m=1 w=0.42 l=4.80
* CSI switch pair, minimum size so that the sources set the current
MMPS N1 A VP VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNS N1 A VN VNB nfet_01v8 m=1 w=0.42 l=0.15
* Shunt capacitors on N1, one of each kind so that one is in inversion at
* the start of either edge; they hold N1 against charge sharing with the
* virtual rails, which are loaded by the channels of the long sources
MMCN VGND N1 VGND VNB nfet_01v8 m=1 w=0.55 l=3.0
MMCP VPWR N1 VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=3.0
* Completion path: N1 is held at its rail from shortly after it passes the
* restoring threshold until A moves again, so an A edge 0.5 ns after X
* starts from the same node state as an edge from rest. A series pair on A
* and X leaves its middle node floating between edges, and at ss the charge
* it then couples into N1 shortened the slow codes by several percent; a
* single hold device on a decoded gate has no such node.
* AB = !A
MMPAB AB A VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNAB AB A VGND VNB nfet_01v8 m=1 w=0.69 l=0.15
* G = !(AB & N1): weak PMOS and strong series NMOS put its N1 threshold low,
* so the PMOS hold turns on early in a rising edge of N1
MMPGB G AB VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPGN G N1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNGB GM AB VGND VNB nfet_01v8 m=1 w=0.69 l=0.15
MMNGN G N1 GM VNB nfet_01v8 m=1 w=0.69 l=0.15
* H = !(AB | N1): strong series PMOS and weak NMOS put its threshold high
MMPHB HM AB VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=0.15
MMPHN H N1 HM VPB pfet_01v8_hvt m=1 w=0.95 l=0.15
MMNHN H N1 VGND VNB nfet_01v8 m=1 w=0.5 l=0.15
MMNHB H AB VGND VNB nfet_01v8 m=1 w=0.5 l=0.15
* Hold devices, two fingers each: 1.9 um of hvt PMOS brings N1 within the
* settle limit at ss code 14, where 1.0 um left 3%
MMPC N1 G VPWR VPB pfet_01v8_hvt m=2 w=0.95 l=0.15
MMNC N1 H VGND VNB nfet_01v8 m=2 w=0.5 l=0.15
* Restoring inverter, P/N near 1.5 for the slow ramp on N1
MMPR X N1 VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=0.15
MMNR X N1 VGND VNB nfet_01v8 m=1 w=0.55 l=0.15
.ENDS dlcs1_1
