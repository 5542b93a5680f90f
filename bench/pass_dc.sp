TOULA pass device, divider and capacitor arrays at DC and small signal

* pass device and replica
vsupply supply 0 {vdd}
rsupply supply vin 0.5
xpass vin gate vout isense toula_pass
vsg vin gate_drive dc 0 ac 1
rgate gate_drive gate 100
vout_hold vout_source 0 1.2
rout vout vout_source 0.5
visense isense_source 0 1.2
risense isense isense_source 0.5

* feedback divider
vdivider divider_source 0 1.2
rdivider divider_source divider_top 10
xdivider divider_top feedback 0 trim0 trim1 trim2 toula_divider
* trim at code 4, 10k drive
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 divider_top 10k

* Miller and output capacitors
* The 1 Gohm shunts only give the current sources a DC path to ground.
xmiller miller_top 0 toula_miller
imiller 0 miller_top dc 0 ac 1u
rmiller miller_top 0 1g
xcout cout_top 0 toula_cout
icout 0 cout_top dc 0 ac 1u
rcout cout_top 0 1g

.control
save v(supply) v(vin) v(gate) v(vout) i(vout_hold) i(visense) i(vsg) v(feedback) v(divider_top) i(vdivider) v(miller_top) v(cout_top)

* divider ratio and current
* res_xhigh_po can settle at a false point of hundreds of volts, so the
* divider figures are printed only when FB sits near half of VOUT.
op
let supply_v = v(supply)
set supply_value = "$&supply_v"
let feedback_v = v(feedback)
if feedback_v gt 0.55 and feedback_v lt 0.65
  let fb_ratio = v(feedback) / v(divider_top)
  let divider_ua = -i(vdivider) * 1e6
  print fb_ratio divider_ua
else
  echo "divider check failed: FB at $&feedback_v V"
end

* gate sweep at VOUT = 1.2 V
dc vsg 0 1.3 0.002
let ipass = i(vout_hold)
let isense_current = i(visense)
let vsg_node = v(vin) - v(gate)
meas dc vsg_2m_v find vsg_node when ipass=2m
meas dc isense_10u find isense_current when ipass=10u
meas dc ipass_015 find ipass at=0.15
let leak_ua = ipass[0] * 1e6
let leak_015_ua = ipass_015 * 1e6
let replica_ratio = isense_10u / 10u
print leak_ua leak_015_ua replica_ratio
set vsg_value = "$&vsg_2m_v"

* 2 mA operating point
alter vsg dc = $vsg_value
op
let ipass_ma = i(vout_hold) * 1e3
print ipass_ma

* capacitances at 100 kHz
ac lin 1 100k 100k
let omega = 2 * pi * frequency
let cgate_pf = real(imag(i(vsg) / v(gate)) / omega) * 1e12
let cc_pf = real(imag(1u / v(miller_top)) / omega) * 1e12
let cout_pf = real(imag(1u / v(cout_top)) / omega) * 1e12
print cgate_pf cc_pf cout_pf

* drain sweep at the 2 mA gate bias, 300 points
* The sweep starts at VSD = vdd - 1.2 V, so above 1.62 V the 5% drop comes
* mostly from r_o rather than from the edge of saturation.
let knee_step = ($supply_value - 1.2) / 300
set knee_step_value = "$&knee_step"
dc vout_hold 1.2 $supply_value $knee_step_value
let ipass = i(vout_hold)
let vsd = v(vin) - v(vout)
meas dc vsd_knee_v find vsd when ipass=1.9m
.endc
