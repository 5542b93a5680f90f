TOULA trim code changes while regulating: single steps up and down, then a jump from 0 to 7
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_register.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load from after the supply ramp
iload vout 0 pwl(0 0 15u 0 20u {iload})

* code 4 from reset, then 5, 6, 7 and down to 0 one code each 20 us from 50 us, then 7 at 250 us
* Edges of 2 ns, with TRIM1 2 ns and TRIM2 4 ns after TRIM0.
vlevel0 level0 0 pwl(0 0 50u 0 50.002u 1 70u 1 70.002u 0 90u 0 90.002u 1 110u 1 110.002u 0
+ 130u 0 130.002u 1 150u 1 150.002u 0 170u 0 170.002u 1 190u 1 190.002u 0 210u 0 210.002u 1
+ 230u 1 230.002u 0 250u 0 250.002u 1)
vlevel1 level1 0 pwl(0 0 70.002u 0 70.004u 1 130.002u 1 130.004u 0 170.002u 0 170.004u 1
+ 210.002u 1 210.004u 0 250.002u 0 250.004u 1)
vlevel2 level2 0 pwl(0 1 170.004u 1 170.006u 0 250.004u 0 250.006u 1)

.control
save v(vout) v(xdut.fb) v(vref) v(level0) v(level1) v(level2) v(xdut.xcore.vbn)
+ @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
* 200 ns steps read the single steps' pull-down peaks within 0.1% of 50 ns steps (tt and ff_hot,
* no load and 2 mA) and the jump's within 1% (no load), in under half the time; 50 ns read the
* jump within 0.2% of 20 ns.
tran 200n 280u
meas tran vbn_v avg v(xdut.xcore.vbn) from=270u to=280u

* The post script finds the writes from the code and checks VOUT before and after each.
if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  let fb = v(xdut.fb)
  let vref = v(vref)
  let code = v(level0) + 2 * v(level1) + 4 * v(level2)
  let pull = @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
  set wr_singlescale
  set wr_vecnames
  wrdata trim_change.txt vout fb vref code pull
else
  echo "vbn out of range: no data"
  print vbn_v
end
.endc

.param iload=10u
.end
