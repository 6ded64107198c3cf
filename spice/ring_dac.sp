.subckt ring_dac coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 iprop iref istarve vdd vss

* REFERENCE
* The unit is half the bench's reference and half a current set by the gate voltage of vgs across the
* resistor. The second falls as the ring's switching thresholds fall with temperature, and so holds the
* frequency at a frozen code within a few percent from -40 to 95 C.
xmref iref iref vss vss sg13_lv_nmos w=1u l=2u m=17   ; 2.5 uA a unit from 20 uA plus 23 uA

* TEMPERATURE CURRENT
xmvp1 vgp vgp vdd vdd sg13_lv_pmos w=2u l=1u m=4
xmvn1 vgp vgb vgs vss sg13_lv_nmos w=2u l=0.5u m=4
xrvgs vgs vss vss rppd w=0.5u l=40u                     ; 21 kohm, 14 uA at 0.28 V
xmvp2 vgb vgp vdd vdd sg13_lv_pmos w=2u l=1u m=4
xmvn2 vgb vgs vss vss sg13_lv_nmos w=10u l=0.5u          ; near weak inversion, -0.7 mV/K
xmvst vgp iref vss vss sg13_lv_nmos w=1u l=2u m=1        ; start-up, one unit from the reference diode
xmvout iref vgp vdd vdd sg13_lv_pmos w=2u l=1u m=6       ; 6:4 copy, 23 uA into the reference diode

* FIXED CURRENT
xmfix nfix iref vss vss sg13_lv_nmos w=1u l=2u m=12   ; 12 units, so code 0 runs at slow and coarse 4 stays under 200 MHz at fast
xsfix sum vdd nfix vss sg13_lv_nmos w=8u l=0.13u       ; held on, same drop as the code switches

* COARSE UNITS
xmc0 nc0 iref vss vss sg13_lv_nmos w=1u l=2u m=1   ; one unit
xsc0 sum coarse0 nc0 vss sg13_lv_nmos w=0.3u l=0.13u
xmc1 nc1 iref vss vss sg13_lv_nmos w=1u l=2u m=2
xsc1 sum coarse1 nc1 vss sg13_lv_nmos w=0.3u l=0.13u
xmc2 nc2 iref vss vss sg13_lv_nmos w=1u l=2u m=4
xsc2 sum coarse2 nc2 vss sg13_lv_nmos w=0.5u l=0.13u
xmc3 nc3 iref vss vss sg13_lv_nmos w=1u l=2u m=8
xsc3 sum coarse3 nc3 vss sg13_lv_nmos w=1u l=0.13u
xmc4 nc4 iref vss vss sg13_lv_nmos w=1u l=2u m=16
xsc4 sum coarse4 nc4 vss sg13_lv_nmos w=2u l=0.13u
xmc5 nc5 iref vss vss sg13_lv_nmos w=1u l=2u m=32   ; 32 units
xsc5 sum coarse5 nc5 vss sg13_lv_nmos w=4u l=0.13u   ; 45 mV at 80 uA

* SUMMING MIRROR
xmsum sum sum vdd vdd sg13_lv_pmos w=2u l=1u m=96      ; 1.2 uA a finger at mid code
xmout iprop sum vdd vdd sg13_lv_pmos w=2u l=1u m=96     ; 1:1 copy of the sum

* FINE MIRROR
* Every fine cell steers its current between fsum and dump, so no node under a switch collapses when
* a cell turns off. The diodes are twice the first cut's width, so that fsum keeps the output
* cascode saturated at 0.58 V (slow, coarse 62, fine 255).
xmfsum fsum fsum vdd vdd sg13_lv_pmos w=2u l=1u m=24    ; 2.2 uA a finger at fine 255, coarse 32
xmfout iprop fsum vdd vdd sg13_lv_pmos w=2u l=1u m=24   ; 1:1 copy into the starving line
xmdump dump dump vdd vdd sg13_lv_pmos w=2u l=1u m=24    ; the off side, sized as fsum

