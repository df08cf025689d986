Tomlux load wake: a 400 mV read from power-down on the drawn column load

* leaf cells that stay schematic; column_load comes from the configuration
.include build/xschem/pixel.spice
.include build/xschem/row_driver.spice
.include build/xschem/column_bias.spice
.include build/xschem/dds.spice

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice
.include bench/wake_stimulus.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.control
save wake shs hold xcol.col out xcol.xbias.vbp_m xcol.xbias.vcn_m xcol.vcp xcol.vbd xcol.vcd xcol.vbr xcol.vref ibias
* A 5 ns cap on the step, against the 1 ns that the print step set before:
* about 4.5 times faster. In the column's wake bench at tt and 70 C
* (extracted core), settle_ns read 837.2 ns against 837.4 ns and row_ns
* 4816.8 ns against 4814.1 ns. The settling is read at the first point that
* stays inside the band, so a coarse step errs late, never early.
tran 1n 26.5u 20.5u 5n
wrdata wake_row.txt v(wake) v(shs) v(hold) v(xcol.col) v(out) v(xcol.xbias.vbp_m) v(xcol.xbias.vcn_m) v(xcol.vcp) v(xcol.vbd) v(xcol.vcd) v(xcol.vbr) v(xcol.vref) v(ibias)
.endc
.end
