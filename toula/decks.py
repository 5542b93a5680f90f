"""Characterisation decks of the blocks, the model's load step and the transistors' load step."""

# Every deck writes its tables with wrdata and its single figures as "name = value" lines, and
# prints "done = 1" last, so that a run that stopped early is told from one that finished.

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TABLE_SETTINGS = """set wr_singlescale
set wr_vecnames
"""

HEADER = """{title}
.include {header}
.include {netlist}
"""

# drain sweep and capacitances at one end of the load range
PASS_END = """alter vsg dc = $vsg_{end}_value
dc vout_hold 0 {vdd} 0.01
let ipass = i(vout_hold)
wrdata pass_vsd_{end}.txt ipass
op
ac lin 1 100k 100k
let omega = 2 * pi * frequency
let cgate = abs(imag(i(vsg))) / omega
let cgd = abs(imag(i(vout_hold))) / omega
echo "cgate_{end} = $&cgate"
echo "cgd_{end} = $&cgd"
alter @vsg[acmag] = 0
alter @vout_hold[acmag] = 1
ac lin 1 100k 100k
let cdrain = abs(imag(i(vout_hold))) / (2 * pi * frequency)
echo "cdrain_{end} = $&cdrain"
alter @vsg[acmag] = 1
alter @vout_hold[acmag] = 0
"""

# pass device alone, VOUT held at the regulated level
PASS = HEADER + """
vsupply vin 0 {{vdd}}
vsg vin gate dc 0 ac 1
vout_hold vout 0 dc 1.2 ac 0
visense isense 0 0.6
xpass vin gate vout isense toula_pass

.control
save v(vin) v(gate) i(vout_hold) i(vsg) i(visense)
""" + TABLE_SETTINGS + """
* gate sweep
dc vsg 0 1.2 0.004
let ipass = i(vout_hold)
let vsg_axis = v(vin) - v(gate)
wrdata pass_vsg.txt ipass
meas dc vsg_light find vsg_axis when ipass=10u
meas dc vsg_heavy find vsg_axis when ipass=2m
echo "vsg_light = $&vsg_light"
echo "vsg_heavy = $&vsg_heavy"
set vsg_light_value = "$&vsg_light"
set vsg_heavy_value = "$&vsg_heavy"

* drain sweeps and gate capacitance at both ends of the load range
""" + "".join(PASS_END.replace("{end}", end) for end in ("heavy", "light")) + """echo "done = 1"
.endc
.end
"""

# OTA with its bias cell, its ISENSE fed by the pass device's replica; the OTA output is held
# by vhold apart from the pass gate, so its current is read there
OTA = HEADER + """
vsupply vin 0 {{vdd}}
xbias vin 0 vbn toula_bias

vsg vin gate dc 0
vout_hold vout 0 1.2
xpass vin gate vout replica toula_pass
vreplica replica isense 0

vinp inp 0 dc 0.7 ac 0
vinn inn 0 0.5
vhold vin out dc {vsg_light} ac 1
xota vin 0 vbn isense inp inn out sense ota_tail toula_ota

.control
save i(vout_hold) i(vreplica) i(vhold) i(vinp) v(vbn)
""" + TABLE_SETTINGS + """
* tail against the replica current, the whole tail steered to the output
dc vsg 0 1.1 0.002
let ipass = i(vout_hold)
let isense = i(vreplica)
let tail = -i(vhold)
let vbn = v(vbn)
wrdata ota_tail.txt ipass isense tail vbn
alter vsg dc = {vsg_light}

* transconductance and its limit at the 10 uA operating point
alter vinn dc = 0.6
dc vinp 0.45 0.75 0.0005
let iout = -i(vhold)
wrdata ota_gm.txt iout

* output conductance about the balance point
alter vinp dc = 0.6
dc vhold {vsg_low} {vsg_high} 0.002
let iout = -i(vhold)
wrdata ota_rout.txt iout

* output and input capacitances
op
let vbn_op = v(vbn)
echo "vbn = $&vbn_op"
ac lin 1 100k 100k
let cota = abs(imag(i(vhold))) / (2 * pi * frequency)
echo "cota = $&cota"
alter @vhold[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 100k 100k
let cin = abs(imag(i(vinp))) / (2 * pi * frequency)
echo "cin_ota = $&cin"
echo "done = 1"
.endc
.end
"""

