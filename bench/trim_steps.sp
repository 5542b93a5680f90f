TOULA trim steps: VOUT at the trim load at each of the eight codes
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_register.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* trim load, from after the supply ramp
iload vout 0 pwl(0 0 15u 0 20u 150u)

* code 4 from reset, down one code each 5 us from 60 us, then codes 0 to 7 from 75 us
* Code 0 holds 35 us and every other code 30 us. After a step VOUT settles with a time constant
* of about 4 us at ss_cold (0.24 mV short 15 us after a step, 6 uV short at 30 us), so each
* plateau is read within 0.01 mV of its settled level.
* Edges of 2 ns, with TRIM1 2 ns and TRIM2 4 ns after TRIM0, as a register's outputs would skew.
vlevel0 level0 0 pwl(0 0 60u 0 60.002u 1 65u 1 65.002u 0 70u 0 70.002u 1 75u 1 75.002u 0 110u 0
+ 110.002u 1 140u 1 140.002u 0 170u 0 170.002u 1 200u 1 200.002u 0 230u 0 230.002u 1 260u 1
+ 260.002u 0 290u 0 290.002u 1)
vlevel1 level1 0 pwl(0 0 60.002u 0 60.004u 1 70.002u 1 70.004u 0 140.002u 0 140.004u 1
+ 200.002u 1 200.004u 0 260.002u 0 260.004u 1)
vlevel2 level2 0 pwl(0 1 60.004u 1 60.006u 0 200.004u 0 200.006u 1)

.control
save v(vout) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
* 400 ns steps read the smallest and largest steps within 0.01 mV of 100 ns steps (tt and ss_cold,
* 15 us plateaus), in two thirds of the time; the figures are plateau means and the edges set their
* own steps.
tran 400n 320u

* last 4 us of each code
meas tran vout_reset avg v(vout) from=56u to=60u
let codes = vector(8)
let index = 0
while index < 8
  let stop = 110u + 30u * index
  let start = stop - 4u
  meas tran plateau avg v(vout) from=$&start to=$&stop
  let codes[index] = plateau
  set code_text = "$&index"
  set vout_text = "$&plateau"
  echo "vout_code$code_text = $vout_text"
  let index = index + 1
end
meas tran vbn_v avg v(xdut.xcore.vbn) from=310u to=320u

let steps = (codes[1,7] - codes[0,6]) * 1000
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let vout_code4_v = codes[4]
let reset_match_mv = (vout_reset - codes[4]) * 1000

* a dead bias or a code that leaves the output out of band gives no figure
if vbn_v > 0.3 & vbn_v < 0.65 & vecmin(codes) > 1.155 & vecmax(codes) < 1.245
  print step_min_mv step_max_mv vout_code4_v reset_match_mv
else
  echo "output out of band or bias dead: no figure"
  print codes vbn_v
end
.endc
.end
