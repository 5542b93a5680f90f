TOULA output noise from 10 Hz to 100 kHz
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
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)

* thermal noise of the divider's poly bodies
* ngspice turns a res_xhigh_po body, whose value follows its voltage, into a B source, and a
* B source makes no noise: .noise lists the resistors' heads (about 90 ohm each) but not the
* bodies. We add each segment's body noise back, 4kT/R as a current across the segment, through
* its transfer impedance to VOUT from an AC run. These sources carry nothing at DC and add
* nothing to the matrix, so the operating point search is the same as without them; an F source
* fed by a shorted linear resistor did the same job, but moved the search onto a false point at
* ss_cold and 2 mA. A copy of the divider built of linear resistors read the same total within
* 0.2 %. The kit gives its poly resistors no flicker noise, so none is added.
ibody_upper xdut.xcore.xdiv.top xdut.fb dc 0 ac 0
ibody_lower xdut.fb xdut.xcore.xdiv.foot dc 0 ac 0
ibody_trim2 xdut.xcore.xdiv.foot xdut.xcore.xdiv.tap2 dc 0 ac 0
ibody_trim1 xdut.xcore.xdiv.tap2 xdut.xcore.xdiv.tap1 dc 0 ac 0
ibody_trim0 xdut.xcore.xdiv.tap1 0 dc 0 ac 0

* start the operating point search near the regulated state
* The sign-off options set gminsteps=0 as well, since gmin stepping can stop on a false point of the divider.
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
save v(vout) v(vin) v(xdut.xcore.vbn) v(xdut.fb) v(xdut.xcore.xdiv.top) v(xdut.xcore.xdiv.foot)
+ v(xdut.xcore.xdiv.tap2) v(xdut.xcore.xdiv.tap1) onoise_spectrum onoise_total
+ v(xdut.xcore.xboost.light) v(xdut.xcore.xboost.keep) v(xdut.xcore.xboost.arm_ota)

* ngspice refuses .noise under KLU, so ask for Sparse in case an init file turns KLU on.
option sparse

* operating point search and detector check as in bench/supply_rejection.sp
option srcsteps=100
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

  * body resistance of each divider segment, from the current in one of its units
  let upper_ohm = abs(v(xdut.xcore.xdiv.top) - v(xdut.fb)) / abs(@b.xdut.xcore.xdiv.xr1.x0.brbody[i])
  let lower_ohm = abs(v(xdut.fb) - v(xdut.xcore.xdiv.foot)) / abs(@b.xdut.xcore.xdiv.xr5.x0.brbody[i])
  let trim2_ohm = abs(v(xdut.xcore.xdiv.foot) - v(xdut.xcore.xdiv.tap2)) / abs(@b.xdut.xcore.xdiv.xr9.x0.brbody[i])
  let trim1_ohm = abs(v(xdut.xcore.xdiv.tap2) - v(xdut.xcore.xdiv.tap1)) / abs(@b.xdut.xcore.xdiv.xr13.x0.brbody[i])
  let trim0_ohm = abs(v(xdut.xcore.xdiv.tap1)) / abs(@b.xdut.xcore.xdiv.xr15.x0.brbody[i])
  set upper_text = "$&upper_ohm"
  set lower_text = "$&lower_ohm"
  set trim2_text = "$&trim2_ohm"
  set trim1_text = "$&trim1_ohm"
  set trim0_text = "$&trim0_ohm"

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
  echo "divider segments: upper $upper_text, lower $lower_text, trim $trim2_text $trim1_text $trim0_text ohm"

  * noise as ngspice models it, divider bodies quiet
  * The input source only scales the input-referred noise, which we do not use. Each run leaves
  * its spectrum and then its total as the newest plots, so dropping the total's plot makes the
  * spectrum current.
  noise v(vout) vsupply dec 20 10 100k
  destroy $curplot
  set noise_plot = $curplot
  let body_ohm = vector(5)
  let body_ohm[0] = $upper_text
  let body_ohm[1] = $lower_text
  let body_ohm[2] = $trim2_text
  let body_ohm[3] = $trim1_text
  let body_ohm[4] = $trim0_text
  let four_kt = 4 * 1.380649e-23 * (@rref[temp] + 273.15)
  let divider_power = onoise_spectrum * 0

  * each segment's body noise through its transfer impedance to VOUT
  alter @vsupply[acmag] = 0
  let index = 0
  foreach segment upper lower trim2 trim1 trim0
    alter ibody_$segment acmag = 1
    ac dec 20 10 100k
    let transfer = mag(v(vout))
    set ac_plot = $curplot
    setplot $noise_plot
    let divider_power = divider_power + four_kt / body_ohm[index] * {$ac_plot}.transfer^2
    alter ibody_$segment acmag = 0
    let index = index + 1
  end
  let density = sqrt(onoise_spectrum^2 + divider_power)

  * spot densities, at points of the sweep's grid
  let k = 0
  while frequency[k] < 999
    let k = k + 1
  end
  let at_1k = frequency[k]
  let density_1k_nv = density[k] * 1e9
  while frequency[k] < 9990
    let k = k + 1
  end
  let at_10k = frequency[k]
  let density_10k_nv = density[k] * 1e9
  if abs(at_1k / 1k - 1) < 1e-3 & abs(at_10k / 10k - 1) < 1e-3
    print density_1k_nv density_10k_nv
  else
    echo "1 kHz and 10 kHz are not points of the sweep: no spot densities"
  end

  let quiet_divider = onoise_spectrum
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt density quiet_divider
else
  echo "not regulating at the operating point, or no loop gain: no figure"
end
.endc

.param iload=10u
.end
