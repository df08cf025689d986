# DDS stage layout

drc off
load dds -silent
snap internal

# Paint one rectangle, corners in um in any order
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a square centred at (x, y)
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack contacts from one layer up to another at (x, y), with their landing pads
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set cut {mcon via1 via2 via3}
    set cuthalf {0.085 0.13 0.14 0.16}
    set padhalf {{0.145 0.145} {0.16 0.16} {0.185 0.165} {0.25 0.165}}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i $first} {$i < $last} {incr i} {
        lassign [lindex $padhalf $i] below above
        square [lindex $order $i] $x $y $below
        square [lindex $order [expr {$i + 1}]] $x $y $above
        square [lindex $cut $i] $x $y [lindex $cuthalf $i]
    }
}

# Place a kit device drawn by Magic's generator, centred on its own origin
set made [dict create]
proc device {name type x y args} {
    global made
    set key [list $type {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    box values 0 0 0 0
    getcell [dict get $made $key] child 0 0 parent ${x}um ${y}um
    identify $name
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

set width 30.0

# Switch drivers

set yn 2.2
set yp 5.2
set pitch 2.8
set ta 7.4
set tb 8.1
set tc 8.8

# Supply rails
pin VSS m1 0.2 1.06 28.4 1.35
pin VDDA m1 0.2 6.3 28.4 6.6
rect nwell 0.37 3.685 [expr {1.6 + 9 * $pitch + 1.23}] 6.715

# Each inverter: nMOS under pMOS, gates joined on metal 1. A mirrored one has
# its output on the right and its input fed from the left at the link height.
# The gated columns past the supply straps turn XINV_SHS1 and XINV_SHR1 into
# NORs with WAKE_BAR. The pMOS source of each joins the pMOS drain of its
# inverter instead of the ring, and its gate is fed from the WAKE_BAR track.
set inverters {
    0 XINV_HOLD1 normal
    1 XINV_HOLD2 mirrored
    2 XINV_SHS1 normal
    3 XINV_SHS2 mirrored
    4 XINV_WAKE1 normal
    5 XINV_SHR1 normal
    6 XINV_SHR2 mirrored
    8 XSHS1W gated
    9 XSHR1W gated
}
foreach {k name side} $inverters {
    set xc [expr {1.6 + $k * $pitch}]
    set s [expr {$side eq "mirrored" ? 1 : -1}]
    device ${name}N nfet_01v8 $xc $yn w 0.42 l 0.15 nf 1 m 1 guard 1
    device ${name}P pfet_01v8 $xc $yp w 0.84 l 0.5 nf 1 m 1 guard 1

    # tie the supply side to the guard ring, and the ring to its rail
    rect li [expr {$xc - $s * 0.2}] [expr {$yn - 0.1}] [expr {$xc - $s * 0.8}] [expr {$yn + 0.1}]
    if {$side ne "gated"} {
        rect li [expr {$xc - $s * 0.4}] [expr {$yp - 0.1}] [expr {$xc - $s * 0.95}] [expr {$yp + 0.1}]
    }
    foreach dx {-0.4 0.4} {
        square mcon [expr {$xc + $dx}] [expr {$yn - 0.995}] 0.085
        square mcon [expr {$xc + $dx}] [expr {$yp + 1.25}] 0.085
    }

    # gate, and the unused lower pad filled out to the minimum area
    rect m1 [expr {$xc - 0.23}] [expr {$yn + 0.37}] [expr {$xc + 0.23}] [expr {$yp - 0.625}]
    rect m1 [expr {$xc - 0.25}] [expr {$yn - 0.6}] [expr {$xc + 0.25}] [expr {$yn - 0.37}]

    # output strip on metal 2
    stack [expr {$xc + $s * 0.22}] $yn m1 m2
    if {$name ni {XINV_SHS1 XINV_SHR1}} {
        stack [expr {$xc + $s * 0.395}] $yp m1 m2
    }
    set xo [expr {$xc + $s * 0.47}]
    rect m2 [expr {$xo - 0.15}] [expr {$yn - 0.16}] [expr {$xo + 0.15}] [expr {$yp + 1.6}]

    # input
    if {$side eq "normal"} {
        stack $xc 3.3 m1 m2
        rect m2 [expr {$xc - 0.16}] 3.15 [expr {$xc + 0.75}] 3.45
        rect m2 [expr {$xc + 0.45}] 0 [expr {$xc + 0.75}] 3.45
    } elseif {$side eq "gated"} {
        stack $xc 3.3 m1 m2
        rect m2 [expr {$xc - 0.16}] 3.15 [expr {$xc + 0.75}] 3.45
        rect m2 [expr {$xc + 0.45}] 3.15 [expr {$xc + 0.75}] $ta
        stack [expr {$xc + 0.6}] $ta m2 m3
    } else {
        stack $xc 4.1 m1 m2
        rect m2 [expr {$xc - $pitch - 0.62}] 3.95 [expr {$xc + 0.16}] 4.25
    }
}
pin HOLD m2 1.9 0 2.5 0.6
pin SHS m2 7.5 0 8.1 0.6
pin WAKE m2 13.1 0 13.7 0.6
pin SHR m2 15.9 0 16.5 0.6

# Join an inverter at xi and its gated column at xg into a NOR, the series
# node on a metal 3 track at yseries and the output on one at yout
proc nor {xi xg yseries yout} {
    global yp

    # series node between the two pMOS
    set xa [expr {$xi - 1.2}]
    set xb [expr {$xg + 1.25}]
    rect m1 [expr {$xa - 0.16}] [expr {$yp - 0.15}] [expr {$xi - 0.4}] [expr {$yp + 0.15}]
    rect m1 [expr {$xg + 0.28}] [expr {$yp - 0.15}] [expr {$xb + 0.16}] [expr {$yp + 0.15}]
    foreach x [list $xa $xb] {
        if {$yseries != $yp} {
            rect m1 [expr {$x - 0.16}] $yseries [expr {$x + 0.16}] $yp
        }
        stack $x $yseries m1 m3
    }
    rect m3 [expr {$xa - 0.165}] [expr {$yseries - 0.15}] [expr {$xb + 0.165}] [expr {$yseries + 0.15}]

    # output between the two strips
    stack [expr {$xi - 0.47}] $yout m2 m3
    stack [expr {$xg - 0.47}] $yout m2 m3
    rect m3 [expr {$xi - 0.635}] [expr {$yout - 0.15}] [expr {$xg - 0.285}] [expr {$yout + 0.15}]
}
nor [expr {1.6 + 2 * $pitch}] [expr {1.6 + 8 * $pitch}] $yp 2.7
nor [expr {1.6 + 5 * $pitch}] [expr {1.6 + 9 * $pitch}] 4.55 3.9

# Channel to the switch gates, verticals on metal 2 and tracks on metal 3

# Run a control net from its inverter output up to a track, along it, and up
# from it to each gate feed
proc control {from track feeds} {
    rect m2 [expr {$from - 0.15}] 6.0 [expr {$from + 0.15}] $track
    stack $from $track m2 m3
    set xs [concat $from $feeds]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$track - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$track + 0.15}]
    foreach x $feeds {
        stack $x $track m2 m3
    }
}

# S1 centre, left of the pMOS gate feed at 19.45
set xs1 17.2

control 1.13 $ta {3.55}
control 4.87 $tb {2.2}
control 6.73 $ta {7.55 8.85}
control 10.47 $tb {6.2 10.2}
control 12.33 $ta {13.0}
control 15.13 $tb {19.45}
control 18.87 $tc [list $xs1]

# WAKE_BAR climbs to the header gate on metal 4 and runs on to the gated columns
rect m3 12.14 [expr {$ta - 0.15}] [expr {1.6 + 9 * $pitch + 0.79}] [expr {$ta + 0.15}]
stack 20.5 $ta m3 m4

# Switches HO, RF, AZ, clamp and S1

set ynb 11.5
set ypb 17.0

rect m1 1.0 9.2 22.8 9.5
rect m1 1.0 20.2 22.8 20.5
rect nwell 1.0 13.9 19.8 20.1

# Draw one column: the devices, the metal 1 strips, the gate feeds from
# below and the tie of each guard ring to its rail
proc column {name xc ntype ndev pdev nstripe pstripe npad ppad nring pring ntrack pfeed} {
    global ynb ypb
    device ${name}N $ntype $xc $ynb {*}$ndev
    if {$pdev ne ""} {
        device ${name}P pfet_01v8 $xc $ypb {*}$pdev
    }

    # nMOS gate from below, its via set low on the pad to clear the stripes
    set yg [expr {$ynb - $npad - 0.06}]
    rect m2 [expr {$xc - 0.15}] [expr {$ntrack - 0.15}] [expr {$xc + 0.15}] $yg
    stack $xc $yg m1 m2

    # nMOS guard ring to VSS
    rect m1 [expr {$xc - 0.72}] 9.2 [expr {$xc - 0.42}] [expr {$ynb - $nring + 0.23}]
    square mcon [expr {$xc - 0.57}] [expr {$ynb - $nring + 0.085}] 0.085

    if {$pdev eq ""} {
        return
    }

    # pMOS gate from below, with a jog under the device
    set yg [expr {$ypb - $ppad - 0.06}]
    rect m2 [expr {$pfeed - 0.15}] 7.3 [expr {$pfeed + 0.15}] $yg
    rect m2 $pfeed [expr {$yg - 0.15}] $xc [expr {$yg + 0.15}]
    stack $xc $yg m1 m2

    # pMOS guard ring to VDDA
    rect m1 [expr {$xc + 0.42}] [expr {$ypb + $pring - 0.23}] [expr {$xc + 0.72}] 20.5
    square mcon [expr {$xc + 0.57}] [expr {$ypb + $pring - 0.085}] 0.085

    # source and drain strips
    foreach s {-1 1} {
        set xs [expr {$xc + $s * 0.9}]
        rect m1 [expr {$xs - 0.15}] [expr {$ynb - 0.15}] [expr {$xs + 0.15}] [expr {$ypb + 0.15}]
        rect m1 $xs [expr {$ynb - 0.15}] [expr {$xc + $s * $nstripe}] [expr {$ynb + 0.15}]
        rect m1 $xs [expr {$ypb - 0.15}] [expr {$xc + $s * $pstripe}] [expr {$ypb + 0.15}]
        stack $xs $ypb m1 m2
    }
}

set hon {w 2 l 0.15 nf 1 m 1 guard 1}
set hop {w 4 l 0.15 nf 1 m 1 guard 1}
set small_n {w 0.42 l 0.15 nf 1 m 1 guard 1}
set small_p {w 0.42 l 0.15 nf 1 m 1 guard 1}
set clamp {w 0.42 l 0.5 nf 1 m 1 guard 1}

column XHO 2.2 nfet_01v8 $hon $hop 0.22 0.22 1.275 2.32 1.87 2.915 $tb 3.55
column XRF 6.2 nfet_01v8 $small_n $small_p 0.22 0.22 0.485 0.53 1.08 1.125 $tb 7.55
column XAZ 10.2 nfet_01v8 $small_n $small_p 0.22 0.22 0.485 0.53 1.08 1.125 $tb 8.85
column XCLAMP 13.0 nfet_01v8 $clamp "" 0.395 0.395 0.485 0 1.08 0 $ta 0

# unused upper gate pads of the short-channel switches, filled out to the minimum area
foreach {xc ny py} {2.2 1.275 2.32 6.2 0.485 0.53 10.2 0.485 0.53} {
    rect m1 [expr {$xc - 0.25}] [expr {$ynb + $ny - 0.115}] [expr {$xc + 0.25}] [expr {$ynb + $ny + 0.115}]
    rect m1 [expr {$xc - 0.25}] [expr {$ypb + $py - 0.115}] [expr {$xc + 0.25}] [expr {$ypb + $py + 0.115}]
}

# S1: four fingers a device, gates contacted on the outer side only so that
# the source and drain strips run straight from nMOS to pMOS. The generator
# centres a one-sided device on its bounding box, not on its diffusion, so
# each is shifted back onto its row.
set fingers {-2 -1 0 1 2}
set yn1 [expr {$ynb - 0.155}]
set yp1 [expr {$ypb + 0.18}]
device XS1N nfet_01v8_lvt $xs1 $yn1 w 1 l 0.5 nf 4 m 1 guard 1 topc 0 botc 1
device XS1P pfet_01v8 $xs1 $yp1 w 2 l 0.5 nf 4 m 1 guard 1 topc 1 botc 0

# join the strips of both devices
foreach k $fingers {
    set x [expr {$xs1 + $k * 0.79}]
    rect m1 [expr {$x - 0.115}] $ynb [expr {$x + 0.115}] $ypb
}

# nMOS gates joined under the device and fed from below
set yg [expr {$yn1 - 0.62}]
rect m1 [expr {$xs1 - 1.415}] [expr {$yg - 0.115}] [expr {$xs1 + 1.415}] [expr {$yg + 0.115}]
rect m2 [expr {$xs1 - 0.15}] [expr {$tc - 0.15}] [expr {$xs1 + 0.15}] [expr {$yg - 0.06}]
stack $xs1 [expr {$yg - 0.06}] m1 m2

# nMOS guard ring to VSS
set yr [expr {$yn1 - 1.13}]
rect m1 [expr {$xs1 - 0.72}] 9.2 [expr {$xs1 - 0.42}] [expr {$yr + 0.145}]
square mcon [expr {$xs1 - 0.57}] $yr 0.085

# pMOS gates joined over the device, out to the feed on the right
set yg [expr {$yp1 + 1.14}]
rect m1 [expr {$xs1 - 1.415}] [expr {$yg - 0.115}] 19.45 [expr {$yg + 0.115}]
rect m2 19.3 7.3 19.6 $yg
stack 19.45 $yg m1 m2

# pMOS guard ring to VDDA
set yr [expr {$yp1 + 1.655}]
rect m1 [expr {$xs1 + 0.42}] [expr {$yr - 0.145}] [expr {$xs1 + 0.72}] 20.5
square mcon [expr {$xs1 + 0.57}] $yr 0.085

# COL on the even strips, Y on the odd ones, each joined on metal 2
set ycol [expr {$ypb - 0.45}]
set yy [expr {$ypb + 0.45}]
foreach k $fingers {
    set x [expr {$xs1 + $k * 0.79}]
    stack $x [expr {$k % 2 ? $yy : $ycol}] m1 m2
}
rect m2 [expr {$xs1 - 1.73}] [expr {$ycol - 0.15}] [expr {$xs1 + 1.73}] [expr {$ycol + 0.15}]
rect m2 [expr {$xs1 - 0.94}] [expr {$yy - 0.15}] [expr {$xs1 + 0.94}] [expr {$yy + 0.15}]

# clamp: drain to OUT on a metal 2 stub, source tied to the ring
rect m1 12.1 [expr {$ynb - 0.15}] 12.605 [expr {$ynb + 0.15}]
stack 12.1 $ynb m1 m2
rect li 13.2 [expr {$ynb - 0.1}] 13.95 [expr {$ynb + 0.1}]

# Tracks above the switches: Z and Y on T1, OUT on T2, X landing at T3

set t1 21.2
set t2 21.9
set t3 22.7

# Z: HO and RF left strips, from the trunk at the left edge
rect m2 1.15 $ypb 1.45 $t1
rect m2 5.15 $ypb 5.45 $t1
stack 1.3 $t1 m2 m3
stack 5.3 $t1 m2 m3
stack 0.65 $t1 m2 m3
rect m3 0.46 [expr {$t1 - 0.15}] 5.49 [expr {$t1 + 0.15}]

# Y: S1 right odd strip, from the trunk at the right edge
set xy [expr {$xs1 + 0.79}]
rect m2 [expr {$xy - 0.15}] $yy [expr {$xy + 0.15}] $t1
stack $xy $t1 m2 m3
stack 29.35 $t1 m2 m3
rect m3 [expr {$xy - 0.19}] [expr {$t1 - 0.15}] 29.54 [expr {$t1 + 0.15}]

# OUT: HO right strip, AZ left strip and the clamp drain
rect m2 2.95 $ypb 3.25 $t2
rect m2 9.15 $ypb 9.45 $t2
rect m2 11.95 $ynb 12.25 $t2
stack 3.1 $t2 m2 m3
stack 9.3 $t2 m2 m3
stack 12.1 $t2 m2 m3
rect m3 2.91 [expr {$t2 - 0.15}] 12.29 [expr {$t2 + 0.15}]
box values 3.5um [expr {$t2 - 0.15}]um 4.5um [expr {$t2 + 0.15}]um
label OUT c m3
port make

# X: AZ right strip, up to metal 4
rect m2 10.95 $ypb 11.25 $t3
stack 11.1 $t3 m2 m4

# ports on the RF and S1 strips
pin VREF m2 6.95 $ypb 7.25 20.9
pin COL m2 [expr {$xs1 - 1.73}] $ycol [expr {$xs1 - 1.43}] 20.9

# Amplifier

set xa 10.0
set ysink 25.4
set ycas 32.3
set yin 48.4
set xhead 17.6
set yhead 47.0

device XMSINK nfet_01v8 $xa $ysink w 2 l 2 nf 7 m 1 guard 1 topc 0 botc 1
device XMCAS nfet_01v8 $xa $ycas w 8 l 2 nf 7 m 1 guard 1 topc 1 botc 0
device XMIN pfet_01v8 $xa $yin w 20 l 2 nf 4 m 1 guard 1 topc 1 botc 0
device XMHEAD pfet_01v8 $xhead $yhead w 16 l 0.5 nf 1 m 1 guard 1 topc 0 botc 1
rect nwell 4.585 37.48 18.83 59.32

# gate straps: VBD, VCD and X
pin VBD m1 [expr {$xa - 7.85}] [expr {$ysink - 1.235}] [expr {$xa + 7.85}] [expr {$ysink - 1.005}]
pin VCD m1 [expr {$xa - 7.85}] [expr {$ycas + 4.005}] [expr {$xa + 7.85}] [expr {$ycas + 4.235}]
rect m1 [expr {$xa - 4.415}] [expr {$yin + 10.025}] [expr {$xa + 4.415}] [expr {$yin + 10.255}]

# sink and cascode: odd fingers joined on metal 1 (SINK), even sink fingers to VSS,
# even cascode fingers to OUT
for {set k 0} {$k <= 7} {incr k} {
    set x [expr {$xa + ($k - 3.5) * 2.29}]
    if {$k % 2} {
        rect m1 [expr {$x - 0.115}] [expr {$ysink + 1.0}] [expr {$x + 0.115}] [expr {$ycas - 4.0}]
        stack $x 27.35 m1 m2
    } else {
        stack $x [expr {$ysink + 0.155}] m1 m2
        stack $x [expr {$ycas - 0.155}] m1 m2
    }
}
rect m2 [expr {$xa - 5.9}] 27.2 [expr {$xa + 8.2}] 27.5
rect m2 [expr {$xa - 8.2}] [expr {$ysink + 0.005}] 21.6 [expr {$ysink + 0.305}]
rect m2 [expr {$xa - 8.2}] [expr {$ycas - 0.305}] [expr {$xa + 5.9}] [expr {$ycas - 0.005}]

# sink and cascode guard rings to the VSS strap
foreach y [list [expr {$ysink + 0.155}] $ycas] {
    rect m1 18.45 [expr {$y - 0.15}] 21.6 [expr {$y + 0.15}]
    square mcon 18.585 $y 0.085
    stack 21.3 $y m1 m2
}

# input fingers: even to OUT, odd to SOURCE
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$xa + ($k - 2) * 2.29}]
    if {$k % 2} {
        stack $x 52.0 m1 m2
    } else {
        stack $x 40.0 m1 m2
    }
}
rect m2 [expr {$xa - 4.74}] 39.85 [expr {$xa + 4.74}] 40.15
rect m2 [expr {$xa - 2.45}] 51.85 [expr {$xhead - 0.2}] 52.15
stack [expr {$xhead - 0.395}] 52.0 m1 m2

