TOULA loop stability inside the load detector's band, from points reached and held in a transient
.include ../spice/toula_core.spice

xdut vin vref vout 0 fb inp trim0 trim1 trim2 toula_core
.include trim_code4.inc

* The transients start from zero (uic) and power up through the ramps. The operating point takes
* the DC values (newton = 1), or powers up in ngspice's transient search, which reads each ramp at
* its start (powerup = 1).
vsupply supply 0 dc {vdd} pwl(0 {powerup * vdd} 10u {vdd})
rsupply supply vin 1
vrefsrc refsrc 0 dc 0.6 pwl(0 {powerup * 0.6} 10u 0.6)
rref refsrc vref 20k

* First run (ramp = 1): 10 uA, then up to 2 mA and back down at 20 uA/us, for the turn-over in
* both directions. Second run (ramp = 0): the load comes to band_ua from 10 uA (above = 0) or
* from 2 mA (above = 1) and is held there.
vrampsense vout rampside 0
iramp rampside 0 pwl(0 0 20u 0 25u {10u * ramp} 60u {10u * ramp} 160u {2m * ramp} 170u {2m * ramp}
+ 270u {10u * ramp} 280u {10u * ramp})
iband vout 0 dc {newton * band_ua * 1u} pwl(0 0 20u 0 25u {(1 - ramp) * (above * 2m + (1 - above) * 10u)}
+ 60u {(1 - ramp) * (above * 2m + (1 - above) * 10u)} 80u {band_ua * 1u} 340u {band_ua * 1u})

* The load of the transient search: a current source above about 0.2 V that does not pull VOUT
* below ground while the supply is still down, which can leave the divider's res_xhigh_po in a
* false state for the whole of a power-up.
bpowerup vout 0 i = {powerup * band_ua * 1u} * tanh(v(vout) / 0.1)

* probe as in stability.sp: zero volts and zero amps at DC
vprobe inp fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* every node of the core and the detector at its level at the end of the held transient
.nodeset v(vout)={vout_set} v(fb)={fb_set} v(xdut.gate)={gate_set} v(xdut.vbn)={vbn_set}
.nodeset v(xdut.isense)={isense_set} v(xdut.sense)={sense_set} v(xdut.ota_tail)={ota_tail_set}
.nodeset v(xdut.xboost.tail)={tail_set} v(xdut.xboost.z)={z_set} v(xdut.xboost.mirror)={mirror_set}
.nodeset v(xdut.xboost.steer)={steer_set} v(xdut.xboost.heavy)={heavy_set}
.nodeset v(xdut.xboost.light)={light_set} v(xdut.xboost.keep)={keep_set}
.nodeset v(xdut.xboost.arm_ota)={arm_set} v(xdut.xboost.hyst)={hyst_set}

.control
save v(vin) i(vprobe) i(vrampsense) v(inp) v(vout) v(fb) v(xdut.gate) v(xdut.vbn) v(xdut.isense)
+ v(xdut.sense) v(xdut.ota_tail) v(xdut.xboost.tail) v(xdut.xboost.z) v(xdut.xboost.mirror)
+ v(xdut.xboost.steer) v(xdut.xboost.heavy) v(xdut.xboost.light) v(xdut.xboost.keep)
+ v(xdut.xboost.arm_ota) v(xdut.xboost.hyst)
option rshunt=1e12

* turn-over on the ramp up and back down, where LIGHT crosses half of VIN
tran 200n 280u uic
let over = v(xdut.xboost.light) - v(vin) / 2
meas tran up_at when over=0 fall=1 from=60u to=170u
meas tran down_at when over=0 rise=1 from=170u to=280u
meas tran load_up find i(vrampsense) at=up_at
meas tran load_down find i(vrampsense) at=down_at
let turn_up_ua = load_up * 1e6
let turn_down_ua = load_down * 1e6
set turn_up_text = "$&turn_up_ua"
set turn_down_text = "$&turn_down_ua"
let band = share_value * turn_up_ua
set band_text = "$&band"
let band_amps = band * 1e-6
set band_amps_text = "$&band_amps"

* the point, approached from the side that the row names and held 260 us
alterparam ramp = 0
alterparam band_ua = $band_text
reset
tran 200n 340u uic
meas tran vout_tran avg v(vout) from=330u to=340u
meas tran fb_tran avg v(fb) from=330u to=340u
meas tran gate_tran avg v(xdut.gate) from=330u to=340u
meas tran vbn_tran avg v(xdut.vbn) from=330u to=340u
meas tran isense_tran avg v(xdut.isense) from=330u to=340u
meas tran sense_tran avg v(xdut.sense) from=330u to=340u
meas tran ota_tail_tran avg v(xdut.ota_tail) from=330u to=340u
meas tran tail_tran avg v(xdut.xboost.tail) from=330u to=340u
meas tran z_tran avg v(xdut.xboost.z) from=330u to=340u
meas tran mirror_tran avg v(xdut.xboost.mirror) from=330u to=340u
meas tran steer_tran avg v(xdut.xboost.steer) from=330u to=340u
meas tran heavy_tran avg v(xdut.xboost.heavy) from=330u to=340u
meas tran light_tran avg v(xdut.xboost.light) from=330u to=340u
meas tran keep_tran avg v(xdut.xboost.keep) from=330u to=340u
meas tran arm_tran avg v(xdut.xboost.arm_ota) from=330u to=340u
meas tran hyst_tran avg v(xdut.xboost.hyst) from=330u to=340u
meas tran vin_tran avg v(vin) from=330u to=340u
* still: the detector's nodes move by under 10 mV over the last 80 us, once the fingers have
* moved (ARM_OTA takes up to about 80 us at ss_cold)
meas tran light_early avg v(xdut.xboost.light) from=260u to=270u
meas tran keep_early avg v(xdut.xboost.keep) from=260u to=270u
meas tran arm_early avg v(xdut.xboost.arm_ota) from=260u to=270u
let drift = abs(light_tran - light_early) + abs(keep_tran - keep_early) + abs(arm_tran - arm_early)
let heavy_state = 0
if light_tran < 0.1 * vin_tran
  let heavy_state = 1
