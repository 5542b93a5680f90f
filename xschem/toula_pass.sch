v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by arrays.py; edit the script, not this file} -200 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=ISENSE}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=GATE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1s lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b lab=VIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 0 0 0 {name=lM2g lab=GATE}
C {devices/lab_pin.sym} 380 -30 0 1 {name=lM2s lab=VIN}
C {devices/lab_pin.sym} 380 0 0 1 {name=lM2b lab=VIN}
C {devices/lab_pin.sym} 380 30 0 1 {name=lM2d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} 320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 0 0 0 {name=lM3g lab=GATE}
C {devices/lab_pin.sym} 740 -30 0 1 {name=lM3s lab=VIN}
C {devices/lab_pin.sym} 740 0 0 1 {name=lM3b lab=VIN}
C {devices/lab_pin.sym} 740 30 0 1 {name=lM3d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 0 0 0 {name=lM4g lab=GATE}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=lM4s lab=VIN}
C {devices/lab_pin.sym} 1100 0 0 1 {name=lM4b lab=VIN}
C {devices/lab_pin.sym} 1100 30 0 1 {name=lM4d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 0 0 0 {name=lM5g lab=GATE}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=lM5s lab=VIN}
C {devices/lab_pin.sym} 1460 0 0 1 {name=lM5b lab=VIN}
C {devices/lab_pin.sym} 1460 30 0 1 {name=lM5d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lM6g lab=GATE}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lM6s lab=VIN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lM6b lab=VIN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lM6d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M7
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 0 0 0 {name=lM7g lab=GATE}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=lM7s lab=VIN}
C {devices/lab_pin.sym} 2180 0 0 1 {name=lM7b lab=VIN}
C {devices/lab_pin.sym} 2180 30 0 1 {name=lM7d lab=VOUT}
T {2 mA / 7 at VSG 1.08 V, ss_cold} 2120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M8
L=0.2
W=128
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 0 0 0 {name=lM8g lab=GATE}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=lM8s lab=VIN}
C {devices/lab_pin.sym} 2540 0 0 1 {name=lM8b lab=VIN}
C {devices/lab_pin.sym} 2540 30 0 1 {name=lM8d lab=ISENSE}
T {replica, one unit in eight} 2480 60 0 0 0.2 0.2 {}
T {L 0.2: 75 nA at VSG 0.15 V at ff_hot, where L 0.18 lets 0.52 uA through} 0 110 0 0 0.2 0.2 {}
