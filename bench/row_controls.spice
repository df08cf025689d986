* Tomlux row controls from PWL sources
*
* One row every row_period from row_start on, in 50 ns clock cycles with 1 ns edges:
* WAKE 0-96, SEL 0-62, SHS 0-20, SHR 0-60, TX 2-62, HOLD 21-96, RST 22-26.

.param cycle=50n edge=1n
vwake wake_drive 0 pwl(0 0 {edge} {vddd} {96*cycle} {vddd} {96*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vbias_enable bias_enable 0 pwl(0 0 20n {vddd} {96*cycle} {vddd} {96*cycle+20n} 0 {row_period} 0) td={row_start} r=0
vsel sel_drive 0 pwl(0 0 {edge} {vddd} {62*cycle} {vddd} {62*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vshs shs_drive 0 pwl(0 0 {edge} {vddd} {20*cycle} {vddd} {20*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vshr shr_drive 0 pwl(0 0 {edge} {vddd} {60*cycle} {vddd} {60*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vtx tx_drive 0 pwl(0 0 {2*cycle} 0 {2*cycle+edge} {vddd} {62*cycle} {vddd} {62*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vhold hold_drive 0 pwl(0 0 {21*cycle} 0 {21*cycle+edge} {vddd} {96*cycle} {vddd} {96*cycle+edge} 0 {row_period} 0) td={row_start} r=0
vrst rst_drive 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0 {row_period} 0) td={row_start} r=0