# OUT from the input fingers down to the cascode, then to T2 on metal 3
rect m2 9.85 [expr {$ycas - 0.305}] 10.15 40.15
stack 9.0 [expr {$ycas - 0.155}] m2 m3
rect m3 8.85 $t2 9.15 [expr {$ycas - 0.155}]

# header: source tied to its ring, gate from WAKE_BAR on metal 4
rect li [expr {$xhead + 0.3}] [expr {$yhead - 0.1}] [expr {$xhead + 0.95}] [expr {$yhead + 0.1}]
set yhg [expr {$yhead - 8.2}]
rect m4 20.35 $ta 20.65 $yhg
stack 20.5 $yhg m2 m4
rect m2 $xhead [expr {$yhg - 0.15}] 20.5 [expr {$yhg + 0.15}]
stack $xhead $yhg m1 m2

# input and header guard rings to VDDA
rect m1 4.6 58.9 22.8 59.2
for {set x 5.4} {$x < 14.8} {set x [expr {$x + 0.9}]} {
    square mcon $x 59.055 0.085
}
rect m1 17.45 55.5 17.75 59.2
square mcon 17.6 55.655 0.085

# X from the input gates to metal 4
stack 14.0 [expr {$yin + 10.14}] m1 m4
rect m4 13.8 [expr {$yin + 9.9}] 15.4 [expr {$yin + 10.4}]

