TOULA power-up: 10 us supply ramp into a resistive load
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

* reference rises with the supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* the load is a resistor, which draws nothing at 0 V as a real load would not
rload vout 0 {1.2 / iload}

.control
save v(vout) v(vin) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, and the run starts from the zero state (uic),
* as a real power-up does: with the shunts alone the divider's res_xhigh_po held a false state
* at ss_hot_low_rc and 10 uA (notes/detector_repair.rst).
option rshunt=1e12
tran 20n 200u uic
meas tran vout_60u find v(vout) at=60u
meas tran vout_final avg v(vout) from=180u to=200u
meas tran vout_peak max v(vout) from=0 to=200u
meas tran vbn_v avg v(xdut.xcore.vbn) from=180u to=200u
let error_pct = abs(vout_60u - vout_final) / vout_final * 100
let overshoot_mv = (vout_peak - vout_final) * 1000

if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_final - 1.2) < 0.045
  print error_pct overshoot_mv
  let vout = v(vout)
  let vin = v(vin)
  set wr_singlescale
  set wr_vecnames
  wrdata power_up.txt vout vin
else
  echo "not regulating at the end of the run: no figure"
end
.endc

.param iload=10u
.end
