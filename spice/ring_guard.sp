.subckt ring_guard ph0 ph6 ph12 rst_n ring_req ring_rst mode_flag vdd vss

* CLOCK
xmckp ph0b ph0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; one gate of skew, small against the 0.94 ns before ph6 rises
xmckn ph0b ph0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* PHASE 6 FLIP-FLOP
* Clocked-inverter master and slave, so the output moves only after a rising edge of ph0 and never glitches in the fundamental mode.
xm6mp1 m6a ph6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; 2:1 for equal edges, 1.4 fF on the tap
xm6mp2 m6 ph0 m6a vdd sg13_lv_pmos w=0.6u l=0.13u
xm6mn2 m6 ph0b m6b vss sg13_lv_nmos w=0.3u l=0.13u
xm6mn1 m6b ph6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm6sp1 s6a m6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm6sp2 s6 ph0b s6a vdd sg13_lv_pmos w=0.6u l=0.13u
xm6sn2 s6 ph0 s6b vss sg13_lv_nmos w=0.3u l=0.13u
xm6sn1 s6b m6 vss vss sg13_lv_nmos w=0.3u l=0.13u

* PHASE 12 FLIP-FLOP
xm12mp1 m12a ph12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; as the phase 6 flip-flop
xm12mp2 m12 ph0 m12a vdd sg13_lv_pmos w=0.6u l=0.13u
xm12mn2 m12 ph0b m12b vss sg13_lv_nmos w=0.3u l=0.13u
xm12mn1 m12b ph12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm12sp1 s12a m12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm12sp2 s12 ph0b s12a vdd sg13_lv_pmos w=0.6u l=0.13u
xm12sn2 s12 ph0 s12b vss sg13_lv_nmos w=0.3u l=0.13u
xm12sn1 s12b m12 vss vss sg13_lv_nmos w=0.3u l=0.13u

* TAP LOAD DUMMIES
* ph0 drives two clock gates of each flip-flop and the clock inverter, ph6 and ph12 one master each,
* so these gates bring ph6 and ph12 up to the load on ph0.
xmd6p vdd ph6 vdd vdd sg13_lv_pmos w=1.4u l=0.13u       ; 4.56 fF on ph6 against 4.54 fF on ph0
xmd6n vss ph6 vss vss sg13_lv_nmos w=0.7u l=0.13u
xmd12p vdd ph12 vdd vdd sg13_lv_pmos w=1.3u l=0.13u     ; 4.53 fF on ph12 against 4.54 fF on ph0
xmd12n vss ph12 vss vss sg13_lv_nmos w=0.65u l=0.13u

* MODE DETECTOR OR
xmop1 mda s6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmop2 modeb s12 mda vdd sg13_lv_pmos w=0.6u l=0.13u
xmon1 modeb s6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmon2 modeb s12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmoip mode modeb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmoin mode modeb vss vss sg13_lv_nmos w=0.3u l=0.13u

* EDGE DETECTORS
* Each gives a pulse of about 0.7 ns on a rising input, enough to set both latches.
xmqip reqb ring_req vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmqin reqb ring_req vss vss sg13_lv_nmos w=0.3u l=0.13u
xmq1p rq1 ring_req vdd vdd sg13_lv_pmos w=0.3u l=1u      ; long gates, about 0.33 ns a stage
xmq1n rq1 ring_req vss vss sg13_lv_nmos w=0.15u l=1u
xmq2p rqd rq1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xmq2n rqd rq1 vss vss sg13_lv_nmos w=0.15u l=1u
xmqe1 rqe1 reqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u      ; two in series, 4:1 to the nmos
xmqe2 req_edge rqd rqe1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmqe3 req_edge reqb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqe4 req_edge rqd vss vss sg13_lv_nmos w=0.3u l=0.13u

xmdip mdb mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdin mdb mode vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd1p md1 mode vdd vdd sg13_lv_pmos w=0.3u l=1u          ; as the request edge
xmd1n md1 mode vss vss sg13_lv_nmos w=0.15u l=1u
xmd2p mdd md1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xmd2n mdd md1 vss vss sg13_lv_nmos w=0.15u l=1u
xmde1 mde1 mdb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmde2 mode_edge mdd mde1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmde3 mode_edge mdb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmde4 mode_edge mdd vss vss sg13_lv_nmos w=0.3u l=0.13u

