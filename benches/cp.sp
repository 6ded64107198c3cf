cp: charge pump currents, leakage and switching charge

.include spice/cp.sp

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* STATIC VOTES
* Four copies hold up and dn at each combination, their outputs at the swept level vhold.
vhold hold 0 0.6
vmeas_up hold out_up 0
vmeas_dn hold out_dn 0
vmeas_none hold out_none 0
vmeas_both hold out_both 0
ibias_up 0 bias_up 2u
ibias_dn 0 bias_dn 2u
ibias_none 0 bias_none 2u
ibias_both 0 bias_both 2u
xup vdd vss out_up bias_up vdd vss cp
xdn vss vdd out_dn bias_dn vdd vss cp
xnone vss vss out_none bias_none vdd vss cp
xboth vdd vdd out_both bias_both vdd vss cp

* SWITCHED VOTES
* One 5 ns up vote, then one 5 ns dn vote, each from an inverter as strong as the edpd output.
vup_src up_src 0 pulse({vdd} 0 2n 40p 40p 5n 40n)
vdn_src dn_src 0 pulse({vdd} 0 10n 40p 40p 5n 40n)
rup up_src up_gate 100
rdn dn_src dn_gate 100
xn_up up up_gate vss vss sg13_lv_nmos w=1u l=0.13u
xp_up up up_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_dn dn dn_gate vss vss sg13_lv_nmos w=1u l=0.13u
xp_dn dn dn_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
ibias_tr 0 bias_tr 2u
xpulse up dn out_tr bias_tr vdd vss cp
vmeas_tr out_tr ring 0

* RING DAC SUMMING NODE
iring vdd ring 100u
xn_ring ring ring vss vss sg13_lv_nmos w=20u l=0.5u ng=4   ; 0.38 V at 100 uA, the low end of the ring's range

.control
dc vhold 0.3 0.9 0.3
let up = -i(vmeas_up) * 1e9
let dn = i(vmeas_dn) * 1e9
let none = abs(i(vmeas_none)) * 1e9
let both = abs(i(vmeas_both)) * 1e9
let mismatch = 200 * abs(up - dn) / (up + dn)
let ip_up_na = up[1]
let ip_dn_na = dn[1]
let ip_none_na = vecmax(none)
let ip_both_na = vecmax(both)
let mismatch_pct = vecmax(mismatch)
let drift_up = abs(up[2] - up[0]) / up[1]
let drift_dn = abs(dn[2] - dn[0]) / dn[1]
let ip_drift_pct = 100 * (drift_up * (drift_up ge drift_dn) + drift_dn * (drift_dn gt drift_up))
echo ip_up_na = $&ip_up_na
echo ip_dn_na = $&ip_dn_na
echo ip_none_na = $&ip_none_na
echo ip_both_na = $&ip_both_na
echo mismatch_pct = $&mismatch_pct
echo ip_drift_pct = $&ip_drift_pct

tran 5p 18n
let half = v(vdd)[0] / 2
meas tran q_up integ i(vmeas_tr) from=1.5n to=9.5n > /dev/null
meas tran q_dn integ i(vmeas_tr) from=9.5n to=17.5n > /dev/null
meas tran up_start when v(up)=$&half rise=1 > /dev/null
meas tran up_end when v(up)=$&half fall=1 > /dev/null
meas tran dn_start when v(dn)=$&half rise=1 > /dev/null
meas tran dn_end when v(dn)=$&half fall=1 > /dev/null
let spike_up = abs(q_up - dc1.ip_up_na * 1e-9 * (up_end - up_start))
let spike_dn = abs(-q_dn - dc1.ip_dn_na * 1e-9 * (dn_end - dn_start))
let q_spike_fc = 1e15 * (spike_up * (spike_up ge spike_dn) + spike_dn * (spike_dn gt spike_up))
let v_ring_v = v(ring)[0]

echo q_spike_fc = $&q_spike_fc
echo v_ring_v = $&v_ring_v
.endc

.end
