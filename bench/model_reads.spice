* Tomlux model: two short reads of the transistor column
*
* Expects the column top, bench/column_fixture.spice, bench/sequencer_controls.spice
* and a playback model of the sequencer with a one-row frame, which reads row 0
* every 5 us from 5.075 us. Row 2 reads 0.5 fC, the dark charge of a 1 ms
* frame, and row 3 reads 2.5 fC. Each charge lands in cycles 88 to 98 of the
* row before, at raised current.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 pwl(0 0.5 9.475u 0.5 9.476u 1000.5 9.975u 1000.5 9.976u 0.5
+ 14.475u 0.5 14.476u 5000.5 14.975u 5000.5 14.976u 0.5)

.control
set num_threads=1
save out xcol.col xcol.vref
tran 20n 19.7u

* row 2 starts at 10.075 us: M4 on at cycle 25, the two samples, the held OUT
let cycle = 50n
let dark_row = 10.075u
let reset_time = dark_row + 25*cycle
let signal_time = dark_row + 19.5*cycle
let level_time = dark_row + 83*cycle
let hold_time = dark_row + 90*cycle
meas tran reset_v find v(xcol.col) at=$&reset_time
meas tran signal_col_v find v(xcol.col) at=$&signal_time
meas tran reset_col_v find v(xcol.col) at=$&level_time
meas tran out_v find v(out) at=$&hold_time
meas tran vref_v find v(xcol.vref) at=$&hold_time

* row 3, 2 fC above the dark read
let lit_row = dark_row + 5u
let lit_signal_time = lit_row + 19.5*cycle
meas tran lit_col_v find v(xcol.col) at=$&lit_signal_time
print reset_v signal_col_v reset_col_v out_v vref_v lit_col_v > model_reads.txt
.endc
