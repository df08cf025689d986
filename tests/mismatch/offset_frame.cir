Tomlux offset with the other rows read during the integration

.param row_start=6u row_period=31.25u frame_period=1000u

.include spice/tomlux_column.spice
.include tests/mismatch/frame_fixture.spice
.include bench/row_controls.spice
.include tests/mismatch/frame_rows.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

.control
save out
tran 100n 1010.8u
meas tran out_held find v(out) at=1010.5u
let dds_offset_mv = 1000*out_held
echo "dds_offset_mv = $&dds_offset_mv"
.endc
.end
