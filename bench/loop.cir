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

* photocurrent with the AC stimulus
vphoto photo 0 dc 0.5 ac 1

* Hold the column line at a set offset from the photodiode node at DC only, so
* the island and the DDS input have an operating point; 1 GH is open above 1 Hz.
lcolumn xcol.col column_shifted 1e9
vshift column_shifted pd0 dc 0
ldds xcol.xdds.x out 1e9

.control
op
let supply = v(vddd)

* CTIA at the bottom of the swing
ac dec 20 1k 10g
wrdata ctia_bottom.txt v(xcol.col)

* CTIA at the top of the swing
alter vshift dc = 1.2
ac dec 20 1k 10g
wrdata ctia_top.txt v(xcol.col)

* CTIA along the release of RST, M4 partly on
alter vshift dc = 0
foreach level 0.6 0.7 0.8 0.9 1.0 1.1
  alter vrst dc = $level
  ac dec 20 1k 10g
  wrdata release_$level.txt v(xcol.col)
end

* DDS in hold with S1 closed, driving 500 fF
alter vrst dc = 0
alter vshs dc = 0
alter vhold dc = $&supply
ac dec 20 1k 10g
let dds_gain = v(out)/v(xcol.col)
wrdata dds_hold.txt dds_gain
.endc
.end
