ikadem ring_three bench, harmonic starts cleared by ring_guard

.include spice/ring.sp
.include spice/clkbuf.sp
.include spice/ring_guard.sp

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iiref vdd iref {0.4*iref}   ; the bias block hands the ring 20 uA out of the bench's 50 uA

* CODES
* Coarse 16, fine 128, about 200 MHz at typical.
rc0 coarse0 0 1k
rc1 coarse1 0 1k
rc2 coarse2 0 1k
rc3 coarse3 0 1k
rc4 coarse4 vdd 1k
rc5 coarse5 0 1k
rf0 fine0 0 1k
rf1 fine1 0 1k
rf2 fine2 0 1k
rf3 fine3 0 1k
rf4 fine4 0 1k
rf5 fine5 0 1k
rf6 fine6 0 1k
rf7 fine7 vdd 1k

* LOGIC INPUTS
* Both are held for the whole run, so only the guard's own detector can reset the ring.
vrstn rstn_drive 0 {vdd}
rrstn rstn_drive rst_n 1k
rreq ring_req 0 1k

* RING AND GUARD
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd 0 ring
cprop iprop 0 20f   ; charge pump output drains, idle
xguard cb0 cb6 cb12 rst_n ring_req ring_rst mode_flag vdd 0 ring_guard
xcflag mode_flag 0 cap_cmim w=2.6u l=2.6u   ; 10 fF, a logic input and its wire

* TAP LOADS
* Taps 0, 6 and 12 feed the guard through their own second-bank buffers, beside two gate-pulse inputs.
* The remaining taps carry the 18 fF that their three buffer inputs draw over a full swing.
xcb0 ph0 cb0 vdd 0 clkbuf
xcg0 ph0 0 cap_cmim w=2.83u l=2.83u   ; 12 fF
xcl0 cb0 0 cap_cmim w=5.16u l=5.16u   ; 40 fF, StrongARM and retimer clocks with their wire
xcb6 ph6 cb6 vdd 0 clkbuf
xcg6 ph6 0 cap_cmim w=2.83u l=2.83u   ; 12 fF
xcl6 cb6 0 cap_cmim w=5.16u l=5.16u   ; 40 fF, StrongARM and retimer clocks with their wire
xcb12 ph12 cb12 vdd 0 clkbuf
xcg12 ph12 0 cap_cmim w=2.83u l=2.83u   ; 12 fF
xcl12 cb12 0 cap_cmim w=5.16u l=5.16u   ; 40 fF, StrongARM and retimer clocks with their wire
xcl1 ph1 0 cap_cmim w=3.46u l=3.46u
xcl2 ph2 0 cap_cmim w=3.46u l=3.46u
xcl3 ph3 0 cap_cmim w=3.46u l=3.46u
xcl4 ph4 0 cap_cmim w=3.46u l=3.46u
xcl5 ph5 0 cap_cmim w=3.46u l=3.46u
xcl7 ph7 0 cap_cmim w=3.46u l=3.46u
xcl8 ph8 0 cap_cmim w=3.46u l=3.46u
xcl9 ph9 0 cap_cmim w=3.46u l=3.46u
xcl10 ph10 0 cap_cmim w=3.46u l=3.46u
xcl11 ph11 0 cap_cmim w=3.46u l=3.46u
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

