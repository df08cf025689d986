# Column load layout

set cell column_load
set cell_width 30.0
set cell_height 23.0

load $cell -silent
box 0 0 0 0

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Strip and gate edges of a row of fingers on one diffusion
proc strip_left {x0 l strip i} {
    return [expr {$x0 + $i * ($strip + $l)}]
}

proc gate_left {x0 l strip j} {
    return [expr {$x0 + $j * ($strip + $l) + $strip}]
}

proc contact_left {x0 l strip i} {
    return [expr {[strip_left $x0 $l $strip $i] + ($strip - 0.17) / 2}]
}

# Draw n gates on one diffusion, a contact on every strip
proc mos_row {diff x0 y0 w l n strip} {
    set contact [expr {$diff eq "pdiff" ? "pdc" : "ndc"}]
    set length [expr {$n * ($strip + $l) + $strip}]
    rect $diff $x0 $y0 [expr {$x0 + $length}] [expr {$y0 + $w}]
    for {set j 0} {$j < $n} {incr j} {
        set x [gate_left $x0 $l $strip $j]
        rect poly $x [expr {$y0 - 0.13}] [expr {$x + $l}] [expr {$y0 + $w + 0.13}]
    }
    for {set i 0} {$i <= $n} {incr i} {
        set x [contact_left $x0 $l $strip $i]
        rect $contact $x [expr {$y0 + 0.06}] [expr {$x + 0.17}] [expr {$y0 + $w - 0.06}]
        rect li $x [expr {$y0 - 0.02}] [expr {$x + 0.17}] [expr {$y0 + $w + 0.02}]
    }
}

# Put a metal1 strap on one strip of a row
proc strap {x0 y0 w l strip i} {
    set x [contact_left $x0 $l $strip $i]
    rect viali $x [expr {$y0 + 0.06}] [expr {$x + 0.17}] [expr {$y0 + $w - 0.06}]
    rect m1 [expr {$x - 0.045}] $y0 [expr {$x + 0.215}] [expr {$y0 + $w}]
}

# Drop a via1 from a strap onto a metal2 bus
proc strap_via {x0 l strip i yc} {
    set x [expr {[contact_left $x0 $l $strip $i] + 0.085}]
    rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
}

# Stack via1 and via2 with their pads, centred on a point
proc via_stack {xc yc {from m1}} {
    if {$from eq "m1"} {
        rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.2}] [expr {$xc + 0.16}] [expr {$yc + 0.2}]
        rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    }
    rect m2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}

# Poly pad with a contact on a gate, li beside it
proc gate_pad {x1 y1 x2 y2} {
    rect poly $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$xc - 0.165}] [expr {$yc - 0.085}] [expr {$xc + 0.165}] [expr {$yc + 0.085}]
}

# Matched array row: dummy gates at both ends, gate bar above
#   odd strips go to the source bus, even strips to the drain bus; the dummies
#   have gate, source and drain on the source net, so LVS drops them
proc array_row {x0 y0 w l n} {
    set strip 0.29
    mos_row pdiff $x0 $y0 $w $l $n $strip

    # gate bar over the active fingers
    set first [gate_left $x0 $l $strip 1]
    set last [expr {[gate_left $x0 $l $strip [expr {$n - 2}]] + $l}]
    for {set j 1} {$j < $n - 1} {incr j} {
        set x [gate_left $x0 $l $strip $j]
        rect poly $x [expr {$y0 + $w}] [expr {$x + $l}] [expr {$y0 + $w + 0.15}]
    }
    rect poly $first [expr {$y0 + $w + 0.15}] $last [expr {$y0 + $w + 0.50}]
    rect pc [expr {$first + 0.08}] [expr {$y0 + $w + 0.25}] [expr {$last - 0.08}] [expr {$y0 + $w + 0.42}]
    rect li $first [expr {$y0 + $w + 0.25}] $last [expr {$y0 + $w + 0.42}]
    rect viali [expr {$first + 0.08}] [expr {$y0 + $w + 0.25}] [expr {$last - 0.08}] [expr {$y0 + $w + 0.42}]
    rect m1 [expr {$first + 0.02}] [expr {$y0 + $w + 0.22}] [expr {$last - 0.02}] [expr {$y0 + $w + 0.45}]

    # dummies tied to the edge strip through their own gate contact below
    foreach {j outer inner} [list 0 0 1 [expr {$n - 1}] $n [expr {$n - 1}]] {
        set x [gate_left $x0 $l $strip $j]
        rect poly $x [expr {$y0 - 0.50}] [expr {$x + $l}] $y0
        rect pc [expr {$x + 0.08}] [expr {$y0 - 0.42}] [expr {$x + $l - 0.08}] [expr {$y0 - 0.25}]
        set left [contact_left $x0 $l $strip [expr {min($outer, $inner)}]]
        set right [expr {[contact_left $x0 $l $strip [expr {max($outer, $inner)}]] + 0.17}]
        rect li $left [expr {$y0 - 0.42}] $right [expr {$y0 - 0.25}]
        rect li $left [expr {$y0 - 0.42}] [expr {$left + 0.17}] $y0
        rect li [expr {$right - 0.17}] [expr {$y0 - 0.42}] $right $y0
    }

    # straps on the active strips, vias onto the source and drain buses
    for {set i 1} {$i < $n} {incr i} {
        strap $x0 $y0 $w $l $strip $i
        if {$i % 2} {
            strap_via $x0 $l $strip $i [expr {$y0 + 0.45}]
        } else {
            strap_via $x0 $l $strip $i [expr {$y0 + 1.55}]
        }
    }
}

