.subckt clocks coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref rst ck0
+ ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 cb0 cb1 cb2
+ cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 cb16 cb17 cb18 cb19 cb20 cb21 cb22
+ cb23 cb24 cb25 cb26 cb27 cb28 cb29 cb30 cb31 clk200 vdd vss
* RING
xring coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 vdd vss ring

* SAMPLING BANK
xgp0 ph12 ph0 ck0 vdd vss gatepulse
xgp1 ph13 ph1 gpd1 vdd vss gatepulse
xgp2 ph14 ph2 ck1 vdd vss gatepulse
xgp3 ph15 ph3 gpd3 vdd vss gatepulse
xgp4 ph16 ph4 ck2 vdd vss gatepulse
xgp5 ph17 ph5 gpd5 vdd vss gatepulse
xgp6 ph18 ph6 ck3 vdd vss gatepulse
xgp7 ph19 ph7 gpd7 vdd vss gatepulse
xgp8 ph20 ph8 ck4 vdd vss gatepulse
xgp9 ph21 ph9 gpd9 vdd vss gatepulse
xgp10 ph22 ph10 ck5 vdd vss gatepulse
xgp11 ph23 ph11 gpd11 vdd vss gatepulse
xgp12 ph24 ph12 ck6 vdd vss gatepulse
xgp13 ph25 ph13 gpd13 vdd vss gatepulse
xgp14 ph26 ph14 ck7 vdd vss gatepulse
xgp15 ph27 ph15 ck16 vdd vss gatepulse
xgp16 ph28 ph16 ck8 vdd vss gatepulse
xgp17 ph29 ph17 gpd17 vdd vss gatepulse
xgp18 ph30 ph18 ck9 vdd vss gatepulse
xgp19 ph31 ph19 gpd19 vdd vss gatepulse
xgp20 ph0 ph20 ck10 vdd vss gatepulse
xgp21 ph1 ph21 gpd21 vdd vss gatepulse
xgp22 ph2 ph22 ck11 vdd vss gatepulse
xgp23 ph3 ph23 gpd23 vdd vss gatepulse
xgp24 ph4 ph24 ck12 vdd vss gatepulse
xgp25 ph5 ph25 gpd25 vdd vss gatepulse
xgp26 ph6 ph26 ck13 vdd vss gatepulse
xgp27 ph7 ph27 gpd27 vdd vss gatepulse
xgp28 ph8 ph28 ck14 vdd vss gatepulse
xgp29 ph9 ph29 gpd29 vdd vss gatepulse
xgp30 ph10 ph30 ck15 vdd vss gatepulse
xgp31 ph11 ph31 ck17 vdd vss gatepulse

* SAMPLING BANK DUMMY LOADS
xcd1 gpd1 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd3 gpd3 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd5 gpd5 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd7 gpd7 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd9 gpd9 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd11 gpd11 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd13 gpd13 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd17 gpd17 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd19 gpd19 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd21 gpd21 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd23 gpd23 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd25 gpd25 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd27 gpd27 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates
xcd29 gpd29 vss cap_cmim w=5.2u l=5.2u   ; 40 fF, one channel's switch gates

* SECOND BANK
xcb0 ph0 cb0 vdd vss clkbuf
xcb1 ph1 cb1 vdd vss clkbuf
xcb2 ph2 cb2 vdd vss clkbuf
xcb3 ph3 cb3 vdd vss clkbuf
xcb4 ph4 cb4 vdd vss clkbuf
xcb5 ph5 cb5 vdd vss clkbuf
xcb6 ph6 cb6 vdd vss clkbuf
xcb7 ph7 cb7 vdd vss clkbuf
xcb8 ph8 cb8 vdd vss clkbuf
xcb9 ph9 cb9 vdd vss clkbuf
xcb10 ph10 cb10 vdd vss clkbuf
xcb11 ph11 cb11 vdd vss clkbuf
xcb12 ph12 cb12 vdd vss clkbuf
xcb13 ph13 cb13 vdd vss clkbuf
xcb14 ph14 cb14 vdd vss clkbuf
xcb15 ph15 cb15 vdd vss clkbuf
xcb16 ph16 cb16 vdd vss clkbuf
xcb17 ph17 cb17 vdd vss clkbuf
xcb18 ph18 cb18 vdd vss clkbuf
xcb19 ph19 cb19 vdd vss clkbuf
xcb20 ph20 cb20 vdd vss clkbuf
xcb21 ph21 cb21 vdd vss clkbuf
xcb22 ph22 cb22 vdd vss clkbuf
xcb23 ph23 cb23 vdd vss clkbuf
xcb24 ph24 cb24 vdd vss clkbuf
xcb25 ph25 cb25 vdd vss clkbuf
xcb26 ph26 cb26 vdd vss clkbuf
xcb27 ph27 cb27 vdd vss clkbuf
xcb28 ph28 cb28 vdd vss clkbuf
xcb29 ph29 cb29 vdd vss clkbuf
xcb30 ph30 cb30 vdd vss clkbuf
xcb31 ph31 cb31 vdd vss clkbuf

* LOGIC CLOCK
* clk200 is taken half a period from the retimer's capture C on cb26, so d200 settles between
* the logic's clock edges.
xclk200 cb10 clk200 vdd vss clkbuf
xcbd0 cb0 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd1 cb1 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd2 cb2 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd3 cb3 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd4 cb4 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd5 cb5 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd6 cb6 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd7 cb7 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd8 cb8 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd9 cb9 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd11 cb11 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd12 cb12 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd13 cb13 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd14 cb14 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd15 cb15 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd16 cb16 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd17 cb17 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd18 cb18 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd19 cb19 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd20 cb20 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd21 cb21 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd22 cb22 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd23 cb23 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd24 cb24 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd25 cb25 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd26 cb26 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd27 cb27 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd28 cb28 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd29 cb29 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd30 cb30 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10
xcbd31 cb31 vss cap_cmim w=2u l=2u   ; 6 fF, the clk200 buffer's input on cb10

* GUARD LOAD PADDING
* ring_guard sits on cb0, cb6 and cb12 beside this parent and draws 4.55 fF on each over a full swing.
xcgd1 cb1 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd2 cb2 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd3 cb3 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd4 cb4 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd5 cb5 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd7 cb7 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd8 cb8 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd9 cb9 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd10 cb10 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd11 cb11 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd13 cb13 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd14 cb14 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd15 cb15 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd16 cb16 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd17 cb17 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd18 cb18 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd19 cb19 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd20 cb20 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd21 cb21 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd22 cb22 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd23 cb23 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd24 cb24 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd25 cb25 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd26 cb26 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd27 cb27 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd28 cb28 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd29 cb29 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd30 cb30 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench
xcgd31 cb31 vss cap_cmim w=1.74u l=1.74u   ; 4.55 fF, ring_guard input, measured in the ring_guard bench

.ends clocks
