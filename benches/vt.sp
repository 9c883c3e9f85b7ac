dolay threshold extraction testbench
*-----------------------------------------------------------------------------
* vt.sp: device thresholds and the near-threshold supply vnear
*-----------------------------------------------------------------------------

* Models and temperature come from the header that is placed ahead of the
* deck. Each device has its source and body at ground and its drain 50 mV
* away, and the gate sweep source sets |Vgs| for both.
.param vds = 0.05
.csparam vds = {vds}

*-----------------------------------------------------------------------------
* Devices
*-----------------------------------------------------------------------------

vdn dn 0 {vds}
vgn gn 0 0
Xn  dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

vdp 0 dp {vds}
vgp 0 gp 0
Xp  dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

*-----------------------------------------------------------------------------
* Threshold extraction
*-----------------------------------------------------------------------------

.control
set num_threads=1

* Maximum-gm extrapolation
* The vector peak is 1 at the gm maximum and 0 elsewhere, so the masked means
* give Vgs and Id at the peak. A peak at either end of the sweep means that
* the sweep missed it, and the run stops with an error.
foreach type n p
  dc vg$type 0 1.8 1m
  let vgs  = abs(v(g$type))
  let id   = -i(vd$type)
  let gm   = deriv(id)
  let gmax = vecmax(gm)
  let peak = gm ge gmax
  if peak[0] + peak[length(peak) - 1] > 0
    echo Error: gm of X$type peaks at an end of the Vgs sweep
    quit 1
  end
  let vpeak = mean(peak * vgs) / mean(peak)
  let ipeak = mean(peak * id) / mean(peak)
  let vt    = vpeak - ipeak / gmax - vds / 2
  set vt$type = "$&vt"
end

*-----------------------------------------------------------------------------
* Near-threshold supply
*-----------------------------------------------------------------------------

* Rounding up to 50 mV
* The sum is held in whole microvolts before the ceiling, so that a sum
* on a step stays there despite binary rounding (0.85 + 0.15 is 1.00).
let vtn  = $vtn
let vtp  = $vtp
let high = vtn
if vtp > vtn
  let high = vtp
end
let vnear = ceil(nint(1e6 * (high + 0.15)) / 50000) * 0.05

echo vtn_v = $&vtn
echo vtp_v = $&vtp
echo vnear_v = $&vnear
.endc

.end