* RESET INPUT
xmrip rstb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrin rstb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* SET, ACTIVE LOW
* set_n is low while rst_n is low and during either edge pulse.
xmsp1 sa rstb vdd vdd sg13_lv_pmos w=1.8u l=0.13u        ; three in series, 6:1 to the nmos
xmsp2 sb req_edge sa vdd sg13_lv_pmos w=1.8u l=0.13u
xmsp3 set_n mode_edge sb vdd sg13_lv_pmos w=1.8u l=0.13u
xmsn1 set_n rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsn2 set_n req_edge vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsn3 set_n mode_edge vss vss sg13_lv_nmos w=0.3u l=0.13u

* PULSE LATCH
* NAND pair, set-dominant, so ring_rst stays high for as long as rst_n is low.
xmlp1 pulse set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; minimum latch, loaded by two gates
xmlp2 pulse pulseb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmln1 pulse set_n la vss sg13_lv_nmos w=0.6u l=0.13u
xmln2 la pulseb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmlp3 pulseb pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmlp4 pulseb clr_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmln3 pulseb pulse lb vss sg13_lv_nmos w=0.6u l=0.13u
xmln4 lb clr_n vss vss sg13_lv_nmos w=0.6u l=0.13u

* ONE-SHOT
* The timer starts only once rst_n is high, so its release still gives a whole pulse. It charges through
* the resistor and is emptied straight to ground, so it is ready again within a few gate delays.
xmtp1 tdrv_n pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmtp2 tdrv_n rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmtn1 tdrv_n pulse ta vss sg13_lv_nmos w=0.6u l=0.13u
xmtn2 ta rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xmtch tch tdrv_n vdd vdd sg13_lv_pmos w=1u l=0.13u       ; 2 kohm, a tenth of the resistor
xrt tch timer vss rppd w=0.5u l=34u                      ; 18 kohm, with the capacitor about 2 ns to the inverter's threshold
xct timer vss cap_cmim w=8u l=8u                         ; 96 fF
xmtdis timer tdrv_n vss vss sg13_lv_nmos w=1u l=0.13u    ; empties 96 fF in about 0.1 ns
xmt1p clr_n timer vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmt1n clr_n timer vss vss sg13_lv_nmos w=0.3u l=0.13u

* RESET DRIVER
xmo1p rdb pulse vdd vdd sg13_lv_pmos w=1u l=0.13u
xmo1n rdb pulse vss vss sg13_lv_nmos w=0.5u l=0.13u
xmo2p ring_rst rdb vdd vdd sg13_lv_pmos w=4u l=0.13u    ; 16 stages and the wire, about 80 fF
xmo2n ring_rst rdb vss vss sg13_lv_nmos w=2u l=0.13u

* MODE FLAG LATCH
* NOR pair. Only the detector's pulse sets it, and a ring_req edge or a low rst_n clears it.
xmfp1 fa req_edge vdd vdd sg13_lv_pmos w=1.8u l=0.13u    ; three in series, 6:1 to the nmos
xmfp2 fc rstb fa vdd sg13_lv_pmos w=1.8u l=0.13u
xmfp3 flag flagb fc vdd sg13_lv_pmos w=1.8u l=0.13u
xmfn1 flag req_edge vss vss sg13_lv_nmos w=0.3u l=0.13u
xmfn2 flag rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmfn3 flag flagb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmgp1 fb mode_edge vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmgp2 flagb flag fb vdd sg13_lv_pmos w=1.2u l=0.13u
xmgn1 flagb mode_edge vss vss sg13_lv_nmos w=0.3u l=0.13u
xmgn2 flagb flag vss vss sg13_lv_nmos w=0.3u l=0.13u

* FLAG DRIVER
xmf1p mode_flag flagb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; about 100 ps into a logic input and 10 fF of wire
xmf1n mode_flag flagb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends ring_guard
