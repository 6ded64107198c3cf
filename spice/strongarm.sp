.subckt strongarm inp inn clk q qb vdd vss

* CLOCK INVERTER
* The only clock inverter in the cell; clkb drives the tail switch and the four reset devices.
xmckp clkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3      ; rise 25 ps into 14 fF of tail and reset gates
xmckn clkb clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2      ; fall 20 ps, starts the decision

* TAIL SWITCH
xmtail tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4    ; 1 mA peak, tail drop under 100 mV

* INPUT PAIR
xminp fn inp tail vdd sg13_lv_pmos w=4u l=0.13u ng=2       ; gate 4 fF, gm 4 mS at 0.3 mA
xminn fp inn tail vdd sg13_lv_pmos w=4u l=0.13u ng=2       ; matched to xminp

* REGENERATION
xmlatp1 on op fn vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; cross pair gm 4 mS
xmlatp2 op on fp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmlatn1 on op vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; cross pair gm 3 mS, node 8 fF
xmlatn2 op on vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* RESET
xmrstfn fn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; clears 6 fF in 0.2 ns
xmrstfp fp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrston on clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrstop op clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTERS
xmsetp setb op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; 3 fF on op, drives one NAND input
xmsetn setb op vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmresp resetb on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; matched load on on
xmresn resetb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* SR LATCH
xmqp1 q setb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2        ; q rise 30 ps into 12 fF
xmqp2 q qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmqn1 q setb nq vss sg13_lv_nmos w=3u l=0.13u ng=2         ; stacked pull-down, fall 35 ps
xmqn2 nq qb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmqbp1 qb resetb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmqbp2 qb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmqbn1 qb resetb nqb vss sg13_lv_nmos w=3u l=0.13u ng=2
xmqbn2 nqb q vss vss sg13_lv_nmos w=3u l=0.13u ng=2

.ends strongarm
