Tomlux readout: a dark read and a full-scale read at raised current

.param row_start=1u row_period=5u
.param dark=0.5f signal=6f window=1.5u

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* dark charge before the second row, dark and full-scale charge before the third
vphoto photo 0 pwl(0 0.5
+ {row_start+64*cycle} 0.5 {row_start+64*cycle+edge} {0.5+dark/window*1e12}
+ {row_start+94*cycle} {0.5+dark/window*1e12} {row_start+94*cycle+edge} 0.5
+ {row_start+row_period+64*cycle} 0.5 {row_start+row_period+64*cycle+edge} {0.5+(dark+signal)/window*1e12}
+ {row_start+row_period+94*cycle} {0.5+(dark+signal)/window*1e12} {row_start+row_period+94*cycle+edge} 0.5)

.control
save out xcol.col xcol.vref
tran 5n 16u
meas tran out_dark find v(out) at=10.5u
meas tran out_full find v(out) at=15.5u
meas tran col_top_v find v(xcol.col) at=12u
meas tran vref_v find v(xcol.vref) at=15.5u
let full_scale_mv = 1000*(out_full - out_dark)
let out_top_v = out_full
echo "full_scale_mv = $&full_scale_mv"
echo "col_top_v = $&col_top_v"
echo "out_top_v = $&out_top_v"
echo "vref_v = $&vref_v"
.endc
.end