* FINE REFERENCE
* The fine reference is one unit of the summing mirror, so the fine step stays a fixed fraction
* (1/672) of the fixed and coarse current at every coarse code.
xmfref fcas sum vdd vdd sg13_lv_pmos w=2u l=1u m=1      ; 1/96 of the sum
xmfc fcas fcas fref vss sg13_lv_nmos w=0.5u l=0.5u m=7  ; cascode bias, same density as the cell cascodes
xmfd fref fref vss vss sg13_lv_nmos w=1u l=4u m=7       ; 1/7 of it a unit

* OUTPUT CASCODES
* One cascode on each side holds the switches' drains (pa, pb) within a few millivolts whatever
* fsum and dump do. Without them the node under a switch moved 10 to 12 mV between the two sides
* at 31/32 and recharged its cell's capacitance at every change. The keep-alive sinks keep both
* cascodes on when their side carries no cell, and kdc takes fsum's share back out of the starving line.
xoca fsum vbo pa vss sg13_lv_nmos w=64u l=0.13u   ; weak inversion up to fine 255 at coarse 63
xocb dump vbo pb vss sg13_lv_nmos w=64u l=0.13u
xka pa fref vss vss sg13_lv_nmos w=1u l=4u m=32    ; 32 units, halves pa - pb at the ends of the range
xkb pb fref vss vss sg13_lv_nmos w=1u l=4u m=32
xkc iprop fref vss vss sg13_lv_nmos w=1u l=4u m=32

* SWITCH RAILS
* The switch gates swing between vl and vh, one unit diode's voltage apart, so the on switch stays
* saturated and the off one carries under 0.1% of its cell. The rails are stacks of replica diodes
* fed from iref, so they do not move with the coarse code. With 10 uA stacks each change of
* 127/128 pulled vh down 11 mV, and the cells' nodes, following it, put 6 LSB ns into fsum.
xbn bp iref vss vss sg13_lv_nmos w=1u l=2u m=6      ; 15 uA from the reference diode
xbp bp bp vdd vdd sg13_lv_pmos w=2u l=1u m=12
xbh vh bp vdd vdd sg13_lv_pmos w=2u l=1u m=48      ; 60 uA into each stack
xbl vl bp vdd vdd sg13_lv_pmos w=2u l=1u m=48
xbo vbo bp vdd vdd sg13_lv_pmos w=2u l=1u m=48
xvh1 vh vh vh2 vss sg13_lv_nmos w=8u l=0.26u       ; switch replica, puts the cells' nodes near 0.35 V
xvh2 vh2 vh2 vss vss sg13_lv_nmos w=1u l=4u m=120  ; unit replica, sets the swing
xvl1 vl vl vss vss sg13_lv_nmos w=8u l=0.26u
xvo1 vbo vbo vo2 vss sg13_lv_nmos w=4.8u l=1u      ; cascode replica, keeps pa 0.12 V or more above the cells' nodes
xvo2 vo2 vo2 vss vss sg13_lv_nmos w=1u l=4u m=120
xcvh vh vss cap_cmim w=50u l=50u                  ; 2.4 pF, each rail
xcvl vl vss cap_cmim w=50u l=50u
xcvo vbo vss cap_cmim w=50u l=50u

