v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=COL}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=TX}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=WAKE}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VCP}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS L=1 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MPS: 20 units of the VBP master, moderate inversion, gm below M1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC L=0.5 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VCP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=COL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
T {MPC: cascode, wide and short for a low saturation voltage at the top of COL} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPK L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=enable}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=COL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {MPK: parks COL at VDDA, so the load stack carries no current} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=enable_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=TX}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {enable = TX and WAKE, minimum size logic} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=x1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=WAKE}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=TX}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=enable_b}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=WAKE}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=enable_b}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNI L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=enable}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=enable_b}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {MNI, MPI: L=0.5 for low leakage in power-down} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPI L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=enable_b}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=enable}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=VDDA}