* START STATES
* s0 to s15 set outp of each stage and outn is its complement. The guard starts idle.
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0
.ic v(ph0)={vdd*s0} v(ph16)={vdd*(1-s0)} v(ph1)={vdd*s1} v(ph17)={vdd*(1-s1)} v(ph2)={vdd*s2} v(ph18)={vdd*(1-s2)} v(ph3)={vdd*s3} v(ph19)={vdd*(1-s3)}
.ic v(ph4)={vdd*s4} v(ph20)={vdd*(1-s4)} v(ph5)={vdd*s5} v(ph21)={vdd*(1-s5)} v(ph6)={vdd*s6} v(ph22)={vdd*(1-s6)} v(ph7)={vdd*s7} v(ph23)={vdd*(1-s7)}
.ic v(ph8)={vdd*s8} v(ph24)={vdd*(1-s8)} v(ph9)={vdd*s9} v(ph25)={vdd*(1-s9)} v(ph10)={vdd*s10} v(ph26)={vdd*(1-s10)} v(ph11)={vdd*s11} v(ph27)={vdd*(1-s11)}
.ic v(ph12)={vdd*s12} v(ph28)={vdd*(1-s12)} v(ph13)={vdd*s13} v(ph29)={vdd*(1-s13)} v(ph14)={vdd*s14} v(ph30)={vdd*(1-s14)} v(ph15)={vdd*s15} v(ph31)={vdd*(1-s15)}
.ic v(xguard.pulse)=0 v(xguard.pulseb)={vdd} v(xguard.timer)=0 v(xguard.flag)=0 v(xguard.flagb)={vdd}
.ic v(xguard.s6)=0 v(xguard.s12)=0 v(xguard.mode)=0 v(xguard.set_n)={vdd}

.control
* THREE WAVEFRONTS
alterparam s0=1
alterparam s1=1
alterparam s2=1
alterparam s3=1
alterparam s4=1
alterparam s5=0
alterparam s6=0
alterparam s7=0
alterparam s8=0
alterparam s9=0
alterparam s10=0
alterparam s11=1
alterparam s12=1
alterparam s13=1
alterparam s14=1
alterparam s15=1
reset
tran 5p 30n
let vh = v(vdd)[0]/2
let tpulse = 0
let trel = 0
meas tran tpulse when v(ring_rst)=$&vh rise=1
meas tran trel when v(ring_rst)=$&vh fall=1
let tback = 0
meas tran tback when v(ph0)=$&vh rise=1 td=$&trel
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=3 td=$&trel
meas tran tb when v(ph0)=$&vh rise=4 td=$&trel
let fin = 0
let trec = 0
if tpulse > 0 & trel > tpulse & tback > trel & tb > ta
  let fin = 1/(tb-ta)/1e6
  let trec = tback*1e9
end
echo recover_k3_ns = $&trec
set rec3 = "$&trec"
echo f_final_k3_mhz = $&fin
set fin3 = "$&fin"
let fl = 0
meas tran fl find v(mode_flag) at=$&tb
let flpct = fl/v(vdd)[0]*100
echo flag_k3_pct = $&flpct
set flag3 = "$&flpct"
let again = 1
meas tran again max v(ring_rst) from=$&tback to=$&tb
let againpct = again/v(vdd)[0]*100
echo rst_after_k3_pct = $&againpct
set again3 = "$&againpct"
let period = tb-ta
let tprev = ta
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
  let tprev = tp
end
echo tap_order_k3_ok = $&ok
set ok3 = "$&ok"

* FIVE WAVEFRONTS
alterparam s0=1
alterparam s1=1
alterparam s2=1
alterparam s3=0
alterparam s4=0
alterparam s5=0
alterparam s6=1
alterparam s7=1
alterparam s8=1
alterparam s9=1
alterparam s10=0
alterparam s11=0
alterparam s12=0
alterparam s13=1
alterparam s14=1
alterparam s15=1
reset
tran 5p 30n
let vh = v(vdd)[0]/2
let tpulse = 0
let trel = 0
meas tran tpulse when v(ring_rst)=$&vh rise=1
meas tran trel when v(ring_rst)=$&vh fall=1
let tback = 0
meas tran tback when v(ph0)=$&vh rise=1 td=$&trel
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=3 td=$&trel
meas tran tb when v(ph0)=$&vh rise=4 td=$&trel
let fin = 0
let trec = 0
if tpulse > 0 & trel > tpulse & tback > trel & tb > ta
  let fin = 1/(tb-ta)/1e6
  let trec = tback*1e9
