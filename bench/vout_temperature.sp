TOULA VOUT against temperature, -20 C to 85 C
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load, off until the supply is up so that it never pulls VOUT below ground
iload vout 0 pwl(0 0 20u 0 25u {iload})

.control
save v(vout) v(xdut.xcore.vbn)

* results, one point per temperature
setplot new
set results_plot = $curplot
let temperature = vector(8)
let vout_level = vector(8)
let regulating = vector(8)
let index = 0

* a power-up at each temperature, in place of the corner's own
* An operating point at each temperature can land on a false point of the res_xhigh_po divider,
* while a transient from zero supply cannot. The window at 80 us reads the same within 1 uV as
* one at 180 us, at -20 C and 85 C and at either load.
foreach celsius -20 -5 10 27 40 55 70 85
  option temp=$celsius
  * 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
  * off its false states in two mismatch samples (notes/detector_repair.rst).
  option rshunt=1e12
  tran 100n 90u
  meas tran vout_mean avg v(vout) from=80u to=90u
  meas tran vbn_mean avg v(xdut.xcore.vbn) from=80u to=90u
  let inside = 0
  if vbn_mean > 0.3 & vbn_mean < 0.65 & abs(vout_mean - 1.2) < 0.045
    let inside = 1
  end
  echo "at $celsius C: vout $&vout_mean V, vbn $&vbn_mean V"
  set run_plot = $curplot
  setplot $results_plot
  let temperature[index] = $celsius
  let vout_level[index] = {$run_plot}.vout_mean
  let regulating[index] = {$run_plot}.inside
  let index = index + 1
end

setplot $results_plot
if vecmin(regulating) > 0
  let vout_minus20c_v = vout_level[0]
  let vout_27c_v = vout_level[3]
  let vout_85c_v = vout_level[7]
  let span_mv = (vecmax(vout_level) - vecmin(vout_level)) * 1000
  print vout_minus20c_v vout_27c_v vout_85c_v span_mv
  setscale temperature
  set wr_singlescale
  set wr_vecnames
  wrdata vout_temperature.txt vout_level
else
  echo "not regulating at one temperature or more: no figure"
end
.endc

.param iload=10u
.end
