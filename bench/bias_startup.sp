TOULA bias generator: start-up from a zero supply against the wanted operating point

* Currents are read only through this deck's own ammeters, never through device probes, so the
* deck runs the same on the schematic and on the extracted cell (which renumbers the devices):
* vicell carries the bias cell's whole supply current (its three mirror branches M3, M4, M5 and
* the start-up leg M7, M9), vitail the OTA fixed tail's copy of the reference current. The
* only inner nets named are start and nbias, which the layout labels.

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 5
vicell vin vcell 0
xbias vcell 0 vbn toula_bias

* OTA fixed tail and clamp bias, each with a diode load from the supply; the tail's drain
* current is a mirror copy of the reference (VBN diode to tail)
xtail tailm vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
+ nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 mult=1
vitail tail tailm 0
xtailload tail tail vin vin sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xclamp clamp vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
+ nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 mult=1
xclampload clamp clamp vin vin sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* steering for the reference run
* Both stay idle on the power-up run. For the wanted point, start is tied to VIN through 1k so
* that the start-up leg cannot conduct (M9 sees no VSG, M7 no VSD), and a 1 uA pulse at 20 us
* lifts the core out of its zero state. Both are fed from vin, outside the ammeter vicell.
.param hold=1e15 kick=0
rhold vin xbias.start {hold}
ikick vin xbias.nbias pwl(0 0 20u 0 20.1u {kick} 22u {kick} 22.1u 0)

.control
save v(vbn) i(vicell) i(vitail)

* power-up from zero
tran 50n 70u
let cell = i(vicell)
let copy = i(vitail)
let bias = v(vbn)
linearize cell copy bias
* settled window, the last 20 us on the 50 ns grid
let first = length(time) - 401
let last = length(time) - 1
let up_cell = mean(cell[first,last])
let up_copy = mean(copy[first,last])
let up_bias = mean(bias[first,last])
set up_cell = "$&up_cell"
set up_copy = "$&up_copy"
set up_bias = "$&up_bias"

* wanted point, start-up leg held off
alterparam hold=1k
alterparam kick=1u
reset
save i(vicell) i(vitail)
tran 50n 70u
let cell = i(vicell)
let copy = i(vitail)
linearize cell copy
let first = length(time) - 401
let last = length(time) - 1
let wanted_cell = mean(cell[first,last])
let wanted_copy = mean(copy[first,last])

* start_ratio: the reference current after power-up over the one at the wanted point, read
* through its copy in the tail (the copy's gain is the same in both runs and drops out).
* leg_na: the supply current of the bias cell after power-up less the one with the leg held
* off, that is what the free start-up leg draws once the core is on, together with any shift
* of the core that it causes. The held-off leg's own leakage at zero VSG is in both runs and
* drops out (femtoamps to picoamps).
* A dead or railed bias gives no figure.
let vbn_v = $up_bias
if vbn_v > 0.3 & vbn_v < 0.65 & wanted_copy > 1n
  let start_ratio = $up_copy / wanted_copy
  let leg_na = ($up_cell - wanted_cell) * 1e9
  let icell_na = $up_cell * 1e9
  let itail_na = $up_copy * 1e9
  print start_ratio leg_na icell_na itail_na vbn_v
else
  echo "VBN outside 0.3 to 0.65 V or no wanted point: no figure"
end
.endc

.end
