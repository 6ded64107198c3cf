.subckt ring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd vss
xdac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref istarve vdd vss ring_dac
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
.ends ring
