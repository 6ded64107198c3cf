* The cells of bench sampler_track
* sampler_array, extracted by Magic
.subckt sampler_array inp inn ck0 hp0 hn0 vss
X0 hn0 vss cap_cmim l=2.8u w=2.8u
.ends
