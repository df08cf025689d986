Tomlux column line through the reset and its release

.param row_start=6u row_period=10u land_shares=0 share_rows=1

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 0.5

* Measure the second read of row 0, because the first read after power-up
* starts from an island that was never reset. That row starts at 16 us: RST_IN
* is high from 17.1 to 17.3 us, RST_END rises at 18.9 us and S1 closes at
* 19.0 us, so the release window ends at 18.99 us.
.control
save xcol.col xcol.rst0
tran 1n 21u 16u 5n

* reset: from RST rising to RST_IN falling
meas tran rise_start find v(xcol.col) at=17.1u
meas tran rise_settled find v(xcol.col) at=17.3u
meas tran rise_min min v(xcol.col) from=17.1u to=17.3u
meas tran rise_max max v(xcol.col) from=17.1u to=17.3u

* release: from RST_IN falling to S1 closing
meas tran release_start find v(xcol.col) at=17.3u
meas tran release_settled find v(xcol.col) at=18.99u
meas tran release_min min v(xcol.col) from=17.3u to=18.99u
meas tran release_max max v(xcol.col) from=17.3u to=18.99u

* Take the excursion past the settled level on the side away from the start
if rise_start > rise_settled
  let col_reset_overshoot_mv = 1000*(rise_settled - rise_min)
else
  let col_reset_overshoot_mv = 1000*(rise_max - rise_settled)
end
if release_start > release_settled
  let col_release_overshoot_mv = 1000*(release_settled - release_min)
else
  let col_release_overshoot_mv = 1000*(release_max - release_settled)
end
let col_reset_step_mv = 1000*(rise_settled - rise_start)
let col_release_step_mv = 1000*(release_settled - release_start)
let col_release_swing_mv = 1000*(release_max - release_min)
echo "col_reset_step_mv = $&col_reset_step_mv"
echo "col_reset_overshoot_mv = $&col_reset_overshoot_mv"
echo "col_release_step_mv = $&col_release_step_mv"
echo "col_release_overshoot_mv = $&col_release_overshoot_mv"
echo "col_release_swing_mv = $&col_release_swing_mv"
wrdata release_col.txt v(xcol.col) v(xcol.rst0)
.endc
.end
