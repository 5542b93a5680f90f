v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -360 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -320 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=SENSE}
C {devices/iopin.sym} -300 -200 0 0 {name=p5 lab=INP}
C {devices/iopin.sym} -300 -160 0 0 {name=p6 lab=INN}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=GATE}
C {devices/iopin.sym} -300 -80 0 0 {name=p8 lab=OTA_TAIL}
T {tail: 34 fingers on SENSE, 2 uA at tt once the ISENSE clamp holds} -40 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MTF
L=2
W=48
nf=12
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
C {devices/lab_pin.sym} -20 500 0 0 {name=lmtfg lab=SENSE}
C {devices/lab_pin.sym} 20 470 0 1 {name=lmtfd lab=tail}
C {devices/lab_pin.sym} 20 530 0 1 {name=lmtfs lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=lmtfb lab=VSS}
T {12 of 34 fingers stay at heavy load: the armed pull-down still trips, and rests under 50 nA at ff_hot} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MTS
L=2
W=88
nf=22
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
C {devices/lab_pin.sym} 380 500 0 0 {name=lmtsg lab=SENSE}
C {devices/lab_pin.sym} 420 470 0 1 {name=lmtsd lab=steer}
C {devices/lab_pin.sym} 420 530 0 1 {name=lmtss lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=lmtsb lab=VSS}
T {steered: comparator below the detector's load, OTA tail above it} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MSC
L=0.5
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
C {devices/lab_pin.sym} 380 700 0 0 {name=lmscg lab=KEEP}
C {devices/lab_pin.sym} 420 670 0 1 {name=lmscd lab=tail}
C {devices/lab_pin.sym} 420 730 0 1 {name=lmscs lab=steer}
C {devices/lab_pin.sym} 420 700 0 1 {name=lmscb lab=VSS}
T {switches: KEEP hands the steered fingers over slowly, ARM_OTA takes them up slowly} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MSO
L=0.5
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
C {devices/lab_pin.sym} 780 700 0 0 {name=lmsog lab=ARM_OTA}
C {devices/lab_pin.sym} 820 670 0 1 {name=lmsod lab=OTA_TAIL}
C {devices/lab_pin.sym} 820 730 0 1 {name=lmsos lab=steer}
C {devices/lab_pin.sym} 820 700 0 1 {name=lmsob lab=VSS}
T {pair, 3:2 in equal units} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MA1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=lma1g lab=INP}
C {devices/lab_pin.sym} 20 170 0 1 {name=lma1d lab=Z}
C {devices/lab_pin.sym} 20 230 0 1 {name=lma1s lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=lma1b lab=VSS}
T {FB unit, 8 um2: trip spread 2 mV sigma} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MA2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 200 0 0 {name=lma2g lab=INP}
C {devices/lab_pin.sym} 420 170 0 1 {name=lma2d lab=Z}
C {devices/lab_pin.sym} 420 230 0 1 {name=lma2s lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=lma2b lab=VSS}
T {FB unit, 8 um2: trip spread 2 mV sigma} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MA3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 200 0 0 {name=lma3g lab=INP}
C {devices/lab_pin.sym} 820 170 0 1 {name=lma3d lab=Z}
C {devices/lab_pin.sym} 820 230 0 1 {name=lma3s lab=tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=lma3b lab=VSS}
T {FB unit, 8 um2: trip spread 2 mV sigma} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MB1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 200 0 0 {name=lmb1g lab=INN}
C {devices/lab_pin.sym} 2020 170 0 1 {name=lmb1d lab=mirror}
C {devices/lab_pin.sym} 2020 230 0 1 {name=lmb1s lab=tail}
C {devices/lab_pin.sym} 2020 200 0 1 {name=lmb1b lab=VSS}
T {VREF unit: trips n*UT*ln(3/2) below VREF} 1960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MB2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 200 0 0 {name=lmb2g lab=INN}
C {devices/lab_pin.sym} 2420 170 0 1 {name=lmb2d lab=mirror}
C {devices/lab_pin.sym} 2420 230 0 1 {name=lmb2s lab=tail}
C {devices/lab_pin.sym} 2420 200 0 1 {name=lmb2b lab=VSS}
T {VREF unit: trips n*UT*ln(3/2) below VREF} 2360 260 0 0 0.2 0.2 {}
T {mirror} -40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lmp1g lab=mirror}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lmp1s lab=VIN}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=lmp1d lab=mirror}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=lmp1b lab=VIN}
T {diode, L 4u against DIBL at ff_hot} 1160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MP2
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
C {devices/lab_pin.sym} 780 -100 0 0 {name=lmp2g lab=mirror}
C {devices/lab_pin.sym} 820 -130 0 1 {name=lmp2s lab=VIN}
C {devices/lab_pin.sym} 820 -70 0 1 {name=lmp2d lab=Z}
C {devices/lab_pin.sym} 820 -100 0 1 {name=lmp2b lab=VIN}
T {1:1 into Z} 760 -40 0 0 0.2 0.2 {}
T {Z load and pull-down} 3500 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MBL
L=2
W=2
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
C {devices/lab_pin.sym} 3580 300 0 0 {name=lmblg lab=VBN}
C {devices/lab_pin.sym} 3620 270 0 1 {name=lmbld lab=Z}
C {devices/lab_pin.sym} 3620 330 0 1 {name=lmbls lab=VSS}
C {devices/lab_pin.sym} 3620 300 0 1 {name=lmblb lab=VSS}
T {bleed, 26 nA from VBN: Z stays low until the pair is well past its trip} 3560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 -100 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -130 0 1 {name=lr1p lab=Z}
C {devices/lab_pin.sym} 3600 -70 0 1 {name=lr1m lab=zd}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=lr1b lab=VSS}
T {56k at tt: Z = VGS + I*R, so the pull-down grows faster than linearly} 3560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MZ
L=0.35
W=0.7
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
C {devices/lab_pin.sym} 3580 200 0 0 {name=lmzg lab=zd}
C {devices/lab_pin.sym} 3620 170 0 1 {name=lmzd lab=zd}
C {devices/lab_pin.sym} 3620 230 0 1 {name=lmzs lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=lmzb lab=VSS}
T {diode, 1:11 with the pull-down} 3560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MPD
L=0.35
W=8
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
C {devices/lab_pin.sym} 3980 200 0 0 {name=lmpdg lab=Z}
C {devices/lab_pin.sym} 4020 170 0 1 {name=lmpdd lab=GATE}
C {devices/lab_pin.sym} 4020 230 0 1 {name=lmpds lab=limit}
C {devices/lab_pin.sym} 4020 200 0 1 {name=lmpdb lab=VSS}
T {regular Vt: 17 nA at rest at ff_hot with no load, 5 nA at 10 uA} 3960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 500 0 0 {name=MLIM
L=0.5
W=160
nf=40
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
C {devices/lab_pin.sym} 3980 500 0 0 {name=lmlimg lab=VBN}
C {devices/lab_pin.sym} 4020 470 0 1 {name=lmlimd lab=limit}
C {devices/lab_pin.sym} 4020 530 0 1 {name=lmlims lab=VSS}
C {devices/lab_pin.sym} 4020 500 0 1 {name=lmlimb lab=VSS}
T {VBN copy bounds the pull-down: 9 uA at 50 mV of dip at ss_hot, 12 uA at tt} 3960 560 0 0 0.2 0.2 {}
T {load detector, a current comparator with hysteresis} 1960 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MRD
L=0.5
W=2.2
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
C {devices/lab_pin.sym} 1980 500 0 0 {name=lmrdg lab=GATE}
C {devices/lab_pin.sym} 2020 470 0 1 {name=lmrds lab=VIN}
C {devices/lab_pin.sym} 2020 530 0 1 {name=lmrdd lab=HEAVY}
C {devices/lab_pin.sym} 2020 500 0 1 {name=lmrdb lab=VIN}
T {replica in the L 0.5 bin: 2.2 um wide, so it reaches the 90 nA turn-on threshold near 390 uA of load at tt} 1960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MRS
L=2
W=3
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
C {devices/lab_pin.sym} 1980 700 0 0 {name=lmrsg lab=VBN}
C {devices/lab_pin.sym} 2020 670 0 1 {name=lmrsd lab=HEAVY}
C {devices/lab_pin.sym} 2020 730 0 1 {name=lmrss lab=VSS}
C {devices/lab_pin.sym} 2020 700 0 1 {name=lmrsb lab=VSS}
T {45 nA at tt: the replica current below which the detector returns to light load} 1960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MRH
L=2
W=3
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=lmrhg lab=VBN}
C {devices/lab_pin.sym} 2020 870 0 1 {name=lmrhd lab=hyst}
C {devices/lab_pin.sym} 2020 930 0 1 {name=lmrhs lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 1 {name=lmrhb lab=VSS}
T {a second 45 nA while light, so turning heavy takes twice the replica current} 1960 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MHS
L=0.5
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
C {devices/lab_pin.sym} 1980 1100 0 0 {name=lmhsg lab=LIGHT}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=lmhsd lab=HEAVY}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=lmhss lab=hyst}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=lmhsb lab=VSS}
T {hysteresis switch} 1960 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MIP
L=4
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
C {devices/lab_pin.sym} 2380 500 0 0 {name=lmipg lab=HEAVY}
C {devices/lab_pin.sym} 2420 470 0 1 {name=lmips lab=VIN}
C {devices/lab_pin.sym} 2420 530 0 1 {name=lmipd lab=LIGHT}
C {devices/lab_pin.sym} 2420 500 0 1 {name=lmipb lab=VIN}
T {weak pull-up: LIGHT trips with HEAVY near 0.5 V, where the replica is still saturated} 2360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MIN
L=0.5
W=2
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
C {devices/lab_pin.sym} 2380 700 0 0 {name=lming lab=HEAVY}
C {devices/lab_pin.sym} 2420 670 0 1 {name=lmind lab=LIGHT}
C {devices/lab_pin.sym} 2420 730 0 1 {name=lmins lab=VSS}
C {devices/lab_pin.sym} 2420 700 0 1 {name=lminb lab=VSS}
T {strong pull-down} 2360 760 0 0 0.2 0.2 {}
T {slow hand-over of the steered fingers, quick return to the comparator} 2760 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MKF
L=0.5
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
C {devices/lab_pin.sym} 2780 500 0 0 {name=lmkfg lab=LIGHT}
C {devices/lab_pin.sym} 2820 470 0 1 {name=lmkfd lab=VIN}
C {devices/lab_pin.sym} 2820 530 0 1 {name=lmkfs lab=KEEP}
C {devices/lab_pin.sym} 2820 500 0 1 {name=lmkfb lab=VSS}
T {follower: KEEP rises with LIGHT within nanoseconds when the detector arms} 2760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MKS
L=4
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
C {devices/lab_pin.sym} 2780 700 0 0 {name=lmksg lab=VBN}
C {devices/lab_pin.sym} 2820 670 0 1 {name=lmksd lab=KEEP}
C {devices/lab_pin.sym} 2820 730 0 1 {name=lmkss lab=VSS}
C {devices/lab_pin.sym} 2820 700 0 1 {name=lmksb lab=VSS}
T {5 nA at tt: KEEP falls for tens of microseconds once LIGHT is low} 2760 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MCK
L=5
W=5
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
C {devices/lab_pin.sym} 2780 900 0 0 {name=lmckg lab=KEEP}
C {devices/lab_pin.sym} 2820 870 0 1 {name=lmckd lab=VSS}
C {devices/lab_pin.sym} 2820 930 0 1 {name=lmcks lab=VSS}
C {devices/lab_pin.sym} 2820 900 0 1 {name=lmckb lab=VSS}
T {0.2 pF on KEEP} 2760 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=MBN
L=4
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
C {devices/lab_pin.sym} 3180 500 0 0 {name=lmbng lab=VBN}
C {devices/lab_pin.sym} 3220 470 0 1 {name=lmbnd lab=PB}
C {devices/lab_pin.sym} 3220 530 0 1 {name=lmbns lab=VSS}
C {devices/lab_pin.sym} 3220 500 0 1 {name=lmbnb lab=VSS}
T {5 nA at tt into the diode below} 3160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 700 0 0 {name=MBP
L=4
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
C {devices/lab_pin.sym} 3180 700 0 0 {name=lmbpg lab=PB}
C {devices/lab_pin.sym} 3220 670 0 1 {name=lmbps lab=VIN}
C {devices/lab_pin.sym} 3220 730 0 1 {name=lmbpd lab=PB}
C {devices/lab_pin.sym} 3220 700 0 1 {name=lmbpb lab=VIN}
T {diode for the ARM_OTA charge} 3160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MJC
L=4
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
C {devices/lab_pin.sym} 3180 900 0 0 {name=lmjcg lab=PB}
C {devices/lab_pin.sym} 3220 870 0 1 {name=lmjcs lab=VIN}
C {devices/lab_pin.sym} 3220 930 0 1 {name=lmjcd lab=charge}
C {devices/lab_pin.sym} 3220 900 0 1 {name=lmjcb lab=VIN}
T {5 nA at tt: ARM_OTA rises over tens of microseconds, so the OTA's tail grows without a step} 3160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1100 0 0 {name=MJP
L=0.5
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
C {devices/lab_pin.sym} 3180 1100 0 0 {name=lmjpg lab=LIGHT}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=lmjps lab=charge}
C {devices/lab_pin.sym} 3220 1130 0 1 {name=lmjpd lab=ARM_OTA}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=lmjpb lab=VIN}
T {charge switch} 3160 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1300 0 0 {name=MJN
L=0.5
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
C {devices/lab_pin.sym} 3180 1300 0 0 {name=lmjng lab=LIGHT}
C {devices/lab_pin.sym} 3220 1270 0 1 {name=lmjnd lab=ARM_OTA}
C {devices/lab_pin.sym} 3220 1330 0 1 {name=lmjns lab=VSS}
C {devices/lab_pin.sym} 3220 1300 0 1 {name=lmjnb lab=VSS}
T {drops ARM_OTA at once when the detector arms} 3160 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=MCA
L=5
W=5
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
C {devices/lab_pin.sym} 2780 1100 0 0 {name=lmcag lab=ARM_OTA}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=lmcad lab=VSS}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=lmcas lab=VSS}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=lmcab lab=VSS}
T {0.2 pF on ARM_OTA} 2760 1160 0 0 0.2 0.2 {}
