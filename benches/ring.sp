ikadem ring bench

.include spice/ring.sp

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref {0.4*iref}   ; the bias block hands the ring 20 uA out of the bench's 50 uA

* CODES
vc0 cs0 0 0
rc0 cs0 coarse0 1k
vc1 cs1 0 0
rc1 cs1 coarse1 1k
vc2 cs2 0 0
rc2 cs2 coarse2 1k
vc3 cs3 0 0
rc3 cs3 coarse3 1k
vc4 cs4 0 0
rc4 cs4 coarse4 1k
vc5 cs5 0 {vdd}
rc5 cs5 coarse5 1k
vf0 fs0 0 0
rf0 fs0 fine0 1k
vf1 fs1 0 0
rf1 fs1 fine1 1k
vf2 fs2 0 0
rf2 fs2 fine2 1k
vf3 fs3 0 0
rf3 fs3 fine3 1k
vf4 fs4 0 0
rf4 fs4 fine4 1k
vf5 fs5 0 0
rf5 fs5 fine5 1k
vf6 fs6 0 0
rf6 fs6 fine6 1k
vf7 fs7 0 {vdd}
rf7 fs7 fine7 1k

* RESET
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rsts rst 1k

* RING
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd 0 ring
cprop iprop 0 20f   ; charge pump output drains, idle

* TAP LOADS
* Three CMOS inputs of Wn=1u Wp=2u L=0.13u on every tap, 6 fF each measured with a full-swing ramp.
cl0 ph0 0 18f
cl1 ph1 0 18f
cl2 ph2 0 18f
cl3 ph3 0 18f
cl4 ph4 0 18f
cl5 ph5 0 18f
cl6 ph6 0 18f
cl7 ph7 0 18f
cl8 ph8 0 18f
cl9 ph9 0 18f
cl10 ph10 0 18f
cl11 ph11 0 18f
cl12 ph12 0 18f
cl13 ph13 0 18f
cl14 ph14 0 18f
cl15 ph15 0 18f
cl16 ph16 0 18f
cl17 ph17 0 18f
cl18 ph18 0 18f
cl19 ph19 0 18f
cl20 ph20 0 18f
cl21 ph21 0 18f
cl22 ph22 0 18f
cl23 ph23 0 18f
cl24 ph24 0 18f
cl25 ph25 0 18f
cl26 ph26 0 18f
cl27 ph27 0 18f
cl28 ph28 0 18f
cl29 ph29 0 18f
cl30 ph30 0 18f
cl31 ph31 0 18f

* DAC ALONE AT MID CODE
* A copy of the starving diode outside the DAC, its drain held at the diode's voltage, reads the DAC current.
ibref vdd brefn {0.4*iref}
vbhi bhi 0 {vdd}
rbhi bhi bhic 1k
xdacm 0 0 0 0 0 bhic 0 0 0 0 0 0 0 bhic bprop brefn bstarve vdd 0 ring_dac
ebcopy bcopy 0 bstarve 0 1
vbamm bcopy bdrain 0
xmcopy bdrain bstarve 0 0 sg13_lv_nmos w=6u l=0.5u m=8

.control
let vv = @vsup[dc]

* MID CODE
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=$&vv
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=$&vv
tran 5p 30n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=5 td=0
let f32 = 0
if ta > 0 & tb > ta
  let f32 = 3/(tb-ta)/1e6
end
set f32_keep = "$&f32"
echo f_code32_mhz = $&f32
let period = (tb-ta)/3
let iavg = 0
meas tran iavg avg i(vsup) from=$&ta to=$&tb
let pring = -iavg*v(vdd)[0]*1e3
if iavg = 0
  let pring = 0
end
echo p_ring_mw = $&pring
let idac = 0
meas tran idac find i(vbamm) at=$&ta
let idac = idac*1e6
echo i_dac_ua = $&idac
let vprop = 0
meas tran vprop avg v(iprop) from=$&ta to=$&tb
echo v_iprop_v = $&vprop
let swmin = 0
let swmax = 0
meas tran swmin min v(ph7) from=$&ta to=$&tb
meas tran swmax max v(ph7) from=$&ta to=$&tb
let swing = (swmax-swmin)/v(vdd)[0]*100
echo swing_pct = $&swing