# dip comparator with the bias cell and the OTA, so that SENSE carries the clamped replica
# current at 10 uA of load; its GATE is held at the 10 uA level through an ammeter
COMPARATOR = HEADER + """
vsupply vin 0 {{vdd}}
xbias vin 0 vbn toula_bias

vsg vin gate dc {vsg_light}
vout_hold vout 0 1.2
xpass vin gate vout isense toula_pass
vref vref 0 0.6
vhold vin out dc {vsg_light}
xota vin 0 vbn isense vref vref out sense ota_tail toula_ota

vfb fb 0 dc 0.6 ac 1 pwl(0 0.6 2u 0.6 2.005u {fb_step} 20u {fb_step})
vpull vin pull dc {vsg_light}
xboost vin 0 vbn sense fb vref pull ota_tail toula_boost

* a second comparator for the larger step; it rests at VREF during the sweep
vfb_large fb_large 0 dc 0.6 pwl(0 0.6 2u 0.6 2.005u {fb_large_step} 20u {fb_large_step})
vpull_large vin pull_large dc {vsg_light}
xboost_large vin 0 vbn sense fb_large vref pull_large ota_tail toula_boost

.control
save i(vpull) i(vpull_large) i(vfb) v(vbn)
""" + TABLE_SETTINGS + """
* static curve, FB swept from 40 mV above VREF to 200 mV below
dc vfb 0.64 0.4 -0.00025
let pull = i(vpull)
let vbn = v(vbn)
wrdata comparator_dc.txt pull vbn

* input capacitance at rest
op
ac lin 1 100k 100k
let cin = abs(imag(i(vfb))) / (2 * pi * frequency)
echo "cin_comparator = $&cin"

* reaction to two steps of FB below VREF
tran 2n 8u
linearize
let pull = i(vpull)
let pull_large = i(vpull_large)
wrdata comparator_step.txt pull pull_large
echo "done = 1"
.endc
.end
"""

# divider at one code, its top at 1.2 V and its bits tied as the register drives them
DIVIDER_CODE = """vcode{code} top_code{code} 0 1.2
xdivider_code{code} top_code{code} fb_code{code} 0 trim0_code{code} trim1_code{code} trim2_code{code} toula_divider
rtrim0_code{code} trim0_code{code} {tie0} 10k
rtrim1_code{code} trim1_code{code} {tie1} 10k
rtrim2_code{code} trim2_code{code} {tie2} 10k
"""

DIVIDER_READ = """let fb_op = v(fb_code{code})
let current_op = -i(vcode{code})
echo "fb_code{code} = $&fb_op"
echo "divider_current_code{code} = $&current_op"
"""

TRIM_CODES = range(8)


def divider_codes():
    lines = []
    for code in TRIM_CODES:
        ties = {f"tie{bit}": f"top_code{code}" if code >> bit & 1 else "0" for bit in range(3)}
        lines.append(DIVIDER_CODE.format(code=code, **ties))
    return "".join(lines)


# divider, Miller and output capacitors, and the bias cell's supply current after power-up
PASSIVE = HEADER + """
* divider at each trim code on its own
""" + divider_codes() + """
* divider at code 4, driven from VOUT with FB held, then driven from FB with VOUT held
vtop_ac top_ac 0 dc 1.2 ac 1
vfb_hold fb_ac 0 0.6
xdivider_ac top_ac fb_ac 0 trim0_ac trim1_ac trim2_ac toula_divider
rtrim0_ac trim0_ac 0 10k
rtrim1_ac trim1_ac 0 10k
rtrim2_ac trim2_ac top_ac 10k
vtop_hold top_fb 0 1.2
vfb_ac fb_driven 0 dc 0.6 ac 1
xdivider_fb top_fb fb_driven 0 trim0_fb trim1_fb trim2_fb toula_divider
rtrim0_fb trim0_fb 0 10k
rtrim1_fb trim1_fb 0 10k
rtrim2_fb trim2_fb top_fb 10k

* Miller capacitor between a GATE and a VOUT level, driven from either side
vgate miller_gate 0 dc {{vdd - 0.5}} ac 1
vmiller_out miller_out 0 1.2
xmiller miller_gate miller_out toula_miller
vgate_hold miller_gate_held 0 {{vdd - 0.5}}
vmiller_ac miller_driven 0 dc 1.2 ac 1
xmiller_out miller_gate_held miller_driven toula_miller

* output capacitor at VOUT
vcout cout_top 0 dc 1.2 ac 1
xcout cout_top 0 toula_cout

* bias cell, powered up from zero
vbias_supply bias_vin 0 pwl(0 0 10u {{vdd}})
xbias bias_vin 0 vbn toula_bias

.control
save """ + " ".join(f"v(fb_code{code}) i(vcode{code})" for code in TRIM_CODES) + """
save i(vfb_hold) i(vtop_ac) i(vfb_ac) i(vmiller_out) i(vmiller_ac) i(vcout) i(vbias_supply) v(vbn)
op
""" + "".join(DIVIDER_READ.format(code=code) for code in TRIM_CODES) + """ac lin 1 100k 100k
let omega = 2 * pi * frequency
let cff = abs(imag(i(vfb_hold))) / omega
let cc = abs(imag(i(vmiller_out))) / omega
let cout = abs(imag(i(vcout))) / omega
let cdivider_top = abs(imag(i(vtop_ac))) / omega
let cdivider_fb = abs(imag(i(vfb_ac))) / omega
let cmiller_out = abs(imag(i(vmiller_ac))) / omega
echo "cff = $&cff"
echo "cc = $&cc"
echo "cout = $&cout"
echo "cdivider_top = $&cdivider_top"
echo "cdivider_fb = $&cdivider_fb"
echo "cmiller_out = $&cmiller_out"
tran 0.1u 60u
meas tran ibias avg i(vbias_supply) from=50u to=60u
meas tran vbn avg v(vbn) from=50u to=60u
let ibias_up = -ibias
echo "ibias = $&ibias_up"
echo "vbn = $&vbn"
echo "done = 1"
.endc
.end
"""

