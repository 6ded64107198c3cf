bias: mirrored currents into realistic loads, and their compliance

.include spice/bias.sp

* SUPPLY
* The block has its own supply source, so that its current is read apart from the loads.
vsup vdd 0 {vdd}
vblock vdd_bias 0 {vdd}
vgnd vss 0 0

* REFERENCE
iref 0 ref_src {iref}
vmeas_ref ref_src ref 0

* DEVICE UNDER TEST
xdut ref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 ch16 ch17 ring cp vdd_bias vss bias

* LOADS
* Each channel amplifier's bias pin is a pmos diode at about vdd - 0.6 V, read through an ammeter.
vmeas_ch0 ch0_load ch0 0
xp_load_ch0 ch0_load ch0_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch1 ch1_load ch1 0
xp_load_ch1 ch1_load ch1_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch2 ch2_load ch2 0
xp_load_ch2 ch2_load ch2_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch3 ch3_load ch3 0
xp_load_ch3 ch3_load ch3_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch4 ch4_load ch4 0
xp_load_ch4 ch4_load ch4_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch5 ch5_load ch5 0
xp_load_ch5 ch5_load ch5_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch6 ch6_load ch6 0
xp_load_ch6 ch6_load ch6_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch7 ch7_load ch7 0
xp_load_ch7 ch7_load ch7_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch8 ch8_load ch8 0
xp_load_ch8 ch8_load ch8_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch9 ch9_load ch9 0
xp_load_ch9 ch9_load ch9_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch10 ch10_load ch10 0
xp_load_ch10 ch10_load ch10_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch11 ch11_load ch11 0
xp_load_ch11 ch11_load ch11_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch12 ch12_load ch12 0
xp_load_ch12 ch12_load ch12_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch13 ch13_load ch13 0
xp_load_ch13 ch13_load ch13_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch14 ch14_load ch14 0
xp_load_ch14 ch14_load ch14_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch15 ch15_load ch15 0
xp_load_ch15 ch15_load ch15_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch16 ch16_load ch16 0
xp_load_ch16 ch16_load ch16_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ch17 ch17_load ch17 0
xp_load_ch17 ch17_load ch17_load vdd vdd sg13_lv_pmos w=4u l=1u
vmeas_ring ring ring_load 0
xn_load_ring ring_load ring_load vss vss sg13_lv_nmos w=2u l=1u   ; ring DAC reference diode
vmeas_cp cp cp_load 0
xn_load_cp cp_load cp_load vss vss sg13_lv_nmos w=2u l=16u ng=4   ; cp bias diode

* COMPLIANCE COPY
* A second copy has its outputs on swept sources across each load's range.
iref_sweep 0 ref_sweep {iref}
vch_sweep vdd ch_sweep 0.6
vn_sweep n_sweep 0 0.6
xsweep ref_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep ch_sweep n_sweep n_sweep vdd vss bias

.control
op
let ch = vector(18)
let ch[0] = i(vmeas_ch0)
let ch[1] = i(vmeas_ch1)
let ch[2] = i(vmeas_ch2)
let ch[3] = i(vmeas_ch3)
let ch[4] = i(vmeas_ch4)
let ch[5] = i(vmeas_ch5)
let ch[6] = i(vmeas_ch6)
let ch[7] = i(vmeas_ch7)
let ch[8] = i(vmeas_ch8)
let ch[9] = i(vmeas_ch9)
let ch[10] = i(vmeas_ch10)
let ch[11] = i(vmeas_ch11)
let ch[12] = i(vmeas_ch12)
let ch[13] = i(vmeas_ch13)
let ch[14] = i(vmeas_ch14)
let ch[15] = i(vmeas_ch15)
let ch[16] = i(vmeas_ch16)
let ch[17] = i(vmeas_ch17)
let ideal = i(vmeas_ref) / 5
let deviation = abs(ch - ideal)
let worst = 0
let k = 0
while k lt 18
  if deviation[k] gt deviation[worst]
    let worst = k
  end
  let k = k + 1
end
let i_ch_ua = ch[worst] * 1e6
let i_ring_ua = i(vmeas_ring) * 1e6
let i_cp_ua = i(vmeas_cp) * 1e6
let i_total_ua = -i(vblock) * 1e6
let v_ch_v = v(vdd) - v(ch0)
let v_ring_v = v(ring)
let v_cp_v = v(cp)
echo i_ch_ua = $&i_ch_ua
echo i_ch_worst_channel = $&worst
echo i_ring_ua = $&i_ring_ua
echo i_cp_ua = $&i_cp_ua
echo i_total_ua = $&i_total_ua
echo v_ch_drop_v = $&v_ch_v
echo v_ring_v = $&v_ring_v
echo v_cp_v = $&v_cp_v

* CHANNEL SINK COMPLIANCE, vdd - 0.8 V TO vdd - 0.5 V
dc vch_sweep 0.5 0.8 0.05
let sink = -i(vch_sweep) / 18
let ch_drift_pct = 100 * abs((vecmax(sink) - vecmin(sink)) / mean(sink))
echo ch_drift_pct = $&ch_drift_pct

* SOURCE COMPLIANCE, 0.4 V TO 0.8 V
dc vn_sweep 0.4 0.8 0.05
let source = -i(vn_sweep)
let source_drift_pct = 100 * abs((vecmax(source) - vecmin(source)) / mean(source))
echo source_drift_pct = $&source_drift_pct
.endc

.end
