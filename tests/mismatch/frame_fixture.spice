* Tomlux column fixture with every row driven

* drive the logic inputs through a driver's source impedance
rwake wake_drive wake 200
rsettle settle_drive settle 200
rboost boost_drive boost 200
rshare share_drive share 200
rtx tx_drive tx 200
rshs shs_drive shs 200
rshr shr_drive shr 200
rhold hold_drive hold 200
rrst_end rst_end_drive rst_end 200

* enable the bias current with WAKE
vbias_supply bias_supply 0 {vdd}
bibias bias_supply ibias i={5u}*max(0, min(1, v(bias_enable)/{vddd}))
rbias_shunt ibias 0 10meg

* place the column
xcol vdda vddd 0 ibias wake settle boost share tx shs shr hold rst_end
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 rst16 rst17 rst18 rst19 rst20 rst21 rst22 rst23 rst24 rst25 rst26 rst27 rst28 rst29 rst30 rst31
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31
+ out tomlux_column

* load the DDS output
xload_out out 0 sky130_fd_pr__cap_mim_m3_1 W=15.81 L=15.81 MF=1

* light row 0 from photo, in volts read as pA
xrow0 sel0 rst0 pd0 frame_row slot=0 dark=0
gphoto0 pd0 0 photo 0 1e-12

* keep rows 1 to 31 dark
xrow1 sel1 rst1 pd1 frame_row slot=1
xrow2 sel2 rst2 pd2 frame_row slot=2
xrow3 sel3 rst3 pd3 frame_row slot=3
xrow4 sel4 rst4 pd4 frame_row slot=4
xrow5 sel5 rst5 pd5 frame_row slot=5
xrow6 sel6 rst6 pd6 frame_row slot=6
xrow7 sel7 rst7 pd7 frame_row slot=7
xrow8 sel8 rst8 pd8 frame_row slot=8
xrow9 sel9 rst9 pd9 frame_row slot=9
xrow10 sel10 rst10 pd10 frame_row slot=10
xrow11 sel11 rst11 pd11 frame_row slot=11
xrow12 sel12 rst12 pd12 frame_row slot=12
xrow13 sel13 rst13 pd13 frame_row slot=13
xrow14 sel14 rst14 pd14 frame_row slot=14
xrow15 sel15 rst15 pd15 frame_row slot=15
xrow16 sel16 rst16 pd16 frame_row slot=16
xrow17 sel17 rst17 pd17 frame_row slot=17
xrow18 sel18 rst18 pd18 frame_row slot=18
xrow19 sel19 rst19 pd19 frame_row slot=19
xrow20 sel20 rst20 pd20 frame_row slot=20
xrow21 sel21 rst21 pd21 frame_row slot=21
xrow22 sel22 rst22 pd22 frame_row slot=22
xrow23 sel23 rst23 pd23 frame_row slot=23
xrow24 sel24 rst24 pd24 frame_row slot=24
xrow25 sel25 rst25 pd25 frame_row slot=25
xrow26 sel26 rst26 pd26 frame_row slot=26
xrow27 sel27 rst27 pd27 frame_row slot=27
xrow28 sel28 rst28 pd28 frame_row slot=28
xrow29 sel29 rst29 pd29 frame_row slot=29
xrow30 sel30 rst30 pd30 frame_row slot=30
xrow31 sel31 rst31 pd31 frame_row slot=31

* Start every photodiode at 0.4 V, because a deselected one has no DC path.
.ic v(pd0)=0.4 v(pd1)=0.4 v(pd2)=0.4 v(pd3)=0.4 v(pd4)=0.4 v(pd5)=0.4 v(pd6)=0.4 v(pd7)=0.4
+ v(pd8)=0.4 v(pd9)=0.4 v(pd10)=0.4 v(pd11)=0.4 v(pd12)=0.4 v(pd13)=0.4 v(pd14)=0.4 v(pd15)=0.4
+ v(pd16)=0.4 v(pd17)=0.4 v(pd18)=0.4 v(pd19)=0.4 v(pd20)=0.4 v(pd21)=0.4 v(pd22)=0.4 v(pd23)=0.4
+ v(pd24)=0.4 v(pd25)=0.4 v(pd26)=0.4 v(pd27)=0.4 v(pd28)=0.4 v(pd29)=0.4 v(pd30)=0.4 v(pd31)=0.4
