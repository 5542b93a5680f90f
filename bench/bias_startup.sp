TOULA bias generator: start-up from a zero supply against the wanted operating point

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 5

xbias vin 0 vbn toula_bias

* OTA fixed tail and clamp bias, each with a diode load from the supply
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
+ nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 mult=1
xtailload tail tail vin vin sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xclamp clamp vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
+ nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 mult=1
xclampload clamp clamp vin vin sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* steering for the reference run
* Both stay idle on the power-up run. For the wanted point, start is tied to VIN so that the
* start-up leg cannot conduct, and a 1 uA pulse at 20 us lifts the core out of its zero state.
.param hold=1e15 kick=0
rhold vin xbias.start {hold}
ikick vin xbias.nbias pwl(0 0 20u 0 20.1u {kick} 22u {kick} 22.1u 0)

.control
save v(vbn) @m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xm7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xm9.msky130_fd_pr__pfet_01v8[id]

* power-up from zero
tran 50n 70u
let reference = abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let leg = abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
let bias = v(vbn)
linearize reference leg bias
* settled window, the last 20 us on the 50 ns grid
let first = length(time) - 401
let last = length(time) - 1
let up_reference = mean(reference[first,last])
let up_leg = mean(leg[first,last])
let up_bias = mean(bias[first,last])
set up_reference = "$&up_reference"
set up_leg = "$&up_leg"
set up_bias = "$&up_bias"

* wanted point, start-up leg held off
alterparam hold=1k
alterparam kick=1u
reset
save @m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50n 70u
let reference = abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
linearize reference
let first = length(time) - 401
let last = length(time) - 1
let wanted_reference = mean(reference[first,last])

* a dead or railed bias gives no figure
let vbn_v = $up_bias
if vbn_v > 0.3 & vbn_v < 0.65 & wanted_reference > 1n
  let start_ratio = $up_reference / wanted_reference
  let leg_na = $up_leg * 1e9
  let iref_na = $up_reference * 1e9
  print start_ratio leg_na iref_na vbn_v
else
  echo "VBN outside 0.3 to 0.65 V or no wanted point: no figure"
end
.endc

.end