end
echo recover_k5_ns = $&trec
set rec5 = "$&trec"
echo f_final_k5_mhz = $&fin
set fin5 = "$&fin"
let fl = 0
meas tran fl find v(mode_flag) at=$&tb
let flpct = fl/v(vdd)[0]*100
echo flag_k5_pct = $&flpct
set flag5 = "$&flpct"
let again = 1
meas tran again max v(ring_rst) from=$&tback to=$&tb
let againpct = again/v(vdd)[0]*100
echo rst_after_k5_pct = $&againpct
set again5 = "$&againpct"
let period = tb-ta
let tprev = ta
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
  let tprev = tp
end
echo tap_order_k5_ok = $&ok
set ok5 = "$&ok"

* SEVEN WAVEFRONTS
alterparam s0=1
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=0
alterparam s5=1
alterparam s6=1
alterparam s7=0
alterparam s8=0
alterparam s9=1
alterparam s10=1
alterparam s11=0
alterparam s12=0
alterparam s13=0
alterparam s14=1
alterparam s15=1
reset
tran 5p 30n
let vh = v(vdd)[0]/2
let tpulse = 0
let trel = 0
meas tran tpulse when v(ring_rst)=$&vh rise=1
meas tran trel when v(ring_rst)=$&vh fall=1
let tback = 0
meas tran tback when v(ph0)=$&vh rise=1 td=$&trel
let ta = 0
let tb = 0
meas tran ta when v(ph0)=$&vh rise=3 td=$&trel
meas tran tb when v(ph0)=$&vh rise=4 td=$&trel
let fin = 0
let trec = 0
if tpulse > 0 & trel > tpulse & tback > trel & tb > ta
  let fin = 1/(tb-ta)/1e6
  let trec = tback*1e9
end
echo recover_k7_ns = $&trec
set rec7 = "$&trec"
echo f_final_k7_mhz = $&fin
set fin7 = "$&fin"
let fl = 0
meas tran fl find v(mode_flag) at=$&tb
let flpct = fl/v(vdd)[0]*100
echo flag_k7_pct = $&flpct
set flag7 = "$&flpct"
let again = 1
meas tran again max v(ring_rst) from=$&tback to=$&tb
let againpct = again/v(vdd)[0]*100
echo rst_after_k7_pct = $&againpct
set again7 = "$&againpct"
let period = tb-ta
let tprev = ta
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
  let tprev = tp
end
echo tap_order_k7_ok = $&ok
set ok7 = "$&ok"

* WORST OF THE THREE
let recmax = 0
let finmin = 1e6
let finmax = 0
let flagmin = 100
let againmax = 0
let okall = 1
let rec = $rec3
if rec = 0
  let rec = 100
end
if rec > recmax
  let recmax = rec
end
let fin = $fin3
if fin < finmin
  let finmin = fin
end
if fin > finmax
  let finmax = fin
end
let fl = $flag3
if fl < flagmin
  let flagmin = fl
end
let ag = $again3
if ag > againmax
  let againmax = ag
end
let okk = $ok3
if okk < 1
  let okall = 0
end
let rec = $rec5
if rec = 0
  let rec = 100
end
if rec > recmax
  let recmax = rec
end
let fin = $fin5
if fin < finmin
  let finmin = fin
end
if fin > finmax
  let finmax = fin
end
let fl = $flag5
if fl < flagmin
  let flagmin = fl
end
let ag = $again5
if ag > againmax
  let againmax = ag
end
let okk = $ok5
if okk < 1
  let okall = 0
end
let rec = $rec7
if rec = 0
  let rec = 100
end
if rec > recmax
  let recmax = rec
end
let fin = $fin7
if fin < finmin
  let finmin = fin
end
if fin > finmax
  let finmax = fin
end
let fl = $flag7
if fl < flagmin
  let flagmin = fl
end
let ag = $again7
if ag > againmax
  let againmax = ag
end
let okk = $ok7
if okk < 1
  let okall = 0
end
echo recover_max_ns = $&recmax
echo f_final_min_mhz = $&finmin
echo f_final_max_mhz = $&finmax
echo flag_min_pct = $&flagmin
echo rst_after_max_pct = $&againmax
echo tap_order_ok = $&okall
.endc

.end
