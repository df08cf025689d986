v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 360 -80 360 -80 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=inout}
L 4 -100 0 -80 0 {}
T {IBIAS} -75 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=WAKE dir=inout}
L 4 -100 20 -80 20 {}
T {WAKE} -75 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TX dir=inout}
L 4 -100 40 -80 40 {}
T {TX} -75 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SETTLE dir=inout}
L 4 -100 60 -80 60 {}
T {SETTLE} -75 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BOOST dir=inout}
L 4 -100 80 -80 80 {}
T {BOOST} -75 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=HOLD dir=inout}
L 4 -100 100 -80 100 {}
T {HOLD} -75 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=SHARE dir=inout}
L 4 -100 120 -80 120 {}
T {SHARE} -75 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VBP dir=inout}
L 4 -100 140 -80 140 {}
T {VBP} -75 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VCP dir=inout}
L 4 -100 160 -80 160 {}
T {VCP} -75 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VCN dir=inout}
L 4 -100 180 -80 180 {}
T {VCN} -75 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VBD dir=inout}
L 4 -100 200 -80 200 {}
T {VBD} -75 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VCD dir=inout}
L 4 -100 220 -80 220 {}
T {VCD} -75 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=VBR dir=inout}
L 4 -100 240 -80 240 {}
T {VBR} -75 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=VREF dir=inout}
L 4 -100 260 -80 260 {}
T {VREF} -75 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=VDDA dir=inout}
L 4 -100 280 -80 280 {}
T {VDDA} -75 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=VSS dir=inout}
L 4 -100 300 -80 300 {}
T {VSS} -75 294 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
