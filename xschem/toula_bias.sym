v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -45 -60 0 0 0.2 0.2 {}
T {@name} -45 45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VIN dir=inout}
L 4 -80 -20 -60 -20 {}
T {VIN} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=inout}
L 4 80 0 60 0 {}
T {VBN} 55 -6 0 1 0.15 0.15 {}
