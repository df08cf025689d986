v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=PD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=COL}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=SEL}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=RST}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.25 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1: 3 um2 gate for flicker, Cgg about 12 fF, L=0.25 for gain and less VCN coupling} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=COL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VCN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {M2: cascode, L=0.5 for output resistance, small drain on COL} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SEL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {M3: select in the source, wide so it barely degenerates M1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=COL}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=RST}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=PD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {M4: thin oxide, L=1 for low leakage and leakage spread} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cfb1 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=COL}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 0 0 0 {name=Cfb2 model=cap_mim_m3_2 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=PD}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 lab=mid}
T {Cfb: two stacked 1.8 um MIM squares in series, 3.8 fF typical and 4.7 fF at caps high
before wiring, twice the area of one square for half its mismatch; bottom plate on COL} 1240 40 0 0 0.2 0.2 {}
