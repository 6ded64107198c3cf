channel trim: raw and trimmed input-referred offset of channel D0 with mismatch, trimmed as rx_trim does
.include spice/pad_esd.sp
.include spice/term.sp
.include spice/sampler_array.sp
.include spice/channel.sp
.include spice/gatepulse.sp
.include spice/clkbuf.sp
.include spice/bias.sp

* Ring phase 0 rises at t0, so D0 samples there and its StrongARM clock (cb10) follows 10 phases later.
.param t0=0.2n phase=156.25p

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref {iref}

* SOURCE
* The differential level is set in two halves by alter, about the centre tap's own level.
vcm cm 0 {vdd/3}
vsp src_p cm dc 0
vsn cm src_n dc 0
rsp src_p padp 50
rsn src_n padn 50

* PADS AND TERMINATION
xpadp padp inp vdd 0 pad_esd
xpadn padn inn vdd 0 pad_esd
xterm inp inn vdd 0 term

* RING TAPS
* Pulses of 110 ps ramps behind 50 ohm, about 90 ps 10-90 at the gates.
vph0 ph0_src 0 pulse(0 {vdd} {t0-55p} 110p 110p 2.39n 5n)
vph10 ph10_src 0 pulse(0 {vdd} {t0+10*phase-55p} 110p 110p 2.39n 5n)
vph12 ph12_src 0 pulse(0 {vdd} {t0+12*phase-55p} 110p 110p 2.39n 5n)
rph0 ph0_src ph0 50
rph10 ph10_src ph10 50
rph12 ph12_src ph12 50

* CLOCKS
xgp0 ph12 ph0 ck0 vdd 0 gatepulse
xcb10 ph10 cb10 vdd 0 clkbuf
xcbload cb10 0 cap_cmim w=2.4u l=2.4u   ; 9 fF, the clk200 buffer and retimer padding on cb10

* SAMPLER ARRAY
* D0 samples and the other 17 channels hold.
xsampler inp inn
+ ck0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17
+ hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12 hn13 hn14 hn15 hn16 hn17
+ 0 sampler_array
cwhp0 hp0 0 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn0 hn0 0 2f

* TRIM CODE
* The logic's start code, 16.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k

* CHANNEL D0
xch0 hp0 hn0 trim0 trim1 trim2 trim3 trim4 cb10 q qb ich0 vdd 0 channel
xcq q 0 cap_cmim w=2.8u l=2.8u    ; 12 fF, two retimer flip-flop inputs and wire
xcqb qb 0 cap_cmim w=2.8u l=2.8u

* BIAS
xbias iref ich0 ich1 ich2 ich3 ich4 ich5 ich6 ich7 ich8 ich9 ich10 ich11
+ ich12 ich13 ich14 ich15 ich16 ich17 iring icp vdd 0 bias

* HOLDING CHANNELS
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

* The 34 floating hold nodes of the holding channels stop the operating point from converging at
* ss and -40 C, so every node gets a 1 Tohm shunt. The direct Newton attempt never converges here
* either, so the operating point goes straight to gmin stepping, which saves 100 iterations a run.
* The default chgtol of 10 fC is more than a hold capacitor holds, and with the default trtol the
* held difference after injection was 0.3 to 0.7 mV off at a 100 ps step. With these it is within
* 10 uV of a 5 ps run at reltol 1e-4. A tighter reltol did as well but took 20 times the
* iterations to find the operating point of the extracted array. The decision's flip level still
* moved by up to 0.35 mV at the pads between the two settings, so the offsets are good to about 0.3 mV.
.option rshunt=1e12 noopiter trtol=1 chgtol=1e-16

.control
set num_threads=1
save time v(q) v(hp0) v(hn0) v(inp) v(inn) v(vdd)

* SETTINGS
* Every decision is a transient from the operating point. Cycle k of a run samples at t0 + k*period,
* and its decision is read from q late in the StrongARM's evaluate phase.
let t0 = 0.2n
let period = 5n
let read_from = 3.2n
let read_to = 3.4n
let tstep = 100p
let votes = 16                 ; rx_trim, two decisions a word for eight words
let agree = 4                  ; cycles run first for each trim decision
let raw_known = 3              ; mV at the pads
let grid = 0.375m              ; source level, about 0.19 mV at the pads
let raw_span = 0.096           ; source level each side, 46 to 51 mV at the pads
let raw_width = 6m
let trimmed_span = 0.048
let trimmed_width = 3m

* STATE
* Vectors made before the first analysis live in the const plot, so they outlive the destroyed runs.
let failed = 0
let code = 16                  ; rx_trim CodeMid
let raw_offset = 0
let trimmed_offset = 0
let offset_mv = 0
let pass = 0
let vdd_v = 0
let pad_gain = 0
let hold_cm_v = 0
let span = 0
let width = 0
let low = 0
let high = 0
let low_seen = 0
let high_seen = 0
let searching = 0
let level = 0
let half_level = 0
let tstop = 0
let tend = 0
let decision = 0
let bit = 0
let weight = 0
let code_bit = 0
let cycles = 0
let counted = 0
let cycle = 0
let ones = 0
let start = 0

