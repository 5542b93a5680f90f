TOULA dropout at 2 mA: supply ramped down
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

* up to the corner's supply, then down to 1.0 V over 300 us
* A slow ramp stands in for a DC sweep, which jumps to a false operating point of the divider.
vsupply supply 0 pwl(0 0 10u {vdd} 100u {vdd} 400u 1.0)
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k
iload vout 0 pwl(0 0 20u 0 25u 2m)

.control
save v(vout) v(vin) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 50n 400u
meas tran vout_regulated avg v(vout) from=90u to=100u
meas tran vbn_v avg v(xdut.xcore.vbn) from=90u to=100u
let target = 0.98 * vout_regulated
set target_value = "$&target"
meas tran vin_at_drop find v(vin) when v(vout)=$target_value fall=1 td=100u
let dropout_mv = (vin_at_drop - target) * 1000

if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_regulated - 1.2) < 0.045
  print dropout_mv
else
  echo "not regulating at the corner's supply: no figure"
end
.endc
.end
