* Tomlux column test fixture
*
* Expects the drive nodes wake_drive settle_drive boost_drive share_drive tx_drive shs_drive shr_drive
* hold_drive rst_end_drive sel_drive rst_drive bias_enable (0 to vddd) and photo
* (volts read as pA of photodiode current on row 0, dark current included).

* logic inputs through a driver's source impedance
rwake wake_drive wake 200
rsettle settle_drive settle 200
rboost boost_drive boost 200
rshare share_drive share 200
rtx tx_drive tx 200
rshs shs_drive shs 200
rshr shr_drive shr 200
rhold hold_drive hold 200
rrst_end rst_end_drive rst_end 200
rsel sel_drive sel0 200
rrst rst_drive rst0 200

* bias current from the chip's bias generator, enabled with WAKE
vbias_supply bias_supply 0 {vdd}
bibias bias_supply ibias i={5u}*max(0, min(1, v(bias_enable)/{vddd}))
rbias_shunt ibias 0 10meg

* column under test, rows 1 to 31 held off
xcol vdda vddd 0 ibias wake settle boost share tx shs shr hold rst_end
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ out tomlux_column

* DDS output load
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 W=15.81 L=15.81 MF=1

* photodiodes: current source across 150 fF
gphoto0 pd0 0 photo 0 1e-12
xdiode0 pd0 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark1 pd1 0 0.5p
xdiode1 pd1 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark2 pd2 0 0.5p
xdiode2 pd2 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark3 pd3 0 0.5p
xdiode3 pd3 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark4 pd4 0 0.5p
xdiode4 pd4 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark5 pd5 0 0.5p
xdiode5 pd5 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark6 pd6 0 0.5p
xdiode6 pd6 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark7 pd7 0 0.5p
xdiode7 pd7 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark8 pd8 0 0.5p
xdiode8 pd8 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark9 pd9 0 0.5p
xdiode9 pd9 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark10 pd10 0 0.5p
xdiode10 pd10 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark11 pd11 0 0.5p
xdiode11 pd11 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark12 pd12 0 0.5p
xdiode12 pd12 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark13 pd13 0 0.5p
xdiode13 pd13 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark14 pd14 0 0.5p
xdiode14 pd14 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark15 pd15 0 0.5p
xdiode15 pd15 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark16 pd16 0 0.5p
xdiode16 pd16 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark17 pd17 0 0.5p
xdiode17 pd17 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark18 pd18 0 0.5p
xdiode18 pd18 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark19 pd19 0 0.5p
xdiode19 pd19 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark20 pd20 0 0.5p
xdiode20 pd20 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark21 pd21 0 0.5p
xdiode21 pd21 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark22 pd22 0 0.5p
xdiode22 pd22 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark23 pd23 0 0.5p
xdiode23 pd23 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark24 pd24 0 0.5p
xdiode24 pd24 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark25 pd25 0 0.5p
xdiode25 pd25 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark26 pd26 0 0.5p
xdiode26 pd26 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark27 pd27 0 0.5p
xdiode27 pd27 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark28 pd28 0 0.5p
xdiode28 pd28 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark29 pd29 0 0.5p
xdiode29 pd29 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark30 pd30 0 0.5p
xdiode30 pd30 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1
idark31 pd31 0 0.5p
xdiode31 pd31 0 sky130_fd_pr__cap_mim_m3_1 W=8.66 L=8.66 MF=1

* held-off photodiodes have no DC path, so start them near the reset level
.ic v(pd0)=0.4 v(pd1)=0.4 v(pd2)=0.4 v(pd3)=0.4 v(pd4)=0.4 v(pd5)=0.4 v(pd6)=0.4 v(pd7)=0.4 v(pd8)=0.4
+ v(pd9)=0.4 v(pd10)=0.4 v(pd11)=0.4 v(pd12)=0.4 v(pd13)=0.4 v(pd14)=0.4 v(pd15)=0.4 v(pd16)=0.4
+ v(pd17)=0.4 v(pd18)=0.4 v(pd19)=0.4 v(pd20)=0.4 v(pd21)=0.4 v(pd22)=0.4 v(pd23)=0.4 v(pd24)=0.4
+ v(pd25)=0.4 v(pd26)=0.4 v(pd27)=0.4 v(pd28)=0.4 v(pd29)=0.4 v(pd30)=0.4 v(pd31)=0.4