while pass < 2

  * OFFSET SEARCH
  * From zero input the source level steps out by a fixed width until q changes, and that bracket
  * is halved down to the grid. The offset is the level where q turns to 1, taken at the pads.
  * Each width is the grid times a power of two, so every level tried lies on the grid.
  let span = raw_span
  let width = raw_width
  if pass = 1
    let span = trimmed_span
    let width = trimmed_width
  end
  let low = 0
  let high = 0
  let low_seen = 0
  let high_seen = 0
  let level = 0
  let searching = 1
  while searching = 1
    if abs(level) gt span + grid/2
      echo "channel_trim: the offset is outside the search"
      let failed = 1
      break
    end
    let half_level = level/2
    alter vsp = $&half_level
    alter vsn = $&half_level
    let tstop = t0 + read_to
    tran $&tstep $&tstop
    let tend = time[length(time)-1]
    if tend < tstop - 1p
      echo "channel_trim: transient stopped at $&tend s"
      let failed = 1
      break
    end
    if vdd_v = 0
      let vdd_v = v(vdd)[0]
      let window = (time gt (t0 + 1.45n))*(time lt (t0 + 1.55n))
      let hold_cm_v = mean(window*(v(hp0) + v(hn0))/2)/mean(window)
    end
    if abs(level) gt 1m
      let pad_gain = (v(inp)[0] - v(inn)[0])/level
    end
    let window = (time gt (t0 + read_from))*(time lt (t0 + read_to))
    let decision = mean(v(q)*window)/mean(window) gt vdd_v/2
    destroy all

    if decision = 1
      let high = level
      let high_seen = 1
    else
      let low = level
      let low_seen = 1
    end
    let level = (low + high)/2
    if high_seen = 0
      let level = low + width
    end
    if low_seen = 0
      let level = high - width
    end
    if low_seen = 1 and high_seen = 1 and high - low lt 1.5*grid
      let searching = 0
    end
  end
  if failed = 1 or pad_gain = 0
    let failed = 1
    break
  end
  let offset_mv = 1e3*pad_gain*(low + high)/2
  if pass = 0
    let raw_offset = offset_mv
  else
    let trimmed_offset = offset_mv
  end
  alter vsp = 0
  alter vsn = 0

  * TRIM
  * Successive approximation as in rx_trim: bit 4 down to bit 0 at zero input, each bit cleared when
  * more than half of 16 decisions are 1 (a tie keeps it), then the next bit set. Each decision
  * comes from its own ring cycle in one transient with the code applied. The last pass through the
  * loop applies the final code.
  * The amplifier settles from the operating point over about three cycles, which moves the flip
  * level by 0.3 to 0.5 mV at the pads, so four agreeing cycles stand for the majority and all 16
  * run only when they disagree. That differs from the full vote only within about 0.02 mV of the
  * flip level. Bit 4 is decided at code 16 and zero input, which the raw search has already run,
  * so its result is reused when the raw offset is more than 3 mV from zero.
  if pass = 0
    let bit = 4
    let weight = 16
    while bit > -2
      let code_bit = floor(code/1) - 2*floor(code/2)
      let level = vdd_v*code_bit
      alter vcode0 = $&level
      let code_bit = floor(code/2) - 2*floor(code/4)
      let level = vdd_v*code_bit
      alter vcode1 = $&level
      let code_bit = floor(code/4) - 2*floor(code/8)
      let level = vdd_v*code_bit
      alter vcode2 = $&level
      let code_bit = floor(code/8) - 2*floor(code/16)
      let level = vdd_v*code_bit
      alter vcode3 = $&level
      let code_bit = floor(code/16) - 2*floor(code/32)
      let level = vdd_v*code_bit
      alter vcode4 = $&level
      if bit = -1
        break
      end

      let counted = 0
      let cycles = agree
      if bit = 4 and abs(raw_offset) gt raw_known
        let counted = 1
        let ones = raw_offset lt 0
      end
      while counted = 0
        let tstop = t0 + (cycles - 1)*period + read_to
        tran $&tstep $&tstop
        let tend = time[length(time)-1]
        if tend < tstop - 1p
          echo "channel_trim: transient stopped at $&tend s"
          let failed = 1
          break
        end
        let ones = 0
        let cycle = 0
        while cycle < cycles
          let start = t0 + cycle*period
          let window = (time gt (start + read_from))*(time lt (start + read_to))
          let ones = ones + (mean(v(q)*window)/mean(window) gt vdd_v/2)
          let cycle = cycle + 1
        end
        destroy all
        if cycles = votes or ones = 0 or ones = cycles
          let counted = cycles
        else
          let cycles = votes
        end
      end
      if failed = 1
        break
      end

      if 2*ones gt counted
        let code = code - weight
      end
      if bit gt 0
        let code = code + weight/2
      end
      let weight = weight/2
      let bit = bit - 1
    end
    if failed = 1
      break
    end
  end
  let pass = pass + 1
end

* FIGURES
if failed = 0
  let raw_offset_mv = abs(raw_offset)
  let offset_mv = abs(trimmed_offset)
  echo "raw_offset_mv = $&raw_offset_mv"
  echo "offset_mv = $&offset_mv"
  echo "raw_offset_signed_mv = $&raw_offset"
  echo "code = $&code"
  echo "hold_cm_v = $&hold_cm_v"
else
  echo "channel_trim: no figures, the search failed"
  quit 1
end
.endc

.end
