dlcs1_1 code 1 delay and idle current at one supply, a deck apart from the sweep
*-----------------------------------------------------------------------------
* sweep_hand.sp: one code of the code sweep, for comparison
*-----------------------------------------------------------------------------

* The test writes supply.spice (.param supply and half), the header, the kit
* cells and the netlist beside this deck, so that no kit path is written here.
.include supply.spice
.include header.spice
.include cells.spice
.include dlcs1_1.spice
.option reltol=1e-5 chgtol=1e-18

*-----------------------------------------------------------------------------
* Supplies and code 1
*-----------------------------------------------------------------------------

vpwr  vpwr  0 {supply}
vdutr vdutr 0 {supply}
vdutf vdutf 0 {supply}
vs0   s0    0 {supply}
vs1   s1    0 0
vs2   s2    0 0
vs3   s3    0 0

*-----------------------------------------------------------------------------
* Rising A, on its own DUT supply
*-----------------------------------------------------------------------------

vinr    inr 0 pulse(0 {supply} 1n 50p 50p 1 2)
xbufr   inr 0 0 vpwr vpwr ar sky130_fd_sc_hd__buf_1
xdutr   ar s0 s1 s2 s3 0 0 vdutr vdutr xr dlcs1_1
xloadr1 xr 0 0 vpwr vpwr yr1 sky130_fd_sc_hd__inv_1
xloadr2 xr 0 0 vpwr vpwr yr2 sky130_fd_sc_hd__inv_1
xloadr3 xr 0 0 vpwr vpwr yr3 sky130_fd_sc_hd__inv_1
xloadr4 xr 0 0 vpwr vpwr yr4 sky130_fd_sc_hd__inv_1

*-----------------------------------------------------------------------------
* Falling A, on its own DUT supply
*-----------------------------------------------------------------------------

vinf    inf 0 pulse({supply} 0 1n 50p 50p 1 2)
xbuff   inf 0 0 vpwr vpwr af sky130_fd_sc_hd__buf_1
xdutf   af s0 s1 s2 s3 0 0 vdutf vdutf xf dlcs1_1
xloadf1 xf 0 0 vpwr vpwr yf1 sky130_fd_sc_hd__inv_1
xloadf2 xf 0 0 vpwr vpwr yf2 sky130_fd_sc_hd__inv_1
xloadf3 xf 0 0 vpwr vpwr yf3 sky130_fd_sc_hd__inv_1
xloadf4 xf 0 0 vpwr vpwr yf4 sky130_fd_sc_hd__inv_1

*-----------------------------------------------------------------------------
* Delays, 50% to 50%, and DUT supply currents before A moves
*-----------------------------------------------------------------------------

.tran 0.1n 400n
.meas tran hand_rise trig v(ar) val={half} rise=1 targ v(xr) val={half} rise=1
.meas tran hand_fall trig v(af) val={half} fall=1 targ v(xf) val={half} fall=1
.meas tran hand_idle_low find i(vdutr) at=0
.meas tran hand_idle_high find i(vdutf) at=0
.end
