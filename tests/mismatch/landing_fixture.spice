* Tomlux bias landing fixture
*
* Expects the drive nodes of bench/sequencer_controls.spice. The column bias
* is loaded as in the column: the column load on VBP, and on VCN and the
* column line the 32 pixels, held off. The DDS and the row drivers are left
* out, since no row is selected and the held nodes share while the column
* line is parked at VDDA.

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

* pixels held off, each with its photodiode and dark current
xpixel0 pd0 col 0 0 vcn 0 pixel
idark0 pd0 0 0.5p
xdiode0 pd0 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel1 pd1 col 0 0 vcn 0 pixel
idark1 pd1 0 0.5p
xdiode1 pd1 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel2 pd2 col 0 0 vcn 0 pixel
idark2 pd2 0 0.5p
xdiode2 pd2 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel3 pd3 col 0 0 vcn 0 pixel
idark3 pd3 0 0.5p
xdiode3 pd3 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel4 pd4 col 0 0 vcn 0 pixel
idark4 pd4 0 0.5p
xdiode4 pd4 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel5 pd5 col 0 0 vcn 0 pixel
idark5 pd5 0 0.5p
xdiode5 pd5 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel6 pd6 col 0 0 vcn 0 pixel
idark6 pd6 0 0.5p
xdiode6 pd6 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel7 pd7 col 0 0 vcn 0 pixel
idark7 pd7 0 0.5p
xdiode7 pd7 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel8 pd8 col 0 0 vcn 0 pixel
idark8 pd8 0 0.5p
xdiode8 pd8 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel9 pd9 col 0 0 vcn 0 pixel
idark9 pd9 0 0.5p
xdiode9 pd9 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel10 pd10 col 0 0 vcn 0 pixel
idark10 pd10 0 0.5p
xdiode10 pd10 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel11 pd11 col 0 0 vcn 0 pixel
idark11 pd11 0 0.5p
xdiode11 pd11 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel12 pd12 col 0 0 vcn 0 pixel
idark12 pd12 0 0.5p
xdiode12 pd12 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel13 pd13 col 0 0 vcn 0 pixel
idark13 pd13 0 0.5p
xdiode13 pd13 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel14 pd14 col 0 0 vcn 0 pixel
idark14 pd14 0 0.5p
xdiode14 pd14 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel15 pd15 col 0 0 vcn 0 pixel
idark15 pd15 0 0.5p
xdiode15 pd15 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel16 pd16 col 0 0 vcn 0 pixel
idark16 pd16 0 0.5p
xdiode16 pd16 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel17 pd17 col 0 0 vcn 0 pixel
idark17 pd17 0 0.5p
xdiode17 pd17 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel18 pd18 col 0 0 vcn 0 pixel
idark18 pd18 0 0.5p
xdiode18 pd18 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel19 pd19 col 0 0 vcn 0 pixel
idark19 pd19 0 0.5p
xdiode19 pd19 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel20 pd20 col 0 0 vcn 0 pixel
idark20 pd20 0 0.5p
xdiode20 pd20 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel21 pd21 col 0 0 vcn 0 pixel
idark21 pd21 0 0.5p
xdiode21 pd21 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel22 pd22 col 0 0 vcn 0 pixel
idark22 pd22 0 0.5p
xdiode22 pd22 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel23 pd23 col 0 0 vcn 0 pixel
idark23 pd23 0 0.5p
xdiode23 pd23 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel24 pd24 col 0 0 vcn 0 pixel
idark24 pd24 0 0.5p
xdiode24 pd24 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel25 pd25 col 0 0 vcn 0 pixel
idark25 pd25 0 0.5p
xdiode25 pd25 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel26 pd26 col 0 0 vcn 0 pixel
idark26 pd26 0 0.5p
xdiode26 pd26 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel27 pd27 col 0 0 vcn 0 pixel
idark27 pd27 0 0.5p
xdiode27 pd27 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel28 pd28 col 0 0 vcn 0 pixel
idark28 pd28 0 0.5p
xdiode28 pd28 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel29 pd29 col 0 0 vcn 0 pixel
idark29 pd29 0 0.5p
xdiode29 pd29 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel30 pd30 col 0 0 vcn 0 pixel
idark30 pd30 0 0.5p
xdiode30 pd30 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
xpixel31 pd31 col 0 0 vcn 0 pixel
idark31 pd31 0 0.5p
xdiode31 pd31 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1

* held-off photodiodes have no DC path, so start them near the reset level
.ic v(pd0)=0.4 v(pd1)=0.4 v(pd2)=0.4 v(pd3)=0.4 v(pd4)=0.4 v(pd5)=0.4 v(pd6)=0.4 v(pd7)=0.4 v(pd8)=0.4
+ v(pd9)=0.4 v(pd10)=0.4 v(pd11)=0.4 v(pd12)=0.4 v(pd13)=0.4 v(pd14)=0.4 v(pd15)=0.4 v(pd16)=0.4
+ v(pd17)=0.4 v(pd18)=0.4 v(pd19)=0.4 v(pd20)=0.4 v(pd21)=0.4 v(pd22)=0.4 v(pd23)=0.4 v(pd24)=0.4
+ v(pd25)=0.4 v(pd26)=0.4 v(pd27)=0.4 v(pd28)=0.4 v(pd29)=0.4 v(pd30)=0.4 v(pd31)=0.4
