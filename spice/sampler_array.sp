.subckt sampler_array inp inn
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17
+ hp0 hp1 hp2 hp3 hp4 hp5 hp6 hp7 hp8 hp9 hp10 hp11 hp12 hp13 hp14 hp15 hp16 hp17
+ hn0 hn1 hn2 hn3 hn4 hn5 hn6 hn7 hn8 hn9 hn10 hn11 hn12 hn13 hn14 hn15 hn16 hn17
+ vss

* The dummies are cross-coupled (inp to hn, inn to hp) with their gates at vss, to cancel the input
* feedthrough of an open switch differentially. No complementary clock reaches the array, so the
* injected charge is not cancelled and the hold common mode drops by 0.12 to 0.16 V.

* CHANNEL D0
xswp0 inp ck0 hp0 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm at ss, -40 C, 0.4 V common mode
xswn0 inn ck0 hn0 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp0 inn vss hp0 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size, hold feedthrough 2e-5 at 1.6 GHz
xdmn0 inp vss hn0 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp0 hp0 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF, 0.6 mV rms kT/C
xchn0 hn0 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D1
xswp1 inp ck1 hp1 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn1 inn ck1 hn1 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp1 inn vss hp1 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn1 inp vss hn1 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp1 hp1 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn1 hn1 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D2
xswp2 inp ck2 hp2 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn2 inn ck2 hn2 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp2 inn vss hp2 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn2 inp vss hn2 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp2 hp2 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn2 hn2 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D3
xswp3 inp ck3 hp3 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn3 inn ck3 hn3 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp3 inn vss hp3 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn3 inp vss hn3 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp3 hp3 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn3 hn3 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D4
xswp4 inp ck4 hp4 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn4 inn ck4 hn4 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp4 inn vss hp4 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn4 inp vss hn4 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp4 hp4 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn4 hn4 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D5
xswp5 inp ck5 hp5 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn5 inn ck5 hn5 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp5 inn vss hp5 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn5 inp vss hn5 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp5 hp5 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn5 hn5 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D6
xswp6 inp ck6 hp6 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn6 inn ck6 hn6 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp6 inn vss hp6 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn6 inp vss hn6 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp6 hp6 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn6 hn6 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D7
xswp7 inp ck7 hp7 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn7 inn ck7 hn7 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp7 inn vss hp7 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn7 inp vss hn7 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp7 hp7 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn7 hn7 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D8
xswp8 inp ck8 hp8 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn8 inn ck8 hn8 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp8 inn vss hp8 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn8 inp vss hn8 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp8 hp8 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn8 hn8 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D9
xswp9 inp ck9 hp9 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn9 inn ck9 hn9 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp9 inn vss hp9 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn9 inp vss hn9 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp9 hp9 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn9 hn9 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D10
xswp10 inp ck10 hp10 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn10 inn ck10 hn10 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp10 inn vss hp10 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn10 inp vss hn10 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp10 hp10 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn10 hn10 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D11
xswp11 inp ck11 hp11 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn11 inn ck11 hn11 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp11 inn vss hp11 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn11 inp vss hn11 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp11 hp11 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn11 hn11 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D12
xswp12 inp ck12 hp12 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn12 inn ck12 hn12 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp12 inn vss hp12 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn12 inp vss hn12 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp12 hp12 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn12 hn12 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D13
xswp13 inp ck13 hp13 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn13 inn ck13 hn13 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp13 inn vss hp13 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn13 inp vss hn13 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp13 hp13 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn13 hn13 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D14
xswp14 inp ck14 hp14 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn14 inn ck14 hn14 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp14 inn vss hp14 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn14 inp vss hn14 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp14 hp14 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn14 hn14 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL D15
xswp15 inp ck15 hp15 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn15 inn ck15 hn15 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp15 inn vss hp15 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn15 inp vss hn15 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp15 hp15 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn15 hn15 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL E0
xswp16 inp ck16 hp16 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn16 inn ck16 hn16 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp16 inn vss hp16 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn16 inp vss hn16 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp16 hp16 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn16 hn16 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

* CHANNEL E1
xswp17 inp ck17 hp17 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xswn17 inn ck17 hn17 vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 440 ohm
xdmp17 inn vss hp17 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xdmn17 inp vss hn17 vss sg13_lv_nmos w=4u l=0.13u ng=1     ; half size
xchp17 hp17 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF
xchn17 hn17 vss cap_cmim w=2.8u l=2.8u                       ; 12 fF

.ends sampler_array
