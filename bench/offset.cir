Tomlux offset: OUT after a real 1 ms of dark charge and leakage

.param row_start=6u row_period=1000u land_shares=0 share_rows=1

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

* Tighten the truncation tolerance. With the default of 1e-3 the frozen reset
* level at ss_cold came out up to 16 mV away from its converged value, which
* read as offset spread; 1e-4 and 1e-5 agree within 0.4 mV.
.options reltol=1e-4

* The held VBP and VCN are floating nodes in power-down, held only by
* leakage, and an operating point left to find them can land anywhere (8.9 V
* on VBP in tt sample 25, which then read 778 mV). Start them discharged, as
* at power-on; the settle row charges them from their masters. In samples 24
* and 25 at tt the first iteration then converged.
.ic v(xcol.vbp)=0 v(xcol.vcn)=0 v(xcol.xbias.vbp_s)=0 v(xcol.xbias.vcn_s)=0

.control
save out
* At reltol 1e-4 the power-down operating point failed gmin and source
* stepping, which took about 380 of 520 s per run before ngspice fell back to
* its transient operating point. Should the first iteration fail, go to that
* fallback at once.
optran 1 0 0 100n 10u 0
* The step is capped at 10 us, not 1 us: the 1 ms of power-down is quiet, and
* the cap cut the iterations by a quarter (7835 to 5911) while moving OUT by
* 0.01 mV or less (ff_hot sample 1, ss_cold samples 1 and 2). Edges of the
* sources still set their own breakpoints.
tran 100n 1010.8u 0 10u
meas tran out_held find v(out) at=1010.5u
let dds_offset_mv = 1000*out_held
echo "dds_offset_mv = $&dds_offset_mv"
.endc
.end
