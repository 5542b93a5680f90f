TOULA trim code sweep: every ordered pair of codes written once, 20 us apart
* typed out by trim_sweep.py; edit the script, not this file
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_register.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

* load from after the supply ramp
iload vout 0 pwl(0 0 15u 0 20u {iload})

* codes 4 0 1 0 2 0 3 0 4 1 2 1 3 1 4 2 3 2 4 3 4 5 0 5 1 5 2 5 3 5 4 6 0 6 1 6 2 6 3 6 4 7 0 7 1 7 2 7 3 7 5 6 5 7 6 7 4
* from reset at code 4, one write each 20 us from 50 us, TRIM1 2 ns and TRIM2 4 ns after TRIM0
vlevel0 level0 0 pwl(0 0 70.000u 0 70.002u 1 90.000u 1 90.002u 0 150.000u 0 150.002u 1
+ 170.000u 1 170.002u 0 210.000u 0 210.002u 1 230.000u 1 230.002u 0 250.000u 0 250.002u 1
+ 310.000u 1 310.002u 0 350.000u 0 350.002u 1 370.000u 1 370.002u 0 410.000u 0 410.002u 1
+ 430.000u 1 430.002u 0 450.000u 0 450.002u 1 470.000u 1 470.002u 0 490.000u 0 490.002u 1
+ 550.000u 1 550.002u 0 570.000u 0 570.002u 1 630.000u 1 630.002u 0 710.000u 0 710.002u 1
+ 730.000u 1 730.002u 0 790.000u 0 790.002u 1 810.000u 1 810.002u 0 850.000u 0 850.002u 1
+ 870.000u 1 870.002u 0 890.000u 0 890.002u 1 950.000u 1 950.002u 0 970.000u 0 970.002u 1
+ 1050.000u 1 1050.002u 0 1070.000u 0 1070.002u 1 1110.000u 1 1110.002u 0
+ 1130.000u 0 1130.002u 1 1150.000u 1 1150.002u 0)
vlevel1 level1 0 pwl(0 0 110.002u 0 110.004u 1 130.002u 1 130.004u 0 150.002u 0 150.004u 1
+ 170.002u 1 170.004u 0 230.002u 0 230.004u 1 250.002u 1 250.004u 0 270.002u 0 270.004u 1
+ 290.002u 1 290.004u 0 330.002u 0 330.004u 1 390.002u 1 390.004u 0 410.002u 0 410.004u 1
+ 430.002u 1 430.004u 0 550.002u 0 550.004u 1 570.002u 1 570.004u 0 590.002u 0 590.004u 1
+ 610.002u 1 610.004u 0 650.002u 0 650.004u 1 670.002u 1 670.004u 0 690.002u 0 690.004u 1
+ 710.002u 1 710.004u 0 730.002u 0 730.004u 1 830.002u 1 830.004u 0 850.002u 0 850.004u 1
+ 870.002u 1 870.004u 0 890.002u 0 890.004u 1 910.002u 1 910.004u 0 930.002u 0 930.004u 1
+ 1030.002u 1 1030.004u 0 1050.002u 0 1050.004u 1 1070.002u 1 1070.004u 0
+ 1090.002u 0 1090.004u 1 1150.002u 1 1150.004u 0)
vlevel2 level2 0 pwl(0 1 50.004u 1 50.006u 0 190.004u 0 190.006u 1 210.004u 1 210.006u 0
+ 310.004u 0 310.006u 1 330.004u 1 330.006u 0 390.004u 0 390.006u 1 410.004u 1 410.006u 0
+ 430.004u 0 430.006u 1 470.004u 1 470.006u 0 490.004u 0 490.006u 1 510.004u 1 510.006u 0
+ 530.004u 0 530.006u 1 550.004u 1 550.006u 0 570.004u 0 570.006u 1 590.004u 1 590.006u 0
+ 610.004u 0 610.006u 1 670.004u 1 670.006u 0 690.004u 0 690.006u 1 710.004u 1 710.006u 0
+ 730.004u 0 730.006u 1 750.004u 1 750.006u 0 770.004u 0 770.006u 1 790.004u 1 790.006u 0
+ 810.004u 0 810.006u 1 870.004u 1 870.006u 0 890.004u 0 890.006u 1 910.004u 1 910.006u 0
+ 930.004u 0 930.006u 1 950.004u 1 950.006u 0 970.004u 0 970.006u 1 990.004u 1 990.006u 0
+ 1010.004u 0 1010.006u 1)

.control
save v(vout) v(xdut.fb) v(vref) v(level0) v(level1) v(level2) v(xdut.xcore.vbn)
+ @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 50n 1180u
meas tran vbn_v avg v(xdut.xcore.vbn) from=1170u to=1180u

if vbn_v > 0.3 & vbn_v < 0.65
  let vout = v(vout)
  let fb = v(xdut.fb)
  let vref = v(vref)
  let code = v(level0) + 2 * v(level1) + 4 * v(level2)
  let pull = @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
  set wr_singlescale
  set wr_vecnames
  wrdata trim_sweep.txt vout fb vref code pull
else
  echo "vbn out of range: no data"
  print vbn_v
end
.endc

.param iload=10u
.end
