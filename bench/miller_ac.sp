TOULA Miller capacitor alone at 100 kHz

* GATE driven like the OTA output near VIN - VSG, VOUT held at the regulated level
vgate gate_drive 0 dc {vdd - 0.9} ac 1
rgate gate_drive gate 10k
vout_hold vout_source 0 1.2
rout vout vout_source 0.5

xmiller gate vout toula_miller

.control
save v(gate) v(vout) i(vout_hold)
ac lin 1 100k 100k

* The current is read where it leaves through VOUT, so the top plate's own
* load to the substrate stays out of the figure.
let omega = 2 * pi * frequency
let cc_pf = real(imag(i(vout_hold) / (v(gate) - v(vout))) / omega) * 1e12
print cc_pf
.endc
