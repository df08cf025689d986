Tomlux offset with every row read for two frames before row 0

.param row_start=31.6u row_period=31.25u frame_period=1000u

* The settle row runs the sequencer's 128 landing shares, so the rows start
* 25.6 us later than in the offset bench. The filters share in the last row
* of each 32-row frame, as the sequencer has them.
.param land_shares=128 share_rows=32

.include spice/tomlux_column.spice
.include tests/mismatch/frame_fixture.spice
.include bench/row_controls.spice
.include tests/mismatch/frame_rows.spice

* power the column
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

* Tighten the truncation tolerance as the offset bench does. At the default
* of 1e-3, sample 10 read 391.2 mV and 433.1 mV at 1e-4.
.options reltol=1e-4 abstol=1e-15 chgtol=1e-18
* The current and charge tolerances go far below the 0.5 pA of dark current:
* at their defaults (1 pA, 10 fC) the island-charge run put about 100 e- of
* error on a held-off pixel's floating PD over two frames of swings. With them
* the drift of OUT from frame 2 to frame 3 fell from 4 to 9 mV to 1.4 mV or
* less (samples 1, 3, 6 and 8 at ff_hot, circuit of commit 4ab13e5), and a
* sample takes about an hour.

* Start the floating held nodes discharged, as in the offset bench
.ic v(xcol.vbp)=0 v(xcol.vcn)=0 v(xcol.xbias.vbp_s)=0 v(xcol.xbias.vcn_s)=0

.control
save out xcol.col xcol.vbp xcol.vcn
* As in the offset bench: the stepping fails at reltol 1e-4, so go to the
* transient operating point at once.
optran 1 0 0 100n 10u 0
tran 100n 2036.4u

* Take row 0 in frame 3 as the figure, since the other rows' first reads after
* power-up start from islands that were never reset.
meas tran out_held find v(out) at=2036.1u
let dds_offset_mv = 1000*out_held
echo "dds_offset_mv = $&dds_offset_mv"

* show row 0 one frame earlier
meas tran out_frame2 find v(out) at=1036.1u
let out_frame2_mv = 1000*out_frame2
echo "out_frame2_mv = $&out_frame2_mv"

* sample COL and the held biases at row 0's signal and reset samples
meas tran col_signal find v(xcol.col) at=2032.59u
meas tran col_reset find v(xcol.col) at=2035.79u
meas tran vbp_reset find v(xcol.vbp) at=2035.79u
meas tran vcn_reset find v(xcol.vcn) at=2035.79u
meas tran vbp_frame2 find v(xcol.vbp) at=1035.79u
meas tran vcn_frame2 find v(xcol.vcn) at=1035.79u
let col_signal_mv = 1000*col_signal
let col_reset_mv = 1000*col_reset
let vbp_reset_mv = 1000*vbp_reset
let vcn_reset_mv = 1000*vcn_reset
let vbp_frame2_mv = 1000*vbp_frame2
let vcn_frame2_mv = 1000*vcn_frame2
echo "col_signal_mv = $&col_signal_mv"
echo "col_reset_mv = $&col_reset_mv"
echo "vbp_reset_mv = $&vbp_reset_mv"
echo "vcn_reset_mv = $&vcn_reset_mv"
echo "vbp_frame2_mv = $&vbp_frame2_mv"
echo "vcn_frame2_mv = $&vcn_frame2_mv"
.endc
.end
