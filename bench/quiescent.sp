TOULA quiescent and ground current after power-up
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load current source turned on after the supply is up (none at the default), with an ammeter
vloadsense vout loadside 0
iload loadside 0 pwl(0 0 15u 0 20u {iload})

.control
save v(vout) v(xdut.xcore.vbn) i(vsupply) i(vloadsense)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 20n 120u
* window from 50 us after the ramp
meas tran supply_a avg i(vsupply) from=60u to=120u
meas tran load_a avg i(vloadsense) from=60u to=120u
meas tran vout_avg avg v(vout) from=60u to=120u
meas tran vout_low min v(vout) from=60u to=120u
meas tran vout_high max v(vout) from=60u to=120u
meas tran vbn_v avg v(xdut.xcore.vbn) from=60u to=120u
* supply current less what the load draws: the regulator's own current
let iq_ua = (-supply_a - load_a) * 1e6
let ripple_mv = (vout_high - vout_low) * 1000

* a dead bias, a lost output or a ringing window gives no figure
if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_avg - 1.2) < 0.045 & ripple_mv < 2
  print iq_ua
else
  echo "not settled or not regulating: no figure"
  print vbn_v vout_avg ripple_mv
end
.endc

.param iload=0
.end
