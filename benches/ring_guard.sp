ikadem ring_guard bench

.include spice/clkbuf.sp
.include spice/ring_guard.sp

* SUPPLY
vsup vdd 0 {vdd}

* RING TAPS
* Fundamental mode at 200 MHz first, with ph6 and ph12 6/32 and 12/32 of a period behind ph0,
* through the second-bank buffers that feed the guard in the lane.
vtap0 tap0 0 pulse(0 {vdd} 0.5n 110p 110p 2.39n 5n)
vtap6 tap6 0 pulse(0 {vdd} 1.4375n 110p 110p 2.39n 5n)
vtap12 tap12 0 pulse(0 {vdd} 2.375n 110p 110p 2.39n 5n)
rtap0 tap0 in0 50
rtap6 tap6 in6 50
rtap12 tap12 in12 50
xcb0 in0 cb0 vdd 0 clkbuf
xcb6 in6 cb6 vdd 0 clkbuf
xcb12 in12 cb12 vdd 0 clkbuf
vq0 cb0 g0 0
vq6 cb6 g6 0
vq12 cb12 g12 0

* LOGIC INPUTS
vrstn rstn_drive 0 pwl(0 0 4n 0 4.05n {vdd})
rrstn rstn_drive rst_n 1k
vreq req_drive 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
rreq req_drive ring_req 1k

* GUARD
xguard g0 g6 g12 rst_n ring_req ring_rst mode_flag vdd 0 ring_guard
xcrst ring_rst 0 cap_cmim w=7.3u l=7.3u   ; 80 fF, reset inputs of 16 ring stages and their wire
xcflag mode_flag 0 cap_cmim w=2.6u l=2.6u  ; 10 fF, a logic input and its wire

.control
let vv = @vsup[dc]
tran 2p 40n
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]

* RESET HELD
let rmin = 0
meas tran rmin min v(ring_rst) from=0.2n to=4n
let held = rmin/v(vdd)[0]*100
echo rst_held_pct = $&held

* PULSE ON RST_N RELEASE
let tr = 0
let tf = 0
meas tran tr when v(rst_n)=$&vh rise=1
meas tran tf when v(ring_rst)=$&vh fall=1
let wrst = 0
if tr > 0 & tf > tr
  let wrst = (tf-tr)*1e9
end
echo pulse_rst_n_ns = $&wrst

* PULSE ON RING_REQ
let tqr = 0
let tqf = 0
meas tran tqr when v(ring_rst)=$&vh rise=1 td=19n
meas tran tqf when v(ring_rst)=$&vh fall=1 td=$&tqr
let wreq = 0
if tqr > 0 & tqf > tqr
  let wreq = (tqf-tqr)*1e9
end
echo pulse_ring_req_ns = $&wreq

* NO OTHER PULSE
* A pulse outside the two expected ones shows as ring_rst rising after 6 ns other than at the request.
let stray = 0
meas tran stray max v(ring_rst) from=8n to=19.5n
let stray2 = 0
meas tran stray2 max v(ring_rst) from=25n to=40n
if stray2 > stray
  let stray = stray2
end
let straypct = stray/v(vdd)[0]*100
echo rst_stray_pct = $&straypct

* FLAG STAYS LOW
let fmax = 1
meas tran fmax max v(mode_flag) from=0.5n to=40n
let fpct = fmax/v(vdd)[0]*100
echo flag_max_fundamental_pct = $&fpct

* INPUT LOADS
* Charge drawn on a rising tap edge, over the full swing.
let t0 = 0
let t6 = 0
let t12 = 0
meas tran t0 when v(cb0)=$&vh rise=3
meas tran t6 when v(cb6)=$&vh rise=3
meas tran t12 when v(cb12)=$&vh rise=3
let ta0 = t0-0.4n
let tb0 = t0+0.8n
let ta6 = t6-0.4n
let tb6 = t6+0.8n
let ta12 = t12-0.4n
let tb12 = t12+0.8n
let q0 = 0
let q6 = 0
let q12 = 0
meas tran q0 integ i(vq0) from=$&ta0 to=$&tb0
meas tran q6 integ i(vq6) from=$&ta6 to=$&tb6
meas tran q12 integ i(vq12) from=$&ta12 to=$&tb12
let c0 = q0/v(vdd)[0]*1e15
let c6 = q6/v(vdd)[0]*1e15
let c12 = q12/v(vdd)[0]*1e15
echo guard_load_ph0_ff = $&c0
echo guard_load_ph6_ff = $&c6
echo guard_load_ph12_ff = $&c12

* HARMONIC TAPS
* A three-wavefront ring of 1.8 ns period: ph6 lags by 18/32 and ph12 by 36/32 of it, from 6 ns on.
alter @vtap0[pulse] = [ 0 $&vv 6.0n 110p 110p 0.79n 1.8n ]
alter @vtap6[pulse] = [ 0 $&vv 7.0125n 110p 110p 0.79n 1.8n ]
alter @vtap12[pulse] = [ 0 $&vv 8.025n 110p 110p 0.79n 1.8n ]
alter @vrstn[pwl] = [ 0 0 2n 0 2.05n $&vv ]
tran 2p 30n
let vh = v(vdd)[0]/2

* PULSE ON DETECTION
let tdr = 0
let tdf = 0
meas tran tdr when v(ring_rst)=$&vh rise=1 td=5n
meas tran tdf when v(ring_rst)=$&vh fall=1 td=$&tdr
let wdet = 0
if tdr > 0 & tdf > tdr
  let wdet = (tdf-tdr)*1e9
end
echo pulse_detector_ns = $&wdet

* FLAG SET, THEN CLEARED BY RING_REQ
let fset = 0
meas tran fset find v(mode_flag) at=18n
let fsetpct = fset/v(vdd)[0]*100
echo flag_after_detection_pct = $&fsetpct
let fclr = 1
meas tran fclr find v(mode_flag) at=28n
let fclrpct = fclr/v(vdd)[0]*100
echo flag_after_request_pct = $&fclrpct
.endc

.end
