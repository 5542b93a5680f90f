v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 80 60 80 {}
L 4 -60 -40 -60 80 {}
L 4 60 -40 60 80 {}
T {@symname} -45 -60 0 0 0.2 0.2 {}
T {@name} -45 85 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VOUT dir=inout}
L 4 -80 -20 -60 -20 {}
T {VOUT} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=FB dir=inout}
L 4 80 -20 60 -20 {}
T {FB} 55 -26 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=TRIM0 dir=inout}
L 4 80 20 60 20 {}
T {TRIM0} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=TRIM1 dir=inout}
L 4 80 40 60 40 {}
T {TRIM1} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=TRIM2 dir=inout}
L 4 80 60 60 60 {}
T {TRIM2} 55 54 0 1 0.15 0.15 {}
