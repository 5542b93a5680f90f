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
W=8
nf=2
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
T {always in the comparator, 0.12 uA at tt, keeps its nodes defined at heavy load} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MTS
L=2
W=120
nf=30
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
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MTD
L=2
W=8
nf=2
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
C {devices/lab_pin.sym} 780 500 0 0 {name=lmtdg lab=SENSE}
C {devices/lab_pin.sym} 820 470 0 1 {name=lmtdd lab=shed}
C {devices/lab_pin.sym} 820 530 0 1 {name=lmtds lab=VSS}
C {devices/lab_pin.sym} 820 500 0 1 {name=lmtdb lab=VSS}
T {shed above the detector's load, for ground current at ff_hot} 760 560 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 380 700 0 0 {name=lmscg lab=LIGHT}
C {devices/lab_pin.sym} 420 670 0 1 {name=lmscd lab=tail}
C {devices/lab_pin.sym} 420 730 0 1 {name=lmscs lab=steer}
C {devices/lab_pin.sym} 420 700 0 1 {name=lmscb lab=VSS}
T {switches: VGS 1.4 V at ss_cold, 1.2 mV at 1.8 uA} 360 760 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 780 700 0 0 {name=lmsog lab=HEAVY}
C {devices/lab_pin.sym} 820 670 0 1 {name=lmsod lab=OTA_TAIL}
C {devices/lab_pin.sym} 820 730 0 1 {name=lmsos lab=steer}
C {devices/lab_pin.sym} 820 700 0 1 {name=lmsob lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MSD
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
C {devices/lab_pin.sym} 1180 700 0 0 {name=lmsdg lab=LIGHT}
C {devices/lab_pin.sym} 1220 670 0 1 {name=lmsdd lab=tail}
C {devices/lab_pin.sym} 1220 730 0 1 {name=lmsds lab=shed}
C {devices/lab_pin.sym} 1220 700 0 1 {name=lmsdb lab=VSS}
T {open at heavy load: its fingers' drain falls to VSS} 1160 760 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 4020 230 0 1 {name=lmpds lab=enable}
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
T {load detector} 1960 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MRD
L=0.5
W=0.84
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
T {replica in the L 0.5 bin, whose higher threshold puts the turn-over near 300 uA of load at tt} 1960 560 0 0 0.2 0.2 {}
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
T {45 nA at tt: the threshold, and the detector's whole cost at heavy load} 1960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MIP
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
C {devices/lab_pin.sym} 2380 500 0 0 {name=lmipg lab=HEAVY}
C {devices/lab_pin.sym} 2420 470 0 1 {name=lmips lab=VIN}
C {devices/lab_pin.sym} 2420 530 0 1 {name=lmipd lab=LIGHT}
C {devices/lab_pin.sym} 2420 500 0 1 {name=lmipb lab=VIN}
T {inverter, starved by its 5 nA sink (tt) while HEAVY crosses} 2360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MIN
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
C {devices/lab_pin.sym} 2380 700 0 0 {name=lming lab=VBN}
C {devices/lab_pin.sym} 2420 670 0 1 {name=lmind lab=LIGHT}
C {devices/lab_pin.sym} 2420 730 0 1 {name=lmins lab=VSS}
C {devices/lab_pin.sym} 2420 700 0 1 {name=lminb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MCD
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
C {devices/lab_pin.sym} 1980 900 0 0 {name=lmcdg lab=HEAVY}
C {devices/lab_pin.sym} 2020 870 0 1 {name=lmcdd lab=VSS}
C {devices/lab_pin.sym} 2020 930 0 1 {name=lmcds lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 1 {name=lmcdb lab=VSS}
T {0.2 pF: HEAVY rises microseconds after the load passes the threshold, well after the dip's bottom} 1960 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MPS
L=0.15
W=16
nf=2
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
C {devices/lab_pin.sym} 4380 300 0 0 {name=lmpsg lab=LIGHT}
C {devices/lab_pin.sym} 4420 270 0 1 {name=lmpsd lab=enable}
C {devices/lab_pin.sym} 4420 330 0 1 {name=lmpss lab=limit}
C {devices/lab_pin.sym} 4420 300 0 1 {name=lmpsb lab=VSS}
T {opens the pull-down at heavy load, where the comparator's small tail lets Z rest high; 56 Ohm at tt and 75 Ohm at ss_hot, under 1 mV at 10 uA} 4360 360 0 0 0.2 0.2 {}
