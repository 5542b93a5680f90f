TOULA regulation: load ramp from 10 uA to 2 mA
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* slow geometric ramp instead of a DC sweep
* A DC sweep jumps to a false operating point of the res_xhigh_po divider part way through.
* The load rises by a factor of 1.56 every 25 us, so the pass gate moves at under 1 mV/us
* and the loop tracks it with well under a millivolt of lag.
iload vout 0 pwl(0 0 20u 0 25u 10u 100u 10u 125u 15.55u 150u 24.18u 175u 37.61u 200u 58.48u
+ 225u 90.94u 250u 141.4u 275u 219.9u 300u 342u 325u 531.8u 350u 827u 375u 1286u 400u 2m)

.control
save v(vout) v(xdut.xcore.vbn) @iload[current]
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
* 250 ns steps read the same figures as 50 ns at five corners, in about half the time.
tran 250n 450u
meas tran vout_light avg v(vout) from=90u to=100u
meas tran vout_full avg v(vout) from=440u to=450u
meas tran vout_low min v(vout) from=90u to=450u
meas tran vout_high max v(vout) from=90u to=450u
meas tran vbn_v avg v(xdut.xcore.vbn) from=440u to=450u
let vout_min_v = vout_low
let vout_max_v = vout_high
let load_reg_mv = (vout_light - vout_full) * 1000

* a dead bias or a loop out of regulation gives no figure
if vbn_v > 0.3 & vbn_v < 0.65
  print vout_min_v vout_max_v
  if abs(vout_light - 1.2) < 0.045 & abs(vout_full - 1.2) < 0.045
    print load_reg_mv
  else
    echo "vout out of band at an end of the ramp: no load_reg_mv"
  end

  * VOUT against load for the datasheet
  let load = @iload[current]
  let vout = v(vout)
  set wr_singlescale
  set wr_vecnames
  wrdata regulation.txt vout load
else
  echo "vbn out of range: no figure"
end
.endc
.end
