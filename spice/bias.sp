.subckt bias iref ich0 ich1 ich2 ich3 ich4 ich5 ich6 ich7 ich8 ich9 ich10 ich11 ich12 ich13 ich14 ich15 ich16 ich17 iring icp vdd vss

* REFERENCE
xn_ref iref iref vss vss sg13_lv_nmos w=20u l=8u ng=5                  ; 50 uA diode, five 10 uA units at 0.53 V

* CHANNEL AMPLIFIER SINKS
xn_ch0 ich0 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch1 ich1 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch2 ich2 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch3 ich3 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch4 ich4 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch5 ich5 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch6 ich6 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch7 ich7 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch8 ich8 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch9 ich9 iref vss vss sg13_lv_nmos w=4u l=8u                        ; 10 uA, one unit
xn_ch10 ich10 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch11 ich11 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch12 ich12 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch13 ich13 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch14 ich14 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch15 ich15 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch16 ich16 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit
xn_ch17 ich17 iref vss vss sg13_lv_nmos w=4u l=8u                      ; 10 uA, one unit

* PMOS REFERENCE
xn_pref pref iref vss vss sg13_lv_nmos w=4u l=8u                       ; 10 uA, one unit
xp_ref pref pref vdd vdd sg13_lv_pmos w=20u l=4u ng=5                  ; 10 uA diode, five 2 uA units at 0.56 V

* RING AND CHARGE PUMP SOURCES
xp_ring iring pref vdd vdd sg13_lv_pmos w=40u l=4u ng=10               ; 20 uA, ten units
xp_cp icp pref vdd vdd sg13_lv_pmos w=4u l=4u                          ; 2 uA, one unit
.ends bias
