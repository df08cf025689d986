Tomlux pixel gain: eleven charges at raised current through the drawn pixel

* column cells that stay schematic
.include build/xschem/row_driver.spice
.include build/xschem/column_load.spice
.include build/xschem/column_bias.spice
.include build/xschem/dds.spice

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
wrdata pixel_gain_waves.txt v(wake_rows) v(photo) v(out)
.endc
.end
