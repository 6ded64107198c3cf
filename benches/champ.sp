champ channel amplifier bench
.include ../spice/champ.sp

.param vcm=0.35 code=16
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 {iref/5}                                ; bias block sinks 10 uA at 50 uA iref

* TRIM CODE
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}
vcode4 code4 0 {bit4*vdd}
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k

* INPUT
* The n side mirrors the p side about vcm, so one source sets the differential input in every analysis.
vcommon common 0 {vcm}
vinput sourcep common dc 0 ac 0.5 pulse(-25m 25m 1n 20p 20p 10n 20n)
emirror sourcen common sourcep common -1
rsourcep sourcep hp 100
rsourcen sourcen hn 100

* DEVICE UNDER TEST
xdut hp hn trim0 trim1 trim2 trim3 trim4 outp outn ibias vdd 0 champ

* LOAD
cloadp outp 0 10f                                     ; one StrongARM input gate
cloadn outn 0 10f                                     ; one StrongARM input gate

.control
* GAIN AT THE HOLD COMMON MODE
* The hold common mode falls to 0.244 V after charge injection at worst, so the gain is also taken at 0.24 V.
alterparam vcm=0.24
reset
op
let outcm_cm240_v = (v(outp)+v(outn))/2
echo "outcm_cm240_v = $&outcm_cm240_v"
ac dec 50 1e6 1e10
let vout = mag(v(outp)-v(outn))
let gain_cm240 = -1
meas ac gain_cm240 find vout at=1e6
if gain_cm240 > 0
  echo "gain_cm240 = $&gain_cm240"
else
  echo "champ bench: gain_cm240 not found"
end

* GAIN, OUTPUT LEVEL AND BANDWIDTH
alterparam vcm=0.3
reset
op
let outcm_cm300_v = (v(outp)+v(outn))/2
echo "outcm_cm300_v = $&outcm_cm300_v"
ac dec 50 1e6 1e10
let vout = mag(v(outp)-v(outn))
let gain_cm300 = -1
meas ac gain_cm300 find vout at=1e6
let corner_level = gain_cm300/sqrt(2)
let bw_low = -1
meas ac bw_low when vout=corner_level fall=1
set bw_low = $&bw_low
if gain_cm300 > 0
  echo "gain_cm300 = $&gain_cm300"
else
  echo "champ bench: gain_cm300 not found"
end

alterparam vcm=0.4
reset
op
let outcm_cm400_v = (v(outp)+v(outn))/2
echo "outcm_cm400_v = $&outcm_cm400_v"
ac dec 50 1e6 1e10
let vout = mag(v(outp)-v(outn))
let gain_cm400 = -1
meas ac gain_cm400 find vout at=1e6
let corner_level = gain_cm400/sqrt(2)
let bw_high = -1
meas ac bw_high when vout=corner_level fall=1
let cin = abs(imag(i(vinput)))/(2*pi*frequency*0.5)
let cin_input = -1
meas ac cin_input find cin at=1e8
if gain_cm400 > 0
  echo "gain_cm400 = $&gain_cm400"
else
  echo "champ bench: gain_cm400 not found"
end
if cin_input > 0
  let cin_ff = 1e15*cin_input
  echo "cin_ff = $&cin_ff"
else
  echo "champ bench: cin_ff not found"
end
let bw_low = $bw_low
if bw_low > 0 and bw_high > 0
  let bw_ghz = 1e-9*bw_low
  if bw_high < bw_low
    let bw_ghz = 1e-9*bw_high
  end
  echo "bw_ghz = $&bw_ghz"
else
  echo "champ bench: bw_ghz not found"
end

* SUPPLY CURRENT
alterparam vcm=0.35
reset
op
let i_supply_ua = -1e6*i(vsupply)
echo "i_supply_ua = $&i_supply_ua"

* TRIM
* The null is found on vinput, which is half the differential input, and code 31 needs the more negative input.
alterparam code=0
reset
dc vinput -50m 50m 0.25m
let vout = v(outp)-v(outn)
let null_low = -1
meas dc null_low when vout=0
set null_low = $&null_low
alterparam code=31
reset
dc vinput -50m 50m 0.25m
let vout = v(outp)-v(outn)
let null_high = 1
meas dc null_high when vout=0
let null_low = $null_low
if null_low > -1 and null_high < 1
  let trim_range_mv = 2e3*(null_low-null_high)
  let trim_lsb_mv = trim_range_mv/31
  echo "trim_range_mv = $&trim_range_mv"
  echo "trim_lsb_mv = $&trim_lsb_mv"
else
  echo "champ bench: trim_range_mv and trim_lsb_mv not found"
end

* SETTLING
* The final value is the mean over the last nanosecond, and the 1 % band is taken on the whole output step.
alterparam code=16
reset
tran 1p 5n 0 2p
let vout = v(outp)-v(outn)
let before = 0
meas tran before avg vout from=0.7n to=0.95n
let after = 0
meas tran after avg vout from=4n to=5n
let band_error = abs(vout-after)-0.01*abs(after-before)
let last_exit = -1
meas tran last_exit when band_error=0 cross=last
if last_exit > 1n and abs(after-before) > 0.1
  let settle_ps = 1e12*(last_exit-1.01n)
  echo "settle_ps = $&settle_ps"
else
  echo "champ bench: settle_ps not found"
end

.endc

.end
