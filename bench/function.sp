TOULA function: power-up, then 10 uA, 1 mA and 2 mA plateaus
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

* supply and reference through their source impedances
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load, off until the supply is up so that it never pulls VOUT below ground
iload vout 0 pwl(0 0 20u 0 25u 10u 100u 10u 105u 1m 160u 1m 165u 2m)

.control
save v(vout) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 20n 220u
meas tran vout_light avg v(vout) from=80u to=100u
meas tran vout_mid avg v(vout) from=140u to=160u
meas tran vout_full avg v(vout) from=200u to=220u
meas tran vbn_v avg v(xdut.xcore.vbn) from=200u to=220u

let error_light = abs(vout_light - 1.2)
let error_mid = abs(vout_mid - 1.2)
let error_full = abs(vout_full - 1.2)
let worst = error_light
if error_mid > worst
  let worst = error_mid
end
if error_full > worst
  let worst = error_full
end
let vout_error_mv = worst * 1000

* a dead bias gives no figure
if vbn_v > 0.3 & vbn_v < 0.65
  print vout_error_mv
else
  echo "vbn out of range: no figure"
end
.endc

.end
