v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=COL dir=inout}
L 4 -100 0 -80 0 {}
T {COL} -75 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TX dir=inout}
L 4 -100 20 -80 20 {}
T {TX} -75 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WAKE dir=inout}
L 4 -100 40 -80 40 {}
T {WAKE} -75 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBP dir=inout}
L 4 -100 60 -80 60 {}
T {VBP} -75 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VCP dir=inout}
L 4 -100 80 -80 80 {}
T {VCP} -75 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDDA dir=inout}
L 4 -100 100 -80 100 {}
T {VDDA} -75 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
L 4 -100 120 -80 120 {}
T {VSS} -75 114 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
