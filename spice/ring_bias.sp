.subckt ring_bias istarve pbias vdd vss

* One PMOS bias for the ring's 32 starved heads. Each stage once had its own quarter-size mirror, whose
* threshold spread (about 1.6 mV on 6 um2) moved that stage's pull-up current by about 3% and its taps by
* several ps; one mirror of all sixteen puts its spread on every stage alike, where it only moves the frequency.
xmbn pbias istarve vss vss sg13_lv_nmos w=6u l=0.5u m=32   ; sixteen local mirrors in one, so the current and the pole stay
xmbp pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.5u m=32    ; each head is 5.75 times its 1/32 share of this diode

.ends ring_bias
