.subckt gatepulse early late out vdd vss

* INPUT INVERTERS
xmpe earlyb early vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; ring tap load about 6 fF
xmne earlyb early vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; ring tap load about 6 fF
xmpl lateb late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; ring tap load about 6 fF
xmnl lateb late vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; lateb falls in 95 ps from a 90 ps tap

* NAND GATE
* The NOR is built as a NAND of the inverted taps so that the slow stack is the nmos one.
xmpa nand earlyb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    ; early rises after late, so this edge does no work
xmpb nand lateb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4    ; fanout 3 into the driver on the sampling edge
xmna nand earlyb stack vss sg13_lv_nmos w=5u l=0.13u ng=2  ; series pair, sets the pulse width near 615 ps
xmnb stack lateb vss vss sg13_lv_nmos w=5u l=0.13u ng=2    ; series pair, sets the pulse width near 615 ps

* OUTPUT DRIVER
xmp2 out nand vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8      ; rise 65 ps, it only opens the switch
xmn2 out nand vss vss sg13_lv_nmos w=20u l=0.13u ng=8      ; fall 26 ps into 60 fF

.ends gatepulse
