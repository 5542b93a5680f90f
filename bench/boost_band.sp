TOULA dip comparator near its band: slow 200 us load ramps up and back down
.include ../spice/toula.spice

* regulator for the ramp
xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* 10 uA once the supply is up, then straight 200 us ramps to 2 mA and back to 10 uA
iload vout 0 pwl(0 0 20u 0 25u 10u 100u 10u 300u 2m 320u 2m 520u 10u 560u 10u)

.control
save v(vout) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 10n 560u
meas tran vbn_v avg v(xdut.xcore.vbn) from=540u to=560u
if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  linearize vout
  set wr_singlescale
  set wr_vecnames
  wrdata boost_band.txt vout
else
  echo "vbn out of range: no ramp data"
end

.endc
.end
