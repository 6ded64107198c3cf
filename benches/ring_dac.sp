ikadem ring DAC bench

* The coarse DAC alone, without the ring: its mismatch samples then cost one DC sweep each, not the
* ring deck's transients (about 300 CPU s a run).

.include spice/ring.sp

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}

* DAC
* The DAC steps through all 64 coarse codes in a DC sweep. A copy of its starving diode, with the
* drain held at the diode's voltage, reads the current.
ibref vdd brefn {0.4*iref}
vcode code 0 0
bcode0 bsrc0 0 v={vdd}*(floor((v(code)+0.25)/1)-2*floor((v(code)+0.25)/2))
rbc0 bsrc0 bc0 1k
bcode1 bsrc1 0 v={vdd}*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))
rbc1 bsrc1 bc1 1k
bcode2 bsrc2 0 v={vdd}*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))
rbc2 bsrc2 bc2 1k
bcode3 bsrc3 0 v={vdd}*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))
rbc3 bsrc3 bc3 1k
bcode4 bsrc4 0 v={vdd}*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))
rbc4 bsrc4 bc4 1k
bcode5 bsrc5 0 v={vdd}*(floor((v(code)+0.25)/32)-2*floor((v(code)+0.25)/64))
rbc5 bsrc5 bc5 1k
vbhi bhi 0 {vdd}
rbhi bhi bhic 1k
xdacm bc0 bc1 bc2 bc3 bc4 bc5 0 0 0 0 0 0 0 bhic bprop brefn bstarve vdd 0 ring_dac
ebcopy bcopy 0 bstarve 0 1
vbamm bcopy bdrain 0
xmcopy bdrain bstarve 0 0 sg13_lv_nmos w=6u l=0.5u m=8

.control
* DAC STEPS
dc vcode 0 63 1
let idac = abs(i(vbamm))
let lsb = (idac[63]-idac[0])/63
let smin = 100
let smax = -100
let k = 1
while k < 64
  let km = k-1
  let step = (idac[$&k]-idac[$&km])/lsb
  if step < smin
    let smin = step
  end
  if step > smax
    let smax = step
  end
  let k = k+1
end
let ispan = idac[63]/idac[0]
echo dac_step_min_lsb = $&smin
echo dac_step_max_lsb = $&smax
echo dac_span_ratio = $&ispan
.endc

.end
