v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -360 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -320 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=ISENSE}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=INP}
C {devices/iopin.sym} -300 -160 0 0 {name=p6 lab=INN}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=GATE}
C {devices/iopin.sym} -300 -80 0 0 {name=p8 lab=SENSE}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=TAIL}
T {mirror load} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
L=4
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3g lab=mirror}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3s lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3b lab=VIN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3d lab=mirror}
T {L 4u for r_o, 48u wide for gm/ID 16 to 17: keeps the replica-tail loop under one} -40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M4
L=4
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l4g lab=mirror}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l4s lab=VIN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4b lab=VIN}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l4d lab=GATE}
T {matches M3, VSD 0.45 to 1.0 V} 360 -240 0 0 0.2 0.2 {}
T {input pair} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=4
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1g lab=INP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1d lab=mirror}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1b lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1s lab=TAIL}
T {gm/ID 23 at 0.9 uA, L 4u for gm*r_o 190} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=4
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2g lab=INN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l2d lab=GATE}
C {devices/lab_pin.sym} 420 0 0 1 {name=l2b lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l2s lab=TAIL}
T {matches M1, lvt for 0.15 V tail headroom} 360 60 0 0 0.2 0.2 {}
T {tail} -40 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 300 0 0 {name=l5g lab=VBN}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5d lab=TAIL}
C {devices/lab_pin.sym} 20 300 0 1 {name=l5b lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l5s lab=VSS}
T {fixed 0.22 uA: a slow loop at no load, which leaves room for 50 pF more at VOUT} -40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6
L=2
W=112
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6g lab=SENSE}
C {devices/lab_pin.sym} 420 270 0 1 {name=l6d lab=TAIL}
C {devices/lab_pin.sym} 420 300 0 1 {name=l6b lab=VSS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l6s lab=VSS}
T {7:4 ISENSE copy, 1.6 uA at tt once the clamp holds; the steered part comes in on TAIL} 360 360 0 0 0.2 0.2 {}
T {ISENSE clamp} 760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M8
L=4
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8g lab=clamp}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l8d lab=ISENSE}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8b lab=VSS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l8s lab=SENSE}
T {16 x M9, limits ISENSE to about 1 uA, reached by 5 uA of load} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7
L=2
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 300 0 0 {name=l7g lab=SENSE}
C {devices/lab_pin.sym} 820 270 0 1 {name=l7d lab=SENSE}
C {devices/lab_pin.sym} 820 300 0 1 {name=l7b lab=VSS}
C {devices/lab_pin.sym} 820 330 0 1 {name=l7s lab=VSS}
T {ISENSE diode, 16 x M10, 4u fingers} 760 360 0 0 0.2 0.2 {}
T {clamp reference} 1160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M12
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l12g lab=pbias}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l12s lab=VIN}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l12b lab=VIN}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l12d lab=pbias}
T {lvt keeps VC headroom at ss_cold} 1160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M13
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l13g lab=pbias}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l13s lab=VIN}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l13b lab=VIN}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l13d lab=clamp}
T {1:1, feeds the stack} 1560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M11
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l11g lab=VBN}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l11d lab=pbias}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l11b lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l11s lab=VSS}
T {60 nA from VBN sets the clamp level} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M9
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l9g lab=clamp}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l9d lab=clamp}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l9b lab=VSS}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l9s lab=stack}
T {one M8 finger, L 4u against DIBL} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M10
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10g lab=stack}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l10d lab=stack}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l10b lab=VSS}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l10s lab=VSS}
T {one M7 finger} 1560 360 0 0 0.2 0.2 {}
