TOULA error amplifier, open-loop gain with its bias cell and its real GATE load

* Only nets at the cell's ports are read, so the deck runs the same on the schematic and on
* the extracted layout.

* supply
vsupply supply 0 {vdd}
rsupply supply vin 2

xbias vin 0 vbn toula_bias

* Replica current into ISENSE: 1.5 uA into 0.5 V from the feed alone, but the clamp holds it near
* 1 uA, as it does in the regulator from about 5 uA of load up.
visense isense_drive 0 {vdd}
risense isense_drive isense {(vdd - 0.5) / 1.5u}

* inputs: INP carries the test signal, INN sits at the reference
vinn reference 0 0.6
rinn reference inn 50k
vinp drive 0 0.6 ac 1
rinp drive inp 10k

xota vin 0 vbn isense inp inn gate sense ota_tail toula_ota

* GATE load: the Miller cell to VOUT, held at the regulated level, and the pass device with its
* replica, drain at 1.2 V and replica drain at 0.5 V
vout_hold vout_source 0 1.2
rout vout vout_source 0.5
xmiller gate vout toula_miller
vreplica replica 0 0.5
xpass vin gate vout replica toula_pass

.control
save v(vin) v(vbn) v(isense) v(inp) v(gate) v(sense) i(visense)

* centred point, GATE at VIN - 0.7 V
dc vinp 0.5 0.7 0.0001
let target = v(vin) - 0.7
meas dc inp_mid find v(inp) when v(gate)=target
alter vinp dc = $&inp_mid
op
let miss = abs(v(gate) - v(vin) + 0.7)
set miss = $&miss
let level = v(vbn)
set vbn = $&level
let level = v(sense)
set sense = $&level
let level = -i(visense) * 1e6
set isense = $&level

ac dec 40 1 100meg
meas ac gain_low find vdb(gate) at=10
meas ac unity when vdb(gate)=0

* Print nothing unless GATE landed within 10 mV of its target and the bias cell is on.
if $miss < 0.01 & $vbn > 0.3 & $vbn < 0.8
  let gain_db = gain_low
  let ugf_khz = unity / 1e3
  let isense_ua = $isense
  let vbn_v = $vbn
  let sense_v = $sense
  print gain_db ugf_khz isense_ua vbn_v sense_v
else
  echo "operating point missed by $miss V, or VBN at $vbn V"
end
.endc

.end
