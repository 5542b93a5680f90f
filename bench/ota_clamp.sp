TOULA error amplifier, ISENSE clamp and tail current over the replica's drive

* supply
vsupply supply 0 {vdd}
rsupply supply vin 2

* VBN reference: 250 nA into a diode like the bias cell's
rbias vin bias_feed {(vdd - 0.47) / 250n}
vbias bias_feed vbn 0
xbias_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* replica stand-in, its gate swept from above VIN to ground
vreplica replica_drive 0 2.2
rreplica replica_drive replica_gate 100k
vsense vin replica_source 0
xreplica isense replica_gate replica_source vin sky130_fd_pr__pfet_01v8 L=0.2 W=128 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* Steer the whole tail into the INP side, 0.2 V apart, and hold GATE at
* VIN - 0.5 V: the mirror then hands the tail current to vgate.
vinp drive 0 0.7
rinp drive inp 10k
vinn reference 0 0.5
rinn reference inn 50k
vgate gate_hold 0 {vdd - 0.5}
rgate gate_hold gate 100

xota vin 0 vbn isense inp inn gate sense ota_tail toula_ota

.control
save v(vbn) v(replica_drive) i(vsense) i(vgate) v(isense) i(vbias)
dc vreplica 0 2.2 0.01
let isense_ua = i(vsense) * 1e6
let tail_ua = i(vgate) * 1e6
meas dc isense_peak max isense_ua
meas dc tail_peak max tail_ua
meas dc tail_idle min tail_ua
let vbn_low = vecmin(v(vbn))
let vbn_high = vecmax(v(vbn))
let bias_ua = i(vbias)[0] * 1e6
if vbn_low > 0.3 & vbn_high < 0.8
  echo "isense_max_ua = $&isense_peak"
  echo "tail_max_ua = $&tail_peak"
  echo "tail_off_ua = $&tail_idle"
  echo "bias_ua = $&bias_ua"
else
  echo "VBN out of range, $&vbn_low to $&vbn_high V"
end
.endc

.end
