v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=COL}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=SHS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=SHR}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=HOLD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=WAKE}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VBD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VCD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VREF}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=OUT}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {switch drivers} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSHS1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SHS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SHS_MID}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {drives AZ and RF pMOS, L=0.5 because an L=0.15 pMOS leaks 18 nA at ff_hot in power-down} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNSHS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=SHS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum size} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPSHS1W L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l113 sig_type=std_logic lab=SHS_MID}
C {devices/lab_pin.sym} 780 0 0 0 {name=l114 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 820 30 0 0 {name=l115 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} 820 0 0 0 {name=l116 sig_type=std_logic lab=VDDA}
T {NOR with WAKE_BAR, so AZ and RF stay closed in power-down and X and Z bring no charge from the last row's OUT into VREF at wake} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MNSHS1W L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l117 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} 780 120 0 0 {name=l118 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 820 150 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 120 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {minimum size} 860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPSHS2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=SHS_BUF}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {restores SHS at VDDA levels for the nMOS gates} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNSHS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=SHS_BUF}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum size} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPSHR1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 20 510 0 0 {name=l19 sig_type=std_logic lab=SHR_MID}
C {devices/lab_pin.sym} 20 480 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {drives S1 pMOS} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNSHR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=SHR_BAR}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=SHR}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum size} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=MPSHR1W L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l121 sig_type=std_logic lab=SHR_MID}
C {devices/lab_pin.sym} 780 480 0 0 {name=l122 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 820 510 0 0 {name=l123 sig_type=std_logic lab=SHR_BAR}
C {devices/lab_pin.sym} 820 480 0 0 {name=l124 sig_type=std_logic lab=VDDA}
T {NOR with WAKE_BAR, so S1 also stays closed in power-down. With X held at OUT, an open S1 leaks from the parked COL into CH1 for the whole power-down (1.37 nA at ff_hot, against 0.92 nA with S1 closed)} 860 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNSHR1W L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l125 sig_type=std_logic lab=SHR_BAR}
C {devices/lab_pin.sym} 780 600 0 0 {name=l126 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 820 630 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {minimum size} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPSHR2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 sig_type=std_logic lab=SHR_BAR}
C {devices/lab_pin.sym} 20 750 0 0 {name=l27 sig_type=std_logic lab=SHR_BUF}
C {devices/lab_pin.sym} 20 720 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {drives S1 nMOS} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MNSHR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l29 sig_type=std_logic lab=SHR_BUF}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 sig_type=std_logic lab=SHR_BAR}
C {devices/lab_pin.sym} 20 870 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {minimum size} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPHOLD1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 960 0 0 {name=l34 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 990 0 0 {name=l35 sig_type=std_logic lab=HOLD_BAR}
C {devices/lab_pin.sym} 20 960 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {drives HO pMOS} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MNHOLD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l37 sig_type=std_logic lab=HOLD_BAR}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l38 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum size} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPHOLD2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l42 sig_type=std_logic lab=HOLD_BAR}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l43 sig_type=std_logic lab=HOLD_BUF}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {drives HO nMOS} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNHOLD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l45 sig_type=std_logic lab=HOLD_BUF}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l46 sig_type=std_logic lab=HOLD_BAR}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum size} 60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPWAKE1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l50 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l51 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {gates the header and the OUT clamp} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNWAKE1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l53 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l54 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum size} 60 1550 0 0 0.2 0.2 {}
T {switches} 0 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1880 0 0 {name=MS1N L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l57 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l58 sig_type=std_logic lab=SHR_BUF}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l59 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {lvt because a standard pair leaves COL near 0.8 V unpassed at ss_cold, W=4 because at W=1 Y still sat 12 mV above COL near 1 V at SHS there (2.3 % INL), L=0.5 for leakage when COL parks at VDDA} 60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MS1P L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l61 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l62 sig_type=std_logic lab=SHR_BAR}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l63 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {W=8 with MS1N so CH1 settles to COL near 1 V by SHS at ss_cold, standard threshold and L=0.5 because an lvt device leaks 31 nA from the parked COL into the held OUT at ff_hot} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MAZN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l65 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l66 sig_type=std_logic lab=SHS_BUF}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {minimum size: AZ opening charge is the one left on X} 60 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MAZP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l70 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l71 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {minimum size, carries AZ near the trip point where MAZN is weak} 60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=MRFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l73 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l74 sig_type=std_logic lab=SHS_BUF}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l75 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 2360 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {minimum size, conducts at VREF} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MRFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l78 sig_type=std_logic lab=SHS_BAR}
C {devices/lab_pin.sym} 20 2510 0 0 {name=l79 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {minimum size, off near VREF, kept for symmetric feedthrough on Z} 60 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MHON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l81 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l82 sig_type=std_logic lab=HOLD_BUF}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {wide: HO is inside the hold loop, its resistance with CH2 must stay well above crossover} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MHOP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l86 sig_type=std_logic lab=HOLD_BAR}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l87 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {wide for the top of OUT, opens only after the read} 60 2710 0 0 0.2 0.2 {}
T {amplifier} 0 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MHEAD L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 0 {name=l89 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l90 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l91 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 20 3040 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {header, off in power-down while X floats, wide so its resistance does not degenerate MIN} 60 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3160 0 0 {name=MIN L=2 W=20 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l93 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l94 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 3190 0 0 {name=l95 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 3160 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {input: W=80 keeps it near weak inversion for gm and for gain at the top of OUT, L=2 for output resistance} 60 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3280 0 0 {name=MCAS L=2 W=8 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l98 sig_type=std_logic lab=VCD}
C {devices/lab_pin.sym} 20 3310 0 0 {name=l99 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {cascode: 4x wider than the VBD sink so SINK sits near 150 mV at VCD} 60 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MSINK L=2 W=2 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l101 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l102 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {seven VBD devices, 7 uA sets the hold time constant near 25 ns} 60 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MCLAMP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l105 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l106 sig_type=std_logic lab=WAKE_BAR}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {holds OUT at VSS in power-down, L=0.5 so HO opens first} 60 3510 0 0 0.2 0.2 {}
T {hold capacitors} 0 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3840 0 0 {name=CH1 model=cap_mim_m3_1 W=11.18 L=11.18 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 3810 0 0 {name=l109 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 3870 0 0 {name=l110 sig_type=std_logic lab=Y}
T {4 x 11.18 um units, 1 pF, bottom plate on Y which S1 ties to COL} 60 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3960 0 0 {name=CH2 model=cap_mim_m3_1 W=11.18 L=11.18 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 3930 0 0 {name=l111 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 3990 0 0 {name=l112 sig_type=std_logic lab=Z}
T {4 x 11.18 um units, 1 pF, interleaved with CH1, bottom plate on Z} 60 3950 0 0 0.2 0.2 {}
