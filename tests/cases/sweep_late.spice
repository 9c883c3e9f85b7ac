* sweep_late.spice: behavioural cells whose X follows A through delay lines
*
* A sensed at half the supply feeds a fast and a slow lossless line, each
* matched at both ends. The output takes the fast line above 1.4 V and the
* slow one below, and is restored to the rails. Smooth tanh steps keep the
* timestep control out of trouble at the edges.

.subckt late_in A VGND VPWR X
bsense s VGND V = 0.5 * (1 + tanh(40 * (V(A,VGND) - V(VPWR,VGND) / 2)))
rfast s f 50
tfast f VGND fo VGND Z0=50 TD=1n
rfo fo VGND 50
rslow s g 50
tslow g VGND go VGND Z0=50 TD=2.5u
rgo go VGND 50
bout X VGND V = V(VPWR,VGND) * 0.5 * (1 + tanh(40 * (
+ 0.5 * (1 + tanh(40 * (V(VPWR,VGND) - 1.4))) * V(fo,VGND) +
+ 0.5 * (1 - tanh(40 * (V(VPWR,VGND) - 1.4))) * V(go,VGND) - 0.25)))
.ends late_in

.subckt late_out A VGND VPWR X
bsense s VGND V = 0.5 * (1 + tanh(40 * (V(A,VGND) - V(VPWR,VGND) / 2)))
rfast s f 50
tfast f VGND fo VGND Z0=50 TD=1n
rfo fo VGND 50
rslow s g 50
tslow g VGND go VGND Z0=50 TD=2.6u
rgo go VGND 50
bout X VGND V = V(VPWR,VGND) * 0.5 * (1 + tanh(40 * (
+ 0.5 * (1 + tanh(40 * (V(VPWR,VGND) - 1.4))) * V(fo,VGND) +
+ 0.5 * (1 - tanh(40 * (V(VPWR,VGND) - 1.4))) * V(go,VGND) - 0.25)))
.ends late_out

.subckt late_nom A VGND VPWR X
bsense s VGND V = 0.5 * (1 + tanh(40 * (V(A,VGND) - V(VPWR,VGND) / 2)))
rslow s g 50
tslow g VGND go VGND Z0=50 TD=2.6u
rgo go VGND 50
bout X VGND V = V(VPWR,VGND) * 0.5 * (1 + tanh(40 * (V(go,VGND) - 0.25)))
.ends late_nom
