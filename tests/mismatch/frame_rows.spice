* Tomlux frame row selection
*
* Row k is selected and reset in the k-th row slot after row_start, with the
* edges of bench/row_controls.spice. Row 0 repeats every frame_period.

* row 0, every frame
vsel0 sel_drive0 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0 {frame_period} 0) td={row_start} r=0
vrst0 rst_drive0 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0 {frame_period} 0) td={row_start} r=0

* rows 1 to 31, once each
vsel1 sel_drive1 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+1*row_period}
vrst1 rst_drive1 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+1*row_period}
vsel2 sel_drive2 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+2*row_period}
vrst2 rst_drive2 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+2*row_period}
vsel3 sel_drive3 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+3*row_period}
vrst3 rst_drive3 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+3*row_period}
vsel4 sel_drive4 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+4*row_period}
vrst4 rst_drive4 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+4*row_period}
vsel5 sel_drive5 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+5*row_period}
vrst5 rst_drive5 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+5*row_period}
vsel6 sel_drive6 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+6*row_period}
vrst6 rst_drive6 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+6*row_period}
vsel7 sel_drive7 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+7*row_period}
vrst7 rst_drive7 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+7*row_period}
vsel8 sel_drive8 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+8*row_period}
vrst8 rst_drive8 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+8*row_period}
vsel9 sel_drive9 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+9*row_period}
vrst9 rst_drive9 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+9*row_period}
vsel10 sel_drive10 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+10*row_period}
vrst10 rst_drive10 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+10*row_period}
vsel11 sel_drive11 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+11*row_period}
vrst11 rst_drive11 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+11*row_period}
vsel12 sel_drive12 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+12*row_period}
vrst12 rst_drive12 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+12*row_period}
vsel13 sel_drive13 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+13*row_period}
vrst13 rst_drive13 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+13*row_period}
vsel14 sel_drive14 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+14*row_period}
vrst14 rst_drive14 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+14*row_period}
vsel15 sel_drive15 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+15*row_period}
vrst15 rst_drive15 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+15*row_period}
vsel16 sel_drive16 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+16*row_period}
vrst16 rst_drive16 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+16*row_period}
vsel17 sel_drive17 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+17*row_period}
vrst17 rst_drive17 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+17*row_period}
vsel18 sel_drive18 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+18*row_period}
vrst18 rst_drive18 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+18*row_period}
vsel19 sel_drive19 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+19*row_period}
vrst19 rst_drive19 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+19*row_period}
vsel20 sel_drive20 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+20*row_period}
vrst20 rst_drive20 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+20*row_period}
vsel21 sel_drive21 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+21*row_period}
vrst21 rst_drive21 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+21*row_period}
vsel22 sel_drive22 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+22*row_period}
vrst22 rst_drive22 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+22*row_period}
vsel23 sel_drive23 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+23*row_period}
vrst23 rst_drive23 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+23*row_period}
vsel24 sel_drive24 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+24*row_period}
vrst24 rst_drive24 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+24*row_period}
vsel25 sel_drive25 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+25*row_period}
vrst25 rst_drive25 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+25*row_period}
vsel26 sel_drive26 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+26*row_period}
vrst26 rst_drive26 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+26*row_period}
vsel27 sel_drive27 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+27*row_period}
vrst27 rst_drive27 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+27*row_period}
vsel28 sel_drive28 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+28*row_period}
vrst28 rst_drive28 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+28*row_period}
vsel29 sel_drive29 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+29*row_period}
vrst29 rst_drive29 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+29*row_period}
vsel30 sel_drive30 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+30*row_period}
vrst30 rst_drive30 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+30*row_period}
vsel31 sel_drive31 0 pwl(0 0 {edge} {vddd} {86*cycle} {vddd} {86*cycle+edge} 0) td={row_start+31*row_period}
vrst31 rst_drive31 0 pwl(0 0 {22*cycle} 0 {22*cycle+edge} {vddd} {26*cycle} {vddd} {26*cycle+edge} 0) td={row_start+31*row_period}
