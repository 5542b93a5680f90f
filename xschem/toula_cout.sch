v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by arrays.py; edit the script, not this file} -200 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lC1t lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 1 {name=lC1b lab=VSS}
T {largest MIM, 1.82 pF} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=lC2t lab=VOUT}
C {devices/lab_pin.sym} 260 30 0 1 {name=lC2b lab=VSS}
T {largest MIM, 1.82 pF} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=lC3t lab=VOUT}
C {devices/lab_pin.sym} 520 30 0 1 {name=lC3b lab=VSS}
T {largest MIM, 1.82 pF} 500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=lC4t lab=VOUT}
C {devices/lab_pin.sym} 780 30 0 1 {name=lC4b lab=VSS}
T {largest MIM, 1.82 pF} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=lC5t lab=VOUT}
C {devices/lab_pin.sym} 1040 30 0 1 {name=lC5b lab=VSS}
T {largest MIM, 1.82 pF} 1020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=lC6t lab=VOUT}
C {devices/lab_pin.sym} 1300 30 0 1 {name=lC6b lab=VSS}
T {largest MIM, 1.82 pF} 1280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=lC7t lab=VOUT}
C {devices/lab_pin.sym} 1560 30 0 1 {name=lC7b lab=VSS}
T {largest MIM, 1.82 pF} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 1 {name=lC8t lab=VOUT}
C {devices/lab_pin.sym} 0 190 0 1 {name=lC8b lab=VSS}
T {largest MIM, 1.82 pF} -20 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 160 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 1 {name=lC9t lab=VOUT}
C {devices/lab_pin.sym} 260 190 0 1 {name=lC9b lab=VSS}
T {largest MIM, 1.82 pF} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 160 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=lC10t lab=VOUT}
C {devices/lab_pin.sym} 520 190 0 1 {name=lC10b lab=VSS}
T {largest MIM, 1.82 pF} 500 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 160 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 130 0 1 {name=lC11t lab=VOUT}
C {devices/lab_pin.sym} 780 190 0 1 {name=lC11b lab=VSS}
T {largest MIM, 1.82 pF} 760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 160 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 130 0 1 {name=lC12t lab=VOUT}
C {devices/lab_pin.sym} 1040 190 0 1 {name=lC12b lab=VSS}
T {largest MIM, 1.82 pF} 1020 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 160 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 130 0 1 {name=lC13t lab=VOUT}
C {devices/lab_pin.sym} 1300 190 0 1 {name=lC13b lab=VSS}
T {largest MIM, 1.82 pF} 1280 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 160 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 130 0 1 {name=lC14t lab=VOUT}
C {devices/lab_pin.sym} 1560 190 0 1 {name=lC14b lab=VSS}
T {largest MIM, 1.82 pF} 1540 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=lC15t lab=VOUT}
C {devices/lab_pin.sym} 0 350 0 1 {name=lC15b lab=VSS}
T {largest MIM, 1.82 pF} -20 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 320 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 1 {name=lC16t lab=VOUT}
C {devices/lab_pin.sym} 260 350 0 1 {name=lC16b lab=VSS}
T {largest MIM, 1.82 pF} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=lC17t lab=VOUT}
C {devices/lab_pin.sym} 520 350 0 1 {name=lC17b lab=VSS}
T {largest MIM, 1.82 pF} 500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 320 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 290 0 1 {name=lC18t lab=VOUT}
C {devices/lab_pin.sym} 780 350 0 1 {name=lC18b lab=VSS}
T {largest MIM, 1.82 pF} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=lC19t lab=VOUT}
C {devices/lab_pin.sym} 1040 350 0 1 {name=lC19b lab=VSS}
T {largest MIM, 1.82 pF} 1020 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 320 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 1 {name=lC20t lab=VOUT}
C {devices/lab_pin.sym} 1300 350 0 1 {name=lC20b lab=VSS}
T {largest MIM, 1.82 pF} 1280 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 320 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 290 0 1 {name=lC21t lab=VOUT}
C {devices/lab_pin.sym} 1560 350 0 1 {name=lC21b lab=VSS}
T {largest MIM, 1.82 pF} 1540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=lC22t lab=VOUT}
C {devices/lab_pin.sym} 0 510 0 1 {name=lC22b lab=VSS}
T {largest MIM, 1.82 pF} -20 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 480 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 1 {name=lC23t lab=VOUT}
C {devices/lab_pin.sym} 260 510 0 1 {name=lC23b lab=VSS}
T {largest MIM, 1.82 pF} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=lC24t lab=VOUT}
C {devices/lab_pin.sym} 520 510 0 1 {name=lC24b lab=VSS}
T {largest MIM, 1.82 pF} 500 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 480 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 1 {name=lC25t lab=VOUT}
C {devices/lab_pin.sym} 780 510 0 1 {name=lC25b lab=VSS}
T {largest MIM, 1.82 pF} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 480 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 450 0 1 {name=lC26t lab=VOUT}
C {devices/lab_pin.sym} 1040 510 0 1 {name=lC26b lab=VSS}
T {largest MIM, 1.82 pF} 1020 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 480 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 450 0 1 {name=lC27t lab=VOUT}
C {devices/lab_pin.sym} 1300 510 0 1 {name=lC27b lab=VSS}
T {largest MIM, 1.82 pF} 1280 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 480 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 450 0 1 {name=lC28t lab=VOUT}
C {devices/lab_pin.sym} 1560 510 0 1 {name=lC28b lab=VSS}
T {largest MIM, 1.82 pF} 1540 540 0 0 0.2 0.2 {}
T {28 units of 30 x 30 um, the kit's largest MIM: 50.9 pF} 0 620 0 0 0.2 0.2 {}