* CODE BUFFERS
* Every cell's control passes two inverters and a gate of the same kind before its driver. The
* binary bits go through a three-input NOR with two inputs held low, so their edges arrive with the
* thermometer cells' and a change of 127/128 does not dip while one side has let go. Gates are
* sized for equal rise and fall, because a cell whose on time stretches by d adds units times d to
* the mean of a toggled code.
xni0 fb0 fine0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi0 fb0 fine0 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj0 fc0 fb0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpj0 fc0 fb0 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xqa0 qa0 vss vdd vdd sg13_lv_pmos w=5.55u l=0.13u   ; the NOR of t1 with q6 and q7 low
xqb0 qb0 vss qa0 vdd sg13_lv_pmos w=5.55u l=0.13u
xqc0 y0 fc0 qb0 vdd sg13_lv_pmos w=5.55u l=0.13u
xqn0 y0 fc0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xqm0 y0 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xql0 y0 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xnk0 b0 y0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk0 b0 y0 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xni1 fb1 fine1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi1 fb1 fine1 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj1 fc1 fb1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpj1 fc1 fb1 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xqa1 qa1 vss vdd vdd sg13_lv_pmos w=5.55u l=0.13u
xqb1 qb1 vss qa1 vdd sg13_lv_pmos w=5.55u l=0.13u
xqc1 y1 fc1 qb1 vdd sg13_lv_pmos w=5.55u l=0.13u
xqn1 y1 fc1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xqm1 y1 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xql1 y1 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xnk1 b1 y1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk1 b1 y1 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xni2 fb2 fine2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi2 fb2 fine2 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj2 fc2 fb2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpj2 fc2 fb2 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xqa2 qa2 vss vdd vdd sg13_lv_pmos w=5.55u l=0.13u
xqb2 qb2 vss qa2 vdd sg13_lv_pmos w=5.55u l=0.13u
xqc2 y2 fc2 qb2 vdd sg13_lv_pmos w=5.55u l=0.13u
xqn2 y2 fc2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xqm2 y2 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xql2 y2 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xnk2 b2 y2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk2 b2 y2 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xni3 fb3 fine3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi3 fb3 fine3 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj3 fc3 fb3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpj3 fc3 fb3 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xqa3 qa3 vss vdd vdd sg13_lv_pmos w=5.55u l=0.13u
xqb3 qb3 vss qa3 vdd sg13_lv_pmos w=5.55u l=0.13u
xqc3 y3 fc3 qb3 vdd sg13_lv_pmos w=5.55u l=0.13u
xqn3 y3 fc3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xqm3 y3 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xql3 y3 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xnk3 b3 y3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk3 b3 y3 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xni4 fb4 fine4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi4 fb4 fine4 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj4 fc4 fb4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpj4 fc4 fb4 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xqa4 qa4 vss vdd vdd sg13_lv_pmos w=5.55u l=0.13u
xqb4 qb4 vss qa4 vdd sg13_lv_pmos w=5.55u l=0.13u
xqc4 y4 fc4 qb4 vdd sg13_lv_pmos w=5.55u l=0.13u
xqn4 y4 fc4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xqm4 y4 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xql4 y4 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xnk4 b4 y4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk4 b4 y4 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xni5 fb5 fine5 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi5 fb5 fine5 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj5 q5 fb5 vss vss sg13_lv_nmos w=2.22u l=0.13u   ; drives six gates
xpj5 q5 fb5 vdd vdd sg13_lv_pmos w=5.55u l=0.13u
xni6 fb6 fine6 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi6 fb6 fine6 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj6 q6 fb6 vss vss sg13_lv_nmos w=2.22u l=0.13u
xpj6 q6 fb6 vdd vdd sg13_lv_pmos w=5.55u l=0.13u
xni7 fb7 fine7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpi7 fb7 fine7 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnj7 q7 fb7 vss vss sg13_lv_nmos w=2.22u l=0.13u
xpj7 q7 fb7 vdd vdd sg13_lv_pmos w=5.55u l=0.13u

