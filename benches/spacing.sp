dlcs1_1 edge spacing testbench
*-----------------------------------------------------------------------------
* spacing.sp: dlcs1_1 second-edge delay against edge spacing
*-----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/spacing/dlcs1_1.spice
.temp 25

* Tighten reltol and chgtol instead of capping the time step. The default
* chgtol (10 fC) is large against the node charges of this cell, so the
* truncation error check barely acts and the delays move by about 0.6 % with
* the print step.
.option reltol=1e-4 chgtol=1e-18
.option noinit

*-----------------------------------------------------------------------------
* Supplies and code
*-----------------------------------------------------------------------------

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vs0  s0   0 0
vs1  s1   0 0
vs2  s2   0 0
vs3  s3   0 0

*-----------------------------------------------------------------------------
* Rise-first bench
*-----------------------------------------------------------------------------

* The control block moves the second edge by altering the pulse width.
vinr    inr 0 pulse(0 1.8 1n 50p 50p 1u 2u)
xbufr   inr vgnd vgnd vpwr vpwr ar sky130_fd_sc_hd__buf_1
xdutr   ar s0 s1 s2 s3 vgnd vgnd vpwr vpwr xr dlcs1_1
xloadr1 xr vgnd vgnd vpwr vpwr yr1 sky130_fd_sc_hd__inv_1
xloadr2 xr vgnd vgnd vpwr vpwr yr2 sky130_fd_sc_hd__inv_1
xloadr3 xr vgnd vgnd vpwr vpwr yr3 sky130_fd_sc_hd__inv_1
xloadr4 xr vgnd vgnd vpwr vpwr yr4 sky130_fd_sc_hd__inv_1

*-----------------------------------------------------------------------------
* Fall-first bench
*-----------------------------------------------------------------------------

vinf    inf 0 pulse(1.8 0 1n 50p 50p 1u 2u)
xbuff   inf vgnd vgnd vpwr vpwr af sky130_fd_sc_hd__buf_1
xdutf   af s0 s1 s2 s3 vgnd vgnd vpwr vpwr xf dlcs1_1
xloadf1 xf vgnd vgnd vpwr vpwr yf1 sky130_fd_sc_hd__inv_1
xloadf2 xf vgnd vgnd vpwr vpwr yf2 sky130_fd_sc_hd__inv_1
xloadf3 xf vgnd vgnd vpwr vpwr yf3 sky130_fd_sc_hd__inv_1
xloadf4 xf vgnd vgnd vpwr vpwr yf4 sky130_fd_sc_hd__inv_1

*-----------------------------------------------------------------------------
* Control
*-----------------------------------------------------------------------------

.control
set num_threads=1
set target = 2.0
set limit  = 2.0

* Results live in shell variables because destroy drops every vector.

* Code sweep, or the code given by -D code=N
* Delays are settled because each edge starts from the DC point.
set best  = 0
set error = 1e9
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
if $?code
  set best  = $code
  set codes = ( )
end
foreach code $codes
  let b0 = 1.8 * ($code % 2)
  let b1 = 1.8 * (floor($code / 2) % 2)
  let b2 = 1.8 * (floor($code / 4) % 2)
  let b3 = 1.8 * (floor($code / 8) % 2)
  alter vs0 dc = $&b0
  alter vs1 dc = $&b1
  alter vs2 dc = $&b2
  alter vs3 dc = $&b3
  tran 0.1n 30n
  meas tran tar when v(ar)=0.9 rise=1
  meas tran txr when v(xr)=0.9 rise=1
  meas tran taf when v(af)=0.9 fall=1
  meas tran txf when v(xf)=0.9 fall=1
  let rise = (txr - tar) * 1e9
  let fall = (txf - taf) * 1e9
  let mean = (rise + fall) / 2
  let miss = abs(mean - $target)
  echo sweep code $code rise_ns $&rise fall_ns $&fall mean_ns $&mean
  if $&miss < $error
    set best  = $code
    set error = "$&miss"
  end
  destroy all
end

