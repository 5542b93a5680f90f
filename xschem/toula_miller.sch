v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by arrays.py; edit the script, not this file} -200 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=GATE}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lC1t lab=GATE}
C {devices/lab_pin.sym} 0 30 0 1 {name=lC1b lab=VOUT}
T {1.6 pF, seventh of Cc} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=lC2t lab=GATE}
C {devices/lab_pin.sym} 240 30 0 1 {name=lC2b lab=VOUT}
T {1.6 pF, seventh of Cc} 220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=lC3t lab=GATE}
C {devices/lab_pin.sym} 480 30 0 1 {name=lC3b lab=VOUT}
T {1.6 pF, seventh of Cc} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=lC4t lab=GATE}
C {devices/lab_pin.sym} 720 30 0 1 {name=lC4b lab=VOUT}
T {1.6 pF, seventh of Cc} 700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=lC5t lab=GATE}
C {devices/lab_pin.sym} 960 30 0 1 {name=lC5b lab=VOUT}
T {1.6 pF, seventh of Cc} 940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=lC6t lab=GATE}
C {devices/lab_pin.sym} 1200 30 0 1 {name=lC6b lab=VOUT}
T {1.6 pF, seventh of Cc} 1180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=lC7t lab=GATE}
C {devices/lab_pin.sym} 1440 30 0 1 {name=lC7b lab=VOUT}
T {1.6 pF, seventh of Cc} 1420 60 0 0 0.2 0.2 {}
T {Bottom plate on VOUT keeps its substrate load off GATE} 0 110 0 0 0.2 0.2 {}
