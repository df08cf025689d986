Tomlux offset with doubled dark current on row 0

.param row_start=6u row_period=1000u land_shares=0 share_rows=1

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* dark current of row 0 doubled to 1 pA
vphoto photo 0 1.0

.control
save out
tran 100n 1010.8u
meas tran out_held find v(out) at=1010.5u
let dds_offset_mv = 1000*out_held
echo "dds_offset_mv = $&dds_offset_mv"
.endc
.end
