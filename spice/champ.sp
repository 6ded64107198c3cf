.subckt champ hp hn trim0 trim1 trim2 trim3 trim4 outp outn ibias vdd vss

* BIAS
* The diode and xreplica copy one output node at 1/4.8 of its current, with the resistor longer than
* that scale, so the outputs sit at about 0.68 of nbias. The output level then follows the NMOS
* threshold, which moves with the pair's vsg, and no longer depends on iref or the rppd corner.
xdiode ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8                 ; 10 uA, vsg 0.42 V
xbleedref nbias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8              ; 10.4 uA into the replica
xbleeddiode nbias nbias vss vss sg13_lv_nmos w=0.75u l=0.75u ng=1         ; 6.6 uA, vgs 0.47 V, 1/4.8 of a bleed sink
xreplica nbias vss vss rppd w=0.5u l=241u                                 ; 122 kohm, 3.8 uA, outputs at 0.68 of nbias

* TAIL
xtail tail ibias vdd vdd sg13_lv_pmos w=144u l=0.5u ng=72                 ; 9x diode, 88 uA, vsd 0.31 V

* INPUT PAIR
* The wells are tied to vdd. Body effect raises the pair's vsg by about 40 mV, which the pair and
* cascode need at an input of 0.24 V. The tail gives up the same headroom at 0.4 V, where gain is spare.
xinputn drainn hp tail vdd sg13_lv_pmos w=7.6u l=0.13u ng=2               ; gm 0.53 mS at 44 uA, cin 14.6 fF
xinputp drainp hn tail vdd sg13_lv_pmos w=7.6u l=0.13u ng=2               ; gm 0.53 mS at 44 uA, cin 14.6 fF

* CASCODE
* Gates sit at vss, so the cascode vsg (0.57 V) sets the pair drains with no bias line.
xcascoden outn vss drainn drainn sg13_lv_pmos w=6u l=0.13u ng=2           ; gm 0.47 mS, vsd 0.25 V
xcascodep outp vss drainp drainp sg13_lv_pmos w=6u l=0.13u ng=2           ; gm 0.47 mS, vsd 0.25 V

* LOADS
xloadp outp vss vss rppd w=0.5u l=35u                                     ; 17.9 kohm, 1.8 fF
xloadn outn vss vss rppd w=0.5u l=35u                                     ; 17.9 kohm, 1.8 fF

* BLEED
* The sinks take about 60% of each branch current, so the loads can be larger at the same output level.
xbleedp outp nbias vss vss sg13_lv_nmos w=3.6u l=0.75u ng=2               ; 4.8x diode, 31 uA, vdsat 0.20 V
xbleedn outn nbias vss vss sg13_lv_nmos w=3.6u l=0.75u ng=2               ; 4.8x diode, 31 uA, vdsat 0.20 V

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
xunit0 dac0 ibias vdd vdd sg13_lv_pmos w=0.47u l=0.5u ng=1                ; 0.33 uA, 1.34 mV at the input
xunit1 dac1 ibias vdd vdd sg13_lv_pmos w=0.94u l=0.5u ng=2                ; 2 units
xunit2 dac2 ibias vdd vdd sg13_lv_pmos w=1.88u l=0.5u ng=4                ; 4 units
xunit3 dac3 ibias vdd vdd sg13_lv_pmos w=3.76u l=0.5u ng=8                ; 8 units
xunit4 dac4 ibias vdd vdd sg13_lv_pmos w=7.52u l=0.5u ng=16               ; 16 units, 5.3 uA

* DAC STEERING
* A set bit steers its current into outp, so a higher code raises outp - outn.
xsteerp0 outp trimb0 dac0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1           ; minimum, 1.4 uA or less
xsteern0 outn trim0 dac0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1            ; minimum, 1.4 uA or less
xsteerp1 outp trimb1 dac1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1           ; minimum, 1.4 uA or less
xsteern1 outn trim1 dac1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1            ; minimum, 1.4 uA or less
xsteerp2 outp trimb2 dac2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1           ; minimum, 1.4 uA or less
xsteern2 outn trim2 dac2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1            ; minimum, 1.4 uA or less
xsteerp3 outp trimb3 dac3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1            ; 2.6 uA, vsd 0.30 V
xsteern3 outn trim3 dac3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1             ; 2.6 uA, vsd 0.30 V
xsteerp4 outp trimb4 dac4 vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; 5.3 uA, vsd 0.30 V
xsteern4 outn trim4 dac4 vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; 5.3 uA, vsd 0.30 V

.ends
