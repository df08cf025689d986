Tomlux held bias landing: each held node after the settle row against its share level

* The sequencer RTL with a one-row frame drives the column bias from reset:
* the bypass, the 128 landing shares, and then eight rows, each of which
* shares as the last row of a frame does.
.model playback d_source input_file="$ROOT/build/sequencer_landing.vec"
.include bench/sequencer_controls.spice
.include tests/mismatch/landing_fixture.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Tighten the truncation and voltage tolerances, because a share moves a held
* node by only microvolts near its level. At reltol=1e-5 the sequencer's
* digital source never leaves its unknown level, so 1e-4 is used.
.options reltol=1e-4 vntol=1e-9

* Start the held nodes discharged, as at power-on
.ic v(vbp)=0 v(vcn)=0 v(xbias.vbp_s)=0 v(xbias.vcn_s)=0

.control
save vbp vcn xbias.vbp_m xbias.vcn_m tx_drive vddd
tran 20n 70.6u 0 100n

* Take each held node at the end of the bypass (cycle 80, 4.075 us), after
* the landing shares (WAKE falls at 30.475 us) and after the eighth row's share
meas tran vbp_bypass find v(vbp) at=4.07u
meas tran vcn_bypass find v(vcn) at=4.07u
meas tran vbp_landed find v(vbp) at=30.6u
meas tran vcn_landed find v(vcn) at=30.6u
meas tran vbp_row4 find v(vbp) at=50.6u
meas tran vcn_row4 find v(vcn) at=50.6u
meas tran vbp_row8 find v(vbp) at=70.6u
meas tran vcn_row8 find v(vcn) at=70.6u
meas tran vbp_master find v(xbias.vbp_m) at=70u
meas tran vcn_master find v(xbias.vcn_m) at=70u

* Each share moves a held node by the fraction a = Cs/(Cs + Ch) of its gap to
* the share level, so after n shares the gap has shrunk by (1 - a)^n. The
* fractions come from the MIMs at typical (295 fF on 10.12 pF for VBP, 249 fF
* on 5.06 pF for VCN, whose node also carries 0.26 pF of cascode gates); the
* capacitor corners move them by 6 % or less.
let vbp_fraction = 295.2/(295.2 + 10120)
let vcn_fraction = 248.6/(248.6 + 5060 + 258)
let shares = 8
let vbp_gap_mv = 1000*(vbp_row8 - vbp_landed)/(1 - (1 - vbp_fraction)^shares)
let vcn_gap_mv = 1000*(vcn_row8 - vcn_landed)/(1 - (1 - vcn_fraction)^shares)
* The fraction that four shares close, from the rows' drift, shows whether
* the shares complete (0.108 for VBP and 0.167 for VCN from the MIMs)
let vbp_fraction4 = 1 - (vbp_row8 - vbp_row4)/(vbp_row4 - vbp_landed)
let vcn_fraction4 = 1 - (vcn_row8 - vcn_row4)/(vcn_row4 - vcn_landed)
let vbp_landing_mv = 1000*(vbp_landed - vbp_bypass)
let vcn_landing_mv = 1000*(vcn_landed - vcn_bypass)
let vbp_landed_mv = 1000*vbp_landed
let vcn_landed_mv = 1000*vcn_landed
let vbp_master_mv = 1000*vbp_master
let vcn_master_mv = 1000*vcn_master
* Print nothing if the digital source never played: when ngspice falls back
* to its transient operating point, the source stays at its unknown level
meas tran tx_peak max v(tx_drive) from=4u to=30u
let supply = v(vddd)[0]
if tx_peak < 0.8*supply
  echo "error: the sequencer playback stayed at its unknown level"
else
  echo "vbp_gap_mv = $&vbp_gap_mv"
  echo "vcn_gap_mv = $&vcn_gap_mv"
  echo "vbp_fraction4 = $&vbp_fraction4"
  echo "vcn_fraction4 = $&vcn_fraction4"
  echo "vbp_landing_mv = $&vbp_landing_mv"
  echo "vcn_landing_mv = $&vcn_landing_mv"
  echo "vbp_landed_mv = $&vbp_landed_mv"
  echo "vcn_landed_mv = $&vcn_landed_mv"
  echo "vbp_master_mv = $&vbp_master_mv"
  echo "vcn_master_mv = $&vcn_master_mv"
end
.endc
.end