# Supply straps

rect m2 21.0 1.06 21.6 61.5
rect m2 22.2 6.3 22.8 59.2
foreach y {1.2 9.35} {
    stack 21.3 $y m1 m2
}
foreach y {6.45 20.35 59.05} {
    stack 22.5 $y m1 m2
}

# Hold capacitors in common centroid, ringed by dummies with both plates on VSS

set unit 11.18
set gap 1.5
set rowgap 2.6
set dummy 1.42
set y0 60.5
set ring_top [expr {$y0 + 2 * (0.15 + $dummy) + 4 * $unit + 5 * $rowgap}]
set xcol {3.07 15.75}
set xside {0.15 28.43}

# Bottom edge of the capacitor in row r, counted from the top
proc row_bottom {r} {
    global y0 dummy unit rowgap
    return [expr {$y0 + 0.15 + $dummy + $rowgap + (3 - $r) * ($unit + $rowgap)}]
}

# Draw one MIM unit: plate, capacitor, contact and top metal
proc mim {x1 y1 x2 y2 {plate 1}} {
    if {$plate} {
        rect m3 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
}

# ring plate on VSS, with its dummies
rect m3 0 $y0 $width [expr {$y0 + 0.3 + $dummy}]
rect m3 0 [expr {$ring_top - 0.3 - $dummy}] $width $ring_top
rect m3 0 $y0 [expr {0.3 + $dummy}] $ring_top
rect m3 [expr {$width - 0.3 - $dummy}] $y0 $width $ring_top
foreach x $xcol {
    set x2 [expr {$x + $unit}]
    mim $x [expr {$y0 + 0.15}] $x2 [expr {$y0 + 0.15 + $dummy}] 0
    mim $x [expr {$ring_top - 0.15 - $dummy}] $x2 [expr {$ring_top - 0.15}] 0
}
for {set r 0} {$r < 4} {incr r} {
    set yb [row_bottom $r]
    foreach x $xside {
        mim $x $yb [expr {$x + $dummy}] [expr {$yb + $unit}] 0
    }
}

# short each dummy's top plate to the ring
foreach x {0.86 29.14} {
    for {set r 0} {$r < 4} {incr r} {
        set yb [row_bottom $r]
        stack $x [expr {$yb - 0.8}] m3 m4
        rect m4 [expr {$x - 0.26}] [expr {$yb - 0.97}] [expr {$x + 0.26}] [expr {$yb + 0.5}]
    }
}
foreach {x xm} {2.32 3.3 27.68 26.7} {
    foreach y [list [expr {$y0 + 0.15 + $dummy / 2}] [expr {$ring_top - 0.15 - $dummy / 2}]] {
        stack $x $y m3 m4
        rect m4 $x [expr {$y - 0.25}] $xm [expr {$y + 0.25}]
    }
}

# active units: rows from the top read CH1 CH2, CH2 CH1, CH2 CH1, CH1 CH2
set pattern {{Y Z} {Z Y} {Z Y} {Y Z}}
set trunk [dict create Z 0.65 Y 29.35]
for {set r 0} {$r < 4} {incr r} {
    set yb [row_bottom $r]
    foreach x $xcol net [lindex $pattern $r] side {left right} {
        set x2 [expr {$x + $unit}]
        mim $x $yb $x2 [expr {$yb + $unit}]

        # plate tab down into the row gap, with its via onto this unit's track
        set xm [expr {($x + $x2) / 2}]
        rect m3 [expr {$xm - 0.3}] [expr {$yb - 1.2}] [expr {$xm + 0.3}] $yb
        set yt [expr {$side eq "left" ? $yb - 0.45 : $yb - 1.0}]
        square m2 $xm $yt 0.185
        square via2 $xm $yt 0.14
        set xt [dict get $trunk $net]
        rect m2 [expr {min($xm, $xt) - 0.15}] [expr {$yt - 0.15}] [expr {max($xm, $xt) + 0.15}] [expr {$yt + 0.15}]

        # top plate to the X spine
        if {$side eq "left"} {
            rect m4 [expr {$x2 - 0.3}] [expr {$yb + 4.5}] 14.7 [expr {$yb + 6.68}]
        } else {
            rect m4 14.3 [expr {$yb + 4.5}] [expr {$x + 0.3}] [expr {$yb + 6.68}]
        }
    }
}

# trunks of Y and Z down to T1, and the X spine down to T3
set ytop [expr {[row_bottom 0] - 0.3}]
rect m2 0.5 $t1 0.8 $ytop
rect m2 29.2 $t1 29.5 $ytop
rect m4 14.6 $t3 15.4 [expr {[row_bottom 0] + $unit - 0.5}]
rect m4 10.9 [expr {$t3 - 0.25}] 15.4 [expr {$t3 + 0.25}]

# ring to the VSS strap
rect m2 21.0 61.21 28.65 61.51
stack 28.5 61.36 m2 m3

# Write the cell

gds write dds
puts "dds: $width x $ring_top um"
quit -noprompt
