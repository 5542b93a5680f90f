TOULA current budget: branch currents of the whole regulator after power-up
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k
vloadsense vout loadside 0
iload loadside 0 pwl(0 0 15u 0 20u {iload})

* device currents need the schematic's device names
.control
save v(vout) i(vsupply) i(vloadsense)
+ @m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xota.xm5.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xota.xm8.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xboost.xmtf.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmts.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmso.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmrs.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmin.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmrh.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmks.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmbn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmjc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xboost.xmbl.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
* 1 TOhm from each node keeps the matrix regular, which took the divider's res_xhigh_po
* off its false states in two mismatch samples (notes/detector_repair.rst).
option rshunt=1e12
tran 20n 100u
meas tran supply_a avg i(vsupply) from=80u to=100u
meas tran load_a avg i(vloadsense) from=80u to=100u
meas tran core_a avg @m.xdut.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id] from=80u to=100u
meas tran core_b avg @m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[id] from=80u to=100u
meas tran vbn_branch avg @m.xdut.xcore.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[id] from=80u to=100u
meas tran tail_fixed avg @m.xdut.xcore.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran tail_copy avg @m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran replica avg @m.xdut.xcore.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran clamp_ref_a avg @m.xdut.xcore.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id] from=80u to=100u
meas tran clamp_ref_b avg @m.xdut.xcore.xota.xm13.msky130_fd_pr__pfet_01v8_lvt[id] from=80u to=100u
meas tran comparator_fixed avg @m.xdut.xcore.xboost.xmtf.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran comparator_steered avg @m.xdut.xcore.xboost.xmts.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran into_ota avg @m.xdut.xcore.xboost.xmso.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran detector_sink avg @m.xdut.xcore.xboost.xmrs.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran inverter_sink avg @m.xdut.xcore.xboost.xmin.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran hysteresis_sink avg @m.xdut.xcore.xboost.xmrh.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran keep_sink avg @m.xdut.xcore.xboost.xmks.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran charge_reference avg @m.xdut.xcore.xboost.xmbn.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran charge_source avg @m.xdut.xcore.xboost.xmjc.msky130_fd_pr__pfet_01v8[id] from=80u to=100u
meas tran comparator_bleed avg @m.xdut.xcore.xboost.xmbl.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran pull_down avg @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
meas tran vout_avg avg v(vout) from=80u to=100u

let bias_core_ua = (abs(core_a) + abs(core_b)) * 1e6
let vbn_branch_ua = abs(vbn_branch) * 1e6
let tail_fixed_ua = abs(tail_fixed) * 1e6
let tail_copy_ua = abs(tail_copy) * 1e6
let replica_ua = abs(replica) * 1e6
let clamp_reference_ua = (abs(clamp_ref_a) + abs(clamp_ref_b)) * 1e6
let steered_ua = abs(into_ota) * 1e6
let comparator_ua = (abs(comparator_fixed) + abs(comparator_steered) + abs(comparator_bleed)) * 1e6 - steered_ua
let detector_ua = (abs(detector_sink) + abs(inverter_sink) + abs(hysteresis_sink) + abs(keep_sink) + abs(charge_reference) + abs(charge_source)) * 1e6
let pull_down_na = abs(pull_down) * 1e9
let divider_ua = vout_avg / 1.2e6 * 1e6
let total_ua = (-supply_a - load_a) * 1e6
let other_ua = total_ua - bias_core_ua - vbn_branch_ua - tail_fixed_ua - tail_copy_ua - replica_ua - clamp_reference_ua - steered_ua - comparator_ua - detector_ua
print bias_core_ua vbn_branch_ua tail_fixed_ua tail_copy_ua steered_ua replica_ua clamp_reference_ua comparator_ua detector_ua pull_down_na total_ua other_ua
.endc

.param iload=0
.end
