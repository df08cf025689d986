v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=inout}
L 4 -100 0 -80 0 {}
T {PD} -75 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=COL dir=inout}
L 4 -100 20 -80 20 {}
T {COL} -75 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SEL dir=inout}
L 4 -100 40 -80 40 {}
T {SEL} -75 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RST dir=inout}
L 4 -100 60 -80 60 {}
T {RST} -75 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VCN dir=inout}
L 4 -100 80 -80 80 {}
T {VCN} -75 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
L 4 -100 100 -80 100 {}
T {VSS} -75 94 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