* THERMOMETER DECODE
* Cell k is on when fine[7:5] >= k. In every gate q5 sits next to the output, because it is the
* input that moves at most boundaries.
xpd1a r1a q7 vdd vdd sg13_lv_pmos w=5.55u l=0.13u    ; t1 = q7 | q6 | q5
xpd1b r1b q6 r1a vdd sg13_lv_pmos w=5.55u l=0.13u
xpd1c z1 q5 r1b vdd sg13_lv_pmos w=5.55u l=0.13u
xnd1a z1 q7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xnd1b z1 q6 vss vss sg13_lv_nmos w=0.74u l=0.13u
xnd1c z1 q5 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpd2a r2a q7 vdd vdd sg13_lv_pmos w=3.7u l=0.13u     ; t2 = q7 | q6
xpd2b z2 q6 r2a vdd sg13_lv_pmos w=3.7u l=0.13u
xnd2a z2 q7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xnd2b z2 q6 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpd3a z3 q6 r3a vdd sg13_lv_pmos w=3.7u l=0.13u      ; t3 = q7 | (q6 & q5)
xpd3b z3 q5 r3a vdd sg13_lv_pmos w=3.7u l=0.13u
xpd3c r3a q7 vdd vdd sg13_lv_pmos w=3.7u l=0.13u
xnd3a s3a q6 vss vss sg13_lv_nmos w=1.48u l=0.13u
xnd3b z3 q5 s3a vss sg13_lv_nmos w=1.48u l=0.13u
xnd3c z3 q7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpd4a r4a vss vdd vdd sg13_lv_pmos w=5.55u l=0.13u   ; t4 = q7, through the same NOR as the bits
xpd4b r4b vss r4a vdd sg13_lv_pmos w=5.55u l=0.13u
xpd4c z4 q7 r4b vdd sg13_lv_pmos w=5.55u l=0.13u
xnd4a z4 q7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xnd4b z4 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xnd4c z4 vss vss vss sg13_lv_nmos w=0.74u l=0.13u
xpd5a z5 q7 vdd vdd sg13_lv_pmos w=1.85u l=0.13u     ; t5 = q7 & (q6 | q5)
xpd5b r5a q6 vdd vdd sg13_lv_pmos w=3.7u l=0.13u
xpd5c z5 q5 r5a vdd sg13_lv_pmos w=3.7u l=0.13u
xnd5a s5a q7 vss vss sg13_lv_nmos w=1.48u l=0.13u
xnd5b z5 q6 s5a vss sg13_lv_nmos w=1.48u l=0.13u
xnd5c z5 q5 s5a vss sg13_lv_nmos w=1.48u l=0.13u
xpd6a z6 q7 vdd vdd sg13_lv_pmos w=1.85u l=0.13u     ; t6 = q7 & q6
xpd6b z6 q6 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnd6a s6a q7 vss vss sg13_lv_nmos w=1.48u l=0.13u
xnd6b z6 q6 s6a vss sg13_lv_nmos w=1.48u l=0.13u
xpd7a z7 q7 vdd vdd sg13_lv_pmos w=1.85u l=0.13u     ; t7 = q7 & q6 & q5
xpd7b z7 q6 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xpd7c z7 q5 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnd7a s7a q7 vss vss sg13_lv_nmos w=2.22u l=0.13u
xnd7b s7b q6 s7a vss sg13_lv_nmos w=2.22u l=0.13u
xnd7c z7 q5 s7b vss sg13_lv_nmos w=2.22u l=0.13u
xnk5 t1 z1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk5 t1 z1 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnk6 t2 z2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk6 t2 z2 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnk7 t3 z3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk7 t3 z3 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnk8 t4 z4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk8 t4 z4 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnk9 t5 z5 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk9 t5 z5 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnk10 t6 z6 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk10 t6 z6 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xnk11 t7 z7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpk11 t7 z7 vdd vdd sg13_lv_pmos w=1.85u l=0.13u