end
let at_rest = 0
if (light_tran > 0.9 * vin_tran | light_tran < 0.1 * vin_tran) & drift < 0.01
  let at_rest = 1
end
set vout_text = "$&vout_tran"
set fb_text = "$&fb_tran"
set gate_text = "$&gate_tran"
set vbn_text = "$&vbn_tran"
set isense_text = "$&isense_tran"
set sense_text = "$&sense_tran"
set ota_tail_text = "$&ota_tail_tran"
set tail_text = "$&tail_tran"
set z_text = "$&z_tran"
set mirror_text = "$&mirror_tran"
set steer_text = "$&steer_tran"
set heavy_text = "$&heavy_tran"
set light_text = "$&light_tran"
set keep_text = "$&keep_tran"
set arm_text = "$&arm_tran"
set hyst_text = "$&hyst_tran"
set state_text = "$&heavy_state"
* the load sweep that leads the first search into the held state: up from 10 uA to reach the
* light state, down from 2 mA to reach the heavy one
let sweep_start = 10u
if heavy_state = 1
  let sweep_start = 2m
end
let sweep_step = ($band_amps_text - sweep_start) / 40
set sweep_start_text = "$&sweep_start"
set sweep_step_text = "$&sweep_step"
set rest_text = "$&at_rest"
set drift_text = "$&drift"

* Operating point of the held state. The first search sweeps the DC load to the point from the
* side it was approached from, so that each point starts from the one before and stays on the
* held state's branch; the operating point then starts from the sweep's last point. Newton from
* the held levels alone lost the light state near the top of the band at ss_cold, where HEAVY sits
* close to the inverter's trip. The second search powers up in a 200 us transient at the point's
* load, which passes through the heavy state. Only a point in the held state, with VOUT within
* 2 mV of the held level, is used.
alterparam vout_set = $vout_text
alterparam fb_set = $fb_text
alterparam gate_set = $gate_text
alterparam vbn_set = $vbn_text
alterparam isense_set = $isense_text
alterparam sense_set = $sense_text
alterparam ota_tail_set = $ota_tail_text
alterparam tail_set = $tail_text
alterparam z_set = $z_text
alterparam mirror_set = $mirror_text
alterparam steer_set = $steer_text
alterparam heavy_set = $heavy_text
alterparam light_set = $light_text
alterparam keep_set = $keep_text
alterparam arm_set = $arm_text
alterparam hyst_set = $hyst_text
alterparam newton = 1
reset
option rshunt=1e12
setplot const
let searches = 0
let same = 0
while searches < 2 & same = 0
  if searches = 0
    optran 0 0 1 100n 10u 0
    dc iband $sweep_start_text $band_amps_text $sweep_step_text
  else
    alterparam newton = 0
    alterparam powerup = 1
    reset
    option rshunt=1e12
    optran 0 0 0 100n 200u 20u
  end
  op
  let vout_op = v(vout)
  let light_op = v(xdut.xboost.light)
  let vin_op = v(vin)
  let vbn_op = v(xdut.vbn)
  let searches = searches + 1
  if abs(vout_op - $vout_text) < 0.002 & abs(light_op - $light_text) < 0.1 * vin_op
    let same = 1
  end
end
set vout_op_text = "$&vout_op"
set same_text = "$&same"

echo "turn_up_ua = $turn_up_text"
echo "turn_down_ua = $turn_down_text"
echo "band_ua = $band_text"
echo "heavy_state = $state_text"
echo "detector_drift_v = $drift_text"
echo "vout_tran = $vout_text"
echo "vout_op = $vout_op_text"

* a moving detector, a dead bias, an output out of band or an operating point that is not the
* held one gives no data, and so no figure
if $rest_text = 1 & $same_text = 1 & vbn_op > 0.3 & vbn_op < 0.65 & abs(vout_op - 1.2) < 0.045
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 0.01 1g
  let v_forward = v(inp)
  let v_return = v(fb)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 0.01 1g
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
  wrdata stability_band.txt vf_re vf_im vr_re vr_im if_re if_im ir_re ir_im
else
  echo "detector moving, not regulating, or the operating point is not the held one: no loop data"
end
.endc

.param ramp=1 band_ua=0 share=1 above=0 newton=0 powerup=0
.csparam share_value={share}
.param vout_set=0 fb_set=0 gate_set=0 vbn_set=0 isense_set=0 sense_set=0 ota_tail_set=0 tail_set=0
.param z_set=0 mirror_set=0 steer_set=0 heavy_set=0 light_set=0 keep_set=0 arm_set=0 hyst_set=0
.end
