TOULA loop stability, Middlebrook double injection between FB and INP
.include ../spice/toula_core.spice

xdut vin vref vout 0 fb inp toula_core

vsupply supply 0 {vdd}
rsupply supply vin 1
vrefsrc refsrc 0 0.6
rref refsrc vref 20k
iload vout 0 {iload}

* probe: zero volts and zero amps at DC, so the operating point is the closed loop's
vprobe inp fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* start the operating point search near the regulated state
* The sign-off options set gminsteps=0 as well, since gmin stepping can stop on a false point of the divider.
.nodeset v(vout)=1.2 v(fb)=0.6 v(inp)=0.6

.control
save v(vout) v(inp) v(fb) v(xdut.vbn) i(vprobe)
op
let vbn_v = v(xdut.vbn)
let vout_v = v(vout)
print vbn_v vout_v

* a dead bias or a latched loop gives no data, and so no figure
if vbn_v > 0.3 & vbn_v < 0.65 & abs(vout_v - 1.2) < 0.045
  alter @vprobe[acmag] = 1
  ac dec 40 0.01 1g
  let v_forward = v(inp)
  let v_return = v(fb)

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 0.01 1g
  * injected into FB; the share that goes through the probe enters INP
  let i_forward = -i(vprobe)
  let i_return = 1 - i_forward
  let vf_re = real(ac1.v_forward)
  let vf_im = imag(ac1.v_forward)
  let vr_re = real(ac1.v_return)
  let vr_im = imag(ac1.v_return)
  let if_re = real(i_forward)
  let if_im = imag(i_forward)
  let ir_re = real(i_return)
  let ir_im = imag(i_return)
  set wr_singlescale
  set wr_vecnames
  wrdata stability.txt vf_re vf_im vr_re vr_im if_re if_im ir_re ir_im
else
  echo "not regulating at the operating point: no loop data"
end
.endc

.param iload=10u
.end
