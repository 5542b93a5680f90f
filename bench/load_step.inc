* load step body, shared by load_step.sp, load_step_fast.sp and load_step_light.sp
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* light load once the supply is up, rising edge at 100 us, falling edge at 150 us
iload vout 0 pwl(0 0 20u 0 25u {light} 100u {light} {100u + edge} {heavy} 150u {heavy} {150u + edge} {light})

* the edge time as a node voltage, written beside VOUT for the post script
vedge edge 0 {edge}

.control
save v(vout) v(edge) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 10n 200u
meas tran vbn_v avg v(xdut.xcore.vbn) from=140u to=150u

* post script reads the window after the output has settled at 10 uA
if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  let edge = v(edge)
  linearize vout edge
  set wr_singlescale
  set wr_vecnames
  wrdata load_step.txt vout edge
else
  echo "vbn out of range: no data"
end
.endc
