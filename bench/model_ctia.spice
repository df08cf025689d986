* Tomlux model: CTIA block runs in the readout state
*
* Expects the column top and bench/column_fixture.spice. Row 0 is selected
* with its load on and M4 off. Inductors tie the column line to the
* photodiode node plus a set shift and the held bias nodes to their masters,
* at DC only, so the island has an operating point: 1 GH is open from 1 kHz up.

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

* photocurrent of row 0 with the AC stimulus, 1 pA a volt
vphoto photo 0 dc 0.5 ac 1

* column line at a set shift from the photodiode node, DC only
lcolumn xcol.col column_shifted 1e9
vshift column_shifted pd0 dc 0
ldds xcol.xdds.x out 1e9
lvbp_tie xcol.vbp xcol.xbias.vbp_m 1e9
lvcn_tie xcol.vcn xcol.xbias.vcn_m 1e9

.control
set num_threads=1
op
let vstar_v = v(pd0)
print vstar_v > model_ctia_op.txt

* feedback and island capacitance from the photocurrent's AC response
ac dec 2 1k 1meg
let col_re = real(v(xcol.col))
let col_im = imag(v(xcol.col))
let pd_re = real(v(pd0))
let pd_im = imag(v(pd0))
wrdata model_ctia_ac.txt col_re col_im pd_re pd_im

* static transfer over the swing, finer past its top
dc vshift -0.3 0.6 0.1
wrdata model_ctia_dc.txt v(xcol.col) v(pd0)
set appendwrite
dc vshift 0.7 1.3 0.025
wrdata model_ctia_dc.txt v(xcol.col) v(pd0)
.endc
