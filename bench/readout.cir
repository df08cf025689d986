Tomlux readout: dark to full-scale reads at raised current, sequencer RTL driving the column

* The sequencer RTL with a one-row frame reads row 0 back to back: the settle
* row, then one row every 5 us from 5.075 us.
.model playback d_source input_file="$ROOT/build/sequencer_readout.vec"
.include bench/sequencer_controls.spice

.include spice/tomlux_column.spice
.include bench/column_fixture.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Row k starts at first_row + (k-1) row_period and is held at its cycle 90.
* Its read takes the charge that lands in cycles 88 to 98 of the row before:
* 0.5, 2, 3.5, 5 and 6.5 fC before rows 2 to 6 (dark alone, then dark and 1.5
* to 6 fC of signal). Row 1 reads the first release and is not used.
.param first_row=5.075u row_period=5u cycle=50n window=0.5u
.param start2={first_row+88*cycle} start3={start2+row_period} start4={start3+row_period}
.param start5={start4+row_period} start6={start5+row_period}
vphoto photo 0 pwl(0 0.5
+ {start2} 0.5 {start2+1n} {0.5+0.5f/window*1e12} {start2+window} {0.5+0.5f/window*1e12} {start2+window+1n} 0.5
+ {start3} 0.5 {start3+1n} {0.5+2.0f/window*1e12} {start3+window} {0.5+2.0f/window*1e12} {start3+window+1n} 0.5
+ {start4} 0.5 {start4+1n} {0.5+3.5f/window*1e12} {start4+window} {0.5+3.5f/window*1e12} {start4+window+1n} 0.5
+ {start5} 0.5 {start5+1n} {0.5+5.0f/window*1e12} {start5+window} {0.5+5.0f/window*1e12} {start5+window+1n} 0.5
+ {start6} 0.5 {start6+1n} {0.5+6.5f/window*1e12} {start6+window} {0.5+6.5f/window*1e12} {start6+window+1n} 0.5)

.control
save out xcol.col xcol.vref xcol.rst0 xcol.xdds.x xcol.xdds.sink xcol.vcd xcol.vbd
tran 5n 35.1u
* hold level of each read, at cycle 90 of its row
meas tran out_1 find v(out) at=14.575u
meas tran out_2 find v(out) at=19.575u
meas tran out_3 find v(out) at=24.575u
meas tran out_4 find v(out) at=29.575u
meas tran out_5 find v(out) at=34.575u
meas tran col_top_v max v(xcol.col) from=30.2u to=31.0u
meas tran vref_v find v(xcol.vref) at=34.575u
* RST of row 0 when S1 closes again (cycle 60) in the full-scale row
meas tran rst_at_s1_v find v(xcol.rst0) at=33.075u
* drain against gate of the DDS output stack while the full-scale read is
* held; a device stays saturated while this exceeds minus its threshold
meas tran vcd_v find v(xcol.vcd) at=34.575u
meas tran vbd_v find v(xcol.vbd) at=34.575u
meas tran sink_v find v(xcol.xdds.sink) at=34.575u
meas tran x_v find v(xcol.xdds.x) at=34.575u
let cascode_vdg = out_5 - vcd_v
let sink_vdg = sink_v - vbd_v
let input_vgd = x_v - out_5
let full_scale_mv = 1000*(out_5 - out_1)
let out_top_v = out_5
let rst_at_s1_mv = 1000*rst_at_s1_v
let dds_cascode_vdg_mv = 1000*cascode_vdg
let dds_sink_vdg_mv = 1000*sink_vdg
let dds_input_vgd_mv = 1000*input_vgd
echo "full_scale_mv = $&full_scale_mv"
echo "col_top_v = $&col_top_v"
echo "out_top_v = $&out_top_v"
echo "vref_v = $&vref_v"
echo "rst_at_s1_mv = $&rst_at_s1_mv"
echo "dds_cascode_vdg_mv = $&dds_cascode_vdg_mv"
echo "dds_sink_vdg_mv = $&dds_sink_vdg_mv"
echo "dds_input_vgd_mv = $&dds_input_vgd_mv"
print out_1 out_2 out_3 out_4 out_5 > readout_reads.txt
.endc
.end
