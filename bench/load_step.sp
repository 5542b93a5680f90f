TOULA load step: 10 uA to 2 mA with a 5 us edge
.include ../spice/toula.spice

xdut vin vref vout 0 toula

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* 10 uA once the supply is up, then the rising edge from 100 us to 105 us
iload vout 0 pwl(0 0 20u 0 25u 10u 100u 10u 105u 2m)

.control
save v(vout) v(xdut.xcore.vbn)
tran 10n 150u
meas tran vbn_v avg v(xdut.xcore.vbn) from=140u to=150u

* post script reads the window after the output has settled at 10 uA
if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  linearize vout
  set wr_singlescale
  set wr_vecnames
  wrdata load_step.txt vout
else
  echo "vbn out of range: no data"
end
.endc
.end
