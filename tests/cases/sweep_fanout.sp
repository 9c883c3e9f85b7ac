fan-out charge of four inv_1 inputs on one 0 to 1.8 V ramp
*-----------------------------------------------------------------------------
* sweep_fanout.sp: switched capacitance of the sweep's fan-out
*-----------------------------------------------------------------------------

* The test writes the header and the kit cells beside this deck.
.include header.spice
.include cells.spice

vpwr  vpwr 0 1.8
vramp x    0 pwl(0 0 1n 0 1.2n 1.8)
vload x    xl 0
xload1 xl 0 0 vpwr vpwr y1 sky130_fd_sc_hd__inv_1
xload2 xl 0 0 vpwr vpwr y2 sky130_fd_sc_hd__inv_1
xload3 xl 0 0 vpwr vpwr y3 sky130_fd_sc_hd__inv_1
xload4 xl 0 0 vpwr vpwr y4 sky130_fd_sc_hd__inv_1

.tran 1p 3n
.meas tran fanout_charge integ i(vload) from=0 to=3n
.end
