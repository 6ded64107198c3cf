edpd: early/late votes for every pair of A and B captures

.include spice/edpd.sp

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CAPTURES
* Step k of 0.75 ns sets A to k mod 8 and B to k div 8, so 64 steps cover every pair.
* A edges come at 0.1 ns into a step and B edges at 0.35 ns, as the two captures differ in time.
.param step=0.75n edge=40p
va0 sa0 0 pulse({vdd} 0 {0.1n} {edge} {edge} {step-edge} {2*step})
va1 sa1 0 pulse({vdd} 0 {0.1n+step} {edge} {edge} {2*step-edge} {4*step})
va2 sa2 0 pulse({vdd} 0 {0.1n+3*step} {edge} {edge} {4*step-edge} {8*step})
vb0 sb0 0 pulse({vdd} 0 {0.35n+8*step} {edge} {edge} {8*step-edge} {16*step})
vb1 sb1 0 pulse({vdd} 0 {0.35n+16*step} {edge} {edge} {16*step-edge} {32*step})
vb2 sb2 0 pulse({vdd} 0 {0.35n+32*step} {edge} {edge} {32*step-edge} {64*step})

* FLIP-FLOP OUTPUT STAGES
* Each source drives an inverter like the retimer's output stage, through 100 ohm.
rsa0 sa0 ga0 100
rsa1 sa1 ga1 100
rsa2 sa2 ga2 100
rsb0 sb0 gb0 100
rsb1 sb1 gb1 100
rsb2 sb2 gb2 100
xna0 qa0 ga0 vss vss sg13_lv_nmos w=1u l=0.13u
xpa0 qa0 ga0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xna1 qa1 ga1 vss vss sg13_lv_nmos w=1u l=0.13u
xpa1 qa1 ga1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xna2 qa2 ga2 vss vss sg13_lv_nmos w=1u l=0.13u
xpa2 qa2 ga2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb0 qb0 gb0 vss vss sg13_lv_nmos w=1u l=0.13u
xpb0 qb0 gb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb1 qb1 gb1 vss vss sg13_lv_nmos w=1u l=0.13u
xpb1 qb1 gb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb2 qb2 gb2 vss vss sg13_lv_nmos w=1u l=0.13u
xpb2 qb2 gb2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* DEVICE UNDER TEST
xdut qa0 qa1 qa2 qb0 qb1 qb2 up dn vdd vss edpd
cup up 0 5f   ; cp input, one inverter and its wire
cdn dn 0 5f   ; cp input, one inverter and its wire

.control
tran 2p 48.3n
let half = v(vdd)[0] / 2
let step = 0.75e-9
let errors = 0
let seen = vector(64) * 0
let worst = 0
let up_before = 0
let dn_before = 0
let k = 0
while k lt 64
  let t = (k + 1) * step + 0.08e-9
  meas tran sa0_v find v(qa0) at=$&t > /dev/null
  meas tran sa1_v find v(qa1) at=$&t > /dev/null
  meas tran sa2_v find v(qa2) at=$&t > /dev/null
  meas tran sb0_v find v(qb0) at=$&t > /dev/null
  meas tran sb1_v find v(qb1) at=$&t > /dev/null
  meas tran sb2_v find v(qb2) at=$&t > /dev/null
  meas tran up_v find v(up) at=$&t > /dev/null
  meas tran dn_v find v(dn) at=$&t > /dev/null
  let a0 = sa0_v gt half
  let a1 = sa1_v gt half
  let a2 = sa2_v gt half
  let b0 = sb0_v gt half
  let b1 = sb1_v gt half
  let b2 = sb2_v gt half
  let late_a = (a0 ne a2) and (a1 eq a2)
  let early_a = (a0 ne a2) and (a1 eq a0)
  let late_b = (b0 ne b2) and (b1 eq b2)
  let early_b = (b0 ne b2) and (b1 eq b0)
  let up_now = up_v gt half
  let dn_now = dn_v gt half
  let errors = errors + (up_now ne (late_a or late_b)) + (dn_now ne (early_a or early_b))
  let code = a0 + 2 * a1 + 4 * a2 + 8 * b0 + 16 * b1 + 32 * b2
  let seen[$&code] = 1
  * DELAY FROM THE A EDGE
  if (k gt 0) and (k % 8 gt 0) and ((up_now ne up_before) or (dn_now ne dn_before))
    let start = k * step
    meas tran edge_at when v(qa0)=$&half td=$&start cross=1 > /dev/null
    if up_now ne up_before
      meas tran out_at when v(up)=$&half td=$&start cross=1 > /dev/null
    else
      meas tran out_at when v(dn)=$&half td=$&start cross=1 > /dev/null
    end
    let delay = out_at - edge_at
    if delay gt worst
      let worst = delay
    end
  end
  let up_before = up_now
  let dn_before = dn_now
  let k = k + 1
end
let cases = mean(seen) * 64
let t_pd_ps = worst * 1e12
echo errors = $&errors
echo cases = $&cases
echo t_pd_ps = $&t_pd_ps
.endc

.end
