gatepulse: sampling pulse from two ring taps

.include spice/gatepulse.sp

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* RING TAPS
* Taps are pulses of 110 ps ramps behind 50 ohm, so about 90 ps 10-90 at the gate.
vearly early_src 0 pulse({vdd} 0 1.195n 110p 110p 2.39n 5n)   ; ph24, falls at 1.25 ns
vlate late_src 0 pulse(0 {vdd} 1.82n 110p 110p 2.39n 5n)       ; ph12, rises at 1.875 ns
rearly early_src early 50
rlate late_src late 50

* DEVICE UNDER TEST
xdut early late out vdd vss gatepulse
cload out 0 60f   ; sampler switch gates 40 fF and 20 fF of wire

.tran 1p 9n

* FIGURES
.meas tran width trig v(out) val={vdd/2} rise=2 targ v(out) val={vdd/2} fall=2
.meas tran fall trig v(out) val={0.9*vdd} fall=2 targ v(out) val={0.1*vdd} fall=2
.meas tran late_to_fall trig v(late) val={vdd/2} rise=2 targ v(out) val={vdd/2} fall=2
.meas tran vhigh max v(out) from=6.5n to=6.8n
.meas tran width_ps param='width*1e12'
.meas tran fall_ps param='fall*1e12'
.meas tran t_late_to_fall_ps param='late_to_fall*1e12'
.meas tran v_high_v param='vhigh'

.end