* CELLS
* Unit and cascode as in the first cut; the pair steers to fsum (a) or dump (b). Switches scale with
* their cell's current, so every cell's node sits at vh less the same vgs. Each driver pair is an
* inverter on the rails with a strong pull-up and a weak pull-down, so the rising gate passes the
* falling one near vh and the node under the pair never drops. The pass gate in the b path matches
* the a path's inverter, so both sides of a cell change together.
xub0 ub0 fref vss vss sg13_lv_nmos w=1u l=4u m=1          ; twice the first cut's area, 0.3 LSB spread at a 32 boundary
xcb0 nb0 fcas ub0 vss sg13_lv_nmos w=0.5u l=0.5u m=1     ; narrow, so the node under the pair carries little charge
xab0 pa gab0 nb0 vss sg13_lv_nmos w=0.15u l=0.26u       ; minimum width; 0.26 um keeps the drain's pull on the node small
xbb0 pb gbb0 nb0 vss sg13_lv_nmos w=0.15u l=0.26u
xib0 hb0 b0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjb0 hb0 b0 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgb0 db0 vdd b0 vss sg13_lv_nmos w=0.74u l=0.13u
xhb0 db0 vss b0 vdd sg13_lv_pmos w=1.85u l=0.13u
xpab0 gab0 hb0 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnab0 gab0 hb0 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbb0 gbb0 db0 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnbb0 gbb0 db0 vl vss sg13_lv_nmos w=0.15u l=0.5u
xub1 ub1 fref vss vss sg13_lv_nmos w=1u l=4u m=2
xcb1 nb1 fcas ub1 vss sg13_lv_nmos w=0.5u l=0.5u m=2
xab1 pa gab1 nb1 vss sg13_lv_nmos w=0.15u l=0.26u
xbb1 pb gbb1 nb1 vss sg13_lv_nmos w=0.15u l=0.26u
xib1 hb1 b1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjb1 hb1 b1 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgb1 db1 vdd b1 vss sg13_lv_nmos w=0.74u l=0.13u
xhb1 db1 vss b1 vdd sg13_lv_pmos w=1.85u l=0.13u
xpab1 gab1 hb1 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnab1 gab1 hb1 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbb1 gbb1 db1 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnbb1 gbb1 db1 vl vss sg13_lv_nmos w=0.15u l=0.5u
xub2 ub2 fref vss vss sg13_lv_nmos w=1u l=4u m=4
xcb2 nb2 fcas ub2 vss sg13_lv_nmos w=0.5u l=0.5u m=4
xab2 pa gab2 nb2 vss sg13_lv_nmos w=0.25u l=0.26u
xbb2 pb gbb2 nb2 vss sg13_lv_nmos w=0.25u l=0.26u
xib2 hb2 b2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjb2 hb2 b2 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgb2 db2 vdd b2 vss sg13_lv_nmos w=0.74u l=0.13u
xhb2 db2 vss b2 vdd sg13_lv_pmos w=1.85u l=0.13u
xpab2 gab2 hb2 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnab2 gab2 hb2 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbb2 gbb2 db2 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnbb2 gbb2 db2 vl vss sg13_lv_nmos w=0.15u l=0.5u
xub3 ub3 fref vss vss sg13_lv_nmos w=1u l=4u m=8
xcb3 nb3 fcas ub3 vss sg13_lv_nmos w=0.5u l=0.5u m=8
xab3 pa gab3 nb3 vss sg13_lv_nmos w=0.5u l=0.26u
xbb3 pb gbb3 nb3 vss sg13_lv_nmos w=0.5u l=0.26u
xib3 hb3 b3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjb3 hb3 b3 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgb3 db3 vdd b3 vss sg13_lv_nmos w=0.74u l=0.13u
xhb3 db3 vss b3 vdd sg13_lv_pmos w=1.85u l=0.13u
xpab3 gab3 hb3 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnab3 gab3 hb3 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbb3 gbb3 db3 vh vdd sg13_lv_pmos w=0.15u l=0.13u
xnbb3 gbb3 db3 vl vss sg13_lv_nmos w=0.15u l=0.5u
xub4 ub4 fref vss vss sg13_lv_nmos w=1u l=4u m=16
xcb4 nb4 fcas ub4 vss sg13_lv_nmos w=0.5u l=0.5u m=16
xab4 pa gab4 nb4 vss sg13_lv_nmos w=1u l=0.26u
xbb4 pb gbb4 nb4 vss sg13_lv_nmos w=1u l=0.26u
xib4 hb4 b4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjb4 hb4 b4 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgb4 db4 vdd b4 vss sg13_lv_nmos w=0.74u l=0.13u
xhb4 db4 vss b4 vdd sg13_lv_pmos w=1.85u l=0.13u
xpab4 gab4 hb4 vh vdd sg13_lv_pmos w=0.2u l=0.13u
xnab4 gab4 hb4 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbb4 gbb4 db4 vh vdd sg13_lv_pmos w=0.2u l=0.13u
xnbb4 gbb4 db4 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut1 ut1 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct1 nt1 fcas ut1 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat1 pa gat1 nt1 vss sg13_lv_nmos w=2u l=0.26u      ; 16 units a micron
xbt1 pb gbt1 nt1 vss sg13_lv_nmos w=2u l=0.26u
xit1 ht1 t1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt1 ht1 t1 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt1 dt1 vdd t1 vss sg13_lv_nmos w=0.74u l=0.13u
xht1 dt1 vss t1 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat1 gat1 ht1 vh vdd sg13_lv_pmos w=0.4u l=0.13u     ; fast rise
xnat1 gat1 ht1 vl vss sg13_lv_nmos w=0.15u l=0.5u     ; slow fall
xpbt1 gbt1 dt1 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt1 gbt1 dt1 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut2 ut2 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct2 nt2 fcas ut2 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat2 pa gat2 nt2 vss sg13_lv_nmos w=2u l=0.26u
xbt2 pb gbt2 nt2 vss sg13_lv_nmos w=2u l=0.26u
xit2 ht2 t2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt2 ht2 t2 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt2 dt2 vdd t2 vss sg13_lv_nmos w=0.74u l=0.13u
xht2 dt2 vss t2 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat2 gat2 ht2 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnat2 gat2 ht2 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbt2 gbt2 dt2 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt2 gbt2 dt2 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut3 ut3 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct3 nt3 fcas ut3 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat3 pa gat3 nt3 vss sg13_lv_nmos w=2u l=0.26u
xbt3 pb gbt3 nt3 vss sg13_lv_nmos w=2u l=0.26u
xit3 ht3 t3 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt3 ht3 t3 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt3 dt3 vdd t3 vss sg13_lv_nmos w=0.74u l=0.13u
xht3 dt3 vss t3 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat3 gat3 ht3 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnat3 gat3 ht3 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbt3 gbt3 dt3 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt3 gbt3 dt3 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut4 ut4 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct4 nt4 fcas ut4 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat4 pa gat4 nt4 vss sg13_lv_nmos w=2u l=0.26u
xbt4 pb gbt4 nt4 vss sg13_lv_nmos w=2u l=0.26u
xit4 ht4 t4 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt4 ht4 t4 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt4 dt4 vdd t4 vss sg13_lv_nmos w=0.74u l=0.13u
xht4 dt4 vss t4 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat4 gat4 ht4 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnat4 gat4 ht4 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbt4 gbt4 dt4 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt4 gbt4 dt4 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut5 ut5 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct5 nt5 fcas ut5 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat5 pa gat5 nt5 vss sg13_lv_nmos w=2u l=0.26u
xbt5 pb gbt5 nt5 vss sg13_lv_nmos w=2u l=0.26u
xit5 ht5 t5 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt5 ht5 t5 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt5 dt5 vdd t5 vss sg13_lv_nmos w=0.74u l=0.13u
xht5 dt5 vss t5 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat5 gat5 ht5 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnat5 gat5 ht5 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbt5 gbt5 dt5 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt5 gbt5 dt5 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut6 ut6 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct6 nt6 fcas ut6 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat6 pa gat6 nt6 vss sg13_lv_nmos w=2u l=0.26u
xbt6 pb gbt6 nt6 vss sg13_lv_nmos w=2u l=0.26u
xit6 ht6 t6 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt6 ht6 t6 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt6 dt6 vdd t6 vss sg13_lv_nmos w=0.74u l=0.13u
xht6 dt6 vss t6 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat6 gat6 ht6 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnat6 gat6 ht6 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbt6 gbt6 dt6 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt6 gbt6 dt6 vl vss sg13_lv_nmos w=0.15u l=0.5u
xut7 ut7 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct7 nt7 fcas ut7 vss sg13_lv_nmos w=0.5u l=0.5u m=32
xat7 pa gat7 nt7 vss sg13_lv_nmos w=2u l=0.26u
xbt7 pb gbt7 nt7 vss sg13_lv_nmos w=2u l=0.26u
xit7 ht7 t7 vss vss sg13_lv_nmos w=0.74u l=0.13u
xjt7 ht7 t7 vdd vdd sg13_lv_pmos w=1.85u l=0.13u
xgt7 dt7 vdd t7 vss sg13_lv_nmos w=0.74u l=0.13u
xht7 dt7 vss t7 vdd sg13_lv_pmos w=1.85u l=0.13u
xpat7 gat7 ht7 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnat7 gat7 ht7 vl vss sg13_lv_nmos w=0.15u l=0.5u
xpbt7 gbt7 dt7 vh vdd sg13_lv_pmos w=0.4u l=0.13u
xnbt7 gbt7 dt7 vl vss sg13_lv_nmos w=0.15u l=0.5u

* STARVING DIODE
xrprop iprop istarve vss rppd w=0.5u l=2u               ; 1 kohm, keeps the pump's kicks off the bias line
xmdio istarve istarve vss vss sg13_lv_nmos w=6u l=0.5u m=8  ; 14 uA a unit at mid code, kept out of weak inversion
xcdec istarve vss cap_cmim w=25u l=25u                  ; 0.94 pF, soaks up the gate kicks of 16 stages

.ends ring_dac
