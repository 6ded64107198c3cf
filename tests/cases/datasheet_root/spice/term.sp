.subckt term inp inn vdd vss

* TERMINATION
xrp inp tap vss rppd w=4u l=0.44u   ; 46 ohm, plus 3.8 ohm of pad strap per side
xrn tap inn vss rppd w=4u l=0.44u   ; 46 ohm

* COMMON-MODE DIVIDER
xrtop vdd tap vss rppd w=1u l=18u   ; 4.8 kohm, 167 uA from vdd sets 0.2 mW
xrbot tap vss vss rppd w=1u l=9u    ; 2.4 kohm, centre tap at 0.4 V

* CENTRE-TAP DECOUPLING
xcdec tap vss cap_cmim w=30u l=30u   ; 1.35 pF, holds the common mode against the sampler kicks

.ends term
