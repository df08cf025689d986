# Tomlux pixel layout

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v / 0.005)}}]
    paint $layer
}

# Label one port on metal
proc pin {name layer index x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v / 0.005)}}]
    label $name c $layer
    port make $index
}

drc off
units internal
snap internal
load pixel -silent
box values 0 0 0 0

set width 30.0
set height 31.25

# Column wires, full height on met2
rect metal2 2.40 0 3.00 $height
rect metal2 29.00 0 29.50 $height

# Row wires, full width on met1
rect metal1 0 0.30 $width 0.70
rect metal1 0 1.10 $width 1.50
rect metal1 0 1.90 $width 2.90

# Tie the substrate to VSS
rect psd 8.00 2.00 13.50 2.80
rect psc 8.15 2.25 13.35 2.55
rect li 8.07 2.25 13.43 2.55
rect mcon 8.25 2.315 13.25 2.485

# M3 row select, W 8 L 0.15
rect ndiff 14.20 3.20 22.20 4.45
rect poly 13.90 3.75 23.30 3.90
rect poly 22.75 3.55 23.30 4.10
rect ndc 14.30 3.30 22.10 3.55
rect li 14.22 3.30 22.18 3.55
rect ndc 14.30 4.10 22.10 4.35
rect li 14.22 4.10 22.18 4.35
rect mcon 14.40 3.34 22.00 3.51
rect metal1 14.20 1.90 22.20 3.65

# Feed SEL up to the M3 gate in li, under RST and VSS
rect pc 22.945 3.74 23.115 3.91
rect li 22.85 0.30 23.20 4.05
rect mcon 22.94 0.415 23.11 0.585

# M1 input, lvt, W 12 L 0.25
rect ndiff 10.20 4.95 22.20 6.30
rect poly 9.80 5.50 22.50 5.75
rect nfetlvt 10.20 5.50 22.20 5.75
rect poly 9.20 5.35 9.80 5.90
rect ndc 10.30 5.05 22.10 5.30
rect li 10.22 5.05 22.18 5.30
rect ndc 10.30 5.95 22.10 6.20
rect li 10.22 5.95 22.18 6.20

# Join M3 drain and M1 source (n2)
rect li 14.30 4.10 22.10 5.30

# M2 cascode, lvt, W 3 L 0.5
rect ndiff 10.20 6.80 13.20 8.40
rect poly 9.90 7.35 14.10 7.85
rect nfetlvt 10.20 7.35 13.20 7.85
rect ndc 10.30 6.90 13.10 7.15
rect li 10.22 6.90 13.18 7.15
rect ndc 10.30 8.05 13.10 8.30
rect li 10.22 8.05 13.18 8.30

# Join M1 drain and M2 source (n1)
rect li 10.30 5.95 13.10 7.15

# Tie the M2 gate to VCN
rect pc 13.66 7.44 13.98 7.76
rect li 13.56 7.40 14.08 7.80
rect mcon 13.735 7.515 13.905 7.685
rect metal1 13.50 7.35 29.50 7.80
rect via1 29.12 7.445 29.38 7.705

# M4 reset, W 0.5 L 1, drain on the COL side
rect ndiff 5.15 5.40 7.30 5.90
rect poly 5.70 4.30 6.70 6.05
rect ndc 5.25 5.565 5.50 5.735
rect ndc 6.95 5.565 7.20 5.735

# Feed RST up to the M4 gate in li, under VSS
rect pc 6.03 4.42 6.37 4.76
rect li 5.95 1.10 6.45 4.85
rect mcon 6.115 1.215 6.285 1.385

# Tie the M4 drain to COL
rect li 5.17 5.45 5.58 5.85
rect mcon 5.29 5.565 5.46 5.735
rect metal1 2.40 5.40 5.60 5.90
rect via1 2.57 5.52 2.83 5.78

# Join the M4 source and M1 gate (PD)
rect pc 9.32 5.46 9.68 5.79
rect li 6.87 5.40 9.78 5.85

# Stack PD up to met5
rect mcon 8.115 5.54 8.285 5.71
rect metal1 7.95 5.375 8.45 5.875
rect via1 8.07 5.495 8.33 5.755
rect metal2 7.95 5.375 8.45 5.875
rect via2 8.06 5.485 8.34 5.765
rect metal3 7.90 5.325 8.50 5.925
rect via3 8.04 5.465 8.36 5.785
rect metal4 7.55 4.975 8.85 6.275
rect via4 7.61 5.035 8.79 6.215
rect metal5 7.30 4.80 9.10 10.50

# Cfb1, bottom plate COL on met3, top plate mid on met4
rect metal3 7.075 8.475 9.175 10.575
rect mimcap 7.225 8.625 9.025 10.425
rect mimcc 7.425 8.825 8.825 10.225

# Cfb2, bottom plate mid on met4, top plate PD on met5
rect metal4 7.075 8.475 9.175 10.575
rect mimcap2 7.225 8.625 9.025 10.425
rect mim2cc 7.425 8.825 8.825 10.225

# Carry COL on met3 from the column wire to Cfb1 and on to the M2 drain
rect metal3 2.40 9.30 7.10 9.90
rect via2 2.56 9.46 2.84 9.74
rect metal3 9.00 7.95 10.90 8.80
rect mcon 10.44 8.09 10.61 8.26
rect metal1 10.30 7.95 10.80 8.45
rect via1 10.42 8.07 10.68 8.33
rect metal2 10.30 7.95 10.80 8.45
rect via2 10.41 8.06 10.69 8.34

# Leave x 3.5 to 28.5, y 13 to 30.75 empty for the photodiode. The photodiode
# is a current source and capacitor in the benches and is not drawn here.

# Label the ports
pin PD metal5 1 7.30 4.80 9.10 10.50
pin COL metal2 2 2.40 0 3.00 $height
pin SEL metal1 3 0 0.30 $width 0.70
pin RST metal1 4 0 1.10 $width 1.50
pin VCN metal2 5 29.00 0 29.50 $height
pin VSS metal1 6 0 1.90 $width 2.90

# Check the full rules
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "pixel: $errors DRC errors in Magic's full rules"
foreach {rule boxes} [drc listall why] {
    puts "pixel: $rule"
    foreach area $boxes {
        puts "pixel:   at [lmap v $area {expr {$v * 0.005}}] um"
    }
}

# Write the GDS
gds write pixel.gds
puts "pixel: wrote pixel.gds"
quit -noprompt
