TOULA error amplifier, open-loop gain at its centred operating point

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

* replica stand-ins, one for each amplifier, gates set below for 0.6 uA, just under the
* ISENSE clamp (0.7 to 1.0 uA over the corners)
vreplica replica_drive 0 1.2
rreplica replica_drive replica_gate 100k
vsense vin replica_source 0
xreplica isense replica_gate replica_source vin sky130_fd_pr__pfet_01v8 L=0.2 W=128 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xreplica_short isense_short replica_gate vin vin sky130_fd_pr__pfet_01v8 L=0.2 W=128 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* inputs: INP carries the test signal, INN sits at the reference
vinn reference 0 0.6
rinn reference inn 50k
vinp drive 0 0.6 ac 1
rinp drive inp 10k
vinp_short drive_short 0 0.6 ac 1
rinp_short drive_short inp_short 10k

xota vin 0 vbn isense inp inn gate sense ota_tail toula_ota
xota_short vin 0 vbn isense_short inp_short inn gate_short ota_short

* GATE loads: the Miller cell to ground and the pass device's gate (7 x 128/0.2 um)
xcc gate 0 toula_miller
xpass vin gate vin vin sky130_fd_pr__pfet_01v8 L=0.2 W=896 nf=112
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xcc_short gate_short 0 toula_miller
xpass_short vin gate_short vin vin sky130_fd_pr__pfet_01v8 L=0.2 W=896 nf=112
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* Minimum-length copy of toula_ota for comparison. The pair and the mirror
* keep their W/L (so gm/ID and current) at L 0.15 and 0.35 um; tail and clamp
* are unchanged, because they set the current and not the gain.
.subckt ota_short VIN VSS VBN ISENSE INP INN GATE
XM3 mirror mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM4 GATE mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM1 mirror INP tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM2 GATE INN tail VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM6 tail sense VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=112 nf=28
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM8 ISENSE clamp sense VSS sky130_fd_pr__nfet_01v8 L=4 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM7 sense sense VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=64 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM12 pbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM13 clamp pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM11 pbias VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM9 clamp clamp stack VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XM10 stack stack VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
.ends ota_short

.control
save v(vin) v(vbn) v(replica_drive) v(inp) v(inp_short) v(gate) v(gate_short) i(vsense)
+ v(xota.mirror) v(ota_tail) v(xota_short.tail)

* replica gate for 0.6 uA
dc vreplica 0 1.8 0.002
meas dc replica_bias find v(replica_drive) when i(vsense)=0.6u
alter vreplica dc = $&replica_bias

* centred point, GATE at VIN - 0.7 V
dc vinp 0.5 0.7 0.0001
let target = v(vin) - 0.7
meas dc inp_mid find v(inp) when v(gate)=target
alter vinp dc = $&inp_mid
op
let miss = abs(v(gate) - v(vin) + 0.7)
set miss_mid = $&miss
let vbn = v(vbn)
set vbn = $&vbn
let tail_node = v(ota_tail)
set tail_node = $&tail_node
let isense = i(vsense) * 1e6
set isense = $&isense
ac dec 40 1 100meg
meas ac gain_mid find vdb(gate) at=10
meas ac unity_mid when vdb(gate)=0
meas ac mirror_ref find vdb(xota.mirror) at=100k
let mirror_drop = mirror_ref - 3
meas ac mirror_corner when vdb(xota.mirror)=mirror_drop from=100k
set gain_mid = $&gain_mid
let khz = unity_mid / 1e3
set gbw_mid = $&khz
let mhz = mirror_corner / 1e6
set mirror_pole = $&mhz

* top of the swing, GATE at VIN - 0.45 V
dc vinp 0.5 0.7 0.0001
let target = v(vin) - 0.45
meas dc inp_top find v(inp) when v(gate)=target
alter vinp dc = $&inp_top
op
let miss = abs(v(gate) - v(vin) + 0.45)
set miss_top = $&miss
ac dec 40 1 100meg
meas ac gain_top find vdb(gate) at=10
set gain_top = $&gain_top

* bottom of the swing, GATE at VIN - 1.0 V
dc vinp 0.5 0.7 0.0001
let target = v(vin) - 1.0
meas dc inp_bottom find v(inp) when v(gate)=target
alter vinp dc = $&inp_bottom
op
let miss = abs(v(gate) - v(vin) + 1.0)
set miss_bottom = $&miss
ac dec 40 1 100meg
meas ac gain_bottom find vdb(gate) at=10
set gain_bottom = $&gain_bottom

* minimum-length copy at its own centred point
dc vinp_short 0.5 0.7 0.0001
let target = v(vin) - 0.7
meas dc inp_short find v(inp_short) when v(gate_short)=target
alter vinp_short dc = $&inp_short
op
let miss = abs(v(gate_short) - v(vin) + 0.7)
set miss_short = $&miss
let tail_node = v(xota_short.tail)
set tail_short = $&tail_node
ac dec 40 1 100meg
meas ac gain_short find vdb(gate_short) at=10
meas ac unity_short when vdb(gate_short)=0
set gain_short = $&gain_short
let khz = unity_short / 1e3
set gbw_short = $&khz

* Print nothing unless every point landed within 10 mV of its target and
* VBN is where a 250 nA diode puts it.
let worst = max(max($miss_mid, $miss_top), max($miss_bottom, $miss_short))
if worst < 0.01 & $vbn > 0.3 & $vbn < 0.8
  echo "gain_db = $gain_mid"
  echo "gbw_khz = $gbw_mid"
  echo "gain_top_db = $gain_top"
  echo "gain_bottom_db = $gain_bottom"
  echo "gain_short_db = $gain_short"
  echo "gbw_short_khz = $gbw_short"
  echo "mirror_pole_mhz = $mirror_pole"
  echo "tail_node_v = $tail_node"
  echo "isense_ua = $isense"
  echo "tail_node_short_v = $tail_short"
else
  echo "operating point missed by $&worst V, or VBN at $vbn V"
end
.endc

.end
