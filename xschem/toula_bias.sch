v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p3 lab=VBN}
T {pfet mirror} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3d lab=nbias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3g lab=pbias}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3s lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3b lab=VIN}
T {lvt, VSG 0.67 V at ss_cold;
gm/ID 13 for mirror matching} -20 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M4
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l4d lab=pbias}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l4g lab=pbias}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l4s lab=VIN}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4b lab=VIN}
T {diode of the mirror, L 4u for r_o} 180 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l5d lab=VBN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5g lab=pbias}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5s lab=VIN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l5b lab=VIN}
T {1:1 copy into the VBN diode} 380 -250 0 0 0.2 0.2 {}
T {start-up} 580 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M7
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l7d lab=start}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l7g lab=pbias}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l7s lab=VIN}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l7b lab=VIN}
T {mirror unit; lifts start to VIN,
then sits in triode at zero current} 580 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M9
L=1
W=0.42
nf=1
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
C {devices/lab_pin.sym} 820 -270 0 1 {name=l9d lab=nbias}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l9g lab=start}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l9s lab=VIN}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l9b lab=VIN}
T {injector; standard Vt and minimum
width keep its off leakage in fA} 780 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M8
L=1
W=0.42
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l8d lab=start}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l8g lab=VSS}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l8s lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l8b lab=VSS}
T {held off; its leakage is the
DC pull-down of start} 980 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=lc1t lab=start}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=lc1b lab=VSS}
T {0.2 pF, keeps start low
through the supply ramp} 1180 -50 0 0 0.2 0.2 {}
T {beta multiplier, K = 4} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1d lab=nbias}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1g lab=nbias}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1s lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1b lab=VSS}
T {unit 4/2, gm/ID 23;
same unit as the VBN diode} -20 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2A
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l2ad lab=pbias}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2ag lab=nbias}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l2as lab=degen}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l2ab lab=VSS}
T {four units, weak inversion gm/ID 24} 180 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M2B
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l2bd lab=pbias}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l2bg lab=nbias}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l2bs lab=degen}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l2bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M2C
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
C {devices/lab_pin.sym} 620 -130 0 1 {name=l2cd lab=pbias}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l2cg lab=nbias}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l2cs lab=degen}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l2cb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M2D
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
C {devices/lab_pin.sym} 820 -130 0 1 {name=l2dd lab=pbias}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l2dg lab=nbias}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l2ds lab=degen}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l2db lab=VSS}
T {degeneration, 8 x 55/0.69, about 210k for 250 nA} -20 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=lr1p lab=degen}
C {devices/lab_pin.sym} 0 180 0 1 {name=lr1m lab=tap1}
C {devices/lab_pin.sym} -20 150 0 0 {name=lr1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R2 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 120 0 1 {name=lr2p lab=tap1}
C {devices/lab_pin.sym} 200 180 0 1 {name=lr2m lab=tap2}
C {devices/lab_pin.sym} 180 150 0 0 {name=lr2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=R3 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 120 0 1 {name=lr3p lab=tap2}
C {devices/lab_pin.sym} 400 180 0 1 {name=lr3m lab=tap3}
C {devices/lab_pin.sym} 380 150 0 0 {name=lr3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R4 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 120 0 1 {name=lr4p lab=tap3}
C {devices/lab_pin.sym} 600 180 0 1 {name=lr4m lab=tap4}
C {devices/lab_pin.sym} 580 150 0 0 {name=lr4b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 150 0 0 {name=R5 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 120 0 1 {name=lr5p lab=tap4}
C {devices/lab_pin.sym} 800 180 0 1 {name=lr5m lab=tap5}
C {devices/lab_pin.sym} 780 150 0 0 {name=lr5b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=R6 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 120 0 1 {name=lr6p lab=tap5}
C {devices/lab_pin.sym} 1000 180 0 1 {name=lr6m lab=tap6}
C {devices/lab_pin.sym} 980 150 0 0 {name=lr6b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=R7 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 120 0 1 {name=lr7p lab=tap6}
C {devices/lab_pin.sym} 1200 180 0 1 {name=lr7m lab=tap7}
C {devices/lab_pin.sym} 1180 150 0 0 {name=lr7b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 150 0 0 {name=R8 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=lr8p lab=tap7}
C {devices/lab_pin.sym} 1400 180 0 1 {name=lr8m lab=VSS}
C {devices/lab_pin.sym} 1380 150 0 0 {name=lr8b lab=VSS}
T {VBN diode, five units of 4/2} -20 280 0 0 0.3 0.3 {}
T {gm/ID 24 at 250 nA keeps the tail
copy saturated below 0.1 V} -20 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M6A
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
C {devices/lab_pin.sym} 20 320 0 1 {name=l6ad lab=VBN}
C {devices/lab_pin.sym} -20 350 0 0 {name=l6ag lab=VBN}
C {devices/lab_pin.sym} 20 380 0 1 {name=l6as lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l6ab lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M6B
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
C {devices/lab_pin.sym} 220 320 0 1 {name=l6bd lab=VBN}
C {devices/lab_pin.sym} 180 350 0 0 {name=l6bg lab=VBN}
C {devices/lab_pin.sym} 220 380 0 1 {name=l6bs lab=VSS}
C {devices/lab_pin.sym} 220 350 0 1 {name=l6bb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=M6C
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
C {devices/lab_pin.sym} 420 320 0 1 {name=l6cd lab=VBN}
C {devices/lab_pin.sym} 380 350 0 0 {name=l6cg lab=VBN}
C {devices/lab_pin.sym} 420 380 0 1 {name=l6cs lab=VSS}
C {devices/lab_pin.sym} 420 350 0 1 {name=l6cb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M6D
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
C {devices/lab_pin.sym} 620 320 0 1 {name=l6dd lab=VBN}
C {devices/lab_pin.sym} 580 350 0 0 {name=l6dg lab=VBN}
C {devices/lab_pin.sym} 620 380 0 1 {name=l6ds lab=VSS}
C {devices/lab_pin.sym} 620 350 0 1 {name=l6db lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=M6E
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
C {devices/lab_pin.sym} 820 320 0 1 {name=l6ed lab=VBN}
C {devices/lab_pin.sym} 780 350 0 0 {name=l6eg lab=VBN}
C {devices/lab_pin.sym} 820 380 0 1 {name=l6es lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=l6eb lab=VSS}
