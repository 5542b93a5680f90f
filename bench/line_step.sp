TOULA line steps: supply from 1.98 V to 1.62 V and back, 1 us and 10 us edges, at a steady load
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

* Power-up at the corner's supply, then a slow move to 1.98 V. The steps span the whole supply
* range at every corner.
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 60u 1.98
+ 100u 1.98 101u 1.62 150u 1.62 151u 1.98
+ 200u 1.98 210u 1.62 260u 1.62 270u 1.98 320u 1.98)
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load starts once the supply is up
iload vout 0 pwl(0 0 20u 0 25u {iload})

.control
save v(vout) v(vin) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 10n 320u
meas tran vbn_v avg v(xdut.xcore.vbn) from=310u to=320u

if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  let vin = v(vin)
  linearize vout vin
  set wr_singlescale
  set wr_vecnames
  wrdata line_step.txt vout vin
else
  echo "vbn out of range: no data"
end
.endc

.param iload=2m
.end
