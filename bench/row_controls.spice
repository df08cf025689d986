* Tomlux row controls from PWL sources
*
* A settle row at settle_start (WAKE 0-96, SETTLE 0-80, BOOST 0-40), then one row every
* row_period from row_start on, in 50 ns clock cycles with 1 ns edges:
* WAKE 0-96, SEL 0-86, TX 2-86, SHS 0-20, SHR 0-21 and 60-84, HOLD 21-96,
* RST 22-26, RST_END 58-86. Photo charge for a read belongs in cycles 88 to 100
* of the row before it, while the pixel is deselected.
*
* The deck sets land_shares and share_rows. With land_shares above 0 the
* settle row runs the sequencer's landing shares after the bypass, four cycles
* each from cycle 80: TX high in the first and SHARE in the last two, with HOLD
* high throughout and WAKE and HOLD falling 16 cycles after the last share, so
* row_start must lie at least 4*land_shares cycles later too. SHARE is then high
* in cycles 87 to 91 of the last row of every share_rows rows, the frame of the
* bench (1 where each row stands for a frame).

.param cycle=50n edge=1n settle_start=1u

* settle row
vsettle settle_drive 0 pwl(0 0 {settle_start} 0 {settle_start+edge} {vddd} {settle_start+80*cycle} {vddd} {settle_start+80*cycle+edge} 0)
vboost boost_drive 0 pwl(0 0 {settle_start} 0 {settle_start+edge} {vddd} {settle_start+40*cycle} {vddd} {settle_start+40*cycle+edge} 0)
vwake_settle wake_drive wake_rows pwl(0 0 {settle_start} 0 {settle_start+edge} {vddd} {settle_start+(96+4*land_shares)*cycle} {vddd} {settle_start+(96+4*land_shares)*cycle+edge} 0)
vbias_settle bias_enable bias_rows pwl(0 0 {settle_start} 0 {settle_start+20n} {vddd} {settle_start+(96+4*land_shares)*cycle} {vddd} {settle_start+(96+4*land_shares)*cycle+20n} 0)

* landing shares, in series with the rows' TX and HOLD
vtx_land tx_land 0 pulse(0 {vddd*min(land_shares, 1)} {settle_start+80*cycle} {edge} {edge} {cycle-edge} {4*cycle} {max(land_shares, 1)})
vhold_land hold_land 0 pwl(0 0 {settle_start+80*cycle} 0 {settle_start+80*cycle+edge} {vddd*min(land_shares, 1)} {settle_start+(96+4*land_shares)*cycle} {vddd*min(land_shares, 1)} {settle_start+(96+4*land_shares)*cycle+edge} 0)

* SHARE: the landing shares, then the last row of each frame of share_rows rows
vshare share_drive share_land pulse(0 {vddd} {row_start+(share_rows-1)*row_period+87*cycle} {edge} {edge} {4*cycle-edge} {share_rows*row_period})
vshare_land share_land 0 pulse(0 {vddd*min(land_shares, 1)} {settle_start+82*cycle} {edge} {edge} {2*cycle-edge} {4*cycle} {max(land_shares, 1)})

* rows
vwake wake_rows 0 pwl(0 0 {edge} {vddd} {96*cycle} {vddd} {96*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vbias_enable bias_rows 0 pwl(0 0 20n {vddd} {96*cycle} {vddd} {96*cycle+20n} 0 {row_period} 0) td={row_start} r=0
vsel sel_drive 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vtx tx_drive tx_land pwl(0 0 {2*cycle} 0 {2*cycle+edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vshs shs_drive 0 pwl(0 0 {edge} {vddd} {20*cycle} {vddd} {20*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vshr shr_drive 0 pwl(0 0 {edge} {vddd} {21*cycle} {vddd} {21*cycle+edge} 0 {60*cycle} 0 {60*cycle+edge} {vddd} {84*cycle} {vddd} {84*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vhold hold_drive hold_land pwl(0 0 {21*cycle} 0 {21*cycle+edge} {vddd} {96*cycle} {vddd} {96*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vrst rst_drive 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vrst_end rst_end_drive 0 pwl(0 0 {58*cycle} 0 {58*cycle+edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0 {row_period} 0) td={row_start} r=0
