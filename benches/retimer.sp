retimer: three captures over seven words and two stopped clocks

.include spice/clkbuf.sp
.include spice/retimer.sp

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* RING TAPS
* Edges of 110 ps behind 50 ohm give about 90 ps 10-90 at the clock buffers.
* The ring stops twice for 20 ns, first with ck_a and ck_c high and ck_b low, then the other way round.
vph2 ph2_src 0 pwl(0 0 257.5p 0 367.5p {vdd} 2757.5p {vdd} 2867.5p 0 5257.5p 0 5367.5p {vdd} 7757.5p {vdd} 7867.5p 0 10257.5p 0 10367.5p {vdd} 12757.5p {vdd} 12867.5p 0 15257.5p 0 15367.5p {vdd} 17757.5p {vdd} 17867.5p 0 20257.5p 0 20367.5p {vdd} 22757.5p {vdd} 22867.5p 0 25257.5p 0 25367.5p {vdd} 26000.0p {vdd} 46000.0p {vdd} 47757.5p {vdd} 47867.5p 0 50257.5p 0 50367.5p {vdd} 52757.5p {vdd} 52867.5p 0 53500.0p 0 73500.0p 0 75257.5p 0 75367.5p {vdd} 77757.5p {vdd} 77867.5p 0 80257.5p 0 80367.5p {vdd})
rph2 ph2_src ph2 50
vph18 ph18_src 0 pwl(0 0 2757.5p 0 2867.5p {vdd} 5257.5p {vdd} 5367.5p 0 7757.5p 0 7867.5p {vdd} 10257.5p {vdd} 10367.5p 0 12757.5p 0 12867.5p {vdd} 15257.5p {vdd} 15367.5p 0 17757.5p 0 17867.5p {vdd} 20257.5p {vdd} 20367.5p 0 22757.5p 0 22867.5p {vdd} 25257.5p {vdd} 25367.5p 0 26000.0p 0 46000.0p 0 47757.5p 0 47867.5p {vdd} 50257.5p {vdd} 50367.5p 0 52757.5p 0 52867.5p {vdd} 53500.0p {vdd} 73500.0p {vdd} 75257.5p {vdd} 75367.5p 0 77757.5p 0 77867.5p {vdd} 80257.5p {vdd} 80367.5p 0)
rph18 ph18_src ph18 50
vph26 ph26_src 0 pwl(0 0 4007.5p 0 4117.5p {vdd} 6507.5p {vdd} 6617.5p 0 9007.5p 0 9117.5p {vdd} 11507.5p {vdd} 11617.5p 0 14007.5p 0 14117.5p {vdd} 16507.5p {vdd} 16617.5p 0 19007.5p 0 19117.5p {vdd} 21507.5p {vdd} 21617.5p 0 24007.5p 0 24117.5p {vdd} 26000.0p {vdd} 46000.0p {vdd} 46507.5p {vdd} 46617.5p 0 49007.5p 0 49117.5p {vdd} 51507.5p {vdd} 51617.5p 0 53500.0p 0 73500.0p 0 74007.5p 0 74117.5p {vdd} 76507.5p {vdd} 76617.5p 0 79007.5p 0 79117.5p {vdd})
rph26 ph26_src ph26 50

* CLOCK BANK
xbufa ph2 ck_a vdd vss clkbuf
cbanka ck_a 0 30f   ; StrongARM clock input and wire on the same buffer
xbufb ph18 ck_b vdd vss clkbuf
cbankb ck_b 0 30f   ; StrongARM clock input and wire on the same buffer
xbufc ph26 ck_c vdd vss clkbuf
cbankc ck_c 0 30f   ; StrongARM clock input and wire on the same buffer

