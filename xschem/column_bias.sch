v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=WAKE}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VCP}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VBD}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=VCD}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=VBR}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=VREF}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=TX}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=SETTLE}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=wake_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WAKE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {wake_b inverter, drives the park and share gates} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPW L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=WAKE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=wake_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RB L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VBD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=VSS}
T {RB: isolates the pin, so VBD is the exact gate-drain voltage} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNR L=2 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l12 lab=VBD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=VBD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l15 lab=VSS}
T {MNR: VBD reference, 5 units of W=2 L=2 at 1 uA each} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=IBIAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=wake_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=VSS}
T {parks the IBIAS pin} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=VBD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=wake_b}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 lab=VSS}
T {park switches: minimum L, they only need to win against leakage} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNM L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=vbp_m}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=VBD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l27 lab=VSS}
T {MNM: 4 uA into the VBP master} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPM L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 lab=vbp_m}
C {devices/lab_pin.sym} 320 330 0 0 {name=l30 lab=vbp_m}
C {devices/lab_pin.sym} 320 300 0 0 {name=l31 lab=VDDA}
T {MPM: VBP master, 2 load units, mirror ratio 10 through the held VBP} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 580 300 0 0 {name=l33 lab=WAKE}
C {devices/lab_pin.sym} 620 330 0 0 {name=l34 lab=vbp_m}
C {devices/lab_pin.sym} 620 300 0 0 {name=l35 lab=VDDA}
T {parks the VBP master} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CPB model=cap_mim_m3_1 W=20.3 L=20.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l36 lab=share_bp}
C {devices/lab_pin.sym} 900 330 0 0 {name=l37 lab=VSS}
T {CPB: 0.84 pF, lands VBP below its final value at WAKE and then filters it} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l38 lab=vbp_m}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l39 lab=WAKE}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l40 lab=share_bp}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l41 lab=VSS}
T {share switch, a few ns with CPB} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNDB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l42 lab=share_bp}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l43 lab=wake_b}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l45 lab=VSS}
T {empties CPB in power-down} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNC L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l46 lab=VCP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l47 lab=VBD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l49 lab=VSS}
T {MNC: 2 uA} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPCP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} 280 600 0 0 {name=l51 lab=VCP}
C {devices/lab_pin.sym} 320 630 0 0 {name=l52 lab=VCP}
C {devices/lab_pin.sym} 320 600 0 0 {name=l53 lab=VDDA}
T {MPCP: dense diode, leaves MPS about 0.15 V of drain-source} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l55 lab=WAKE}
C {devices/lab_pin.sym} 620 630 0 0 {name=l56 lab=VCP}
C {devices/lab_pin.sym} 620 600 0 0 {name=l57 lab=VDDA}
T {parks VCP} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CPC model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l58 lab=share_cp}
C {devices/lab_pin.sym} 900 630 0 0 {name=l59 lab=VSS}
T {CPC: 0.9 pF, lands VCP low at WAKE, where MPCP pulls it up fast} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNSC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l60 lab=VCP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l61 lab=WAKE}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l62 lab=share_cp}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l63 lab=VSS}
T {share switch} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNDC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l64 lab=share_cp}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l65 lab=wake_b}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} -20 900 0 0 {name=l69 lab=vbp_m}
C {devices/lab_pin.sym} 20 930 0 0 {name=l70 lab=vcn_m}
C {devices/lab_pin.sym} 20 900 0 0 {name=l71 lab=VDDA}
T {MPN: 2 uA} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=MNN L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l72 lab=vcn_m}
C {devices/lab_pin.sym} 280 900 0 0 {name=l73 lab=vcn_m}
C {devices/lab_pin.sym} 320 930 0 0 {name=l74 lab=vcn_foot}
C {devices/lab_pin.sym} 320 900 0 0 {name=l75 lab=VSS}
T {MNN: long lvt diode, VCN about 0.23 V above M2's VGS} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPD L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l90 lab=VDDA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l91 lab=vbp_m}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l92 lab=VCD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l93 lab=VDDA}
T {MPD: 1 uA} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MND L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l94 lab=VCD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l95 lab=VCD}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l97 lab=VSS}
T {MND: VCD definition, W=0.5 L=2 at 1 uA} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l98 lab=VCD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l99 lab=wake_b}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l101 lab=VSS}
T {parks VCD} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPR L=1 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l103 lab=vbp_m}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l104 lab=VBR}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l105 lab=VDDA}
T {MPR: 1.3 uA} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MNBR L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l106 lab=VBR}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l107 lab=VBR}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l109 lab=VSS}
T {MNBR: V* replica for the row drivers, M1's length at M1's current density} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l110 lab=VBR}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l111 lab=wake_b}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l113 lab=VSS}
T {parks VBR} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPF L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l115 lab=vbp_m}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l116 lab=VREF}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l117 lab=VDDA}
T {MPF: 1 uA, fast enough to settle VREF on 2 pF} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MNF L=2 W=8 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l118 lab=VREF}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l119 lab=VREF}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l121 lab=VSS}
T {MNF: 480 um2 for well under 1 mV sigma, about 0.31 V at 1 uA} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=CF model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l122 lab=VREF}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l123 lab=VSS}
T {CF: 2 pF decoupling} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNPF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l124 lab=VREF}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l125 lab=wake_b}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l127 lab=VSS}
T {parks VREF} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CPF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l128 lab=share_rf}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l129 lab=VSS}
T {CPF: 0.8 pF from VDDA, lands VREF near its final value at WAKE} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MPSF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l130 lab=share_rf}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l131 lab=wake_b}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l132 lab=VREF}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l133 lab=VDDA}
T {MPSF: L=0.5, it holds off 1.9 V in power-down} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPDF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l134 lab=VDDA}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l135 lab=WAKE}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l136 lab=share_rf}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l137 lab=VDDA}
T {fills CPF in power-down} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPT1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l1001 lab=VDDA}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l1002 lab=TX}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l1003 lab=phase_x}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l1004 lab=VDDA}
T {sample NOR, L=0.5 for leakage at ff_hot} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MPT2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l1005 lab=phase_x}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l1006 lab=SETTLE}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l1007 lab=sample_b}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l1008 lab=VDDA}
T {sample NOR} 340 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MNT1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l1009 lab=sample_b}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l1010 lab=TX}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l1011 lab=VSS}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l1012 lab=VSS}
T {sample NOR} 640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MNT2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l1013 lab=sample_b}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l1014 lab=SETTLE}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l1015 lab=VSS}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l1016 lab=VSS}
T {sample NOR} 940 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MPT3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l1017 lab=VDDA}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l1018 lab=sample_b}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l1019 lab=sample}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l1020 lab=VDDA}
T {sample phase, high from TX rising to TX falling and while SETTLE is high} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MNT3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l1021 lab=sample}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l1022 lab=sample_b}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l1023 lab=VSS}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l1024 lab=VSS}
T {sample phase} 1540 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPS1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l1025 lab=VDDA}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l1026 lab=SETTLE}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l1027 lab=settle_b}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l1028 lab=VDDA}
T {SETTLE inverter} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MNS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l1029 lab=settle_b}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l1030 lab=SETTLE}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l1031 lab=VSS}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l1032 lab=VSS}
T {SETTLE inverter} 340 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MPS2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l1033 lab=VDDA}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l1034 lab=settle_b}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l1035 lab=settle_buf}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l1036 lab=VDDA}
T {SETTLE buffer} 640 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MNS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l1037 lab=settle_buf}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l1038 lab=settle_b}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l1039 lab=VSS}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l1040 lab=VSS}
T {SETTLE buffer} 940 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l1041 lab=vbp_m}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l1042 lab=sample}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l1043 lab=vbp_s}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l1044 lab=VSS}
T {VBP sample switch: minimum channel for little charge injection; gate at 0 V holds off the parked master by about -1 V} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2700 0 0 {name=CSBP model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l1045 lab=vbp_s}
C {devices/lab_pin.sym} 300 2730 0 0 {name=l1046 lab=VDDA}
T {CSBP: 30 fF, takes one sample of the master a row} 340 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2700 0 0 {name=MHBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l1047 lab=vbp_s}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l1048 lab=wake_b}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l1049 lab=VBP}
C {devices/lab_pin.sym} 620 2700 0 0 {name=l1050 lab=VSS}
T {VBP share switch, closed in power-down} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2700 0 0 {name=CHBP model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l1051 lab=VBP}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l1052 lab=VDDA}
T {CHBP: 10 pF from VDDA, 330 times CSBP: 32 shares a frame give a 10 ms filter} 940 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2700 0 0 {name=MBBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l1053 lab=vbp_m}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l1054 lab=settle_buf}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l1055 lab=VBP}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l1056 lab=VSS}
T {bypass for the settle row, charges CHBP in about 2 us} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNEN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l1001 lab=vcn_foot}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l1002 lab=WAKE}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l1003 lab=VSS}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l1004 lab=VSS}
T {cuts the VCN master in power-down, so it can park high; wide, so the settle row's four times current moves VCN under 1 mV} 40 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=MPPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l1005 lab=VDDA}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l1006 lab=WAKE}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l1007 lab=vcn_m}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l1008 lab=VDDA}
T {parks the VCN master at VDDA} 340 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=MSCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l1009 lab=vcn_m}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l1010 lab=sample}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l1011 lab=vcn_s}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l1012 lab=VSS}
T {VCN sample switch, held off by about -1 V against the parked master} 40 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3300 0 0 {name=CSCN model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3270 0 0 {name=l1013 lab=vcn_s}
C {devices/lab_pin.sym} 300 3330 0 0 {name=l1014 lab=VSS}
T {CSCN: 25 fF} 340 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3300 0 0 {name=MHCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3270 0 0 {name=l1015 lab=vcn_s}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l1016 lab=wake_b}
C {devices/lab_pin.sym} 620 3330 0 0 {name=l1017 lab=VCN}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l1018 lab=VSS}
T {VCN share switch, closed in power-down} 640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3300 0 0 {name=CHCN model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 3270 0 0 {name=l1019 lab=VCN}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l1020 lab=VSS}
T {CHCN: 5 pF, 200 times CSCN, a 6 ms filter; it must hold VCN still against the 32 cascodes' overlap to COL, or the CTIA loses gain} 940 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3300 0 0 {name=MBCN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l1021 lab=vcn_m}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l1022 lab=settle_buf}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l1023 lab=VCN}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l1024 lab=VSS}
T {bypass for the settle row} 1240 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MNM2 L=2 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l1001 lab=boost_bp}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l1002 lab=VBD}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l1003 lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l1004 lab=VSS}
T {MNM2: three times MNM, adds 12 uA in the settle row} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3600 0 0 {name=MNB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3570 0 0 {name=l1005 lab=vbp_m}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l1006 lab=settle_buf}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l1007 lab=boost_bp}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l1008 lab=VSS}
T {connects MNM2 in the settle row} 340 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MPM2 L=1 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 0 {name=l1009 lab=VDDA}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l1010 lab=vbp_m}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l1011 lab=boost_bp_drain}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l1012 lab=VDDA}
T {MPM2: three times MPM at the same density, so VBP keeps its level} 640 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3900 0 0 {name=MPN2 L=1 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l1017 lab=VDDA}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l1018 lab=vbp_m}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l1019 lab=boost_cn_drain}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l1020 lab=VDDA}
T {MPN2: three times MPN in the settle row} 40 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3900 0 0 {name=MNN2 L=6 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3870 0 0 {name=l1025 lab=boost_cn_drain2}
C {devices/lab_pin.sym} 580 3900 0 0 {name=l1026 lab=vcn_m}
C {devices/lab_pin.sym} 620 3930 0 0 {name=l1027 lab=vcn_foot}
C {devices/lab_pin.sym} 620 3900 0 0 {name=l1028 lab=VSS}
T {MNN2: three times MNN at the same density} 640 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4200 0 0 {name=MNB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l1001 lab=boost_bp_drain}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l1002 lab=settle_buf}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l1003 lab=vbp_m}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l1004 lab=VSS}
T {connects MPM2 in the settle row, on its drain side so that its current matches} 40 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 4200 0 0 {name=MNB3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 4170 0 0 {name=l1005 lab=boost_cn_drain}
C {devices/lab_pin.sym} 280 4200 0 0 {name=l1006 lab=settle_buf}
C {devices/lab_pin.sym} 320 4230 0 0 {name=l1007 lab=vcn_m}
C {devices/lab_pin.sym} 320 4200 0 0 {name=l1008 lab=VSS}
T {connects MPN2 in the settle row, lvt for drive at VCN} 340 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 4200 0 0 {name=MNB4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 4170 0 0 {name=l1009 lab=vcn_m}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l1010 lab=settle_buf}
C {devices/lab_pin.sym} 620 4230 0 0 {name=l1011 lab=boost_cn_drain2}
C {devices/lab_pin.sym} 620 4200 0 0 {name=l1012 lab=VSS}
T {connects MNN2 in the settle row} 640 4240 0 0 0.2 0.2 {}
