.subckt ring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd vss

* CURRENT DAC
xdac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref istarve vdd vss ring_dac

* STAGES
* The loop closes with outn15 on inp0 and outp15 on inn0, the ring's one inversion.
xs0 ph31 ph15 ph0 ph16 istarve rst vdd vss ring_stage
xs1 ph0 ph16 ph1 ph17 istarve rst vdd vss ring_stage
xs2 ph1 ph17 ph2 ph18 istarve rst vdd vss ring_stage
xs3 ph2 ph18 ph3 ph19 istarve rst vdd vss ring_stage
xs4 ph3 ph19 ph4 ph20 istarve rst vdd vss ring_stage
xs5 ph4 ph20 ph5 ph21 istarve rst vdd vss ring_stage
xs6 ph5 ph21 ph6 ph22 istarve rst vdd vss ring_stage
xs7 ph6 ph22 ph7 ph23 istarve rst vdd vss ring_stage
xs8 ph7 ph23 ph8 ph24 istarve rst vdd vss ring_stage
xs9 ph8 ph24 ph9 ph25 istarve rst vdd vss ring_stage
xs10 ph9 ph25 ph10 ph26 istarve rst vdd vss ring_stage
xs11 ph10 ph26 ph11 ph27 istarve rst vdd vss ring_stage
xs12 ph11 ph27 ph12 ph28 istarve rst vdd vss ring_stage
xs13 ph12 ph28 ph13 ph29 istarve rst vdd vss ring_stage
xs14 ph13 ph29 ph14 ph30 istarve rst vdd vss ring_stage
xs15 ph14 ph30 ph15 ph31 istarve rst vdd vss ring_stage

* WIRE LOADS
* The ring is folded so that every hop and every tap run are the same length, and the taps stay evenly spaced.
c_w0 ph0 vss 10f   ; 50 um of M2 at 0.2 fF/um, hop and tap run
c_w1 ph1 vss 10f
c_w2 ph2 vss 10f
c_w3 ph3 vss 10f
c_w4 ph4 vss 10f
c_w5 ph5 vss 10f
c_w6 ph6 vss 10f
c_w7 ph7 vss 10f
c_w8 ph8 vss 10f
c_w9 ph9 vss 10f
c_w10 ph10 vss 10f
c_w11 ph11 vss 10f
c_w12 ph12 vss 10f
c_w13 ph13 vss 10f
c_w14 ph14 vss 10f
c_w15 ph15 vss 10f
c_w16 ph16 vss 10f
c_w17 ph17 vss 10f
c_w18 ph18 vss 10f
c_w19 ph19 vss 10f
c_w20 ph20 vss 10f
c_w21 ph21 vss 10f
c_w22 ph22 vss 10f
c_w23 ph23 vss 10f
c_w24 ph24 vss 10f
c_w25 ph25 vss 10f
c_w26 ph26 vss 10f
c_w27 ph27 vss 10f
c_w28 ph28 vss 10f
c_w29 ph29 vss 10f
c_w30 ph30 vss 10f
c_w31 ph31 vss 10f
c_wbias istarve vss 20f   ; 100 um of M2 at 0.2 fF/um along the stages

.ends ring