* TAP ORDER
let tprev = ta
let dmin = 1
let dmax = 0
let ok = 1
foreach p 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let tp = 0
  if $p = 32
    meas tran tp when v(ph0)=$&vh rise=1 td=$&tprev
  else
    meas tran tp when v(ph$p)=$&vh rise=1 td=$&tprev
  end
  let dt = (tp-tprev)/(period/32)
  if tp = 0 | dt < 0.9 | dt > 1.1
    let ok = 0
  end
  if dt < dmin
    let dmin = dt
  end
  if dt > dmax
    let dmax = dt
  end
  let tprev = tp
end
echo tap_order_ok = $&ok
let dminps = dmin*period/32*1e12
let dmaxps = dmax*period/32*1e12
echo tap_delay_min_ps = $&dminps
echo tap_delay_max_ps = $&dmaxps

* START-UP
let trel = 0
let tfirst = 0
meas tran trel when v(rst)=$&vh fall=1
meas tran tfirst when v(ph0)=$&vh rise=1 td=$&trel
let tstart = 0
if trel > 0 & tfirst > trel
  let tstart = (tfirst-trel)*1e12
end
echo t_start_ps = $&tstart

* CODE 0
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=$&vv
tran 5p 36n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=4 td=0
let fcode0 = 0
if ta > 0 & tb > ta
  let fcode0 = 2/(tb-ta)/1e6
end
set fcode0_keep = "$&fcode0"
echo f_code0_mhz = $&fcode0

* CODE 63
alter vc0 dc=$&vv
alter vc1 dc=$&vv
alter vc2 dc=$&vv
alter vc3 dc=$&vv
alter vc4 dc=$&vv
alter vc5 dc=$&vv
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=$&vv
tran 5p 30n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=5 td=0
let fcode63 = 0
if ta > 0 & tb > ta
  let fcode63 = 3/(tb-ta)/1e6
end
set fcode63_keep = "$&fcode63"
echo f_code63_mhz = $&fcode63

* CODE 30
alter vc0 dc=0
alter vc1 dc=$&vv
alter vc2 dc=$&vv
alter vc3 dc=$&vv
alter vc4 dc=$&vv
alter vc5 dc=0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=$&vv
tran 5p 30n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=5 td=0
let f30 = 0
if ta > 0 & tb > ta
  let f30 = 3/(tb-ta)/1e6
end
set f30_keep = "$&f30"

* CODE 34
alter vc0 dc=0
alter vc1 dc=$&vv
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=$&vv
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=$&vv
tran 5p 30n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=5 td=0
let f34 = 0
if ta > 0 & tb > ta
  let f34 = 3/(tb-ta)/1e6
end
set f34_keep = "$&f34"

* FINE 0
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=$&vv
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 30n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=5 td=0
let ffine0 = 0
if ta > 0 & tb > ta
  let ffine0 = 3/(tb-ta)/1e6
end
set ffine0_keep = "$&ffine0"
echo f_fine0_mhz = $&ffine0

* FINE 255
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=$&vv
alter vf0 dc=$&vv
alter vf1 dc=$&vv
alter vf2 dc=$&vv
alter vf3 dc=$&vv
alter vf4 dc=$&vv
alter vf5 dc=$&vv
alter vf6 dc=$&vv
alter vf7 dc=$&vv
tran 5p 30n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=0
meas tran tb when v(ph0)=$&vh rise=5 td=0
let ffine255 = 0
if ta > 0 & tb > ta
  let ffine255 = 3/(tb-ta)/1e6
end
set ffine255_keep = "$&ffine255"
echo f_fine255_mhz = $&ffine255

* STEPS
let f32 = $f32_keep
let f30 = $f30_keep
let f34 = $f34_keep
let ffine0 = $ffine0_keep
let ffine255 = $ffine255_keep
let coarsestep = 0
let coarselsb = 0
if f30 > 0 & f34 > 0
  let coarsestep = ((f34/f30)^0.25-1)*100
  let coarselsb = (f34-f30)/4
end
echo coarse_step_pct = $&coarsestep
echo f_per_coarse_lsb_mhz = $&coarselsb
let finerange = 0
let finelsb = 0
if ffine0 > 0 & ffine255 > 0
  let finerange = (ffine255-ffine0)/f32*100
  let finelsb = (ffine255-ffine0)/255*1e3
end
echo fine_range_pct = $&finerange
echo f_per_fine_lsb_khz = $&finelsb

.endc

.end
