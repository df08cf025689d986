* Tomlux model: DDS block runs
*
* Expects the cells and the row controls of bench/row_controls.spice. The
* column bias and the DDS stand alone, the column line driven through 2 kOhm.
* A spare pixel sits as it does through the frame: deselected, RST at VSS,
* its column line parked at VDDA and its photodiode node held at V* by a
* source whose current is the node's leakage. The deck that includes this file
* sets vstar and reset_level.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic inputs through a driver's source impedance
rwake wake_drive wake 200
rsettle settle_drive settle 200
rboost boost_drive boost 200
rshare share_drive share 200
rtx tx_drive tx 200
rshs shs_drive shs 200
rshr shr_drive shr 200
rhold hold_drive hold 200

* bias current, enabled with WAKE
vbias_supply bias_supply 0 {vdd}
bibias bias_supply ibias i={5u}*max(0, min(1, v(bias_enable)/{vddd}))
rbias_shunt ibias 0 10meg

xbias ibias wake tx settle boost hold share vbp vcp vcn vbd vcd vbr vref vdda 0 column_bias
xdds col shs shr hold wake vbd vcd vref out vdda 0 dds
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 W=15.81 L=15.81 MF=1
cwire_out out 0 {20f*dds_wires}

* Read j (j = 0 to 11) in row j+1: the column line sits (j-2)*step from the reset
* level through the signal sample and falls to it at cycle 22, with 20 ns edges.
.param row_start=6u row_period=5u land_shares=0 share_rows=1 step=0.15 reads=12
vlevel level 0 pwl(0 1 {22*cycle} 1 {22*cycle+20n} 0 {97*cycle} 0 {97*cycle+20n} 1 {row_period} 1) td={row_start} r=0
bcolumn column_source 0 v={reset_level} + v(level)*{step}*(max(0, min(floor((time-{row_start}+3*{cycle})/{row_period}), {reads-1})) - 2)
rcolumn column_drive col 2k

* The amplifier's input tied to its output at DC only, for the AC runs: 1 GH
* is open from 1 kHz up, and carries no current within a 5 us row.
lamplifier xdds.x out 1e9

* AC drives: the column line, then a current into OUT with the column line still
vcolumn_ac column_drive column_source dc 0 ac 0
iout_ac 0 out dc 0 ac 0

xspare pd_spare vdda 0 0 xbias.vcn_m 0 pixel
vspare pd_spare 0 dc {vstar}

.control
set num_threads=1

* settle row, then twelve reads
tran 5n 65.6u
wrdata model_dds_waves.txt v(level) v(col) v(out) v(vref) v(xdds.x)

* static hold state: awake, load on, S1 closed, AZ and RF open, CH2 on OUT
let supply = v(vddd)[0]
set high = "$&supply"
alter @vwake_settle[pwl] = [ 0 0 1 0 ]
alter @vbias_settle[pwl] = [ 0 0 1 0 ]
alter @vsettle[pwl] = [ 0 0 1 0 ]
alter @vboost[pwl] = [ 0 0 1 0 ]
alter @vwake[pwl] = [ 0 $high 1 $high ]
alter @vbias_enable[pwl] = [ 0 $high 1 $high ]
alter @vtx[pwl] = [ 0 $high 1 $high ]
alter @vshs[pwl] = [ 0 0 1 0 ]
alter @vshr[pwl] = [ 0 $high 1 $high ]
alter @vhold[pwl] = [ 0 $high 1 $high ]
alter @vlevel[pwl] = [ 0 0 1 0 ]
op
let leakage_a = -i(vspare)
print leakage_a > model_dds_op.txt

* closed-loop gain from the column line, then a current into OUT
alter vcolumn_ac ac = 1
ac dec 1 10k 1meg
wrdata model_dds_column_ac.txt real(v(xdds.x)) imag(v(xdds.x)) real(v(xdds.y)) imag(v(xdds.y)) real(v(out)) imag(v(out))
alter vcolumn_ac ac = 0
alter iout_ac ac = 1
ac dec 1 10k 1meg
wrdata model_dds_out_ac.txt real(v(xdds.x)) imag(v(xdds.x)) real(v(xdds.y)) imag(v(xdds.y)) real(v(out)) imag(v(out))
.endc
