* Tomlux frame row

* Read row slot once a frame, with the edges of bench/row_controls.spice
.subckt frame_row sel rst pd params: slot=0 dark=0.5p

* drive select and reset through a driver's source impedance
vsel sel_drive 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0 {frame_period} 0) td={row_start+slot*row_period} r=0
vrst rst_drive 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0 {frame_period} 0) td={row_start+slot*row_period} r=0
rsel sel_drive sel 200
rrst rst_drive rst 200

* add the photodiode and its dark current
idark pd 0 {dark}
xdiode pd 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
.ends
