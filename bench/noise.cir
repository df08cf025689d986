Tomlux noise: read-noise estimate from .noise and the release of RST

.param row_start=6u row_period=5u land_shares=0 share_rows=1

.include spice/tomlux_column.spice
.include bench/column_fixture.spice
.include bench/row_controls.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vphoto photo 0 dc 0.5 ac 1

* Tie the island to the column line at DC only, so the readout state has an
* operating point. Its resistor keeps the path out of the transient and is
* shorted for the small-signal runs, where the tie is 1e15 H, open down to
* 1 Hz. Through the transient the tie is 1 H, because a 1e15 H branch scales
* the matrix so badly there that the first step can fail.
lcolumn xcol.col column_tie 1
rcolumn column_tie pd0 1e15 noisy=0

* The held bias nodes float on leakage between their shares. Tie each to its
* master the same way, so the operating point is the one that the settle row
* and the shares set. For its transfer to the column line, a held node's tie
* is shorted and the source in it drives the node at AC.
lvbp_tie xcol.vbp vbp_tie 1
rvbp_tie vbp_tie vbp_probe 1e15 noisy=0
vvbp_probe vbp_probe xcol.xbias.vbp_m dc 0 ac 0
lvcn_tie xcol.vcn vcn_tie 1
rvcn_tie vcn_tie vcn_probe 1e15 noisy=0
vvcn_probe vcn_probe xcol.xbias.vcn_m dc 0 ac 0

* reset line of row 0, forced over its driver for the ladder after the
* transient has recorded the real release
rreset_force xcol.rst0 reset_forced 1e12 noisy=0
vreset_force reset_forced 0 dc 0

.control
* settle row, then the release of RST in a real row
tran 5n 9.2u 6u
wrdata release.txt v(xcol.rst0)

* static readout state: awake, row 0 selected, load on, S1 and AZ closed
let supply = v(vddd)[0]
set high = "$&supply"
alter @vwake_settle[pwl] = [ 0 0 1 0 ]
alter @vbias_settle[pwl] = [ 0 0 1 0 ]
alter @vsettle[pwl] = [ 0 0 1 0 ]
alter @vboost[pwl] = [ 0 0 1 0 ]
alter @vwake[pwl] = [ 0 $high 1 $high ]
alter @vbias_enable[pwl] = [ 0 $high 1 $high ]
alter @vsel[pwl] = [ 0 $high 1 $high ]
alter @vtx[pwl] = [ 0 $high 1 $high ]
alter @vshs[pwl] = [ 0 $high 1 $high ]
alter @vshr[pwl] = [ 0 $high 1 $high ]
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 0 1 0 ]
alter @vrst_end[pwl] = [ 0 0 1 0 ]

* ties open above 1 Hz, resistors shorted
alter lcolumn = 1e15
alter lvbp_tie = 1e15
alter lvcn_tie = 1e15
alter rreset_force = 1
alter rcolumn = 1
alter rvbp_tie = 1
alter rvcn_tie = 1

* feedback capacitance with M4 off, readout state
ac dec 20 1k 10g
wrdata ctia_off.txt v(xcol.col)

* held bias nodes to the column line, photocurrent off
alter vphoto ac = 0
alter lvbp_tie = 1e-9
alter vvbp_probe ac = 1
ac dec 5 1k 10k
wrdata held_vbp.txt v(xcol.col)
alter vvbp_probe ac = 0
alter lvbp_tie = 1e15
alter lvcn_tie = 1e-9
alter vvcn_probe ac = 1
ac dec 5 1k 10k
wrdata held_vcn.txt v(xcol.col)
alter vvcn_probe ac = 0
alter lvcn_tie = 1e15

* each supply to the column line, island and held nodes on their ties
alter vddd ac = 1
ac dec 5 1k 10k
wrdata supply_vddd.txt v(xcol.col)
alter vddd ac = 0
alter vdda ac = 1
ac dec 5 1k 10k
wrdata supply_vdda.txt v(xcol.col)
alter vdda ac = 0
alter vphoto ac = 1

* release state: S1 and AZ open, so only the column's own capacitance is left
alter @vshs[pwl] = [ 0 0 1 0 ]
alter @vshr[pwl] = [ 0 0 1 0 ]
alter @vhold[pwl] = [ 0 $high 1 $high ]
ac dec 20 1k 10g
wrdata ctia_release.txt v(xcol.col)

* M4's conductance along the release
foreach level 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800 0.850 0.900 0.950 1.000 1.050 1.100 1.150 1.200 1.250 1.300 1.350 1.400 1.450
  alter vreset_force dc = $level
  ac dec 20 1k 10g
  set file = ladder_$level
  wrdata {$file}.txt v(xcol.col)
end

* chain noise at the column line with M4 off, back in the readout state
alter vreset_force dc = 0
alter @vshs[pwl] = [ 0 $high 1 $high ]
alter @vshr[pwl] = [ 0 $high 1 $high ]
alter @vhold[pwl] = [ 0 0 1 0 ]
noise v(xcol.col) vphoto dec 20 1 1g 1
setplot previous
set filetype=ascii
write noise_spectra.raw
.endc
.end
