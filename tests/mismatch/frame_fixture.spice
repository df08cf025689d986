* Tomlux column fixture with every row driven
*
* As the column fixture, but each row k takes SEL and RST from sel_drive<k>
* and rst_drive<k>, so rows 1 to 31 can be read.

* row select and reset through a driver's source impedance
rsel0 sel_drive0 sel0 200
rsel1 sel_drive1 sel1 200
rsel2 sel_drive2 sel2 200
rsel3 sel_drive3 sel3 200
rsel4 sel_drive4 sel4 200
rsel5 sel_drive5 sel5 200
rsel6 sel_drive6 sel6 200
rsel7 sel_drive7 sel7 200
rsel8 sel_drive8 sel8 200
rsel9 sel_drive9 sel9 200
rsel10 sel_drive10 sel10 200
rsel11 sel_drive11 sel11 200
rsel12 sel_drive12 sel12 200
rsel13 sel_drive13 sel13 200
rsel14 sel_drive14 sel14 200
rsel15 sel_drive15 sel15 200
rsel16 sel_drive16 sel16 200
rsel17 sel_drive17 sel17 200
rsel18 sel_drive18 sel18 200
rsel19 sel_drive19 sel19 200
rsel20 sel_drive20 sel20 200
rsel21 sel_drive21 sel21 200
rsel22 sel_drive22 sel22 200
rsel23 sel_drive23 sel23 200
rsel24 sel_drive24 sel24 200
rsel25 sel_drive25 sel25 200
rsel26 sel_drive26 sel26 200
rsel27 sel_drive27 sel27 200
rsel28 sel_drive28 sel28 200
rsel29 sel_drive29 sel29 200
rsel30 sel_drive30 sel30 200
rsel31 sel_drive31 sel31 200
rrst0 rst_drive0 rst0 200
rrst1 rst_drive1 rst1 200
rrst2 rst_drive2 rst2 200
rrst3 rst_drive3 rst3 200
rrst4 rst_drive4 rst4 200
rrst5 rst_drive5 rst5 200
rrst6 rst_drive6 rst6 200
rrst7 rst_drive7 rst7 200
rrst8 rst_drive8 rst8 200
rrst9 rst_drive9 rst9 200
rrst10 rst_drive10 rst10 200
rrst11 rst_drive11 rst11 200
rrst12 rst_drive12 rst12 200
rrst13 rst_drive13 rst13 200
rrst14 rst_drive14 rst14 200
rrst15 rst_drive15 rst15 200
rrst16 rst_drive16 rst16 200
rrst17 rst_drive17 rst17 200
rrst18 rst_drive18 rst18 200
rrst19 rst_drive19 rst19 200
rrst20 rst_drive20 rst20 200
rrst21 rst_drive21 rst21 200
rrst22 rst_drive22 rst22 200
rrst23 rst_drive23 rst23 200
rrst24 rst_drive24 rst24 200
rrst25 rst_drive25 rst25 200
rrst26 rst_drive26 rst26 200
rrst27 rst_drive27 rst27 200
rrst28 rst_drive28 rst28 200
rrst29 rst_drive29 rst29 200
rrst30 rst_drive30 rst30 200
rrst31 rst_drive31 rst31 200

* logic inputs through a driver's source impedance
rwake wake_drive wake 200
rsettle settle_drive settle 200
rtx tx_drive tx 200
rshs shs_drive shs 200
rshr shr_drive shr 200
rhold hold_drive hold 200
rrst_end rst_end_drive rst_end 200

* bias current from the chip's bias generator, enabled with WAKE
vbias_supply bias_supply 0 {vdd}
bibias bias_supply ibias i={5u}*max(0, min(1, v(bias_enable)/{vddd}))
rbias_shunt ibias 0 10meg


* column under test, every row driven
xcol vdda vddd 0 ibias wake settle tx shs shr hold rst_end
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 rst16 rst17 rst18 rst19 rst20 rst21 rst22 rst23 rst24 rst25 rst26 rst27 rst28 rst29 rst30 rst31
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
