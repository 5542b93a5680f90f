TOULA long settle at 10 uA: output over 30 ms after power-up
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k
iload vout 0 pwl(0 0 20u 0 25u 10u)

.control
save v(vout) v(xdut.xcore.gate)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 2u 30m 0 5u
meas tran vout_100u find v(vout) at=100u
meas tran vout_1m find v(vout) at=1m
meas tran vout_30m find v(vout) at=30m
meas tran gate_30m find v(xdut.xcore.gate) at=30m
let drift_mv = (vout_30m - vout_100u) * 1000
print drift_mv
.endc
.end
