dlcs1_1 code 1 rise and fall delay at tt, a deck apart from the bench
*-----------------------------------------------------------------------------
* schematic_hand.sp: one code of the schematic bench, for comparison
*-----------------------------------------------------------------------------

* The test writes the three files beside this deck, so that no kit path is
* written here.
.include header.spice
.include cells.spice
.include dlcs1_1.spice
.option reltol=1e-5 chgtol=1e-18

*-----------------------------------------------------------------------------
* Supply and code 1
*-----------------------------------------------------------------------------

vpwr vpwr 0 1.8
vs0  s0   0 1.8
vs1  s1   0 0
vs2  s2   0 0
vs3  s3   0 0

*-----------------------------------------------------------------------------
* Rising A
*-----------------------------------------------------------------------------

vinr    inr 0 pulse(0 1.8 1n 50p 50p 1 2)
xbufr   inr 0 0 vpwr vpwr ar sky130_fd_sc_hd__buf_1
xdutr   ar s0 s1 s2 s3 0 0 vpwr vpwr xr dlcs1_1
xloadr1 xr 0 0 vpwr vpwr yr1 sky130_fd_sc_hd__inv_1
xloadr2 xr 0 0 vpwr vpwr yr2 sky130_fd_sc_hd__inv_1
xloadr3 xr 0 0 vpwr vpwr yr3 sky130_fd_sc_hd__inv_1
xloadr4 xr 0 0 vpwr vpwr yr4 sky130_fd_sc_hd__inv_1

*-----------------------------------------------------------------------------
* Falling A
*-----------------------------------------------------------------------------

vinf    inf 0 pulse(1.8 0 1n 50p 50p 1 2)
xbuff   inf 0 0 vpwr vpwr af sky130_fd_sc_hd__buf_1
xdutf   af s0 s1 s2 s3 0 0 vpwr vpwr xf dlcs1_1
xloadf1 xf 0 0 vpwr vpwr yf1 sky130_fd_sc_hd__inv_1
xloadf2 xf 0 0 vpwr vpwr yf2 sky130_fd_sc_hd__inv_1
xloadf3 xf 0 0 vpwr vpwr yf3 sky130_fd_sc_hd__inv_1
xloadf4 xf 0 0 vpwr vpwr yf4 sky130_fd_sc_hd__inv_1

*-----------------------------------------------------------------------------
* Delays, 50% to 50%
*-----------------------------------------------------------------------------

.tran 10p 10n
.meas tran hand_rise trig v(ar) val=0.9 rise=1 targ v(xr) val=0.9 rise=1
.meas tran hand_fall trig v(af) val=0.9 fall=1 targ v(xf) val=0.9 fall=1
.end
