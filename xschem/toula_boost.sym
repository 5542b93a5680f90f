v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
T {@symname} -45 -100 0 0 0.2 0.2 {}
T {@name} -45 85 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=VIN dir=inout}
L 4 -90 -60 -70 -60 {}
T {VIN} -65 -66 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=VSS dir=inout}
L 4 -90 60 -70 60 {}
T {VSS} -65 54 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VBN dir=inout}
L 4 -90 20 -70 20 {}
T {VBN} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=SENSE dir=inout}
L 4 -90 40 -70 40 {}
T {SENSE} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=INP dir=inout}
L 4 -90 -30 -70 -30 {}
T {INP} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=INN dir=inout}
L 4 -90 -10 -70 -10 {}
T {INN} -65 -16 0 0 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=GATE dir=inout}
L 4 90 -20 70 -20 {}
T {GATE} 65 -26 0 1 0.15 0.15 {}
B 5 87.5 37.5 92.5 42.5 {name=OTA_TAIL dir=inout}
L 4 90 40 70 40 {}
T {OTA_TAIL} 65 34 0 1 0.15 0.15 {}
