* Tomlux transfer stimulus: eleven charges at raised current
*
* Charge j*charge_step lands in cycles 88 to 98 of row j, while the pixel is
* deselected, and is read in row j+1.

.param row_start=6u row_period=5u land_shares=0 share_rows=1
.param charge_step=0.25f window=0.5u

vwindow window 0 pwl(0 0 {88*cycle} 0 {88*cycle+edge} 1 {98*cycle} 1 {98*cycle+edge} 0 {row_period} 0) td={row_start} r=0
bphoto photo 0 v=0.5 + v(window)*floor((time - {row_start})/{row_period})*{charge_step/window*1e12}
