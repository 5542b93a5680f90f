TOULA dip comparator alone: trip point, drive and reaction time
* The bias cell gives VBN, an nfet diode like the OTA's ISENSE diode gives SENSE, and GATE is
* held near its 10 uA level through an ammeter, so the pull-down current is read at the pin.

vsupply supply 0 {vdd}
rsupply supply vin 1

xbias vin 0 vbn toula_bias
xboost vin 0 vbn sense fb vref gate ota_tail toula_boost

* the OTA's tail node, which takes the steered fingers only at heavy load
vtail ota_tail 0 0.15

* SENSE from 1 uA, the clamped ISENSE level, into a copy of the OTA diode
isense vin sense 1u
xdiode sense sense 0 0 sky130_fd_pr__nfet_01v8 L=2 W=64 nf=16 ad=9.28 as=9.28 pd=74.56 ps=74.56
+ nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1

vrefsrc refsrc 0 0.6
rref refsrc vref 20k
vfb fbsrc 0 dc 0.6 pulse(0.6 0.57 2u 5n 5n 10u 40u)
rfb fbsrc fb 20k

* GATE held at VIN - 0.56 V
vgate gatesrc 0 {vdd - 0.56}
vpull gatesrc gate 0

.control
save v(vbn) v(fb) v(vref) i(vpull)

* trip point: FB swept down from 80 mV above VREF to 80 mV below, so that a comparator
* that trips above VREF still gives a (negative) figure
dc vfb 0.68 0.52 -0.0005
let pull = i(vpull)
let below = v(vref) - v(fb)
meas dc trip_below find below when pull=100n cross=1
meas dc pull_at_ref find pull when below=0
meas dc pull_at_50 find pull when below=0.05
meas dc vbn_level find v(vbn) at=0.6
let trip_mv = trip_below * 1000
let rest_na = pull_at_ref * 1e9
let drive_ua = pull_at_50 * 1e6
set dc_figures = "$&trip_mv $&rest_na $&drive_ua $&vbn_level"

* reaction to a 30 mV step below VREF
tran 1n 6u
let pull = i(vpull)
meas tran pull_final avg pull from=5u to=6u
let pull_half = pull_final / 2
meas tran crossed when pull=pull_half cross=1 from=2u
let react_ns = (crossed - 2u) * 1e9
compose dc_values values $dc_figures
let trip_mv = dc_values[0]
let rest_na = dc_values[1]
let drive_ua = dc_values[2]
let vbn_level = dc_values[3]

if vbn_level > 0.3 & vbn_level < 0.65
  print trip_mv rest_na drive_ua react_ns
else
  echo "VBN outside 0.3 to 0.65 V: no figure"
end
.endc
.end
