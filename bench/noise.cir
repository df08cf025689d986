Tomlux noise: read-noise estimate from .noise and the release of RST

.param row_start=1u row_period=5u

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 dc 0.5 ac 1

* Tie the island to the column line at DC only, so the readout state has an
* operating point: 1e15 H is open down to 1 Hz. Its resistor keeps the path
* out of the transient and is shorted for the small-signal runs.
lcolumn xcol.col column_tie 1e15
rcolumn column_tie pd0 1e15 noisy=0

* reset line of row 0, forced over its driver for the ladder after the
* transient has recorded the real release
rreset_force xcol.rst0 reset_forced 1e12 noisy=0
vreset_force reset_forced 0 dc 0

.control
* release of RST in a real row
tran 1n 4.5u
wrdata release.txt v(xcol.rst0)

* static readout state: awake, row 0 selected, load on, S1 and AZ closed
let supply = v(vddd)[0]
set high = "$&supply"
alter @vwake[pwl] = [ 0 $high 1 $high ]
alter @vbias_enable[pwl] = [ 0 $high 1 $high ]
alter @vsel[pwl] = [ 0 $high 1 $high ]
alter @vtx[pwl] = [ 0 $high 1 $high ]
alter @vshs[pwl] = [ 0 $high 1 $high ]
alter @vshr[pwl] = [ 0 $high 1 $high ]
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 0 1 0 ]

alter rreset_force = 1
alter rcolumn = 1

* loop time constant and feedback capacitance with M4 off
ac dec 20 1k 10g
wrdata ctia_off.txt v(xcol.col)

* M4's conductance along the release
foreach level 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800 0.850 0.900 0.950 1.000 1.050 1.100 1.150 1.200 1.250 1.300 1.350 1.400 1.450
  alter vreset_force dc = $level
  ac dec 20 1k 10g
  set file = ladder_$level
  wrdata {$file}.txt v(xcol.col)
end

* chain noise at the column line with M4 off
alter vreset_force dc = 0
noise v(xcol.col) vphoto dec 20 1 1g 1
setplot previous
set filetype=ascii
write noise_spectra.raw
.endc
.end
