Tomlux load wake: a 400 mV read from power-down on the drawn column load

.param row_start=1u row_period=15u
.param charge=2.12f window=1.5u

* leaf cells that stay schematic; column_load comes from the configuration
.include build/xschem/pixel.spice
.include build/xschem/row_driver.spice
.include build/xschem/column_bias.spice
.include build/xschem/dds.spice

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* the first row resets the pixel, the charge lands in the power-down that
* follows, and the second row is read
vphoto photo 0 pwl(0 0.5 8u 0.5 {8u+edge} {0.5+charge/window*1e12} {8u+window} {0.5+charge/window*1e12} {8u+window+edge} 0.5)

.control
save wake shs hold xcol.col out xcol.vbp xcol.vcp xcol.vcn xcol.vbd xcol.vcd xcol.vbr xcol.vref ibias
tran 1n 21.5u 15.5u
wrdata wake_row.txt v(wake) v(shs) v(hold) v(xcol.col) v(out) v(xcol.vbp) v(xcol.vcp) v(xcol.vcn) v(xcol.vbd) v(xcol.vcd) v(xcol.vbr) v(xcol.vref) v(ibias)
.endc
.end
