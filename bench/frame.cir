Tomlux frame: from power-on, the settle row and three 1 ms frames, sequencer RTL driving the column

.model playback d_source input_file="$ROOT/build/sequencer_frame.vec"
.include bench/sequencer_controls.spice

.include spice/tomlux_column.spice
.include bench/column_fixture.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* The settle row with its 128 landing shares ends 30.6 us after reset.
* Frame 1 releases every pixel for the first time and is not valid. Frame 2
* reads 1 ms of dark, and 3 pA of signal starts once row 0 of frame 2 has
* released, so frame 3 reads it.
vphoto photo 0 pwl(0 0.5 1.0352m 0.5 1.03521m 3.5)

.control
save wake_drive out
tran 100n 2.0366m 0 1u
meas tran t_dark when v(wake_drive)=0.9 rise=34
meas tran t_light when v(wake_drive)=0.9 rise=66
let t_dark_sample = t_dark + 4.5u
let t_light_sample = t_light + 4.5u
meas tran out_dark find v(out) at=$&t_dark_sample
meas tran out_light find v(out) at=$&t_light_sample
let signal_mv = 1000*(out_light - out_dark)
let dark_mv = 1000*out_dark
echo "signal_mv = $&signal_mv"
echo "dark_out_mv = $&dark_mv"
.endc
.end
