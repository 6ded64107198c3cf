.subckt channel hp hn trim0 trim1 trim2 trim3 trim4 clk q qb ibias vdd vss
* AMPLIFIER
xamp hp hn trim0 trim1 trim2 trim3 trim4 outp outn ibias vdd vss champ

* DECISION
xlatch outp outn clk q qb vdd vss strongarm

* WIRE LOADS
cwop outp vss 3f   ; 15 um of Metal2 at 0.2 fF/um, amplifier to latch
cwon outn vss 3f   ; 15 um of Metal2 at 0.2 fF/um
.ends channel
