Tomlux transfer: eleven charges at raised current

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice
.include bench/transfer_stimulus.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.control
save wake_rows photo out
tran 5n 66u
wrdata transfer_waves.txt v(wake_rows) v(photo) v(out)
.endc
.end
