strongarm decision latch: decision time, polarity, kickback, energy, input capacitance

.include spice/strongarm.sp

.param vcm=0.4 dbig=10m dsmall=1m
.param period=5n first=2n settle=1.25n

* SUPPLIES
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}
vcin vdd_cin 0 {vdd}

* CLOCK DRIVER
vclk clk_src 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rclk clk_src clk_in 50
xdrv1p clk_mid clk_in vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u ng=1
xdrv1n clk_mid clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrv2p clk clk_mid vdd_bench vdd_bench sg13_lv_pmos w=8u l=0.13u ng=4
xdrv2n clk clk_mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

* INPUT SOURCES
* The sign alternates every cycle (+10, -10, +10, -10, +1 and -1 mV), and every step falls in the reset half.
vsp src_p 0 pwl(0 {vcm+dbig/2}
+ {first+1*period-settle} {vcm+dbig/2} {first+1*period-settle+50p} {vcm-dbig/2}
+ {first+2*period-settle} {vcm-dbig/2} {first+2*period-settle+50p} {vcm+dbig/2}
+ {first+3*period-settle} {vcm+dbig/2} {first+3*period-settle+50p} {vcm-dbig/2}
+ {first+4*period-settle} {vcm-dbig/2} {first+4*period-settle+50p} {vcm+dsmall/2}
+ {first+5*period-settle} {vcm+dsmall/2} {first+5*period-settle+50p} {vcm-dsmall/2})
vsn src_n 0 pwl(0 {vcm-dbig/2}
+ {first+1*period-settle} {vcm-dbig/2} {first+1*period-settle+50p} {vcm+dbig/2}
+ {first+2*period-settle} {vcm+dbig/2} {first+2*period-settle+50p} {vcm-dbig/2}
+ {first+3*period-settle} {vcm-dbig/2} {first+3*period-settle+50p} {vcm+dbig/2}
+ {first+4*period-settle} {vcm+dbig/2} {first+4*period-settle+50p} {vcm-dsmall/2}
+ {first+5*period-settle} {vcm-dsmall/2} {first+5*period-settle+50p} {vcm+dsmall/2})
rsp src_p inp 6.7k               ; champ rppd load, one side
rsn src_n inn 6.7k
cwp inp 0 3f                     ; champ drain and load resistor capacitance, estimate
cwn inn 0 3f

* DEVICE UNDER TEST
xdut inp inn clk q qb vdd_dut 0 strongarm
cq q 0 12f                       ; two retimer flip-flop inputs at 5 fF plus wire
cqb qb 0 12f

* CAPACITANCE COPIES
* Static copies for the AC test, held deciding and held in reset. The 50 mV input keeps the deciding copies off their metastable point.
vcinhp cinh_p 0 dc {vcm+25m} ac 1
vcinhn cinh_n 0 dc {vcm-25m}
xcinh cinh_p cinh_n vdd_cin cinh_q cinh_qb vdd_cin 0 strongarm
vcinlp cinl_p 0 dc {vcm+25m} ac 1
vcinln cinl_n 0 dc {vcm-25m}
xcinl cinl_p cinl_n 0 cinl_q cinl_qb vdd_cin 0 strongarm
vclkp clk_p 0 dc {vcm+25m}
vclkn clk_n 0 dc {vcm-25m}
vclkl clkl 0 dc 0 ac 1
xclkl clk_p clk_n clkl clkl_q clkl_qb vdd_cin 0 strongarm
vclkh clkh 0 dc {vdd} ac 1
xclkh clk_p clk_n clkh clkh_q clkh_qb vdd_cin 0 strongarm

.control
tran 1p 32n

* DECISIONS
let half = v(vdd_dut)[0]/2
let lost = 0
let polarity_errors = 0
let t10 = 0
let t1 = 0
let sign = 1
let k = 0
repeat 6
  let edge = 2n + 5n*k
  let from = edge - 0.5n
  let to = edge + 2.4n
  let sample = edge + 1.25n
  let tclk = -1
  let tq = -1
  let qs = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&from to=$&to
  meas tran tq when v(q)=$&half cross=1 from=$&from to=$&to
  meas tran qs find v(q) at=$&sample
  if tclk < 0 or qs < 0
    let lost = lost + 1
  end
  let delay = tq - tclk
  if tq < 0
    let polarity_errors = polarity_errors + 1
    let delay = to - tclk
  end
  if k < 4 and delay > t10
    let t10 = delay
  end
  if k > 3 and delay > t1
    let t1 = delay
  end
  if sign > 0 and qs < half
    let polarity_errors = polarity_errors + 1
  end
  if sign < 0 and qs > half
    let polarity_errors = polarity_errors + 1
  end
  let sign = -sign
  let k = k + 1
end

* KICKBACK
* Input steps are masked so the RC settling of the sources is not counted.
let mask = time gt 1.5n
let k = 1
repeat 5
  let edge = 2n + 5n*k
  let mask = mask * ((time lt (edge - 1.3n)) + (time gt (edge - 0.3n)))
  let k = k + 1
end
let kickp = abs(v(inp) - v(src_p)) * mask
let kickn = abs(v(inn) - v(src_n)) * mask
let kickd = abs(v(inp) - v(src_p) - v(inn) + v(src_n)) * mask
let kick = 1e3 * vecmax(kickp)
if 1e3 * vecmax(kickn) > kick
  let kick = 1e3 * vecmax(kickn)
end
let kickdiff = 1e3 * vecmax(kickd)

* ENERGY
let charge = 1
meas tran charge integ i(vdut) from=1.5n to=21.5n
let energy = -1e15 * charge * v(vdd_dut)[0] / 4

if lost > 0 or charge > 0.5
  echo "strongarm bench: $&lost measurements not found"
else
  let t10ps = 1e12 * t10
  let t1ps = 1e12 * t1
  echo "t_dec_10mv_ps = $&t10ps"
  echo "t_dec_1mv_ps = $&t1ps"
  echo "polarity_errors = $&polarity_errors"
  echo "kickback_mv = $&kick"
  echo "kickback_diff_mv = $&kickdiff"
  echo "e_decision_fj = $&energy"
end

* INPUT CAPACITANCE
ac lin 1 1g 1g
let cin_eval = 1e15 * abs(imag(i(vcinhp)))/(2*pi*1e9)
let cin_reset = 1e15 * abs(imag(i(vcinlp)))/(2*pi*1e9)
let cclk = 1e15 * abs(imag(i(vclkl)))/(2*pi*1e9)
let cclk_eval = 1e15 * abs(imag(i(vclkh)))/(2*pi*1e9)
if cclk_eval > cclk
  let cclk = cclk_eval
end
let cin = cin_eval
if cin_reset > cin
  let cin = cin_reset
end
echo "cin_ff = $&cin"
echo "cin_reset_ff = $&cin_reset"
echo "cclk_ff = $&cclk"
.endc

.end
