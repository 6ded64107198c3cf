.subckt ring_stage inp inn outp outn istarve rst vdd vss

* INVERTERS
xmpp outp inn headp vdd sg13_lv_pmos w=6u l=0.13u      ; wide enough that the starved head sets the edge
xmnp outp inn tailp vss sg13_lv_nmos w=3u l=0.13u
xmpn outn inp headn vdd sg13_lv_pmos w=6u l=0.13u
xmnn outn inp tailn vss sg13_lv_nmos w=3u l=0.13u

* STARVING DEVICES
xmtp tailp istarve vss vss sg13_lv_nmos w=5.75u l=0.5u m=12   ; 1.44 times the DAC diode
xmtn tailn istarve vss vss sg13_lv_nmos w=5.75u l=0.5u m=12
xmhp headp pbias vdd vdd sg13_lv_pmos w=11.5u l=0.5u m=12    ; 5.75 times the local diode
xmhn headn pbias vdd vdd sg13_lv_pmos w=11.5u l=0.5u m=12

* LOCAL PMOS BIAS
xmbn pbias istarve vss vss sg13_lv_nmos w=6u l=0.5u m=2    ; a quarter of the DAC diode
xmbp pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.5u m=2

* KEEPERS
xmkpp outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; 1:12 of the driver, weak enough for code 0 at slow
xmknp outp outn vss vss sg13_lv_nmos w=0.25u l=0.13u
xmkpn outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmknn outn outp vss vss sg13_lv_nmos w=0.25u l=0.13u

* RESET
* While rst is high outp is held low and outn high. Only the stage whose inputs disagree fights its own
* starved current, so a single wavefront leaves it when rst falls.
xmrip rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmrin rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xmrp outp rst vss vss sg13_lv_nmos w=2u l=0.13u     ; about 0.2 V against the starved pull-up
xmrn outn rstb vdd vdd sg13_lv_pmos w=2u l=0.13u    ; about 1.0 V against the starved pull-down

* The dummies give outn the drain of the reset NMOS and outp that of the reset PMOS, so both outputs carry the same load.
xmdp outp vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdn outn vss vss vss sg13_lv_nmos w=2u l=0.13u

.ends ring_stage
