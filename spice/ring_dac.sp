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
xmfix nfix iref vss vss sg13_lv_nmos w=1u l=2u m=14   ; 14 units, so code 0 still runs at slow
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

* FINE REFERENCE
* The fine reference is one unit of the summing mirror, so the fine step stays a fixed fraction
* (1/2880) of the total at every coarse code. Its own current adds back into the sum, a loop gain of 8.9% at most.
xmfref fref sum vdd vdd sg13_lv_pmos w=2u l=1u m=1     ; 1/96 of the sum
xmfd fref fref vss vss sg13_lv_nmos w=1u l=2u m=30      ; 1/30 of it a unit, 350 ppm of the total

* FINE UNITS
xmf0 nf0 fref vss vss sg13_lv_nmos w=1u l=2u m=1
xsf0 sum fine0 nf0 vss sg13_lv_nmos w=0.3u l=0.13u
xmf1 nf1 fref vss vss sg13_lv_nmos w=1u l=2u m=2
xsf1 sum fine1 nf1 vss sg13_lv_nmos w=0.3u l=0.13u
xmf2 nf2 fref vss vss sg13_lv_nmos w=1u l=2u m=4
xsf2 sum fine2 nf2 vss sg13_lv_nmos w=0.3u l=0.13u
xmf3 nf3 fref vss vss sg13_lv_nmos w=1u l=2u m=8
xsf3 sum fine3 nf3 vss sg13_lv_nmos w=0.3u l=0.13u
xmf4 nf4 fref vss vss sg13_lv_nmos w=1u l=2u m=16
xsf4 sum fine4 nf4 vss sg13_lv_nmos w=0.6u l=0.13u    ; switches scale with the bit from here, so the major carry stays monotonic
xmf5 nf5 fref vss vss sg13_lv_nmos w=1u l=2u m=32
xsf5 sum fine5 nf5 vss sg13_lv_nmos w=1.2u l=0.13u
xmf6 nf6 fref vss vss sg13_lv_nmos w=1u l=2u m=64
xsf6 sum fine6 nf6 vss sg13_lv_nmos w=2.4u l=0.13u
xmf7 nf7 fref vss vss sg13_lv_nmos w=1u l=2u m=127   ; one unit short: at 128 units the major carry stepped 2.1 to 2.4 LSB
xsf7 sum fine7 nf7 vss sg13_lv_nmos w=4.8u l=0.13u

* STARVING DIODE
xrprop iprop istarve vss rppd w=0.5u l=2u               ; 1 kohm, keeps the pump's kicks off the bias line
xmdio istarve istarve vss vss sg13_lv_nmos w=6u l=0.5u m=8  ; 14 uA a unit at mid code, kept out of weak inversion
xcdec istarve vss cap_cmim w=25u l=25u                  ; 0.94 pF, soaks up the gate kicks of 16 stages

.ends ring_dac
