v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 220 -80 220 -80 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL_IN dir=inout}
L 4 -100 0 -80 0 {}
T {SEL_IN} -75 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RST_IN dir=inout}
L 4 -100 20 -80 20 {}
T {RST_IN} -75 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RST_END dir=inout}
L 4 -100 40 -80 40 {}
T {RST_END} -75 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=WAKE dir=inout}
L 4 -100 60 -80 60 {}
T {WAKE} -75 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SEL dir=inout}
L 4 -100 80 -80 80 {}
T {SEL} -75 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=RST dir=inout}
L 4 -100 100 -80 100 {}
T {RST} -75 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VBR dir=inout}
L 4 -100 120 -80 120 {}
T {VBR} -75 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VDDD dir=inout}
L 4 -100 140 -80 140 {}
T {VDDD} -75 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
L 4 -100 160 -80 160 {}
T {VSS} -75 154 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
