Tomlux frame: two 1 ms frames, dark then 3 pA, run by the sequencer

* The sequencer RTL runs in Icarus at build time and its row-0 controls play
* back here through a digital source. Its only inputs are the clock and reset,
* so the playback is exactly what a co-simulation would apply; d_cosim was
* dropped because it cannot follow the analog solver back after a rejected
* step and prints an error each time.
.model playback d_source input_file="$ROOT/build/sequencer_frame.vec"
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model bias_bridge dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

aplayback [wake_d tx_d shs_d shr_d hold_d sel0 rst0] playback
acontrols [wake_d tx_d shs_d shr_d hold_d sel0 rst0]
+ [wake_drive tx_drive shs_drive shr_drive hold_drive sel_drive rst_drive] output_bridge
abias [wake_d] [bias_enable] bias_bridge

.include spice/tomlux_column.spice
.include bench/column_fixture.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* dark in the first frame, 3 pA of signal on top in the second
vphoto photo 0 pwl(0 0.5 1.004m 0.5 1.00401m 3.5)

.control
save wake_drive out
tran 100n 2.006m
meas tran t_dark when v(wake_drive)=0.9 rise=33
meas tran t_light when v(wake_drive)=0.9 rise=65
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
