v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by arrays.py; edit the script, not this file} -200 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=TRIM0}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=TRIM1}
C {devices/iopin.sym} -200 140 0 0 {name=p6 lab=TRIM2}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lR1p lab=top}
C {devices/lab_pin.sym} 0 30 0 1 {name=lR1m lab=upper1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lR1b lab=VSS}
T {150k unit, 0.69 um wide for matching} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 0 0 0 {name=R5 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=lR5p lab=FB}
C {devices/lab_pin.sym} 500 30 0 1 {name=lR5m lab=lower1}
C {devices/lab_pin.sym} 480 0 0 0 {name=lR5b lab=VSS}
T {same unit, interleaved with upper string} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 100 0 0 {name=R2 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=lR2p lab=upper1}
C {devices/lab_pin.sym} 0 130 0 1 {name=lR2m lab=upper2}
C {devices/lab_pin.sym} -20 100 0 0 {name=lR2b lab=VSS}
T {150k unit, 0.69 um wide for matching} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 100 0 0 {name=R6 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 70 0 1 {name=lR6p lab=lower1}
C {devices/lab_pin.sym} 500 130 0 1 {name=lR6m lab=lower2}
C {devices/lab_pin.sym} 480 100 0 0 {name=lR6b lab=VSS}
T {same unit, interleaved with upper string} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 200 0 0 {name=R3 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=lR3p lab=upper2}
C {devices/lab_pin.sym} 0 230 0 1 {name=lR3m lab=upper3}
C {devices/lab_pin.sym} -20 200 0 0 {name=lR3b lab=VSS}
T {150k unit, 0.69 um wide for matching} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 200 0 0 {name=R7 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=lR7p lab=lower2}
C {devices/lab_pin.sym} 500 230 0 1 {name=lR7m lab=lower3}
C {devices/lab_pin.sym} 480 200 0 0 {name=lR7b lab=VSS}
T {same unit, interleaved with upper string} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 300 0 0 {name=R4 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=lR4p lab=upper3}
C {devices/lab_pin.sym} 0 330 0 1 {name=lR4m lab=upper4}
C {devices/lab_pin.sym} -20 300 0 0 {name=lR4b lab=VSS}
T {150k unit, 0.69 um wide for matching} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 300 0 0 {name=R8 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 1 {name=lR8p lab=lower3}
C {devices/lab_pin.sym} 500 330 0 1 {name=lR8m lab=foot}
C {devices/lab_pin.sym} 480 300 0 0 {name=lR8b lab=VSS}
T {same unit, interleaved with upper string} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=lC1t lab=FB}
C {devices/lab_pin.sym} 1000 30 0 1 {name=lC1b lab=VOUT}
T {half of Cff, 2 pF} 980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=33 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=lC2t lab=FB}
C {devices/lab_pin.sym} 1240 30 0 1 {name=lC2b lab=VOUT}
T {half of Cff, 2 pF} 1220 60 0 0 0.2 0.2 {}
T {Cff top plate on FB, bottom plate (metal3) on VOUT} 1000 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 500 0 0 {name=R9 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 1 {name=lR9p lab=foot}
C {devices/lab_pin.sym} 500 530 0 1 {name=lR9m lab=trim2_1}
C {devices/lab_pin.sym} 480 500 0 0 {name=lR9b lab=VSS}
T {5k trim unit, xhigh_po like the strings} 560 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 600 0 0 {name=R10 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 1 {name=lR10p lab=trim2_1}
C {devices/lab_pin.sym} 500 630 0 1 {name=lR10m lab=trim2_2}
C {devices/lab_pin.sym} 480 600 0 0 {name=lR10b lab=VSS}
T {trim unit} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 700 0 0 {name=R11 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 670 0 1 {name=lR11p lab=trim2_2}
C {devices/lab_pin.sym} 500 730 0 1 {name=lR11m lab=trim2_3}
C {devices/lab_pin.sym} 480 700 0 0 {name=lR11b lab=VSS}
T {trim unit} 560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 500 800 0 0 {name=R12 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 770 0 1 {name=lR12p lab=trim2_3}
C {devices/lab_pin.sym} 500 830 0 1 {name=lR12m lab=tap2}
C {devices/lab_pin.sym} 480 800 0 0 {name=lR12b lab=VSS}
T {trim unit} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=MS4
L=0.15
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
spiceprefix=X}
C {devices/lab_pin.sym} 660 500 0 0 {name=lMS4g lab=TRIM2}
C {devices/lab_pin.sym} 700 470 0 1 {name=lMS4d lab=foot}
C {devices/lab_pin.sym} 700 530 0 1 {name=lMS4s lab=tap2}
C {devices/lab_pin.sym} 700 500 0 1 {name=lMS4b lab=VSS}
T {shorts 4 units, 0.23k at ss_hot, gate at 1.2 V} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 860 500 0 0 {name=R13 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 470 0 1 {name=lR13p lab=tap2}
C {devices/lab_pin.sym} 860 530 0 1 {name=lR13m lab=trim1_1}
C {devices/lab_pin.sym} 840 500 0 0 {name=lR13b lab=VSS}
T {5k trim unit, xhigh_po like the strings} 920 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 860 600 0 0 {name=R14 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 570 0 1 {name=lR14p lab=trim1_1}
C {devices/lab_pin.sym} 860 630 0 1 {name=lR14m lab=tap1}
C {devices/lab_pin.sym} 840 600 0 0 {name=lR14b lab=VSS}
T {trim unit} 920 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MS2
L=0.15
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
spiceprefix=X}
C {devices/lab_pin.sym} 1020 500 0 0 {name=lMS2g lab=TRIM1}
C {devices/lab_pin.sym} 1060 470 0 1 {name=lMS2d lab=tap2}
C {devices/lab_pin.sym} 1060 530 0 1 {name=lMS2s lab=tap1}
C {devices/lab_pin.sym} 1060 500 0 1 {name=lMS2b lab=VSS}
T {shorts 2 units, 0.23k at ss_hot, gate at 1.2 V} 1000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1220 500 0 0 {name=R15 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=lR15p lab=tap1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=lR15m lab=VSS}
C {devices/lab_pin.sym} 1200 500 0 0 {name=lR15b lab=VSS}
T {5k trim unit, xhigh_po like the strings} 1280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MS1
L=0.15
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
spiceprefix=X}
C {devices/lab_pin.sym} 1380 500 0 0 {name=lMS1g lab=TRIM0}
C {devices/lab_pin.sym} 1420 470 0 1 {name=lMS1d lab=tap1}
C {devices/lab_pin.sym} 1420 530 0 1 {name=lMS1s lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 1 {name=lMS1b lab=VSS}
T {shorts 1 unit, 0.23k at ss_hot, gate at 1.2 V} 1360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 500 0 0 {name=R16 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=lR16p lab=upper4}
C {devices/lab_pin.sym} 0 530 0 1 {name=lR16m lab=keep1}
C {devices/lab_pin.sym} -20 500 0 0 {name=lR16b lab=VSS}
T {always in, matches code 4's three units} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 600 0 0 {name=R17 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=lR17p lab=keep1}
C {devices/lab_pin.sym} 0 630 0 1 {name=lR17m lab=keep2}
C {devices/lab_pin.sym} -20 600 0 0 {name=lR17b lab=VSS}
T {always in, matches code 4's three units} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 700 0 0 {name=R18 L=7 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=lR18p lab=keep2}
C {devices/lab_pin.sym} 0 730 0 1 {name=lR18m lab=keep3}
C {devices/lab_pin.sym} -20 700 0 0 {name=lR18b lab=VSS}
T {always in, matches code 4's three units} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 800 0 0 {name=R19 L=9.2 model=res_xhigh_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=lR19p lab=keep3}
C {devices/lab_pin.sym} 0 830 0 1 {name=lR19m lab=FB}
C {devices/lab_pin.sym} -20 800 0 0 {name=lR19b lab=VSS}
T {centring piece, code 4 on 1.2 V at 150 uA at tt} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 500 0 0 {name=MD
L=0.15
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -380 500 0 0 {name=lMDg lab=VSS}
C {devices/lab_pin.sym} -340 530 0 1 {name=lMDd lab=top}
C {devices/lab_pin.sym} -340 470 0 1 {name=lMDs lab=VOUT}
C {devices/lab_pin.sym} -340 500 0 1 {name=lMDb lab=VOUT}
T {stands in for the code 4 switch} -400 560 0 0 0.2 0.2 {}
