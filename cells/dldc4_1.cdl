* dldc4_1.cdl: series pair of directly controlled current-starved inverters
.SUBCKT dldc4_1 A S0 S1 S2 S3 VGND VNB VPB VPWR X
*.PININFO A:I S0:I S1:I S2:I S3:I VGND:I VNB:I VPB:I VPWR:I X:O
* Code inverters, shared by both CSIs; PMOS at 0.45 um to share the source strip
MMNI3 SB3 S3 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI3 SB3 S3 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI2 SB2 S2 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI2 SB2 S2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI1 SB1 S1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI1 SB1 S1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI0 SB0 S0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPI0 SB0 S0 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
* PMOS sources of CSI1 and CSI2: L 4, 8, 16 and 32 times minimum set the range
* and code weights; W 0.45 um because the ss pfet_01v8_hvt model stops at
* W 0.42 um, L 0.45 to 0.60 um
MMP1S3 VP1 S3 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.60
MMP1S2 VP1 S2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=1.20
MMP1S1 VP1 S1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=2.40
MMP1S0 VP1 S0 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=4.80
MMP2S3 VP2 S3 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.60
MMP2S2 VP2 S2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=1.20
MMP2S1 VP2 S1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=2.40
MMP2S0 VP2 S0 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=4.80
* NMOS sources of CSI1 and CSI2: same lengths at minimum width
MMN1S3 VN1 SB3 VGND VNB nfet_01v8 m=1 w=0.42 l=0.60
MMN1S2 VN1 SB2 VGND VNB nfet_01v8 m=1 w=0.42 l=1.20
MMN1S1 VN1 SB1 VGND VNB nfet_01v8 m=1 w=0.42 l=2.40
MMN1S0 VN1 SB0 VGND VNB nfet_01v8 m=1 w=0.42 l=4.80
MMN2S3 VN2 SB3 VGND VNB nfet_01v8 m=1 w=0.42 l=0.60
MMN2S2 VN2 SB2 VGND VNB nfet_01v8 m=1 w=0.42 l=1.20
MMN2S1 VN2 SB1 VGND VNB nfet_01v8 m=1 w=0.42 l=2.40
MMN2S0 VN2 SB0 VGND VNB nfet_01v8 m=1 w=0.42 l=4.80
* IV1 and IV2, equal drivers of the CSI switches. Balance: the PMOS at its
* widest, two fingers of 0.95 um, against a 0.45 um NMOS brings the rise of
* C1, which follows the slow edge of B1, up to its fall; with one finger the
* rise of X is 1.8% slower than its fall at code 0 (tt)
MMPV1 A1 A VPWR VPB pfet_01v8_hvt m=2 w=0.95 l=0.15
MMNV1 A1 A VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMPV2 C1 B1 VPWR VPB pfet_01v8_hvt m=2 w=0.95 l=0.15
MMNV2 C1 B1 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
* CSI switches, minimum size so that the sources set the current
MMPS1 N1 A1 VP1 VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNS1 N1 A1 VN1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPS2 N2 C1 VP2 VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNS2 N2 C1 VN2 VNB nfet_01v8 m=1 w=0.42 l=0.15
* Shunt capacitors on N1 and N2. Range: the PMOS capacitor sets code 0 to
* 0.89 ns at tt, leaving room for the wiring of the layout. Charge held in the
* channels of the long sources reaches N1 and N2 when a switch closes, so code
* 2 stays 12 ps faster than code 1; the order holds only from a PMOS
* capacitor of 0.95/1.75 um, at a code 0 of 1.14 ns
MMCN1 VGND N1 VGND VNB nfet_01v8 m=1 w=0.55 l=0.50
MMCP1 VPWR N1 VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=0.95
MMCN2 VGND N2 VGND VNB nfet_01v8 m=1 w=0.55 l=0.50
MMCP2 VPWR N2 VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=0.95
* Completion path on N1: A is the inverse of the CSI1 input. Settle: N1 and
* N2 move again no sooner than about 1 ns after X, so the gates and holds are
* 0.45 um wide, the narrowest width on the 0.05 um grid
* Balance: the NOR PMOS on the inverse input is 0.60/1.20 um. On N2 its gate
* loads B1 while B1 is low, which slows the rise of B1 before the fall of X;
* at 0.60/0.15 um the fall of X is 2.3% faster than its rise at code 0 (tt)
MMPG1B G1 A VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPG1N G1 N1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNG1B GM1 A VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMNG1N G1 N1 GM1 VNB nfet_01v8 m=1 w=0.45 l=0.15
MMPH1B HM1 A VPWR VPB pfet_01v8_hvt m=1 w=0.60 l=1.20
MMPH1N H1 N1 HM1 VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNH1N H1 N1 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMNH1B H1 A VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMPC1 N1 G1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNC1 N1 H1 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
* IV0 and IV3, equal loads of N1 and N2. Balance: one 0.95 um PMOS finger
* over a 0.45 um NMOS keeps rise and fall within 1% at every code; two
* fingers leave 1.8% at code 14 (tt)
MMPV0 B1 N1 VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=0.15
MMNV0 B1 N1 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMPV3 X N2 VPWR VPB pfet_01v8_hvt m=1 w=0.95 l=0.15
MMNV3 X N2 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
* Completion path on N2: B1 is the inverse of the CSI2 input. Settle and
* balance: sized as on N1
MMPG2B G2 B1 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPG2N G2 N2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNG2B GM2 B1 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMNG2N G2 N2 GM2 VNB nfet_01v8 m=1 w=0.45 l=0.15
MMPH2B HM2 B1 VPWR VPB pfet_01v8_hvt m=1 w=0.60 l=1.20
MMPH2N H2 N2 HM2 VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNH2N H2 N2 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMNH2B H2 B1 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
MMPC2 N2 G2 VPWR VPB pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNC2 N2 H2 VGND VNB nfet_01v8 m=1 w=0.45 l=0.15
.ENDS dldc4_1