# Rails, taps and well
set vss_top 0.8
rect m1 0 0 $cell_width $vss_top
rect psd 0.5 0.2 29.5 0.61
rect psc 0.62 0.32 29.38 0.49
rect li 0.5 0.2 29.5 0.61
rect viali 0.62 0.32 29.38 0.49

rect nwell 0 2.5 $cell_width $cell_height

foreach y {7.5 22.2} {
    rect nsd 0.5 $y 29.5 [expr {$y + 0.41}]
    rect nsc 0.62 [expr {$y + 0.12}] 29.38 [expr {$y + 0.29}]
    rect li 0.5 $y 29.5 [expr {$y + 0.41}]
    rect viali 0.62 [expr {$y + 0.12}] 29.38 [expr {$y + 0.29}]
    rect m1 0 [expr {$y - 0.2}] $cell_width [expr {$y + 0.6}]
}

# Control lines across the column
set tx_y 2.10
set wake_y 2.70
rect m2 0 [expr {$tx_y - 0.15}] $cell_width [expr {$tx_y + 0.15}]
rect m2 0 [expr {$wake_y - 0.15}] $cell_width [expr {$wake_y + 0.15}]

# Park device MPK: strips COL, VDDA
set logic_strip 0.6
set n_y 1.3
set p_y 3.1
set mpk_x 0.8
mos_row pdiff $mpk_x $p_y 4.0 0.15 1 $logic_strip
strap $mpk_x $p_y 4.0 0.15 $logic_strip 0
strap $mpk_x $p_y 4.0 0.15 $logic_strip 1
rect m1 1.72 7.1 1.98 7.3
rect poly 1.4 2.235 1.55 2.97
gate_pad 1.4 2.235 1.77 2.565

# Inverter MPI, MNI: strips enable, VDDA or VSS
set inv_x 2.8
mos_row pdiff $inv_x $p_y 0.84 0.5 1 $logic_strip
mos_row ndiff $inv_x $n_y 0.42 0.5 1 $logic_strip
rect poly 3.4 1.72 3.9 3.1
gate_pad 3.4 2.235 3.9 2.565
strap $inv_x $p_y 0.84 0.5 $logic_strip 1
rect m1 4.07 3.94 4.33 7.3
rect li 4.115 0.3 4.285 1.3

# NAND: MPA1, MPA2 in parallel and MNA1, MNA2 in series
#   p strips enable_b, VDDA, enable_b; n strips enable_b, x1, VSS
set nand_x 5.0
mos_row pdiff $nand_x $p_y 0.42 0.15 2 $logic_strip
mos_row ndiff $nand_x $n_y 0.42 0.15 2 $logic_strip
rect poly 5.6 1.72 5.75 3.1
rect poly 6.35 1.72 6.5 3.1
gate_pad 5.6 1.935 5.97 2.265
gate_pad 6.35 2.535 6.72 2.865
strap $nand_x $p_y 0.42 0.15 $logic_strip 1
rect m1 5.92 3.52 6.18 7.3
rect li 6.715 0.3 6.885 1.3

