.subckt strongarm inp inn clk q qb vdd vss

* CLOCK INVERTER
* This is the only clock inverter in the cell. Its pull-up is weak on purpose to slow the reset edge, which lowers the kick sent back into the amplifier.
xmckp clkb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; clkb rises in 370 ps
xmckn clkb clk vss vss sg13_lv_nmos w=15u l=0.13u ng=6      ; clkb falls in 22 ps, clk load 26 fF

* TAIL SWITCH
xmtail tail clkb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6    ; 0.4 mA while integrating

* INPUT PAIR
xminp fn inp tail vdd sg13_lv_pmos w=5u l=0.13u ng=2        ; cin 10 fF together with xcnp
xminn fp inn tail vdd sg13_lv_pmos w=5u l=0.13u ng=2

* KICKBACK NEUTRALIZATION
* The falling clkb pulls the inputs down while the tail pulls them up, so the common-mode kick is partly cancelled.
xcnp inp clkb cap_cmim w=1.15u l=1.15u                      ; 2 fF
xcnn inn clkb cap_cmim w=1.15u l=1.15u

* REGENERATION
xmlatp1 on op fn vdd sg13_lv_pmos w=1.8u l=0.13u ng=1       ; regeneration time constant 36 ps
xmlatp2 op on fp vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xmlatn1 on op vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
xmlatn2 op on vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1

* RESET
xmrstfn fn clkb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1   ; fn under 10 mV 0.6 ns into reset
xmrstfp fp clkb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
xmrston on clkb vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1
xmrstop op clkb vss vss sg13_lv_nmos w=0.36u l=0.13u ng=1

* SET AND RESET INVERTERS
* Skewed low to trip early on the winning side. The losing side still stays above 0.75 V at a 1 mV input.
xmsetp setb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsetn setb op vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; trips at 0.52 V
xmresp resetb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmresn resetb on vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* SR LATCH
xmqp1 q setb vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2       ; q rises in 57 ps into 12 fF
xmqp2 q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1         ; keeper only, weak so q falls fast
xmqn1 q setb nq vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmqn2 nq qb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmqbp1 qb resetb vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=2
xmqbp2 qb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xmqbn1 qb resetb nqb vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xmqbn2 nqb q vss vss sg13_lv_nmos w=3u l=0.13u ng=2

.ends strongarm
