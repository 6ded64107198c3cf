.subckt clkbuf in out vdd vss

* INPUT INVERTER
xmp1 inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; ring tap load about 6 fF
xmn1 inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; ring tap load about 6 fF

* OUTPUT DRIVER
xmp2 out inb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; rise 55 ps into 40 fF
xmn2 out inb vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; fall 52 ps into 40 fF

.ends clkbuf