* DECISIONS
* Latch outputs are 40 ps ramps behind 300 ohm, each word changing in its own window.
* Every decision toggles 2 ns into each stop and keeps that level.
vd0 d0_src 0 pwl(0 0 1620.6p 0 1660.6p {vdd} 6620.6p {vdd} 6660.6p 0 11620.6p 0 11660.6p 0 16620.6p 0 16660.6p {vdd} 21620.6p {vdd} 21660.6p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd0 d0_src d0 300
vd1 d1_src 0 pwl(0 0 1933.1p 0 1973.1p 0 6933.1p 0 6973.1p {vdd} 11933.1p {vdd} 11973.1p 0 16933.1p 0 16973.1p 0 21933.1p 0 21973.1p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd1 d1_src d1 300
vd2 d2_src 0 pwl(0 0 2245.6p 0 2285.6p {vdd} 7245.6p {vdd} 7285.6p 0 12245.6p 0 12285.6p 0 17245.6p 0 17285.6p 0 22245.6p 0 22285.6p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd2 d2_src d2 300
vd3 d3_src 0 pwl(0 0 2558.1p 0 2598.1p 0 7558.1p 0 7598.1p {vdd} 12558.1p {vdd} 12598.1p {vdd} 17558.1p {vdd} 17598.1p {vdd} 22558.1p {vdd} 22598.1p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd3 d3_src d3 300
vd4 d4_src 0 pwl(0 0 2870.6p 0 2910.6p 0 7870.6p 0 7910.6p {vdd} 12870.6p {vdd} 12910.6p {vdd} 17870.6p {vdd} 17910.6p 0 22870.6p 0 22910.6p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd4 d4_src d4 300
vd5 d5_src 0 pwl(0 0 3183.1p 0 3223.1p 0 8183.1p 0 8223.1p {vdd} 13183.1p {vdd} 13223.1p {vdd} 18183.1p {vdd} 18223.1p {vdd} 23183.1p {vdd} 23223.1p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd5 d5_src d5 300
vd6 d6_src 0 pwl(0 0 3495.6p 0 3535.6p {vdd} 8495.6p {vdd} 8535.6p 0 13495.6p 0 13535.6p {vdd} 18495.6p {vdd} 18535.6p 0 23495.6p 0 23535.6p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd6 d6_src d6 300
vd7 d7_src 0 pwl(0 0 3808.1p 0 3848.1p 0 8808.1p 0 8848.1p {vdd} 13808.1p {vdd} 13848.1p {vdd} 18808.1p {vdd} 18848.1p {vdd} 23808.1p {vdd} 23848.1p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd7 d7_src d7 300
vd8 d8_src 0 pwl(0 0 4120.6p 0 4160.6p 0 9120.6p 0 9160.6p {vdd} 14120.6p {vdd} 14160.6p {vdd} 19120.6p {vdd} 19160.6p {vdd} 24120.6p {vdd} 24160.6p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd8 d8_src d8 300
vd9 d9_src 0 pwl(0 0 4433.1p 0 4473.1p 0 9433.1p 0 9473.1p {vdd} 14433.1p {vdd} 14473.1p {vdd} 19433.1p {vdd} 19473.1p 0 24433.1p 0 24473.1p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd9 d9_src d9 300
vd10 d10_src 0 pwl(0 0 4745.6p 0 4785.6p 0 9745.6p 0 9785.6p {vdd} 14745.6p {vdd} 14785.6p 0 19745.6p 0 19785.6p 0 24745.6p 0 24785.6p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd10 d10_src d10 300
vd11 d11_src 0 pwl(0 0 5058.1p 0 5098.1p {vdd} 10058.1p {vdd} 10098.1p 0 15058.1p 0 15098.1p 0 20058.1p 0 20098.1p {vdd} 25058.1p {vdd} 25098.1p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd11 d11_src d11 300
vd12 d12_src 0 pwl(0 0 5370.6p 0 5410.6p {vdd} 10370.6p {vdd} 10410.6p 0 15370.6p 0 15410.6p 0 20370.6p 0 20410.6p {vdd} 25370.6p {vdd} 25410.6p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd12 d12_src d12 300
vd13 d13_src 0 pwl(0 0 5683.1p 0 5723.1p 0 10683.1p 0 10723.1p {vdd} 15683.1p {vdd} 15723.1p 0 20683.1p 0 20723.1p {vdd} 25683.1p {vdd} 25723.1p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd13 d13_src d13 300
vd14 d14_src 0 pwl(0 0 5995.6p 0 6035.6p 0 10995.6p 0 11035.6p {vdd} 15995.6p {vdd} 16035.6p {vdd} 20995.6p {vdd} 21035.6p {vdd} 25995.6p {vdd} 26035.6p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd14 d14_src d14 300
vd15 d15_src 0 pwl(0 0 6308.1p 0 6348.1p 0 11308.1p 0 11348.1p {vdd} 16308.1p {vdd} 16348.1p {vdd} 21308.1p {vdd} 21348.1p {vdd} 26308.1p {vdd} 26348.1p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd15 d15_src d15 300
vd16 d16_src 0 pwl(0 0 3964.4p 0 4004.4p {vdd} 8964.4p {vdd} 9004.4p 0 13964.4p 0 14004.4p {vdd} 18964.4p {vdd} 19004.4p 0 23964.4p 0 24004.4p 0 28000p 0 28040p {vdd} 55500p {vdd} 55540p 0)
rd16 d16_src d16 300
vd17 d17_src 0 pwl(0 0 6464.4p 0 6504.4p 0 11464.4p 0 11504.4p {vdd} 16464.4p {vdd} 16504.4p {vdd} 21464.4p {vdd} 21504.4p 0 26464.4p 0 26504.4p {vdd} 28000p {vdd} 28040p 0 55500p 0 55540p {vdd})
rd17 d17_src d17 300

* DEVICE UNDER TEST
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 ck_a ck_b ck_c qa0 qa1 qa2 qb0 qb1 qb2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 vdd vss retimer
cq0 q0 0 5f   ; logic input and wire
cq1 q1 0 5f   ; logic input and wire
cq2 q2 0 5f   ; logic input and wire
cq3 q3 0 5f   ; logic input and wire
cq4 q4 0 5f   ; logic input and wire
cq5 q5 0 5f   ; logic input and wire
cq6 q6 0 5f   ; logic input and wire
cq7 q7 0 5f   ; logic input and wire
cq8 q8 0 5f   ; logic input and wire
cq9 q9 0 5f   ; logic input and wire
cq10 q10 0 5f   ; logic input and wire
cq11 q11 0 5f   ; logic input and wire
cq12 q12 0 5f   ; logic input and wire
cq13 q13 0 5f   ; logic input and wire
cq14 q14 0 5f   ; logic input and wire
cq15 q15 0 5f   ; logic input and wire
cq16 q16 0 5f   ; logic input and wire
cq17 q17 0 5f   ; logic input and wire
cqa0 qa0 0 5f   ; early-late gates and wire
cqa1 qa1 0 5f   ; early-late gates and wire
cqa2 qa2 0 5f   ; early-late gates and wire
cqb0 qb0 0 5f   ; early-late gates and wire
cqb1 qb1 0 5f   ; early-late gates and wire
cqb2 qb2 0 5f   ; early-late gates and wire

* A 20 ps step limit keeps the stopped stretches cheap. Clock to q moves by 1.5 ps against a 10 ps limit.
* The dynamic flip-flops' floating nodes have no DC path, and at ss, 1.14 V and -40 C every operating-point
* method failed; a 1 Tohm shunt on each node gives them one (doc/crossed_corners.rst).
.option rshunt=1e12
.tran 10p 80500p 0 20p

.control
run
linearize
let supply = v(vdd)[length(v(vdd)) - 1]
let high = 0.8 * supply
let low = 0.2 * supply
let half = 0.5 * supply
let errors = 0
let bits_checked = 0

* WORD CHECKS
* Levels are read from a copy of the run on an exact 10 ps grid, so index i is at 10i ps.
* Every output is read 2.5 UI after the ck_c tap, and must sit within 20% of its rail.
let level = v(q0)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q1)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q2)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q3)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q4)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q5)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q6)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q7)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q8)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q9)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q10)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q11)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q12)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q13)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q14)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q15)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q16)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q17)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa0)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa1)[984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa2)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb0)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb1)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb2)[984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q0)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q1)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q2)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q3)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q4)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q5)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q6)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q7)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q8)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q9)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q10)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q11)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q12)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q13)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q14)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q15)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q16)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q17)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa0)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa1)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa2)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb0)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb1)[1484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb2)[1484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q0)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q1)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q2)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q3)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q4)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q5)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q6)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q7)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q8)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q9)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q10)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q11)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q12)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q13)[1984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q14)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q15)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q16)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q17)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa0)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa1)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa2)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb0)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb1)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb2)[1984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q0)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q1)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q2)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q3)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q4)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q5)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q6)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q7)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q8)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q9)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q10)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q11)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q12)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q13)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q14)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q15)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q16)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q17)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa0)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa1)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa2)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb0)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb1)[2484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb2)[2484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1

* AFTER THE STOPS
* The first word after the first stop takes capture A from before the stop and capture B from after it.
let level = v(q0)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q1)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q2)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q3)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q4)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q5)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q6)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q7)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q8)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q9)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q10)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q11)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q12)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q13)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q14)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q15)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q16)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q17)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa0)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa1)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa2)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb0)[4984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb1)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb2)[4984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q0)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q1)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q2)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q3)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q4)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q5)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q6)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q7)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q8)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q9)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q10)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q11)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q12)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q13)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q14)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q15)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q16)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q17)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa0)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa1)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa2)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb0)[7484]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb1)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb2)[7484]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q0)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q1)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q2)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q3)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q4)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q5)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q6)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q7)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q8)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q9)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q10)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q11)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q12)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q13)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q14)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(q15)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q16)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(q17)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa0)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qa1)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qa2)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb0)[7984]
let errors = errors + (level gt low)
let bits_checked = bits_checked + 1
let level = v(qb1)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1
let level = v(qb2)[7984]
let errors = errors + (level lt high)
let bits_checked = bits_checked + 1

