TOULA supply rejection at 2 mA
.include ../spice/toula.spice

xdut vin vref vout 0 toula

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
vrefsrc refsrc 0 0.6
rref refsrc vref 20k
iload vout 0 2m

* start the operating point search near the regulated state
* The sign-off options set gminsteps=0 as well, since gmin stepping can stop on a false point of the divider.
.nodeset v(vout)=1.2 v(xdut.xcore.fb)=0.6

.control
save v(vout) v(vin) v(xdut.xcore.vbn)
op
let vbn_v = v(xdut.xcore.vbn)
let vout_v = v(vout)
print vbn_v vout_v
set vbn_value = "$&vbn_v"
set vout_value = "$&vout_v"
ac dec 20 10 10meg
let rejection = -db(v(vout) / v(vin))
meas ac rejection_1k find rejection at=1k
let vbn_v = $vbn_value
let vout_v = $vout_value

if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_v - 1.2) < 0.045
  let psrr_1k_db = rejection_1k
  print psrr_1k_db
else
  echo "not regulating at the operating point: no figure"
end
.endc
.end
