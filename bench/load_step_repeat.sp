TOULA repeated load steps: 10 uA to 2 mA soon after a release from 2 mA
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* 10 uA once the supply is up. The step at 100 us starts from a settled light load and is the
* reference. Each 2 mA plateau is held 50 us past its edge before the release, so the detector has
* settled at heavy load; the next step follows the end of the release by 2, 5 and 10 us.
iload vout 0 pwl(0 0 20u 0 25u 10u
+ 100u 10u 105u 2m 155u 2m 160u 10u
+ 162u 10u 167u 2m 217u 2m 222u 10u
+ 227u 10u 232u 2m 282u 2m 287u 10u
+ 297u 10u 302u 2m 340u 2m)

.control
save v(vout) v(vin) v(xdut.xcore.xboost.heavy) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 10n 340u
meas tran vbn_v avg v(xdut.xcore.vbn) from=330u to=340u

if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  let heavy = v(xdut.xcore.xboost.heavy) / v(vin)
  linearize vout heavy
  set wr_singlescale
  set wr_vecnames
  wrdata load_step_repeat.txt vout heavy
else
  echo "vbn out of range: no data"
end
.endc
.end
