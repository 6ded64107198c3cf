.subckt cp up dn iprop ibias vdd vss

* BIAS
xn_bias ibias ibias vss vss sg13_lv_nmos w=2u l=16u ng=4              ; 2 uA diode at 0.50 V
xn_pmirror pbias ibias vss vss sg13_lv_nmos w=0.5u l=16u              ; 0.5 uA, one finger of the diode
xp_bias pbias pbias vdd vdd sg13_lv_pmos w=11u l=4u ng=11             ; 0.5 uA diode, eleven source fingers
xp_nmirror nbias pbias vdd vdd sg13_lv_pmos w=10.45u l=4u ng=11       ; 0.5 uA, narrowed 5% for its 0.6 V higher drop
xn_nbias nbias nbias vss vss sg13_lv_nmos w=5.5u l=4u ng=11           ; 0.5 uA diode, eleven sink fingers

* SWITCH ON-LEVELS
* Each switch is driven to an on-level rather than to a rail, so a steering pair acts as a
* cascode and its common node holds still whichever side takes the current. The dummies drain
* into the same nodes, because a dummy drain at a rail shifts the common node by 25 mV through
* drain-induced barrier lowering and adds about 0.04 fC to every vote.
xp_vonn vonn pbias vdd vdd sg13_lv_pmos w=22u l=4u ng=22              ; 1 uA, a vote moves 9% of it
xn_vonn vonn vonn vss vss sg13_lv_nmos w=0.33u l=4u                   ; 0.49 V, sink node at 0.22 V
xn_vonp vonp ibias vss vss sg13_lv_nmos w=1u l=16u ng=2               ; 1 uA, two fingers of the diode
xp_vonp vonp vonp vdd vdd sg13_lv_pmos w=0.6u l=1u                    ; 0.67 V, source node at 1.06 V
xc_vonn vonn vss cap_cmim w=12u l=12u                                 ; 216 fF against gate charge
xc_vonp vdd vonp cap_cmim w=12u l=12u                                 ; 216 fF against gate charge

* CURRENT SOURCES
xn_sink sink nbias vss vss sg13_lv_nmos w=1u l=4u ng=2                ; 90 nA, two fingers of xn_nbias
xp_source source pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=2            ; 90 nA, two fingers of xp_bias

* STEERING
xn_out iprop dn_on sink vss sg13_lv_nmos w=0.6u l=1u                  ; weak inversion at 90 nA, 4.8 fF gate
xn_dummy vonn dn_off sink vss sg13_lv_nmos w=0.6u l=1u                ; twin of xn_out
xp_out iprop up_on source vdd sg13_lv_pmos w=0.6u l=1u                ; weak inversion at 90 nA, 4.8 fF gate
xp_dummy vonp up_off source vdd sg13_lv_pmos w=0.6u l=1u              ; twin of xp_out

* DOWN DRIVE
xn_dn_b dn_b dn vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; 1 fF on the edpd output
xp_dn_b dn_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; 2x for hole mobility
xn_dn_d dn_d dn_b vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; matches the dn_b delay
xp_dn_d dn_d dn_b vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; 2x for hole mobility
xn_on_high vonn dn_d dn_on vss sg13_lv_nmos w=0.3u l=0.13u            ; passes 0.49 V with 0.7 V overdrive
xn_on_low dn_on dn_b vss vss sg13_lv_nmos w=0.3u l=0.13u              ; same pull as xn_on_high
xn_off_high vonn dn_b dn_off vss sg13_lv_nmos w=0.3u l=0.13u          ; twin of xn_on_high
xn_off_low dn_off dn_d vss vss sg13_lv_nmos w=0.3u l=0.13u            ; twin of xn_on_low

* UP DRIVE
xn_up_b up_b up vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; 1 fF on the edpd output
xp_up_b up_b up vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; 2x for hole mobility
xn_up_d up_d up_b vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; matches the up_b delay
xp_up_d up_d up_b vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; 2x for hole mobility
xp_on_low vonp up_b up_on vdd sg13_lv_pmos w=0.6u l=0.13u             ; passes 0.67 V with 0.3 V overdrive
xp_on_high up_on up_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u             ; same pull as xp_on_low
xp_off_low vonp up_d up_off vdd sg13_lv_pmos w=0.6u l=0.13u           ; twin of xp_on_low
xp_off_high up_off up_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; twin of xp_on_high
.ends cp
