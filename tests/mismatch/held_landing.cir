Tomlux held bias landing: each held node after the settle row against its share level

.param row_start=6u row_period=5u

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

* A share moves a held node by only tens of microvolts, so tighten the
* truncation and voltage tolerances as the droop bench does.
.options reltol=1e-5 vntol=1e-9

* Start the held nodes discharged, as at power-on
.ic v(xcol.vbp)=0 v(xcol.vcn)=0 v(xcol.xbias.vbp_s)=0 v(xcol.xbias.vcn_s)=0

.control
save xcol.vbp xcol.vcn xcol.xbias.vbp_m xcol.xbias.vcn_m
optran 1 0 0 100n 10u 0
tran 20n 46u 0 100n

* Take each held node after the settle row, and after the share of row 8
meas tran vbp_landed find v(xcol.vbp) at=5.95u
meas tran vcn_landed find v(xcol.vcn) at=5.95u
meas tran vbp_row8 find v(xcol.vbp) at=45.95u
meas tran vcn_row8 find v(xcol.vcn) at=45.95u
meas tran vbp_master find v(xcol.xbias.vbp_m) at=45u
meas tran vcn_master find v(xcol.xbias.vcn_m) at=45u

* Each share moves a held node by the fraction a = Cs/(Cs + Ch) of its gap to
* the share level, so after n shares the gap has shrunk by (1 - a)^n. The
* fractions come from the MIM sizes at typical (30.2 fF on 10.15 pF for VBP,
* 25.7 fF on 5.08 pF for VCN); the capacitor corners move them by 6 % or less.
let vbp_fraction = 30.2/(30.2 + 10152)
let vcn_fraction = 25.7/(25.7 + 5076)
let shares = 8
let vbp_gap_mv = 1000*(vbp_row8 - vbp_landed)/(1 - (1 - vbp_fraction)^shares)
let vcn_gap_mv = 1000*(vcn_row8 - vcn_landed)/(1 - (1 - vcn_fraction)^shares)
let vbp_landed_mv = 1000*vbp_landed
let vcn_landed_mv = 1000*vcn_landed
let vbp_master_mv = 1000*vbp_master
let vcn_master_mv = 1000*vcn_master
echo "vbp_gap_mv = $&vbp_gap_mv"
echo "vcn_gap_mv = $&vcn_gap_mv"
echo "vbp_landed_mv = $&vbp_landed_mv"
echo "vcn_landed_mv = $&vcn_landed_mv"
echo "vbp_master_mv = $&vbp_master_mv"
echo "vcn_master_mv = $&vcn_master_mv"
.endc
.end
