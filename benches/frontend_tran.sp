hold common-mode drop from charge injection with the 18 gate pulses of the ring
.include spice/pad_esd.sp
.include spice/term.sp
.include spice/sampler_array.sp

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* A 1.6 GHz tone of 200 mVppd differential runs throughout, so the hold feedthrough is read as well.
vsp src_p 0 dc 0 sin(0 0.1 1.6e9 0 0 90)
vsn src_n 0 dc 0 sin(0 -0.1 1.6e9 0 0 90)
rsp src_p srcr_p 50
rsn src_n srcr_n 50
cblkp srcr_p padp 100n   ; AC coupling
cblkn srcr_n padn 100n

* PADS AND TERMINATION
xpadp padp inp vdd 0 pad_esd
xpadn padn inn vdd 0 pad_esd
xterm inp inn vdd 0 term

* GATE PULSES
* Channel k falls at phase 2k (E0 at 15, E1 at 31) after 2 UI high, with phase 0 at 100 ps.
vgate0 gate0 0 pulse(0 {vdd} 4462.50p 25p 25p 600p 5n)
rgate0 gate0 ck0 50
vgate1 gate1 0 pulse(0 {vdd} 4775.00p 25p 25p 600p 5n)
rgate1 gate1 ck1 50
vgate2 gate2 0 pulse(0 {vdd} 87.50p 25p 25p 600p 5n)
rgate2 gate2 ck2 50
vgate3 gate3 0 pulse(0 {vdd} 400.00p 25p 25p 600p 5n)
rgate3 gate3 ck3 50
vgate4 gate4 0 pulse(0 {vdd} 712.50p 25p 25p 600p 5n)
rgate4 gate4 ck4 50
vgate5 gate5 0 pulse(0 {vdd} 1025.00p 25p 25p 600p 5n)
rgate5 gate5 ck5 50
vgate6 gate6 0 pulse(0 {vdd} 1337.50p 25p 25p 600p 5n)
rgate6 gate6 ck6 50
vgate7 gate7 0 pulse(0 {vdd} 1650.00p 25p 25p 600p 5n)
rgate7 gate7 ck7 50
vgate8 gate8 0 pulse(0 {vdd} 1962.50p 25p 25p 600p 5n)
rgate8 gate8 ck8 50
vgate9 gate9 0 pulse(0 {vdd} 2275.00p 25p 25p 600p 5n)
rgate9 gate9 ck9 50
vgate10 gate10 0 pulse(0 {vdd} 2587.50p 25p 25p 600p 5n)
rgate10 gate10 ck10 50
vgate11 gate11 0 pulse(0 {vdd} 2900.00p 25p 25p 600p 5n)
rgate11 gate11 ck11 50
vgate12 gate12 0 pulse(0 {vdd} 3212.50p 25p 25p 600p 5n)
rgate12 gate12 ck12 50
vgate13 gate13 0 pulse(0 {vdd} 3525.00p 25p 25p 600p 5n)
rgate13 gate13 ck13 50
vgate14 gate14 0 pulse(0 {vdd} 3837.50p 25p 25p 600p 5n)
rgate14 gate14 ck14 50
vgate15 gate15 0 pulse(0 {vdd} 4150.00p 25p 25p 600p 5n)
rgate15 gate15 ck15 50
vgate16 gate16 0 pulse(0 {vdd} 1806.25p 25p 25p 600p 5n)
rgate16 gate16 ck16 50
vgate17 gate17 0 pulse(0 {vdd} 4306.25p 25p 25p 600p 5n)
rgate17 gate17 ck17 50

* SAMPLER ARRAY
xsampler inp inn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17
+ hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17
+ hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12 hn13 hn14 hn15 hn16 hn17
+ 0 sampler_array

* AMPLIFIER INPUT ESTIMATE
campp0 hp0 0 15f   ; estimated champ input gate
campn0 hn0 0 15f
campp1 hp1 0 15f   ; estimated champ input gate
campn1 hn1 0 15f
campp2 hp2 0 15f   ; estimated champ input gate
campn2 hn2 0 15f
campp3 hp3 0 15f   ; estimated champ input gate
campn3 hn3 0 15f
campp4 hp4 0 15f   ; estimated champ input gate
campn4 hn4 0 15f
campp5 hp5 0 15f   ; estimated champ input gate
campn5 hn5 0 15f
campp6 hp6 0 15f   ; estimated champ input gate
campn6 hn6 0 15f
campp7 hp7 0 15f   ; estimated champ input gate
campn7 hn7 0 15f
campp8 hp8 0 15f   ; estimated champ input gate
campn8 hn8 0 15f
campp9 hp9 0 15f   ; estimated champ input gate
campn9 hn9 0 15f
campp10 hp10 0 15f   ; estimated champ input gate
campn10 hn10 0 15f
campp11 hp11 0 15f   ; estimated champ input gate
campn11 hn11 0 15f
campp12 hp12 0 15f   ; estimated champ input gate
campn12 hn12 0 15f
campp13 hp13 0 15f   ; estimated champ input gate
campn13 hn13 0 15f
campp14 hp14 0 15f   ; estimated champ input gate
campn14 hn14 0 15f
campp15 hp15 0 15f   ; estimated champ input gate
campn15 hn15 0 15f
campp16 hp16 0 15f   ; estimated champ input gate
campn16 hn16 0 15f
campp17 hp17 0 15f   ; estimated champ input gate
campn17 hn17 0 15f

* The 30 floating hold nodes of the holding channels stop the operating point from converging at
* ss and -40 C, so every node gets a 1 Tohm shunt.
.option rshunt=1e12

.control
tran 1p 10n
let cmhold = (v(hp9)+v(hn9))/2
let cmin = (v(inp)+v(inn))/2
let cm_track = -1
let cm_hold = -1
let cm_decide = -1
meas tran cm_track find cmhold at=7.8625n
meas tran cm_hold find cmhold at=8.1125n
meas tran cm_decide find cmhold at=9.475n
meas tran cm_input find cmin at=7.8625n
if cm_track > 0 and cm_decide > 0
  let q_drop_mv = (cm_track - cm_decide)*1000
  let q_settle_mv = (cm_track - cm_hold)*1000
  echo "q_drop_mv = $&q_drop_mv"
  echo "vcm_hold_v = $&cm_decide"
  echo "vcm_input_v = $&cm_input"
else
  echo "q_drop_mv not found"
end

let dhold = v(hp9)-v(hn9)
let din = v(inp)-v(inn)
meas tran hold_span pp dhold from=8.0n to=9.475n
meas tran input_span pp din from=8.0n to=9.475n
let feedthrough_pct = hold_span/input_span*100
echo "feedthrough_pct = $&feedthrough_pct"
.endc

.end
