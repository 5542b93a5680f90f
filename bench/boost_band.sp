TOULA dip comparator near its band: a slow 200 us load ramp
.include ../spice/toula.spice

* regulator for the ramp
xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* 10 uA once the supply is up, then a straight 200 us ramp to 2 mA
iload vout 0 pwl(0 0 20u 0 25u 10u 100u 10u 300u 2m 320u 2m)

.control
save v(vout) v(xdut.xcore.vbn)
tran 10n 320u
meas tran vbn_v avg v(xdut.xcore.vbn) from=300u to=320u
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
