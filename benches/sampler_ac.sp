sampler-mode bandwidth of one tracking channel with pads, termination and the full array
.include spice/pad_esd.sp
.include spice/term.sp
.include spice/sampler_array.sp

* SUPPLY
vdd vdd 0 {vdd}
vterm vddt 0 {vdd}

* SOURCE
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac -0.5
rsp src_p srcr_p 50
rsn src_n srcr_n 50
cblkp srcr_p padp 100n   ; AC coupling
cblkn srcr_n padn 100n

* PADS AND TERMINATION
xpadp padp inp vdd 0 pad_esd
xpadn padn inn vdd 0 pad_esd
xterm inp inn vddt 0 term

* SAMPLER ARRAY
* Channels 8, 9 and 10 track and the other 15 hold.
vckon ckon 0 {vdd}
xsampler inp inn
+ 0 0 0 0 0 0 0 0 ckon ckon ckon 0 0 0 0 0 0 0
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

* PAD CAPACITANCE PROBE
vpadprobe padprobe 0 dc 0.4 ac 1
xpadprobe padprobe padcore vdd 0 pad_esd

* SWITCH PROBE
* A second array with channel 0 on, its input held at 0.4 V and its hold node driven, gives the
* on-resistance from the real part and the hold capacitance from the imaginary part of the admittance.
vprobein probein 0 0.4
vprobehold probehold 0 dc 0.405 ac 1
vprobeck probeck 0 {vdd}
xprobe probein probein
+ probeck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ probehold phx1 phx2 phx3 phx4 phx5 phx6 phx7 phx8 phx9 phx10 phx11 phx12 phx13 phx14 phx15 phx16 phx17
+ pnx0 pnx1 pnx2 pnx3 pnx4 pnx5 pnx6 pnx7 pnx8 pnx9 pnx10 pnx11 pnx12 pnx13 pnx14 pnx15 pnx16 pnx17
+ 0 sampler_array

* The 30 floating hold nodes of the holding channels stop the operating point from converging at
* ss and -40 C, so every node gets a 1 Tohm shunt.
.option rshunt=1e12

.control
op
let vcm = v(xterm.tap)
let iterm = -i(vterm)*1e6
echo "vcm_v = $&vcm"
echo "i_term_ua = $&iterm"

ac dec 100 1e7 3e10
let hold = v(hp9)-v(hn9)
let gain = abs(hold)/abs(hold[0])
let bw = -1
meas ac bw when gain=0.7071 fall=1
if bw > 0
  let bw_ghz = bw/1e9
  echo "bw_ghz = $&bw_ghz"
else
  echo "bw_ghz not found: the hold response never fell 3 dB below 30 GHz"
end

let bpad = -imag(i(vpadprobe))
let ghold = -real(i(vprobehold))
let bhold = -imag(i(vprobehold))
meas ac bpad_1g find bpad at=1e9
meas ac ghold_100m find ghold at=1e8
meas ac bhold_100m find bhold at=1e8
let c_pad_ff = bpad_1g/(2*pi*1e9)*1e15
let r_on_ohm = 1/ghold_100m
let hold_cap_ff = bhold_100m/(2*pi*1e8)*1e15 + 15
echo "c_pad_ff = $&c_pad_ff"
echo "r_on_ohm = $&r_on_ohm"
echo "hold_cap_ff = $&hold_cap_ff"
.endc

.end
