Tomlux frame: two 1 ms frames, dark then 3 pA, run by the sequencer

* sequencer RTL in Icarus, clocked by a digital 20 MHz source
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.model clock_model d_osc cntl_array=[-1 1] freq_array=[20Meg 20Meg]
.model input_bridge adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model bias_bridge dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

aclock 0 clk clock_model
vreset reset_n_drive 0 pwl(0 0 40n 0 41n {vddd})
areset [reset_n_drive] [reset_n] input_bridge
asequencer [clk reset_n] [wake_d tx_d shs_d shr_d hold_d
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ rst31 rst30 rst29 rst28 rst27 rst26 rst25 rst24 rst23 rst22 rst21 rst20 rst19 rst18 rst17 rst16
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0] sequencer_model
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
