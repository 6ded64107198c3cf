.subckt champ hp hn trim0 trim1 trim2 trim3 trim4 outp outn ibias vdd vss

* BIAS
xdiode ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8                 ; 10 uA, vsg 0.42 V
xbleedref nbias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8              ; 10.4 uA to the nmos diode
xbleeddiode nbias nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=2             ; vgs 0.47 V at 10.4 uA

* TAIL
xtail tail ibias vdd vdd sg13_lv_pmos w=144u l=0.5u ng=72                 ; 9x diode, 88 uA, vsd 0.30 V

* INPUT PAIR
* The wells are tied to the common source, which gives the tail about 20 mV more headroom at 1.14 V.
xinputn drainn hp tail tail sg13_lv_pmos w=7u l=0.13u ng=2                ; gm 0.51 mS at 44 uA, cin 14.4 fF
xinputp drainp hn tail tail sg13_lv_pmos w=7u l=0.13u ng=2                ; gm 0.51 mS at 44 uA, cin 14.4 fF

* CASCODE
* Gates sit at vss, so the cascode vsg (0.61 V) sets the pair drains with no bias line.
xcascoden outn vss drainn drainn sg13_lv_pmos w=4u l=0.13u ng=2           ; gm 0.39 mS, pair drain gain 1.3
xcascodep outp vss drainp drainp sg13_lv_pmos w=4u l=0.13u ng=2           ; gm 0.39 mS, pair drain gain 1.3

* LOADS
xloadp outp vss vss rppd w=0.5u l=32u                                     ; 16.4 kohm, 1.6 fF
xloadn outn vss vss rppd w=0.5u l=32u                                     ; 16.4 kohm, 1.6 fF

* BLEED
* The sinks take half of each branch current, so the loads can be twice as large at the same 0.4 V output level.
xbleedp outp nbias vss vss sg13_lv_nmos w=2.4u l=0.5u ng=2                ; 2.4x, 25 uA, vdsat 0.19 V
xbleedn outn nbias vss vss sg13_lv_nmos w=2.4u l=0.5u ng=2                ; 2.4x, 25 uA, vdsat 0.19 V

* TRIM INVERTERS
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1              ; minimum, static input
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1             ; minimum, static input
xinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1              ; minimum, static input
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1             ; minimum, static input
xinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1              ; minimum, static input
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1             ; minimum, static input
xinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1              ; minimum, static input
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1             ; minimum, static input
xinvp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1              ; minimum, static input
xinvn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1             ; minimum, static input

* DAC UNITS
xunit0 dac0 ibias vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1                ; 0.31 uA, 1.35 mV at the input
xunit1 dac1 ibias vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=2                 ; 2 units
xunit2 dac2 ibias vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=4                 ; 4 units
xunit3 dac3 ibias vdd vdd sg13_lv_pmos w=3.6u l=0.5u ng=8                 ; 8 units
xunit4 dac4 ibias vdd vdd sg13_lv_pmos w=7.2u l=0.5u ng=16                ; 16 units, 5.0 uA

* DAC STEERING
* A set bit steers its current into outp, so a higher code raises outp - outn.
xsteerp0 outp trimb0 dac0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1           ; minimum, 1.3 uA or less
xsteern0 outn trim0 dac0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1            ; minimum, 1.3 uA or less
xsteerp1 outp trimb1 dac1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1           ; minimum, 1.3 uA or less
xsteern1 outn trim1 dac1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1            ; minimum, 1.3 uA or less
xsteerp2 outp trimb2 dac2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1           ; minimum, 1.3 uA or less
xsteern2 outn trim2 dac2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1            ; minimum, 1.3 uA or less
xsteerp3 outp trimb3 dac3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            ; 2.5 uA, vsd 0.22 V
xsteern3 outn trim3 dac3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1             ; 2.5 uA, vsd 0.22 V
xsteerp4 outp trimb4 dac4 vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; 5.0 uA, vsd 0.23 V
xsteern4 outn trim4 dac4 vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; 5.0 uA, vsd 0.23 V

.ends
