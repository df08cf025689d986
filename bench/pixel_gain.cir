Tomlux pixel gain: nine charges at raised current through the drawn pixel

.param row_start=1u row_period=5u
.param charge_step=0.35f window=1.5u

* column cells that stay schematic
.include build/xschem/row_driver.spice
.include build/xschem/column_load.spice
.include build/xschem/column_bias.spice
.include build/xschem/dds.spice

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* charge j*charge_step in cycles 64 to 94 of row j, read in row j+1
vwindow window 0 pwl(0 0 {64*cycle} 0 {64*cycle+edge} 1 {94*cycle} 1 {94*cycle+edge} 0 {row_period} 0) td={row_start} r=0
bphoto photo 0 v=0.5 + v(window)*floor((time - {row_start})/{row_period})*{charge_step/window*1e12}

.control
save wake photo out
tran 5n 51u
wrdata pixel_gain_waves.txt v(wake) v(photo) v(out)
.endc
.end