* Settled run at the chosen code
let b0 = 1.8 * ($best % 2)
let b1 = 1.8 * (floor($best / 2) % 2)
let b2 = 1.8 * (floor($best / 4) % 2)
let b3 = 1.8 * (floor($best / 8) % 2)
alter vs0 dc = $&b0
alter vs1 dc = $&b1
alter vs2 dc = $&b2
alter vs3 dc = $&b3
tran 0.1n 30n
meas tran tar when v(ar)=0.9 rise=1
meas tran txr when v(xr)=0.9 rise=1
meas tran taf when v(af)=0.9 fall=1
meas tran txf when v(xf)=0.9 fall=1
let rise     = (txr - tar) * 1e9
let fall     = (txf - taf) * 1e9
let bufrise  = (tar - 1.025e-9) * 1e9
let buffall  = (taf - 1.025e-9) * 1e9
let xrise    = txr * 1e9
let xfall    = txf * 1e9
set rise     = "$&rise"
set fall     = "$&fall"
set bufrise  = "$&bufrise"
set buffall  = "$&buffall"
set xrise    = "$&xrise"
set xfall    = "$&xfall"
echo settled code $best rise_ns $rise fall_ns $fall
destroy all

* Spacing sweep, then bisection, or the single T given by -D only=T
* A zero entry is a bisection step between the last failing and first passing T.
* The second buffer input edge is placed so that A crosses 50 % at exactly T
* after X, using the buffer delays from the settled run.
set lowr   = 0
set lowf   = 0
set highr  = 0
set highf  = 0
set spacings = ( 0.2 0.5 0.6 1 2 4 8 16 32 0 0 0 0 0 0 0 0 )
if $?only
  set spacings = ( $only )
end
foreach spacing $spacings
  if $spacing > 4
    if $highr > 0 and $highf > 0
      continue
    end
  end
  if $spacing > 0
    set spacer = $spacing
    set spacef = $spacing
  else
    let mid = ($lowr + $highr) / 2
    set spacer = "$&mid"
    let mid = ($lowf + $highf) / 2
    set spacef = "$&mid"
  end

  let widthr = ($xrise + $spacer - $buffall - 1.075) * 1e-9
  let widthf = ($xfall + $spacef - $bufrise - 1.075) * 1e-9
  let endr   = $xrise + $spacer
  let endf   = $xfall + $spacef
  let stop   = 1e-9 * (endr + $rise + $fall + 1)
  if endf > endr
    let stop = 1e-9 * (endf + $rise + $fall + 1)
  end
  alter @vinr[pulse] = [ 0 1.8 1n 50p 50p $&widthr 1u ]
  alter @vinf[pulse] = [ 1.8 0 1n 50p 50p $&widthf 1u ]
  tran 0.1n $&stop

  * rise-first: A up, X up, A down, X down
  meas tran ta1 when v(ar)=0.9 rise=1
  meas tran tx1 when v(xr)=0.9 rise=1
  meas tran ta2 when v(ar)=0.9 fall=1
  meas tran tx2 when v(xr)=0.9 fall=1
  let fromx = (ta2 - tx1) * 1e9
  let froma = (ta2 - ta1) * 1e9
  let delay = (tx2 - ta2) * 1e9
  let short = 100 * ($fall - delay) / $fall
  echo spacing rise_first set_ns $spacer from_x_ns $&fromx from_a_ns $&froma second_ns $&delay shortfall_pct $&short
  if abs($&short) <= $limit
    if $highr = 0 or $spacing = 0
      set highr  = $spacer
      set fromar = "$&froma"
    end
  else
    set lowr = $spacer
    if $spacing > 0
      set highr = 0
    end
  end

  * fall-first: A down, X down, A up, X up
  meas tran ta1 when v(af)=0.9 fall=1
  meas tran tx1 when v(xf)=0.9 fall=1
  meas tran ta2 when v(af)=0.9 rise=1
  meas tran tx2 when v(xf)=0.9 rise=1
  let fromx = (ta2 - tx1) * 1e9
  let froma = (ta2 - ta1) * 1e9
  let delay = (tx2 - ta2) * 1e9
  let short = 100 * ($rise - delay) / $rise
  echo spacing fall_first set_ns $spacef from_x_ns $&fromx from_a_ns $&froma second_ns $&delay shortfall_pct $&short
  if abs($&short) <= $limit
    if $highf = 0 or $spacing = 0
      set highf  = $spacef
      set fromaf = "$&froma"
    end
  else
    set lowf = $spacef
    if $spacing > 0
      set highf = 0
    end
  end

  destroy all
end

if $?only
  quit
end
echo threshold rise_first from_x_ns $highr from_a_ns $fromar
echo threshold fall_first from_x_ns $highf from_a_ns $fromaf
.endc

.end
