differential return loss at the pads into 100 ohm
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

* The 30 floating hold nodes of the holding channels stop the operating point from converging at
* ss and -40 C, so every node gets a 1 Tohm shunt.
.option rshunt=1e12

.control
ac dec 100 1e7 2e9
let zdiff = (v(padp)-v(padn))/(-i(vsp))
let s11 = (zdiff-100)/(zdiff+100)
let rl = -20*log10(abs(s11))
let rdiff = real(zdiff)
let rl_min = -1
let rl_1g6 = -1
meas ac rl_min min rl from=1e7 to=1.6e9
meas ac rdiff_10m find rdiff at=1e7
meas ac rl_1g6 find rl at=1.6e9
if rl_1g6 < rl_min
  let rl_min = rl_1g6
end
if rl_min > 0
  echo "rl_db = $&rl_min"
else
  echo "rl_db not found"
end
echo "zdiff_ohm = $&rdiff_10m"
echo "rl_1g6_db = $&rl_1g6"
.endc

.end
