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
vc5 cs5 0 0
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
vf7 fs7 0 0
rf7 fs7 fine7 1k

* RESET
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rsts rst 1k

* RING
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd 0 ring
cprop iprop 0 20f   ; charge pump output drains, idle

* TAP LOADS
* Three buffer inputs on every tap, 18 fF over a full swing.
xcl0 ph0 0 cap_cmim w=3.46u l=3.46u
xcl1 ph1 0 cap_cmim w=3.46u l=3.46u
xcl2 ph2 0 cap_cmim w=3.46u l=3.46u
xcl3 ph3 0 cap_cmim w=3.46u l=3.46u
xcl4 ph4 0 cap_cmim w=3.46u l=3.46u
xcl5 ph5 0 cap_cmim w=3.46u l=3.46u
xcl6 ph6 0 cap_cmim w=3.46u l=3.46u
xcl7 ph7 0 cap_cmim w=3.46u l=3.46u
xcl8 ph8 0 cap_cmim w=3.46u l=3.46u
xcl9 ph9 0 cap_cmim w=3.46u l=3.46u
xcl10 ph10 0 cap_cmim w=3.46u l=3.46u
xcl11 ph11 0 cap_cmim w=3.46u l=3.46u
xcl12 ph12 0 cap_cmim w=3.46u l=3.46u
xcl13 ph13 0 cap_cmim w=3.46u l=3.46u
xcl14 ph14 0 cap_cmim w=3.46u l=3.46u
xcl15 ph15 0 cap_cmim w=3.46u l=3.46u
xcl16 ph16 0 cap_cmim w=3.46u l=3.46u
xcl17 ph17 0 cap_cmim w=3.46u l=3.46u
xcl18 ph18 0 cap_cmim w=3.46u l=3.46u
xcl19 ph19 0 cap_cmim w=3.46u l=3.46u
xcl20 ph20 0 cap_cmim w=3.46u l=3.46u
xcl21 ph21 0 cap_cmim w=3.46u l=3.46u
xcl22 ph22 0 cap_cmim w=3.46u l=3.46u
xcl23 ph23 0 cap_cmim w=3.46u l=3.46u
xcl24 ph24 0 cap_cmim w=3.46u l=3.46u
xcl25 ph25 0 cap_cmim w=3.46u l=3.46u
xcl26 ph26 0 cap_cmim w=3.46u l=3.46u
xcl27 ph27 0 cap_cmim w=3.46u l=3.46u
xcl28 ph28 0 cap_cmim w=3.46u l=3.46u
xcl29 ph29 0 cap_cmim w=3.46u l=3.46u
xcl30 ph30 0 cap_cmim w=3.46u l=3.46u
xcl31 ph31 0 cap_cmim w=3.46u l=3.46u

.control
let vv = @vsup[dc]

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
tran 10p 12n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let fc63 = 0
if ta > 0 & tb > ta
  let fc63 = 1/(tb-ta)/1e6
end
set fc63_keep = "$&fc63"
echo f_c63_mhz = $&fc63

* CODE 59
alter vc0 dc=$&vv
alter vc1 dc=$&vv
alter vc2 dc=0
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
tran 10p 12n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let fc59 = 0
if ta > 0 & tb > ta
  let fc59 = 1/(tb-ta)/1e6
end
set fc59_keep = "$&fc59"
echo f_c59_mhz = $&fc59

* CODE 32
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
tran 10p 15n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let fc32 = 0
if ta > 0 & tb > ta
  let fc32 = 1/(tb-ta)/1e6
end
set fc32_keep = "$&fc32"
echo f_c32_mhz = $&fc32
let period = tb-ta
let iavg = 0
meas tran iavg avg i(vsup) from=$&ta to=$&tb
let pring = -iavg*v(vdd)[0]*1e3
echo p_ring_mw = $&pring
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

* CODE 4
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=$&vv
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
tran 10p 27n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let fc4 = 0
if ta > 0 & tb > ta
  let fc4 = 1/(tb-ta)/1e6
end
set fc4_keep = "$&fc4"
echo f_c4_mhz = $&fc4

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
tran 10p 32n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let fc0 = 0
if ta > 0 & tb > ta
  let fc0 = 1/(tb-ta)/1e6
end
set fc0_keep = "$&fc0"
echo f_c0_mhz = $&fc0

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
tran 10p 15n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let ffine0 = 0
if ta > 0 & tb > ta
  let ffine0 = 1/(tb-ta)/1e6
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
tran 10p 15n
let vh = v(vdd)[0]/2
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2
meas tran tb when v(ph0)=$&vh rise=3
let ffine255 = 0
if ta > 0 & tb > ta
  let ffine255 = 1/(tb-ta)/1e6
end
set ffine255_keep = "$&ffine255"
echo f_fine255_mhz = $&ffine255

* STEPS
let fc4 = $fc4_keep
let fc32 = $fc32_keep
let fc59 = $fc59_keep
let ffine0 = $ffine0_keep
let ffine255 = $ffine255_keep
let finerange = 0
let finelsb = 0
if ffine0 > 0 & ffine255 > 0 & fc32 > 0
  let finerange = (ffine255-ffine0)/fc32*100
  let finelsb = (ffine255-ffine0)/fc32/255*1e6
end
echo fine_range_pct = $&finerange
echo fine_lsb_ppm = $&finelsb
let coarsestep = 0
if fc4 > 0 & fc59 > 0
  let coarsestep = ((fc59/fc4)^(1/55)-1)*100
end
echo coarse_step_pct = $&coarsestep
.endc

.end
