TOULA supply rejection at 2 mA
.include ../spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.include trim_code4.inc

vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 1
vrefsrc refsrc 0 0.6
rref refsrc vref 20k
* The load is a current source above about 0.2 V that does not pull VOUT below ground while the
* supply is still down in the transient search, where an ideal source left the divider's
* res_xhigh_po in a false state (VOUT 1.31 V at ss_cold). Its conductance at 1.2 V is a few pS.
bload vout 0 i = 2m * tanh(v(vout) / 0.1)

* start the operating point search near the regulated state
* The sign-off options set gminsteps=0 as well, since gmin stepping can stop on a false point of the divider.
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
save v(vout) v(vin) v(xdut.xcore.vbn) v(xdut.xcore.xboost.light) v(xdut.xcore.xboost.keep) v(xdut.xcore.xboost.arm_ota)

* The divider's voltage-dependent resistors lead ngspice astray now and then: to a false
* operating point, or to one whose small-signal matrix carries no loop gain, so that VOUT follows
* VIN even at 10 Hz. The first search steps the sources alone, in 100 fixed steps, the second is
* ngspice's own, and the third steps the sources alone again in 50 steps, which lands elsewhere.
* The fourth ramps the supplies over 20 us and runs 200 us in a transient, as a power-up does, so
* that the load detector's slow nodes have settled; it comes last.
* When a DC search fails, ngspice falls back on a 10 us transient and takes its last point as the
* operating point, which leaves the load detector part-way through handing the comparator's
* fingers to the OTA (KEEP and ARM_OTA take tens of microseconds). A point is used only with the
* detector at rest in one of its two states.
option srcsteps=100
* The res_xhigh_po body's resistance falls with the voltage across it and turns negative near
* 50 V across a 7 um trim unit, so a wild Newton step during the search can leave a node with no
* conductance and overflow the expression. 1 TOhm from each node to ground keeps the matrix
* regular; it draws 1.2 pA at VOUT, against the divider's 1 uA.
option rshunt=1e12
optran 0 0 1 100n 10u 0
let searches = 0
let usable = 0
while searches < 4 & usable = 0
  if searches = 1
    optran 1 0 1 100n 10u 0
  end
  if searches = 2
    option srcsteps=50
    optran 0 0 1 100n 10u 0
  end
  if searches = 3
    optran 0 0 0 100n 200u 20u
  end
  op
  let vbn_v = v(xdut.xcore.vbn)
  let vout_v = v(vout)
  let vin_v = v(vin)
  let light_v = v(xdut.xcore.xboost.light)
  let keep_v = v(xdut.xcore.xboost.keep)
  let arm_v = v(xdut.xcore.xboost.arm_ota)
  let light_state = light_v gt vin_v - 0.1 & keep_v gt 0.5 & arm_v lt 0.1
  let heavy_state = light_v lt 0.1 & keep_v lt 0.1 & arm_v gt vin_v - 0.1
  set vbn_text = "$&vbn_v"
  set vout_text = "$&vout_v"
  let searches = searches + 1
  if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_v - 1.2) < 0.045 & (light_state | heavy_state)
    ac dec 20 10 10meg
    let rejection = -db(v(vout) / v(vin))
    if rejection[0] > 20
      let usable = 1
    end
  end
end
echo "vbn_v = $vbn_text"
echo "vout_v = $vout_text"

if usable = 1
  meas ac rejection_1k find rejection at=1k
  let psrr_1k_db = rejection_1k
  print psrr_1k_db
  set wr_singlescale
  set wr_vecnames
  wrdata supply_rejection.txt rejection
else
  echo "not regulating at the operating point, or no loop gain: no figure"
end
.endc
.end