# the transistors' load step: bench/load_step.sp with the corner's header and netlist
TRANSISTOR_STEP = HEADER + """.param edge=5u
.param light=10u heavy=2m
.include {root}/bench/load_step.inc
.end
"""

# VOUT at the trim load over the eight codes, as in bench/trim_steps.sp but from code 0 at power-up
# and one code up at each step; {levels} holds the register's level sources
TRIM_STIMULUS = """.include {root}/bench/trim_register.inc
{levels}
vsupply supply 0 pwl(0 0 10u {{vdd}})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k
iload vout 0 pwl(0 0 15u 0 20u 150u)
"""

TRIM_TABLE = """let vout = v(vout)
linearize vout
""" + TABLE_SETTINGS + """wrdata {table} vout
echo "done = 1"
.endc
.end
"""

# the transistors over the trim codes
TRANSISTOR_TRIM = HEADER + """.include {root}/spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
""" + TRIM_STIMULUS + """
.control
save v(vout) v(xdut.xcore.vbn)
tran 100n {stop}
meas tran vbn avg v(xdut.xcore.vbn) from={bias_from} to={stop}
echo "vbn = $&vbn"
""" + TRIM_TABLE

# the fitted model in place of the regulator, its trim bits left to the deck
MODEL_DEVICE = """{title}
.param vdd={vdd}

.model toula_fit toula
{parameters}

ndut vin vref vout 0 trim0 trim1 trim2 toula_fit
"""

# the same at code 4, driven by the register as in the benches
MODEL_HEADER = MODEL_DEVICE + """.include {root}/bench/trim_code4.inc
"""

# the model over the trim codes
MODEL_TRIM = MODEL_DEVICE + TRIM_STIMULUS + """
.control
pre_osdi {osdi}
save v(vout)
tran 100n {stop}
""" + TRIM_TABLE

# the model's load step, with the stimulus of bench/load_step.inc
MODEL_STEP = MODEL_HEADER + """.param edge={edge}
.param light=10u heavy={heavy}

vsupply supply 0 pwl(0 0 10u {{vdd}})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k

iload vout 0 pwl(0 0 20u 0 25u {{light}} 100u {{light}} {{100u + edge}} {{heavy}} 150u {{heavy}} {{150u + edge}} {{light}})
vedge edge 0 {{edge}}

.control
pre_osdi {osdi}
save v(vout) v(edge)
tran 10n 200u
let vout = v(vout)
let edge = v(edge)
linearize vout edge
""" + TABLE_SETTINGS + """wrdata load_step.txt vout edge
echo "done = 1"
.endc
.end
"""

# the model's supply rejection at 2 mA, as in bench/supply_rejection.sp
MODEL_SUPPLY = MODEL_HEADER + """
vsupply supply 0 dc {{vdd}} ac 1
rsupply supply vin 1
vrefsrc refsrc 0 0.6
rref refsrc vref 20k
iload vout 0 2m
.nodeset v(vout)=1.2

.control
pre_osdi {osdi}
save v(vout) v(vin)
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
ac dec 20 10 10meg
let rejection = -db(v(vout) / v(vin))
""" + TABLE_SETTINGS + """wrdata supply_rejection.txt rejection
echo "done = 1"
.endc
.end
"""

# the model's output against a DC sweep of the load
MODEL_LOAD = MODEL_HEADER + """
vsupply supply 0 dc {{vdd}}
rsupply supply vin 1
vrefsrc refsrc 0 0.6
rref refsrc vref 20k
iload vout 0 dc 10u
.nodeset v(vout)=1.2

.control
pre_osdi {osdi}
save v(vout)
dc iload {light} {heavy} {increment}
let vout = v(vout)
""" + TABLE_SETTINGS + """wrdata load_regulation.txt vout
echo "done = 1"
.endc
.end
"""
