TOULA line regulation: supply stepped from 1.62 V to 1.98 V
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

* up to the corner's supply, down to 1.62 V, then 60 mV steps with 10 us edges, each held for 40 us
* A DC sweep jumps to a false operating point of the divider. A steady ramp does not, but at
* 1.2 mV/us VOUT lags it by about 1 mV, twice the line regulation itself, so we read plateaus.
vsupply supply 0 pwl(0 0 10u {vdd} 50u {vdd} 60u 1.62 120u 1.62 130u 1.68 170u 1.68 180u 1.74
+ 220u 1.74 230u 1.80 270u 1.80 280u 1.86 320u 1.86 330u 1.92 370u 1.92 380u 1.98 420u 1.98)
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load, off until the supply is up so that it never pulls VOUT below ground
iload vout 0 pwl(0 0 20u 0 25u {iload})

.control
save v(vout) v(vin) v(xdut.xcore.vbn)
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 250n 420u
set run_plot = $curplot

* the last 10 us of each plateau
let plateaus = 7
let vin_level = vector(plateaus)
let vout_level = vector(plateaus)
let vbn_level = vector(plateaus)
let index = 0
while index < plateaus
  let window_end = 120u + index * 50u
  let window_start = window_end - 10u
  set start_text = "$&window_start"
  set end_text = "$&window_end"

  * A failed meas keeps its old value, and a zero fails the checks below.
  let plateau_vin = 0
  let plateau_vout = 0
  let plateau_vbn = 0
  meas tran plateau_vin avg v(vin) from=$start_text to=$end_text
  meas tran plateau_vout avg v(vout) from=$start_text to=$end_text
  meas tran plateau_vbn avg v(xdut.xcore.vbn) from=$start_text to=$end_text
  let vin_level[index] = plateau_vin
  let vout_level[index] = plateau_vout
  let vbn_level[index] = plateau_vbn
  let index = index + 1
end

let usable = 1
if vecmin(vbn_level) < 0.3 | vecmax(vbn_level) > 0.65
  let usable = 0
end
if vecmin(vout_level) < 1.155 | vecmax(vout_level) > 1.245
  let usable = 0
end

if usable = 1
  let vout_1v62_v = vout_level[0]
  let vout_1v98_v = vout_level[plateaus - 1]
  let line_reg_mv = (vout_1v98_v - vout_1v62_v) * 1000
  print vout_1v62_v vout_1v98_v line_reg_mv

  setplot new
  let vin = {$run_plot}.vin_level
  let vout = {$run_plot}.vout_level
  setscale vin
  set wr_singlescale
  set wr_vecnames
  wrdata line_regulation.txt vout
else
  echo "not regulating on a plateau: no figure"
end
.endc

.param iload=10u
.end