* HELD THROUGH THE STOPS
* Each flip-flop output must keep its level from 0.5 ns into a stop to its end. Drift is read on the
* floating nodes from 1 ns after the decisions toggle, precharge and dbar on a high clock and qb on a low one.
let hold_errors = 0
let hold_checked = 0
foreach node xdut.word0 xdut.word1 xdut.word2 xdut.word3 xdut.word4 xdut.word5 xdut.word6 qa0 qa1 qa2 xdut.word9 xdut.word10 xdut.word11 xdut.word12 xdut.word13 xdut.word14 qb0 qb1 qb2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
  let first = v($node)[2650]
  let last = v($node)[4595]
  let hold_errors = hold_errors + ((first gt half) ne (last gt half)) + ((last lt high) and (last gt low))
  let first = v($node)[5400]
  let last = v($node)[7345]
  let hold_errors = hold_errors + ((first gt half) ne (last gt half)) + ((last lt high) and (last gt low))
  let hold_checked = hold_checked + 2
end
let drift = 0
foreach node xdut.xa0.precharge xdut.xa0.dbar xdut.xa1.precharge xdut.xa1.dbar xdut.xa2.precharge xdut.xa2.dbar xdut.xa3.precharge xdut.xa3.dbar xdut.xa4.precharge xdut.xa4.dbar xdut.xa5.precharge xdut.xa5.dbar xdut.xa6.precharge xdut.xa6.dbar xdut.xa7.precharge xdut.xa7.dbar xdut.xa8.precharge xdut.xa8.dbar xdut.xa16.precharge xdut.xa16.dbar xdut.xc0.precharge xdut.xc0.dbar xdut.xc1.precharge xdut.xc1.dbar xdut.xc2.precharge xdut.xc2.dbar xdut.xc3.precharge xdut.xc3.dbar xdut.xc4.precharge xdut.xc4.dbar xdut.xc5.precharge xdut.xc5.dbar xdut.xc6.precharge xdut.xc6.dbar xdut.xc7.precharge xdut.xc7.dbar xdut.xc8.precharge xdut.xc8.dbar xdut.xc9.precharge xdut.xc9.dbar xdut.xc10.precharge xdut.xc10.dbar xdut.xc11.precharge xdut.xc11.dbar xdut.xc12.precharge xdut.xc12.dbar xdut.xc13.precharge xdut.xc13.dbar xdut.xc14.precharge xdut.xc14.dbar xdut.xc15.precharge xdut.xc15.dbar xdut.xc16.precharge xdut.xc16.dbar xdut.xc17.precharge xdut.xc17.dbar xdut.xb9.qb xdut.xb10.qb xdut.xb11.qb xdut.xb12.qb xdut.xb13.qb xdut.xb14.qb xdut.xb15.qb xdut.xb17.qb xdut.xb0.qb
  let change = abs(v($node)[4595] - v($node)[2900])
  if change gt drift
    let drift = change
  end