# Output enable_b: both ends of the p row to the n row and the inverter gate
rect li 5.215 1.72 5.385 3.92
rect li 6.715 3.52 6.885 3.92
rect li 5.215 3.75 6.885 3.92
rect li 3.815 2.315 5.385 2.485

# Enable: inverter output to the MPK gate
rect li 3.015 1.72 3.185 3.1
rect li 1.75 2.315 3.185 2.485

# TX and WAKE pads down to their lines
foreach {xc yc} [list 5.785 $tx_y 6.535 $wake_y] {
    rect viali [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}

# Cascode MPC: two rows of 20 units, then source MPS: two rows of 10 units
set mpc_x 6.165
set mps_x 7.115
set rows {}
foreach y0 {9.0 12.4} {
    array_row $mpc_x $y0 2.0 0.5 22
    lappend rows mpc $y0
}
foreach y0 {15.8 19.2} {
    array_row $mps_x $y0 2.0 1.0 12
    lappend rows mps $y0
}

# Trunks on metal3
set col_x 1.1
set vcp_x 2.3
set vbp_x 3.3
set p1_x 4.5
set vdda_x 25.75
rect m3 0.6 3.1 1.6 $cell_height
rect m3 2.0 0 2.6 [expr {12.4 + 2.6}]
rect m3 3.0 0 3.6 [expr {19.2 + 2.6}]
rect m3 4.0 9.0 5.0 [expr {19.2 + 2.0}]
rect m3 25.0 7.2 26.5 $cell_height

# MPK drain to COL
via_stack $col_x 5.1

# Buses of the array rows to their trunks
foreach {kind y0} $rows {
    set source_y [expr {$y0 + 0.45}]
    set drain_y [expr {$y0 + 1.55}]
    set gate_y [expr {$y0 + 2.335}]
    if {$kind eq "mpc"} {
        set x_end [expr {$mpc_x + 22 * 0.79 + 0.29}]
        rect m2 [expr {$p1_x - 0.5}] [expr {$source_y - 0.3}] $x_end [expr {$source_y + 0.3}]
        via_stack $p1_x $source_y m2
        rect m2 0.6 [expr {$drain_y - 0.3}] $x_end [expr {$drain_y + 0.3}]
        via_stack $col_x $drain_y m2
        rect m1 $vcp_x [expr {$y0 + 2.22}] [expr {$mpc_x + 1.5}] [expr {$y0 + 2.45}]
        via_stack $vcp_x $gate_y
    } else {
        set x_start $mps_x
        set x_end [expr {$mps_x + 12 * 1.29 + 0.29}]
        rect m2 $x_start [expr {$source_y - 0.3}] [expr {$vdda_x + 0.75}] [expr {$source_y + 0.3}]
        via_stack $vdda_x $source_y m2
        rect m2 [expr {$p1_x - 0.5}] [expr {$drain_y - 0.3}] $x_end [expr {$drain_y + 0.3}]
        via_stack $p1_x $drain_y m2
        rect m1 $vbp_x [expr {$y0 + 2.22}] [expr {$mps_x + 2.0}] [expr {$y0 + 2.45}]
        via_stack $vbp_x $gate_y
    }
}

# VDDA rails to their trunk
via_stack $vdda_x 7.7
via_stack $vdda_x 22.4

# Ports
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
port_label COL metal3 0.6 22.4 1.6 23.0
port_label VCP metal3 2.0 0 2.6 0.6
port_label VBP metal3 3.0 0 3.6 0.6
port_label VDDA metal3 25.0 22.4 26.5 23.0
port_label VSS metal1 0 0 0.8 0.8
port_label TX metal2 0 1.95 0.6 2.25
port_label WAKE metal2 0 2.55 0.6 2.85

# Check and write
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "column_load: magic drc [llength $errors] rules violated"
foreach {why boxes} $errors {
    puts "  $why: [llength $boxes]"
}
gds write $cell
quit -noprompt
