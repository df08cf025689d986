Tomlux loop: CTIA and DDS loop gain from closed-loop responses

.include spice/tomlux_column.spice
.include bench/column_fixture.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* readout state: awake, row 0 selected, load on, DDS auto-zeroing with S1 closed
vwake wake_drive 0 {vddd}
vbias_enable bias_enable 0 {vddd}
vsel sel_drive 0 {vddd}
vtx tx_drive 0 {vddd}
vshs shs_drive 0 {vddd}
vshr shr_drive 0 {vddd}
vhold hold_drive 0 0
vrst rst_drive 0 0
vsettle settle_drive 0 0
vboost boost_drive 0 0
vshare share_drive 0 0
vrst_end rst_end_drive 0 0

* reset line of row 0, forced over its driver for the ladder through the release
vreset_line xcol.rst0 0 dc 0

* photocurrent with the AC stimulus
vphoto photo 0 dc 0.5 ac 1

* Hold the column line at a set offset from the photodiode node and the DDS
* input at OUT, at DC only, so the islands have an operating point. An inductor
* is stiff at DC, where M4's leakage would outweigh any resistor, and 1 GH is
* open from 1 kHz up.
lcolumn xcol.col column_shifted 1e9
vshift column_shifted pd0 dc 0
ldds xcol.xdds.x out 1e9

* The held VBP and VCN float on leakage between their shares; tie each to its
* master at DC only, as the settle row does.
lvbp_tie xcol.vbp xcol.xbias.vbp_m 1e9
lvcn_tie xcol.vcn xcol.xbias.vcn_m 1e9

.control
op
let supply = v(vddd)
set supply_level = "$&supply"

* CTIA at the bottom of the swing
ac dec 20 1k 10g
wrdata ctia_bottom.txt v(xcol.col)

* CTIA at the top of the linear range: 400 mV of signal over the dark level
alter vshift dc = 0.6
ac dec 20 1k 10g
wrdata ctia_top.txt v(xcol.col)

* CTIA along the release of RST, M4 partly on, with S1 and AZ open as they are
* during the release
alter vshift dc = 0
alter vshs dc = 0
alter vshr dc = 0
alter vhold dc = $supply_level
foreach level 0.9 1.0 1.1 1.2 1.3 1.4
  alter vreset_line dc = $level
  ac dec 20 1k 10g
  set file = release_$level
  wrdata {$file}.txt v(xcol.col)
end

* DDS in hold with S1 closed, driving 500 fF
alter vreset_line dc = 0
alter vshr dc = $supply_level
ac dec 20 1k 10g
let dds_gain = v(out)/v(xcol.col)
wrdata dds_hold.txt dds_gain
.endc
.end
