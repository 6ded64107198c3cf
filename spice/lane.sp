.subckt lane rxp rxn vdd vss iref rst_n ring_req mode_flag trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41
+ trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77
+ trim78 trim79 trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 d16 d17 clk200

* PADS AND TERMINATION
xpadp rxp inp vdd vss pad_esd
xpadn rxn inn vdd vss pad_esd
xterm inp inn vdd vss term

* SAMPLERS
xsampler inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10
+ ck11 ck12 ck13 ck14 ck15 ck16 ck17 hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10
+ hp11 hp12 hp13 hp14 hp15 hp16 hp17 hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10
+ hn11 hn12 hn13 hn14 hn15 hn16 hn17 vss sampler_array

* CHANNELS
xch0 hp0 hn0 trim0 trim1 trim2 trim3 trim4 cb10 dq0 dqb0 ich0 vdd vss channel
xch1 hp1 hn1 trim5 trim6 trim7 trim8 trim9 cb12 dq1 dqb1 ich1 vdd vss channel
xch2 hp2 hn2 trim10 trim11 trim12 trim13 trim14 cb14 dq2 dqb2 ich2 vdd vss channel
xch3 hp3 hn3 trim15 trim16 trim17 trim18 trim19 cb16 dq3 dqb3 ich3 vdd vss channel
xch4 hp4 hn4 trim20 trim21 trim22 trim23 trim24 cb18 dq4 dqb4 ich4 vdd vss channel
xch5 hp5 hn5 trim25 trim26 trim27 trim28 trim29 cb20 dq5 dqb5 ich5 vdd vss channel
xch6 hp6 hn6 trim30 trim31 trim32 trim33 trim34 cb22 dq6 dqb6 ich6 vdd vss channel
xch7 hp7 hn7 trim35 trim36 trim37 trim38 trim39 cb24 dq7 dqb7 ich7 vdd vss channel
xch8 hp8 hn8 trim40 trim41 trim42 trim43 trim44 cb26 dq8 dqb8 ich8 vdd vss channel
xch9 hp9 hn9 trim45 trim46 trim47 trim48 trim49 cb28 dq9 dqb9 ich9 vdd vss channel
xch10 hp10 hn10 trim50 trim51 trim52 trim53 trim54 cb30 dq10 dqb10 ich10 vdd vss channel
xch11 hp11 hn11 trim55 trim56 trim57 trim58 trim59 cb0 dq11 dqb11 ich11 vdd vss channel
xch12 hp12 hn12 trim60 trim61 trim62 trim63 trim64 cb2 dq12 dqb12 ich12 vdd vss channel
xch13 hp13 hn13 trim65 trim66 trim67 trim68 trim69 cb4 dq13 dqb13 ich13 vdd vss channel
xch14 hp14 hn14 trim70 trim71 trim72 trim73 trim74 cb6 dq14 dqb14 ich14 vdd vss channel
xch15 hp15 hn15 trim75 trim76 trim77 trim78 trim79 cb8 dq15 dqb15 ich15 vdd vss channel
xch16 hp16 hn16 trim80 trim81 trim82 trim83 trim84 cb25 dq16 dqb16 ich16 vdd vss channel
xch17 hp17 hn17 trim85 trim86 trim87 trim88 trim89 cb9 dq17 dqb17 ich17 vdd vss channel

* HOLD NODE WIRES
cwhp0 hp0 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn0 hn0 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp1 hp1 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn1 hn1 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp2 hp2 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn2 hn2 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp3 hp3 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn3 hn3 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp4 hp4 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn4 hn4 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp5 hp5 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn5 hn5 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp6 hp6 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn6 hn6 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp7 hp7 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn7 hn7 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp8 hp8 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn8 hn8 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp9 hp9 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn9 hn9 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp10 hp10 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn10 hn10 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp11 hp11 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn11 hn11 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp12 hp12 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn12 hn12 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp13 hp13 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn13 hn13 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp14 hp14 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn14 hn14 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp15 hp15 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn15 hn15 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp16 hp16 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn16 hn16 vss 2f   ; 10 um of Metal2 at 0.2 fF/um
cwhp17 hp17 vss 2f   ; 10 um of Metal2 at 0.2 fF/um, array's hold port to amplifier
cwhn17 hn17 vss 2f   ; 10 um of Metal2 at 0.2 fF/um

* RETIMER
xretimer dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12
+ dq13 dq14 dq15 dq16 dq17 cb2 cb18 cb26 qa0 qa1 qa2 qb0 qb1 qb2 d0 d1 d2 d3
+ d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 vdd vss retimer

* EARLY LATE AND PUMP
xedpd qa0 qa1 qa2 qb0 qb1 qb2 up dn vdd vss edpd
xcp up dn iprop icp vdd vss cp

* BIAS
xbias iref ich0 ich1 ich2 ich3 ich4 ich5 ich6 ich7 ich8 ich9 ich10 ich11
+ ich12 ich13 ich14 ich15 ich16 ich17 iring icp vdd vss bias

* CLOCKS
xclocks coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 iprop iring ring_rst ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13
+ ck14 ck15 ck16 ck17 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13
+ cb14 cb15 cb16 cb17 cb18 cb19 cb20 cb21 cb22 cb23 cb24 cb25 cb26 cb27 cb28 cb29 cb30 cb31
+ clk200 vdd vss clocks

* RING GUARD
xguard cb0 cb6 cb12 rst_n ring_req ring_rst mode_flag vdd vss ring_guard

* SECOND BANK PADDING
xpsa1 cb1 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa3 cb3 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa5 cb5 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa7 cb7 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa11 cb11 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa13 cb13 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa15 cb15 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa17 cb17 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa19 cb19 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa21 cb21 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa23 cb23 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa27 cb27 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa29 cb29 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xpsa31 cb31 vss cap_cmim w=4.2u l=4.2u   ; 26 fF, one StrongARM clock input
xprt0 cb0 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt1 cb1 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt3 cb3 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt4 cb4 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt5 cb5 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt6 cb6 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt7 cb7 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt8 cb8 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt9 cb9 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt10 cb10 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt11 cb11 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt12 cb12 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt13 cb13 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt14 cb14 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt15 cb15 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt16 cb16 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt17 cb17 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt19 cb19 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt20 cb20 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt21 cb21 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt22 cb22 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt23 cb23 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt24 cb24 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt25 cb25 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt27 cb27 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt28 cb28 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt29 cb29 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt30 cb30 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
xprt31 cb31 vss cap_cmim w=1.4u l=1.4u   ; 3 fF, one retimer clock input
.ends lane
