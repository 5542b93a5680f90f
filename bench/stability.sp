TOULA loop stability, Middlebrook double injection between FB and INP
.include ../spice/toula_core.spice

xdut vin vref vout 0 fb inp trim0 trim1 trim2 toula_core
.include trim_code.inc

vsupply supply 0 {vdd}
rsupply supply vin 1
vrefsrc refsrc 0 0.6
rref refsrc vref 20k
* The load is a current source above about 0.2 V that does not pull VOUT below ground while the
* supply is still down in the transient search, where an ideal source left the divider's
* res_xhigh_po in a false state (VOUT 1.31 V at ss_cold). Its conductance at 1.2 V is a few pS.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)

* the domain's own capacitance at VOUT, beside the 50 pF of toula_cout
cextra vout 0 {cextra}

* probe: zero volts and zero amps at DC, so the operating point is the closed loop's
vprobe inp fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* start the operating point search near the regulated state
* The sign-off options set gminsteps=0 as well, since gmin stepping can stop on a false point of the divider.
.nodeset v(vout)=1.2 v(fb)=0.6 v(inp)=0.6

.control
save v(vout) v(vin) v(inp) v(fb) v(xdut.vbn) i(vprobe) v(xdut.xboost.light) v(xdut.xboost.keep) v(xdut.xboost.arm_ota)

* The divider's voltage-dependent resistors lead ngspice astray now and then, at a different
* sample for each way of searching: to a false operating point, or to one whose small-signal
* matrix carries no loop gain at all (the OTA's tail does not follow INP). The first search steps
* the sources alone, in 100 fixed steps, and the second is ngspice's own. The third ramps the
* supplies over 20 us in a transient, as a power-up does; ff with high R and C at -20 C needed it,
* and ss_cold at 2 mA once the overflow below was kept out. It is the last resort, and its runs
* print "Transient op" in their logs. It runs 200 us so that the load detector's slow nodes settle
* (a 100 us run once sat 3 mV of VOUT under the DC point at ss_cold and 2 mA).
* A DC search that fails falls back on a 10 us transient, which leaves the detector part-way
* through handing the comparator's fingers to the OTA at heavy load, so a point is used only with
* the detector at rest in one of its two states.
option srcsteps=100
* The res_xhigh_po body's resistance falls with the voltage across it and turns negative near
* 50 V across a 7 um trim unit, so a wild Newton step during the search can leave a node with no
* conductance and overflow the expression. 1 TOhm from each node to ground keeps the matrix
* regular; it draws 1.2 pA at VOUT, against the divider's 1 uA.
option rshunt=1e12
optran 0 0 1 100n 10u 0
let searches = 0
let usable = 0
while searches < 3 & usable = 0
  if searches = 1
    optran 1 0 1 100n 10u 0
  end
  if searches = 2
    optran 0 0 0 100n 200u 20u
  end
  op
  let vbn_v = v(xdut.vbn)
  let vout_v = v(vout)
  let vin_v = v(vin)
  let light_v = v(xdut.xboost.light)
  let keep_v = v(xdut.xboost.keep)
  let arm_v = v(xdut.xboost.arm_ota)
  let light_state = light_v gt vin_v - 0.1 & keep_v gt 0.5 & arm_v lt 0.1
  let heavy_state = light_v lt 0.1 & keep_v lt 0.1 & arm_v gt vin_v - 0.1
  set vbn_text = "$&vbn_v"
  set vout_text = "$&vout_v"
  let searches = searches + 1
  if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_v - 1.2) < 0.045 & (light_state | heavy_state)
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 40 0.01 1g
    let v_forward = v(inp)
    let v_return = v(fb)
    set voltage_plot = $curplot
    let low_gain = mag(v_return[0] / v_forward[0])
    if low_gain > 1
      let usable = 1
    end
  end
end

echo "vbn_v = $vbn_text"
echo "vout_v = $vout_text"

* a dead bias, a latched loop or a dead small-signal loop gives no data, and so no figure
if usable = 1
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 0.01 1g
  * injected into FB; the share that goes through the probe enters INP
  let i_forward = -i(vprobe)
  let i_return = 1 - i_forward
  let vf_re = real({$voltage_plot}.v_forward)
  let vf_im = imag({$voltage_plot}.v_forward)
  let vr_re = real({$voltage_plot}.v_return)
  let vr_im = imag({$voltage_plot}.v_return)
  let if_re = real(i_forward)
  let if_im = imag(i_forward)
  let ir_re = real(i_return)
  let ir_im = imag(i_return)
  set wr_singlescale
  set wr_vecnames
  wrdata stability.txt vf_re vf_im vr_re vr_im if_re if_im ir_re ir_im
else
  echo "not regulating at the operating point, or no loop gain: no loop data"
end
.endc

.param iload=10u
.param cextra=0
.param code=4
.end
