* The cells of bench sampler_ac
* sampler_array, extracted by Magic
.subckt sampler_array inp inn ck0 hp0 hn0 vss
X0 hn0 vss cap_cmim l=2.8u w=2.8u
.ends
* pad_esd
.subckt pad_esd pad core vdd vss
cpad pad vss 148f
.ends
* term
.subckt term inp inn vdd vss
xrp inp tap vss rppd w=4u l=0.44u
.ends
