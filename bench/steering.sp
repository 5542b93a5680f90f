TOULA load detector: where the comparator's tail moves to the OTA, on a slow ramp up
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* 10 uA from 25 us, then up to 2 mA over 200 us, held 40 us
vloadsense vout loadside 0
iload loadside 0 pwl(0 0 20u 0 25u 10u 60u 10u 260u 2m 300u 2m)

.control
save v(vout) v(vin) v(xdut.xcore.xboost.heavy) v(xdut.xcore.vbn) i(vloadsense)
* The res_xhigh_po body's resistance turns negative far outside its range, and a wild Newton step
* at power-up can overflow its expression; 1 TOhm from each node to ground keeps the matrix regular.
option rshunt=1e12
tran 200n 300u
let half = v(vin) / 2
let over = v(xdut.xcore.xboost.heavy) - half

* HEAVY lags the ramp by a few microseconds, which reads tens of microamps high
meas tran rise_at when over=0 rise=1 from=60u to=260u
meas tran load_up find i(vloadsense) at=rise_at
meas tran heavy_light avg v(xdut.xcore.xboost.heavy) from=45u to=60u
meas tran heavy_full avg v(xdut.xcore.xboost.heavy) from=285u to=300u
meas tran vin_full avg v(vin) from=285u to=300u
meas tran vout_light avg v(vout) from=45u to=60u
meas tran vout_full avg v(vout) from=285u to=300u
meas tran vbn_v avg v(xdut.xcore.vbn) from=285u to=300u

* a dead bias or an output out of band on either plateau gives no figure
if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_light - 1.2) < 0.045 & abs(vout_full - 1.2) < 0.045
  let turn_up_ua = load_up * 1e6
  let light_share = heavy_light / vin_full
  let full_share = heavy_full / vin_full
  print turn_up_ua light_share full_share
else
  echo "output out of band or bias dead: no figure"
  print vout_light vout_full vbn_v
end
.endc
.end
