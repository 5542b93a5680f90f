TOULA pass device alone, gate sweep at VOUT = 1.2 V

vsupply supply 0 {vdd}
rsupply supply vin 0.5
vsg vin gate_drive dc 0
rgate gate_drive gate 100
vout_hold vout_source 0 1.2
rout vout vout_source 0.5
visense isense_source 0 1.2
risense isense isense_source 0.5

xpass vin gate vout isense toula_pass

.control
save v(vin) v(gate) i(vout_hold) i(visense)

* gate sweep
dc vsg 0 1.3 0.002
let ipass = i(vout_hold)
let isense_current = i(visense)
let vsg_node = v(vin) - v(gate)
meas dc vsg_2m_v find vsg_node when ipass=2m
meas dc isense_10u find isense_current when ipass=10u
meas dc ipass_015 find ipass at=0.15

let replica_ratio = isense_10u / 10u
let leak_015_ua = ipass_015 * 1e6
print replica_ratio leak_015_ua
.endc
