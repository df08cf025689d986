* Tomlux wake stimulus: a 400 mV photo-response read from power-down
*
* The first row resets the pixel, the charge lands in the 10 us of power-down
* that follows, and the second row is read.

.param row_start=6u row_period=15u land_shares=0 share_rows=1
.param charge=2.12f window=1.5u

vphoto photo 0 pwl(0 0.5 {row_start+5u} 0.5 {row_start+5u+edge} {0.5+charge/window*1e12}
+ {row_start+5u+window} {0.5+charge/window*1e12} {row_start+5u+window+edge} 0.5)
