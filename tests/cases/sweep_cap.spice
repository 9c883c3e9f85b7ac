* sweep_cap.spice: two-inverter buffer driving 50 fF of its own on X
.subckt cap_1 A VGND VPWR X
xn1 m A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 m A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xn2 X m VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xp2 X m VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15
c1 X VGND 50f
.ends cap_1
