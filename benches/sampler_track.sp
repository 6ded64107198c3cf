track bandwidth of one sampler channel from the pads' Thevenin source, no pads

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* The line's 50 ohm in parallel with the 50 ohm termination is 25 ohm per side. It is drawn in the kit's
* rppd, so it moves 10% with the passives corner, twice the termination's own share.
vsp src_p 0 dc 0.4 ac 0.5
vsn src_n 0 dc 0.4 ac -0.5
xrsp src_p inp 0 rppd w=8u l=0.5u   ; 25 ohm at typical
xrsn src_n inn 0 rppd w=8u l=0.5u

* SAMPLER ARRAY
* Channels 8, 9 and 10 track, as the gate pulses overlap, and the other 15 hold.
xsampler inp inn
+ 0 0 0 0 0 0 0 0 vdd vdd vdd 0 0 0 0 0 0 0
+ hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17
+ hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12 hn13 hn14 hn15 hn16 hn17
+ 0 sampler_array

* AMPLIFIER INPUT ESTIMATE
campp0 hp0 0 15f
campn0 hn0 0 15f
campp1 hp1 0 15f
campn1 hn1 0 15f
campp2 hp2 0 15f
campn2 hn2 0 15f
campp3 hp3 0 15f
campn3 hn3 0 15f
campp4 hp4 0 15f
campn4 hn4 0 15f
campp5 hp5 0 15f
campn5 hn5 0 15f
campp6 hp6 0 15f
campn6 hn6 0 15f
campp7 hp7 0 15f
campn7 hn7 0 15f
campp8 hp8 0 15f
campn8 hn8 0 15f
campp9 hp9 0 15f
campn9 hn9 0 15f
campp10 hp10 0 15f
campn10 hn10 0 15f
campp11 hp11 0 15f
campn11 hn11 0 15f
campp12 hp12 0 15f
campn12 hn12 0 15f
campp13 hp13 0 15f
campn13 hn13 0 15f
campp14 hp14 0 15f
campn14 hn14 0 15f
campp15 hp15 0 15f
campn15 hn15 0 15f
campp16 hp16 0 15f
campn16 hn16 0 15f
campp17 hp17 0 15f
campn17 hn17 0 15f

* SOURCE PROBE
* A copy of one source resistor driven alone gives its resistance at this corner.
vprobe probe 0 dc 0.4 ac 1
xrprobe probe probe_end 0 rppd w=8u l=0.5u
vprobe_end probe_end 0 0.4

* The holding channels' nodes float, so every node gets a 1 Tohm shunt for the operating point.
.option rshunt=1e12

.control
ac dec 100 1e7 5e10
let track = v(hp9)-v(hn9)
let gain = abs(track)/abs(track[0])
let bw = -1
meas ac bw when gain=0.7071 fall=1
let rsource = 1/real(i(vprobe_end))
let rsource_10m = -1
meas ac rsource_10m find rsource at=1e7
if bw > 0
  let bw_ghz = bw/1e9
  echo "bw_ghz = $&bw_ghz"
else
  echo "bw_ghz not found: the tracked response never fell 3 dB below 50 GHz"
end
if rsource_10m > 0
  echo "source_ohm = $&rsource_10m"
else
  echo "source_ohm not found"
end
let dc_gain = abs(track[0])
echo "dc_gain = $&dc_gain"
.endc

.end
