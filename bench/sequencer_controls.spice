* Tomlux controls played back from the sequencer RTL
*
* The sequencer runs in Icarus at build time and its row-0 controls play back
* here through a digital source. Its only inputs are the clock and reset, so
* the playback is exactly what a co-simulation would apply; d_cosim was
* dropped because it cannot follow the analog solver back after a rejected
* step and prints an error each time. The deck that includes this file
* defines the model playback, a d_source on its recording.

.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model bias_bridge dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

aplayback [wake_d settle_d boost_d share_d tx_d shs_d shr_d hold_d rst_end_d sel0 rst0] playback
acontrols [wake_d settle_d boost_d share_d tx_d shs_d shr_d hold_d rst_end_d sel0 rst0]
+ [wake_drive settle_drive boost_drive share_drive tx_drive shs_drive shr_drive hold_drive rst_end_drive sel_drive rst_drive] output_bridge
abias [wake_d] [bias_enable] bias_bridge
