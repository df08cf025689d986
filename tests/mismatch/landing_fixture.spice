* Tomlux bias landing fixture
*
* Expects the drive nodes of bench/sequencer_controls.spice. The column bias
* drives the extracted column load on VBP. No row is selected and the column
* line is parked at VDDA whenever the held nodes share, so the 32 pixels,
* the DDS and the row drivers are left out, and the pixels' cascode gates
* stand on VCN as the 0.26 pF that an AC run of the 32 extracted pixels held
* off gives at 0.96 V with the column line at 1.8 V (tt).

* logic inputs through a driver's source impedance
rwake wake_drive wake 200
rsettle settle_drive settle 200
rboost boost_drive boost 200
rshare share_drive share 200
rtx tx_drive tx 200
rhold hold_drive hold 200

* load the controls of the DDS and the row drivers
rshs_load shs_drive 0 1meg
rshr_load shr_drive 0 1meg
rrst_end_load rst_end_drive 0 1meg
rsel_load sel_drive 0 1meg
rrst_load rst_drive 0 1meg

* bias current from the chip's bias generator, enabled with WAKE
vbias_supply bias_supply 0 {vdd}
bibias bias_supply ibias i={5u}*max(0, min(1, v(bias_enable)/{vddd}))
rbias_shunt ibias 0 10meg

* column bias and load
xbias ibias wake tx settle boost hold share vbp vcp vcn vbd vcd vbr vref vdda 0 column_bias
xload col tx wake vbp vcp vdda 0 column_load
cwire_col col 0 {150f*pixel_wires}
cwire_vcn vcn 0 {150f*pixel_wires}

* cascode gates of the 32 pixels held off
xcascodes vcn 0 sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1
