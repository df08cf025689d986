Tomlux M4 leakage at its power-down bias

* reset device of the pixel, as drawn in the pixel schematic
xm4 col rst pd 0 sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* power-down bias: COL parked at VDDA, RST held at VSS, PD near V*
vcol col 0 {vdd}
vrst rst 0 0
vpd pd 0 0.6

.control
save i(vpd) i(vcol)
tran 10n 2u
meas tran pd_current avg i(vpd) from=1u to=2u
* Take the current flowing into PD, which is the current that vpd sinks
let m4_leak_fa = 1e15*pd_current
let m4_drain_fa = -1e15*i(vcol)[length(i(vcol))-1]
echo "m4_leak_fa = $&m4_leak_fa"
echo "m4_drain_fa = $&m4_drain_fa"
.endc
.end