end
foreach node xdut.xa0.qb xdut.xa1.qb xdut.xa2.qb xdut.xa3.qb xdut.xa4.qb xdut.xa5.qb xdut.xa6.qb xdut.xa7.qb xdut.xa8.qb xdut.xa16.qb xdut.xc0.qb xdut.xc1.qb xdut.xc2.qb xdut.xc3.qb xdut.xc4.qb xdut.xc5.qb xdut.xc6.qb xdut.xc7.qb xdut.xc8.qb xdut.xc9.qb xdut.xc10.qb xdut.xc11.qb xdut.xc12.qb xdut.xc13.qb xdut.xc14.qb xdut.xc15.qb xdut.xc16.qb xdut.xc17.qb xdut.xb9.precharge xdut.xb9.dbar xdut.xb10.precharge xdut.xb10.dbar xdut.xb11.precharge xdut.xb11.dbar xdut.xb12.precharge xdut.xb12.dbar xdut.xb13.precharge xdut.xb13.dbar xdut.xb14.precharge xdut.xb14.dbar xdut.xb15.precharge xdut.xb15.dbar xdut.xb17.precharge xdut.xb17.dbar xdut.xb0.precharge xdut.xb0.dbar
  let change = abs(v($node)[7345] - v($node)[5650])
  if change gt drift
    let drift = change
  end
end
let hold_drift_mv = drift * 1000

* CLOCK TO Q
* The slowest output that toggles on the second and third ck_c edges is reported.
let clk_to_q = 0
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q0) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q1) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q2) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q3) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q4) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q5) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q6) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q7) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q8) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q9) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q10) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q11) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q12) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q13) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q14) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q15) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q16) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=13062.5p rise=1 targ v(q17) val=$&half td=14062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=18062.5p rise=1 targ v(q1) val=$&half td=19062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=18062.5p rise=1 targ v(q6) val=$&half td=19062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=18062.5p rise=1 targ v(q10) val=$&half td=19062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=18062.5p rise=1 targ v(q13) val=$&half td=19062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
meas tran delay trig v(ck_c) val=$&half td=18062.5p rise=1 targ v(q16) val=$&half td=19062.5p cross=1
let clk_to_q = max(clk_to_q, delay)
let clk_to_q_ps = clk_to_q * 1e12
echo "errors = $&errors"
echo "bits_checked = $&bits_checked"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "hold_errors = $&hold_errors"
echo "hold_checked = $&hold_checked"
echo "hold_drift_mv = $&hold_drift_mv"
.endc

.end
