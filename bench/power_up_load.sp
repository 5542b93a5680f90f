TOULA power-up into a current-source load, started with or after the supply
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* early = 0: the load starts 10 us after the supply is up, as the other benches start theirs.
* early = 1: the load is there from t = 0 and pulls VOUT below ground through the divider while
* the supply is still down, which silicon cannot show but a simulation can.
iload vout 0 pwl(0 {early * iload} 20u {early * iload} 25u {iload})

.control
save v(vout) v(xdut.fb) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, as in the other transient decks
option rshunt=1e12
tran 20n 200u
meas tran vout_low min v(vout) from=0 to=20u
meas tran vout_60u find v(vout) at=60u
meas tran vout_final avg v(vout) from=180u to=200u
meas tran vout_peak max v(vout) from=25u to=200u
meas tran fb_final avg v(xdut.fb) from=180u to=200u
meas tran vbn_v avg v(xdut.xcore.vbn) from=180u to=200u
let error_pct = abs(vout_60u - vout_final) / vout_final * 100
let overshoot_mv = (vout_peak - vout_final) * 1000
print vout_low vout_final fb_final
if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_final - 1.2) < 0.045
  print error_pct overshoot_mv
else
  echo "not regulating at the end of the run: no figure"
end
.endc

.param iload=10u early=0
.end
