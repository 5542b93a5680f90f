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
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lR1p lab=VOUT}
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
C {devices/lab_pin.sym} 0 330 0 1 {name=lR4m lab=FB}
C {devices/lab_pin.sym} -20 300 0 0 {name=lR4b lab=VSS}
T {150k unit, 0.69 um wide for matching} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 500 300 0 0 {name=R8 L=47.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 270 0 1 {name=lR8p lab=lower3}
C {devices/lab_pin.sym} 500 330 0 1 {name=lR8m lab=VSS}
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
