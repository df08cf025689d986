v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=SEL_IN}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=RST_IN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=WAKE}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=SEL}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=RST}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VBR}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p20 lab=RST_END}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS1 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nsel}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL_IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=xsel}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {select NAND, L=0.25 for leakage at ff_hot} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNS2 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=xsel}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=WAKE}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {select NAND, WAKE at the foot} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPS1 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l9 lab=nsel}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=SEL_IN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VDDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDDD}
T {select NAND, L=0.35: a 0.15 pfet leaks 25 nA/um at ff_hot} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPS2 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l13 lab=nsel}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=WAKE}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l15 lab=VDDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDDD}
T {select NAND, WAKE low forces nsel high} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNS3 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=SEL}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=nsel}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
T {SEL driver, holds SEL at VSS in power-down} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPS3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l21 lab=SEL}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=nsel}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l23 lab=VDDD}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VDDD}
T {SEL driver, sub-ns edge into 12 fF} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNR1 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=nrst}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=RST_IN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=xrst}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {reset NAND, L=0.25 for leakage} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNR2 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=xrst}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=WAKE}
C {devices/lab_pin.sym} 520 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l32 lab=VSS}
T {reset NAND, WAKE at the foot} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPR1 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l33 lab=nrst}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 lab=RST_IN}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l35 lab=VDDD}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 lab=VDDD}
T {reset NAND, L=0.35 for leakage} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPR2 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l37 lab=nrst}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l38 lab=WAKE}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l40 lab=VDDD}
T {reset NAND, WAKE low forces nrst high} 1560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPU L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l41 lab=RST}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l42 lab=nrst}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l43 lab=VDDD}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l44 lab=VDDD}
T {pull-up, RST rises 10 to 90 % in about 11 ns at tt into CRST and the clamp gate} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l45 lab=RST}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l46 lab=nrst}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l47 lab=knee}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l48 lab=VSS}
T {clamp switch, open while RST_IN is high} 2560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MRP L=1 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=knee}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=RST}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=VBR}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
T {80 times M4 on the V* replica: the clamp brings RST quickly near the freeze, where the slow sink sets the slope (16 times gave a reset factor of 1.157 at ss_cold)} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MSL L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l53 lab=RST}
C {devices/lab_pin.sym} 480 400 0 0 {name=l54 lab=VBR}
C {devices/lab_pin.sym} 520 430 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 400 0 0 {name=l56 lab=VSS}
T {slow sink, about 25 nA at tt from the V* replica; L=16, since ngspice finds no operating point with the kit's L=20 bin here} 560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 lab=RST}
C {devices/lab_pin.sym} 980 400 0 0 {name=l58 lab=nsel}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l59 lab=pdown}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 lab=VSS}
T {final pull-down once SEL_IN falls, and in power-down} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l61 lab=pdown}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 lab=nrst}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l64 lab=VSS}
T {final pull-down, open while RST_IN is high so it never fights MPU} 1560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CRST model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l65 lab=RST}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l66 lab=VSS}
T {about 620 fF on RST: at 70 C M4 freezes 1.0 to 1.5 us after RST falls, before RST_END, with RST sliding at 0.058 to 0.065 mV/ns there} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MRE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l1001 lab=RST}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l1002 lab=RST_END}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l1003 lab=pdown}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l1004 lab=VSS}
T {third segment: takes RST to VSS once RST_END rises, before S1 closes again} 2040 440 0 0 0.2 0.2 {}
