ikadem ring bench, three-wavefront start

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
vrst rsts 0 pwl(0 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0)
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

* THREE WAVEFRONTS
* Outp starts high on stages 0-4 and 11-15 and low on 5-10, and rst stays low for 14 ns.
.ic v(ph0)={vdd} v(ph16)={0} v(ph1)={vdd} v(ph17)={0} v(ph2)={vdd} v(ph18)={0} v(ph3)={vdd} v(ph19)={0}
.ic v(ph4)={vdd} v(ph20)={0} v(ph5)={0} v(ph21)={vdd} v(ph6)={0} v(ph22)={vdd} v(ph7)={0} v(ph23)={vdd}
.ic v(ph8)={0} v(ph24)={vdd} v(ph9)={0} v(ph25)={vdd} v(ph10)={0} v(ph26)={vdd} v(ph11)={vdd} v(ph27)={0}
.ic v(ph12)={vdd} v(ph28)={0} v(ph13)={vdd} v(ph29)={0} v(ph14)={vdd} v(ph30)={0} v(ph15)={vdd} v(ph31)={0}

.control
tran 5p 32n
let vh = v(vdd)[0]/2

* BEFORE RESET
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=1 td=0.5n
meas tran tb when v(ph0)=$&vh rise=4 td=0.5n
let fbefore = 0
if ta > 0 & tb > ta & tb < 14n
  let fbefore = 3/(tb-ta)/1e6
end
echo f_three_before_mhz = $&fbefore

* AFTER RESET
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=2 td=15.1n
meas tran tb when v(ph0)=$&vh rise=4 td=15.1n
let fafter = 0
if ta > 0 & tb > ta
  let fafter = 2/(tb-ta)/1e6
end
echo f_three_after_mhz = $&fafter
let trel = 0
let tfirst = 0
meas tran trel when v(rst)=$&vh fall=1
meas tran tfirst when v(ph0)=$&vh rise=1 td=$&trel
let tstart = 0
if trel > 0 & tfirst > trel
  let tstart = (tfirst-trel)*1e12
end
echo t_start_after_three_ps = $&tstart
.endc

.end
