Tomlux feedback capacitor alone

* series pair of MIMs, as in the pixel schematic
xcfb1 mid col sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 MF=1
xcfb2 pd mid sky130_fd_pr__cap_mim_m3_2 W=1.8 L=1.8 MF=1

* drive COL, hold PD at ground through an ammeter
vcol col 0 dc 0 ac 1
vpd pd 0 0

.control
save i(vpd)
ac lin 1 1meg 1meg
let cfb_ff = 1e15*mag(i(vpd))/(2*pi*1e6)
echo "cfb_ff = $&cfb_ff"
.endc
.end
