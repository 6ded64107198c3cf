clkbuf: second-bank clock buffer

.include spice/clkbuf.sp

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* RING TAP
* A pulse of 110 ps ramps behind 50 ohm gives about 90 ps 10-90 at the gate.
vtap tap 0 pulse(0 {vdd} 0.5n 110p 110p 2.39n 5n)
rtap tap in 50

* DEVICE UNDER TEST
xdut in out vdd vss clkbuf
cload out 0 40f   ; StrongARM and retimer clock inputs with their wire

.tran 1p 9n

* FIGURES
.meas tran delay trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran rise trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran fall trig v(out) val={0.9*vdd} fall=2 targ v(out) val={0.1*vdd} fall=2
.meas tran delay_ps param='delay*1e12'
.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'

.end
