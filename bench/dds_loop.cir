Tomlux DDS loop: amplifier loop in hold, the DDS with its column bias

.include build/xschem/column_bias.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* controls through a driver's source impedance: awake, S1 closed, AZ and RF open, HO closed
vwake wake_drive 0 {vddd}
rwake wake_drive wake 200
vshs shs_drive 0 0
rshs shs_drive shs 200
vshr shr_drive 0 {vddd}
rshr shr_drive shr 200
vhold hold_drive 0 {vddd}
rhold hold_drive hold 200
vtx tx_drive 0 {vddd}
rtx tx_drive tx 200
vsettle settle_drive 0 0
rsettle settle_drive settle 200
vboost boost_drive 0 0
rboost boost_drive boost 200
vshare share_drive 0 0
rshare share_drive share 200

* bias current from the chip's bias generator
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias dc 5u
rbias_shunt ibias 0 10meg

* Column line at the reset level, driven through about the CTIA's closed-loop
* output resistance and loaded by the column's own 0.75 pF. The gain is taken
* from the col node itself, so the margin does not move with this resistance
* (200 ohm to 1 Mohm gave the same figure at ss_cold).
vcolumn column_drive 0 dc {column_level} ac 1
rcolumn column_drive col {column_resistance}
xcolumn col 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1
.param column_level=0.6 column_resistance=27k

* bias and DDS under test, driving 500 fF
xbias ibias wake tx settle boost hold share vbp vcp vcn vbd vcd vbr vref vdda 0 column_bias
xdds col shs shr hold wake vbd vcd vref out vdda 0 dds
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 W=15.81 L=15.81 MF=1

* Hold the amplifier input on OUT at DC only, so the island has an operating
* point. A 1 GH inductor is stiff at DC and open from 1 kHz up.
ldds xdds.x out 1e9

.control
ac dec 20 1k 10g
let dds_gain = v(out)/v(col)
wrdata dds_hold.txt dds_gain
.endc
.end
