Tomlux noise: read-noise estimate from .noise and the release of RST

.param row_start=1u row_period=5u

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 dc 0.5 ac 1

* Hold the island at DC only, so the readout state has an operating point.
* 1e15 H stays far above the feedback capacitor's impedance down to 1 Hz.
lcolumn xcol.col pd0 1e15

.control
* release of RST in a real row
tran 1n 4u
wrdata release.txt v(xcol.rst0)

* static readout state: awake, row 0 selected, load on, S1 and AZ closed
let supply = v(vddd)[0]
let high = vector(4)
let high[0] = 0
let high[1] = supply
let high[2] = 1
let high[3] = supply
let low = 0*vector(4)
let low[2] = 1
alter @vwake[pwl] = high
alter @vbias_enable[pwl] = high
alter @vsel[pwl] = high
alter @vtx[pwl] = high
alter @vshs[pwl] = high
alter @vshr[pwl] = high
alter @vhold[pwl] = low
alter @vrst[pwl] = low

* loop time constant and feedback capacitance with M4 off
ac dec 20 1k 10g
wrdata ctia_off.txt v(xcol.col)

* M4's conductance along the release
foreach level 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800 0.850 0.900 0.950 1.000 1.050 1.100 1.150 1.200 1.250
  let rst_level = vector(4)
  let rst_level[0] = 0
  let rst_level[1] = $level
  let rst_level[2] = 1
  let rst_level[3] = $level
  alter @vrst[pwl] = rst_level
  ac dec 20 1k 10g
  wrdata ladder_$level.txt v(xcol.col)
end

* chain noise at the column line with M4 off
alter @vrst[pwl] = low
noise v(xcol.col) vphoto dec 20 1 1g 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc
.end
