* dldc4_1.cdl: series pair of directly controlled current-starved inverters
.SUBCKT dldc4_1 A S0 S1 S2 S3 VGND VPWR X
*.PININFO A:I S0:I S1:I S2:I S3:I VGND:I VPWR:I X:O
* The cell ties its own wells, so the bodies are on the rails
* Code inverters, shared by both CSIs, minimum NMOS; PMOS at 0.45 um to share
* the source strip
MMNI3 SB3 S3 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMPI3 SB3 S3 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI2 SB2 S2 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMPI2 SB2 S2 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI1 SB1 S1 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMPI1 SB1 S1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNI0 SB0 S0 VGND VGND nfet_01v8 m=1 w=0.42 l=0.15
MMPI0 SB0 S0 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
* PMOS sources of CSI1 and CSI2: L 4, 8, 16 and 32 times minimum set the range
* and code weights; W 0.45 um because the ss pfet_01v8_hvt model stops at
* W 0.42 um, L 0.45 to 0.60 um
MMP1S3 VP1 S3 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.60
MMP1S2 VP1 S2 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=1.20
MMP1S1 VP1 S1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=2.40
MMP1S0 VP1 S0 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=4.80
MMP2S3 VP2 S3 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.60
MMP2S2 VP2 S2 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=1.20
MMP2S1 VP2 S1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=2.40
MMP2S0 VP2 S0 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=4.80
* NMOS sources of CSI1 and CSI2: same lengths at minimum width
MMN1S3 VN1 SB3 VGND VGND nfet_01v8 m=1 w=0.42 l=0.60
MMN1S2 VN1 SB2 VGND VGND nfet_01v8 m=1 w=0.42 l=1.20
MMN1S1 VN1 SB1 VGND VGND nfet_01v8 m=1 w=0.42 l=2.40
MMN1S0 VN1 SB0 VGND VGND nfet_01v8 m=1 w=0.42 l=4.80
MMN2S3 VN2 SB3 VGND VGND nfet_01v8 m=1 w=0.42 l=0.60
MMN2S2 VN2 SB2 VGND VGND nfet_01v8 m=1 w=0.42 l=1.20
MMN2S1 VN2 SB1 VGND VGND nfet_01v8 m=1 w=0.42 l=2.40
MMN2S0 VN2 SB0 VGND VGND nfet_01v8 m=1 w=0.42 l=4.80
* IV1 and IV2, drivers of the CSI switches. IV2 hangs on B1, which IV0
* drives from the slow ramp of N1 and which carries the clamps of CSI2, so the
* rise of X lagged its fall by 2% at code 0 with equal drivers.
* Trim: the PMOS of IV1 at 2 x 0.65 um against 2 x 0.95 um on IV2 slows the
* rise of A1 and so the fall of X; set by benches/halves.tcl at 1.8 V, 1.6 V
* and vnear, tt and ss, for rise and fall within 1% and their VSDRs within 1%
*.TRIM MMPV1
MMPV1 A1 A VPWR VPWR pfet_01v8_hvt m=2 w=0.65 l=0.15
MMNV1 A1 A VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPV2 C1 B1 VPWR VPWR pfet_01v8_hvt m=2 w=0.95 l=0.15
MMNV2 C1 B1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
* Virtual rail clamps: each rail is held at its supply while its switch is
* open, gated by the input of the driver of that switch, so a clamp lets go
* one driver delay before the switch closes. Without them, the charge that the
* opening switch leaves on the rail, with one long source on, shortened the
* next edge at code 14 by 2.8% at tt. Widths of IV2, alike on both halves
MMRP1 VP1 A VPWR VPWR pfet_01v8_hvt m=1 w=0.95 l=0.15
MMRN1 VN1 A VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMRP2 VP2 B1 VPWR VPWR pfet_01v8_hvt m=1 w=0.95 l=0.15
MMRN2 VN2 B1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
* CSI switches, two minimum fingers each. With single fingers the extracted
* cell gave code 0 at 1.65 ns, code 2 only 17 ps over code 1 at tt, and the
* rail of a node that had just risen lagged it through the switch, so the next
* rise at code 14 came 2.35% early at ss; two fingers gave 1.44 ns, 23 ps and
* 1.22%, with the sources still setting the current
MMPS1 N1 A1 VP1 VPWR pfet_01v8_hvt m=2 w=0.45 l=0.15
MMNS1 N1 A1 VN1 VGND nfet_01v8 m=2 w=0.42 l=0.15
MMPS2 N2 C1 VP2 VPWR pfet_01v8_hvt m=2 w=0.45 l=0.15
MMNS2 N2 C1 VN2 VGND nfet_01v8 m=2 w=0.42 l=0.15
* Shunt capacitors on N1 and N2, one of each kind so that one is in inversion
* at the start of either edge. Range: the PMOS length sets code 0 to 0.85 ns
* and code 14 to 6.3 ns at tt on the schematic; a larger capacitor lets the
* charge in the channels of the long sources, shared into the node when a
* switch closes, move the delay less, but code 0 passes 1.0 ns
MMCN1 VGND N1 VGND VGND nfet_01v8 m=1 w=0.55 l=0.50
MMCP1 VPWR N1 VPWR VPWR pfet_01v8_hvt m=1 w=0.95 l=0.60
MMCN2 VGND N2 VGND VGND nfet_01v8 m=1 w=0.55 l=0.50
MMCP2 VPWR N2 VPWR VPWR pfet_01v8_hvt m=1 w=0.95 l=0.60
* Completion path on N1, AB1 = !A1, as on dlcs1_1 (G = !(AB1 & N1) on the
* PMOS hold, H = !(AB1 | N1) on the NMOS hold). Settle: each node has at least
* the delay of the other CSI to finish its swing before its next edge, so the
* gates are near minimum width and the holds are two minimum fingers.
* Thresholds: G falls and H rises below the threshold of IV0 at tt and ss,
* at the nominal supply and at vnear (benches/decoders.tcl), so the hold of a
* rising node always starts before IV0 switches and that of a falling node
* always after. The NOR PMOS at 0.45 um keeps H at least 1.7% of the supply
* below IV0; at 0.60 um it came within 0.6% at ss and vnear
MMP1IB AB1 A1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMN1IB AB1 A1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPG1B G1 AB1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPG1N G1 N1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNG1B GM1 AB1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMNG1N G1 N1 GM1 VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPH1B HM1 AB1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPH1N H1 N1 HM1 VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNH1N H1 N1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMNH1B H1 AB1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPC1 N1 G1 VPWR VPWR pfet_01v8_hvt m=2 w=0.45 l=0.15
MMNC1 N1 H1 VGND VGND nfet_01v8 m=2 w=0.45 l=0.15
* IV0 and IV3, equal loads of N1 and N2. Two 0.95 um hvt PMOS fingers over a
* 0.55 um NMOS for IV3, which drives the output load; IV0 the same, so that N1
* and N2 carry the same gates
MMPV0 B1 N1 VPWR VPWR pfet_01v8_hvt m=2 w=0.95 l=0.15
MMNV0 B1 N1 VGND VGND nfet_01v8 m=1 w=0.55 l=0.15
MMPV3 X N2 VPWR VPWR pfet_01v8_hvt m=2 w=0.95 l=0.15
MMNV3 X N2 VGND VGND nfet_01v8 m=1 w=0.55 l=0.15
* Completion path on N2, AB2 = !C1, sized as on N1
MMP2IB AB2 C1 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMN2IB AB2 C1 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPG2B G2 AB2 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPG2N G2 N2 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNG2B GM2 AB2 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMNG2N G2 N2 GM2 VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPH2B HM2 AB2 VPWR VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMPH2N H2 N2 HM2 VPWR pfet_01v8_hvt m=1 w=0.45 l=0.15
MMNH2N H2 N2 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMNH2B H2 AB2 VGND VGND nfet_01v8 m=1 w=0.45 l=0.15
MMPC2 N2 G2 VPWR VPWR pfet_01v8_hvt m=2 w=0.45 l=0.15
MMNC2 N2 H2 VGND VGND nfet_01v8 m=2 w=0.45 l=0.15
.ENDS dldc4_1
