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
* The fine cells pull from a mirror of their own, so the fine reference sees only the fixed and
* coarse current. Fed back through the sum at this step size, the fine current raised its own unit
* by 27% at code 255, and the steps grew from 0.74 LSB at code 0 to 1.36 LSB at the top.
xmfsum fsum fsum vdd vdd sg13_lv_pmos w=2u l=1u m=12    ; 4 uA a finger at fine 255, coarse 32
xmfout iprop fsum vdd vdd sg13_lv_pmos w=2u l=1u m=12   ; 1:1 copy into the starving line

* FINE REFERENCE
* The fine reference is one unit of the summing mirror, so the fine step stays a fixed fraction
* (1/672) of the fixed and coarse current at every coarse code.
xmfref fcas sum vdd vdd sg13_lv_pmos w=2u l=1u m=1      ; 1/96 of the sum
xmfc fcas fcas fref vss sg13_lv_nmos w=1u l=0.5u m=7     ; cascode bias, same density as the cell cascodes
xmfd fref fref vss vss sg13_lv_nmos w=1u l=4u m=7        ; 1/7 of it a unit, about 2.5 times the first cut's step

* FINE UNITS
* Each unit has its own cascode, biased from the reference stack, so its drain sits at the diode's
* voltage whatever its switches drop. The long units move by about 0.4 of their current per volt
* of drain, and without the cascodes the steps where a cell gains or loses a switch path were off
* by up to 1 LSB.
xmf0 uf0 fref vss vss sg13_lv_nmos w=1u l=4u m=1         ; twice the first cut's area, 0.3 LSB spread at a 32 boundary
xcf0 nf0 fcas uf0 vss sg13_lv_nmos w=1u l=0.5u m=1       ; cascodes scale with the current
xsf0 fsum fine0 nf0 vss sg13_lv_nmos w=0.3u l=0.13u      ; minimum switch
xmf1 uf1 fref vss vss sg13_lv_nmos w=1u l=4u m=2         ; 2 units
xcf1 nf1 fcas uf1 vss sg13_lv_nmos w=1u l=0.5u m=2
xsf1 fsum fine1 nf1 vss sg13_lv_nmos w=0.3u l=0.13u      ; minimum switch
xmf2 uf2 fref vss vss sg13_lv_nmos w=1u l=4u m=4         ; 4 units
xcf2 nf2 fcas uf2 vss sg13_lv_nmos w=1u l=0.5u m=4
xsf2 fsum fine2 nf2 vss sg13_lv_nmos w=0.4u l=0.13u      ; switches scale with the current from here
xmf3 uf3 fref vss vss sg13_lv_nmos w=1u l=4u m=8         ; 8 units
xcf3 nf3 fcas uf3 vss sg13_lv_nmos w=1u l=0.5u m=8
xsf3 fsum fine3 nf3 vss sg13_lv_nmos w=0.75u l=0.13u
xmf4 uf4 fref vss vss sg13_lv_nmos w=1u l=4u m=16        ; 16 units
xcf4 nf4 fcas uf4 vss sg13_lv_nmos w=1u l=0.5u m=16
xsf4 fsum fine4 nf4 vss sg13_lv_nmos w=1.5u l=0.13u

* THERMOMETER CELLS
* Cell k is on when fine[7:5] >= k, decoded by the switches themselves. A path of n switches in
* series has each n times as wide as a single one, so every path drops about as much as bit 4's.
xmt1 ut1 fref vss vss sg13_lv_nmos w=1u l=4u m=32        ; 32 units a cell
xct1 nt1 fcas ut1 vss sg13_lv_nmos w=1u l=0.5u m=32
xst1a fsum fine7 nt1 vss sg13_lv_nmos w=3u l=0.13u       ; b7 | b6 | b5
xst1b fsum fine6 nt1 vss sg13_lv_nmos w=3u l=0.13u
xst1c fsum fine5 nt1 vss sg13_lv_nmos w=3u l=0.13u
xmt2 ut2 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct2 nt2 fcas ut2 vss sg13_lv_nmos w=1u l=0.5u m=32
xst2a fsum fine7 nt2 vss sg13_lv_nmos w=3u l=0.13u       ; b7 | b6
xst2b fsum fine6 nt2 vss sg13_lv_nmos w=3u l=0.13u
xmt3 ut3 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct3 nt3 fcas ut3 vss sg13_lv_nmos w=1u l=0.5u m=32
xst3a fsum fine7 nt3 vss sg13_lv_nmos w=3u l=0.13u       ; b7 | (b6 & b5)
xst3b fsum fine6 mt3 vss sg13_lv_nmos w=6u l=0.13u
xst3c mt3 fine5 nt3 vss sg13_lv_nmos w=6u l=0.13u
xmt4 ut4 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct4 nt4 fcas ut4 vss sg13_lv_nmos w=1u l=0.5u m=32
xst4 fsum fine7 nt4 vss sg13_lv_nmos w=3u l=0.13u        ; b7
xmt5 ut5 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct5 nt5 fcas ut5 vss sg13_lv_nmos w=1u l=0.5u m=32
xst5a fsum fine7 mt5 vss sg13_lv_nmos w=6u l=0.13u       ; b7 & (b6 | b5)
xst5b mt5 fine6 nt5 vss sg13_lv_nmos w=6u l=0.13u
xst5c mt5 fine5 nt5 vss sg13_lv_nmos w=6u l=0.13u
xmt6 ut6 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct6 nt6 fcas ut6 vss sg13_lv_nmos w=1u l=0.5u m=32
xst6a fsum fine7 mt6 vss sg13_lv_nmos w=6u l=0.13u       ; b7 & b6
xst6b mt6 fine6 nt6 vss sg13_lv_nmos w=6u l=0.13u
xmt7 ut7 fref vss vss sg13_lv_nmos w=1u l=4u m=32
xct7 nt7 fcas ut7 vss sg13_lv_nmos w=1u l=0.5u m=32
xst7a fsum fine7 mt7a vss sg13_lv_nmos w=9u l=0.13u      ; b7 & b6 & b5
xst7b mt7a fine6 mt7b vss sg13_lv_nmos w=9u l=0.13u
xst7c mt7b fine5 nt7 vss sg13_lv_nmos w=9u l=0.13u

* STARVING DIODE
xrprop iprop istarve vss rppd w=0.5u l=2u               ; 1 kohm, keeps the pump's kicks off the bias line
xmdio istarve istarve vss vss sg13_lv_nmos w=6u l=0.5u m=8  ; 14 uA a unit at mid code, kept out of weak inversion
xcdec istarve vss cap_cmim w=25u l=25u                  ; 0.94 pF, soaks up the gate kicks of 16 stages

.ends ring_dac
