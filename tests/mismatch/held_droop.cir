Tomlux held bias nodes in power-down

.param row_start=6u row_period=3000u land_shares=0 share_rows=1

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

* Tighten the voltage tolerances, because 10 fA on 10 pF moves the node by only
* 1 uV in 1 ms. Current and charge tolerances stay at their defaults, since
* abstol=1e-16 stopped the row on a timestep too small at the supply branch.
.options reltol=1e-5 vntol=1e-9

.control
save xcol.vbp xcol.vcn xcol.xbias.vbp_s xcol.xbias.vcn_s
tran 100n 2021u

* Measure the second millisecond after the row. In the first, the pixels' n1
* nodes relax towards COL at VDDA and pull VCN up through the cascodes' gate
* capacitance by about 0.9 mV, which is no charge lost from the node.
meas tran vbp_start find v(xcol.vbp) at=1020u
meas tran vbp_mid find v(xcol.vbp) at=1520u
meas tran vbp_end find v(xcol.vbp) at=2020u
meas tran vcn_start find v(xcol.vcn) at=1020u
meas tran vcn_mid find v(xcol.vcn) at=1520u
meas tran vcn_end find v(xcol.vcn) at=2020u
meas tran vbp_guard find v(xcol.xbias.vbp_s) at=1520u
meas tran vcn_guard find v(xcol.xbias.vcn_s) at=1520u
let vbp_droop_uv = 1e6*(vbp_end - vbp_start)
let vcn_droop_uv = 1e6*(vcn_end - vcn_start)

* Compare the two halves of the ms, to show the droop is steady and not solver noise
let vbp_first_half_uv = 1e6*(vbp_mid - vbp_start)
let vbp_second_half_uv = 1e6*(vbp_end - vbp_mid)
let vcn_first_half_uv = 1e6*(vcn_mid - vcn_start)
let vcn_second_half_uv = 1e6*(vcn_end - vcn_mid)

* Take the held capacitances as 10 pF on VBP and 5 pF on VCN
let vbp_leak_fa = 1e15*10e-12*(vbp_end - vbp_start)/1e-3
let vcn_leak_fa = 1e15*5e-12*(vcn_end - vcn_start)/1e-3

* Show how far each guard sits from its held node, across the share switch
let vbp_guard_mv = 1e3*(vbp_guard - vbp_mid)
let vcn_guard_mv = 1e3*(vcn_guard - vcn_mid)
echo "vbp_held_v = $&vbp_start"
echo "vcn_held_v = $&vcn_start"
echo "vbp_droop_uv = $&vbp_droop_uv"
echo "vcn_droop_uv = $&vcn_droop_uv"
echo "vbp_first_half_uv = $&vbp_first_half_uv"
echo "vbp_second_half_uv = $&vbp_second_half_uv"
echo "vcn_first_half_uv = $&vcn_first_half_uv"
echo "vcn_second_half_uv = $&vcn_second_half_uv"
echo "vbp_leak_fa = $&vbp_leak_fa"
echo "vcn_leak_fa = $&vcn_leak_fa"
echo "vbp_guard_mv = $&vbp_guard_mv"
echo "vcn_guard_mv = $&vcn_guard_mv"
.endc
.end
