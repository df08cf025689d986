* Tomlux model: photo-response of the transistor column at raised current
*
* Expects the column top, bench/column_fixture.spice, bench/sequencer_controls.spice
* and a playback model of the sequencer with a one-row frame, which reads row 0
* every 5 us from first_row on. Read j (j = 0 to 12) is taken in row j+2 at its
* cycle 90. Its charge, dark_charge plus j*signal_step, lands in cycles 88 to 98
* of the row before, while the pixel is deselected. Row 1 reads the first
* release and is not used.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.param first_row=5.075u row_period=5u cycle=50n window=0.5u
.param dark_charge=0.5f signal_step=0.5f reads=13
.param first_window={first_row+88*cycle}

vwindow window 0 pwl(0 0 1n 1 {window} 1 {window+1n} 0 {row_period} 0) td={first_window} r=0
bphoto photo 0 v=0.5 + v(window)*({dark_charge}+{signal_step}*min(floor((time-{first_window})/{row_period}), {reads-1}))/{window}*1e12

.control
set num_threads=1
save out photo xcol.col
tran 20n 74.6u
wrdata model_sweep_waves.txt v(photo) v(out) v(xcol.col)
.endc
