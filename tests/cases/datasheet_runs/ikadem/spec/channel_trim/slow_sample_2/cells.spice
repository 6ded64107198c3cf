* The cells of bench channel_trim
* champ
.subckt champ hp hn outp outn ibias vdd vss
* TAIL
m1 tail ibias vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends
* retimer
.subckt flipflop d ck q vdd vss
.ends

.subckt retimer d0 ck q0 vdd vss
x0 d0 ck q0 vdd vss flipflop
.ends
