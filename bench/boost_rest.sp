TOULA dip comparator at rest: pull-down current and output ripple on steady loads
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* no load for 110 us, then 10 uA (5 us ramp) for 75 us, then 2 mA (20 us ramp) for 80 us
iload vout 0 pwl(0 0 120u 0 125u 10u 200u 10u 220u 2m 300u 2m)

.control
save v(vout) v(xdut.xcore.vbn) @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
* 100 ns steps read the same figures as 20 ns at five corners, and with the comparator parked in
* its band by 11, 13 and 15 mV of offset at tt they read its ringing (1.3, 9.2 and 17.4 mV) within
* 1 %, in about 60 % of the time.
tran 100n 300u
let pull = @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]

* last 40 us of each plateau
meas tran pull_none max pull from=80u to=120u
meas tran pull_light max pull from=160u to=200u
meas tran pull_full max pull from=260u to=300u
meas tran low_none min v(vout) from=80u to=120u
meas tran high_none max v(vout) from=80u to=120u
meas tran low_light min v(vout) from=160u to=200u
meas tran high_light max v(vout) from=160u to=200u
meas tran low_full min v(vout) from=260u to=300u
meas tran high_full max v(vout) from=260u to=300u
meas tran vbn_v avg v(xdut.xcore.vbn) from=260u to=300u

let pulls = vector(3)
let pulls[0] = pull_none
let pulls[1] = pull_light
let pulls[2] = pull_full
let ripples = vector(3)
let ripples[0] = high_none - low_none
let ripples[1] = high_light - low_light
let ripples[2] = high_full - low_full
let pull_rest_na = vecmax(pulls) * 1e9
let ripple_rest_mv = vecmax(ripples) * 1000

* a dead bias or an output out of band on any plateau gives no figure
compose lows values low_none low_light low_full
compose highs values high_none high_light high_full
let worst_low = vecmin(lows)
let worst_high = vecmax(highs)
if vbn_v > 0.3 & vbn_v < 0.65 & worst_low > 1.155 & worst_high < 1.245
  print pull_rest_na ripple_rest_mv
else
  echo "output out of band or bias dead: no figure"
  print worst_low worst_high vbn_v
end
.endc
.end
