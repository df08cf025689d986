Tomlux power: a released row, then power-down

* The first row resets and releases row 0, and the second row, which is
* measured, reads it as every row of a frame reads a pixel released a frame
* earlier. A pixel never released sits below V*, so M1 is off and the load
* carries no current until RST.
.param row_start=6u row_period=100u land_shares=0 share_rows=1

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

.control
save vdda vddd bias_supply vdda#branch vddd#branch vbias_supply#branch ibias
* A 50 ns cap on the step, against the 5 ns that the print step set before:
* 70 s of CPU against 375 s at tt, with active power 88.6743 against
* 88.6729 uW and power-down current 0.41555 against 0.41541 nA (the deck's
* earlier one-row form, run by hand before the held-node guard was added).
tran 5n 205u 0 50n
let p_total = -v(vdda)*vdda#branch - v(vddd)*vddd#branch - v(bias_supply)*vbias_supply#branch
let i_total = -vdda#branch - vddd#branch + abs(v(ibias))/10e6
meas tran p_active avg p_total from=106u to=110.8u
meas tran i_down avg i_total from=165u to=205u
meas tran i_down_vdda avg vdda#branch from=165u to=205u
meas tran i_down_vddd avg vddd#branch from=165u to=205u
meas tran v_ibias_down max ibias from=165u to=205u
let active_uw = 1e6*p_active
let powerdown_na = 1e9*i_down
let powerdown_vdda_na = -1e9*i_down_vdda
let powerdown_vddd_na = -1e9*i_down_vddd
let ibias_pin_mv = 1e3*v_ibias_down
echo "active_uw = $&active_uw"
echo "powerdown_na = $&powerdown_na"
echo "powerdown_vdda_na = $&powerdown_vdda_na"
echo "powerdown_vddd_na = $&powerdown_vddd_na"
echo "ibias_pin_mv = $&ibias_pin_mv"
.endc
.end
