Tomlux held bias nodes in power-down

.param row_start=6u row_period=2000u
.param held_vbp_cap=10p held_vcn_cap=5p

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

* Tighten the tolerances, because 10 fA on 10 pF moves the node by only 1 uV in 1 ms
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 chgtol=1e-18

.control
save xcol.vbp xcol.vcn
tran 100n 1021u
meas tran vbp_start find v(xcol.vbp) at=20u
meas tran vbp_end find v(xcol.vbp) at=1020u
meas tran vcn_start find v(xcol.vcn) at=20u
meas tran vcn_end find v(xcol.vcn) at=1020u
let vbp_droop_uv = 1e6*(vbp_end - vbp_start)
let vcn_droop_uv = 1e6*(vcn_end - vcn_start)
let vbp_leak_fa = 1e15*held_vbp_cap*(vbp_end - vbp_start)/1e-3
let vcn_leak_fa = 1e15*held_vcn_cap*(vcn_end - vcn_start)/1e-3
echo "vbp_held_v = $&vbp_start"
echo "vcn_held_v = $&vcn_start"
echo "vbp_droop_uv = $&vbp_droop_uv"
echo "vcn_droop_uv = $&vcn_droop_uv"
echo "vbp_leak_fa = $&vbp_leak_fa"
echo "vcn_leak_fa = $&vcn_leak_fa"
.endc
.end
