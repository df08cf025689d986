v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -90 60 -90 60 90 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=SEL_IN dir=inout}
L 4 -80 -70 -60 -70 {}
T {SEL_IN} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RST_IN dir=inout}
L 4 -80 -50 -60 -50 {}
T {RST_IN} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=WAKE dir=inout}
L 4 -80 -30 -60 -30 {}
T {WAKE} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=SEL dir=inout}
L 4 -80 -10 -60 -10 {}
T {SEL} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RST dir=inout}
L 4 -80 10 -60 10 {}
T {RST} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VBR dir=inout}
L 4 -80 30 -60 30 {}
T {VBR} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VDDD dir=inout}
L 4 -80 50 -60 50 {}
T {VDDD} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
L 4 -80 70 -60 70 {}
T {VSS} -55 64 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.25 0.25 {}
