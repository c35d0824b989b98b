# Gunsol clock gate and driver: NAND of CLK and PDA_B, and the CLKC inverter

source layout/draw.tcl

# Generated devices alternate their gate contacts between the two ends of the fingers, even ones
# below and odd ones above. Each device keeps its centre, finger pitch and contact offset here.
proc device {name model w l nf x y} {
    place gunsol_clkgen [definition $model w $w l $l nf $nf guard 0 topc 1 botc 1] $x $y
    set pitch [expr {$l + ([string match n* $model] ? 0.33 : 0.29)}]
    set contact [expr {[string match n* $model] ? 0.275 : 0.32}]
    set ::device($name) [dict create x $x y $y w $w nf $nf pitch $pitch \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        low_bar [expr {$y - $w / 2.0 - $contact}] high_bar [expr {$y + $w / 2.0 + $contact}]]
}

proc get {name key} { return [dict get $::device($name) $key] }

proc strip_x {name s} {
    return [expr {[get $name x] + ($s - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc gate_x {name g} { return [expr {[strip_x $name $g] + [get $name pitch] / 2.0}] }

# Source and drain strips, recorded with their nets
proc strips {name nets} {
    set s 0
    foreach net $nets {
        set x [strip_x $name $s]
        shape m1-device $net [expr {$x - 0.115}] [get $name bottom] [expr {$x + 0.115}] [get $name top]
        incr s
    }
}

# Gate contacts of one end joined by a bar that runs on to the points given
proc gate_bar {name net end args} {
    set first [expr {$end eq "low_bar" ? 0 : 1}]
    set xs $args
    for {set g $first} {$g < [get $name nf]} {incr g 2} { lappend xs [gate_x $name $g] }
    set y [get $name $end]
    shape m1 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.115}]
}

# A column of vias on each listed strip, from y1 to y2 at 0.5 um
proc vias {name net strip_list y1 y2} {
    foreach s $strip_list {
        for {set y $y1} {$y <= $y2 + 1e-6} {set y [expr {$y + 0.5}]} {
            via1 $net [strip_x $name $s] $y
        }
    }
}

set width 10.4
set height 20.8

load gunsol_clkgen -force

# NMOS row, tops aligned at 9.6 um: the series stack M4 and M3, then the driver M6
device M4 nfet_01v8 8 0.15 2 1.4 5.6
device M3 nfet_01v8 8 0.15 2 3.3 5.6
device M6 nfet_01v8 5 0.15 4 6.5 7.1

# PMOS row, bottoms aligned at 11.0 um: the hold-up M2, the NAND pull-up M1 and the driver M5.
# M2 is one finger with its contact below only, and the generator then puts the diffusion centre
# 0.18 um above the cell origin.
place gunsol_clkgen [definition pfet_01v8 w 1 l 0.2 nf 1 guard 0 topc 0 botc 1] 0.9 [expr {11.5 - 0.18}]
set device(M2) [dict create x 0.9 y 11.5 w 1 nf 1 pitch 0.49 bottom 11.0 top 12.0 low_bar 10.68]
device M1 pfet_01v8 6 0.2 4 3.0 14.0
device M5 pfet_01v8 8 0.2 8 7.3 15.0

load gunsol_clkgen

strips M4 {VSSA STACK VSSA}
strips M3 {STACK GATED_B STACK}
strips M6 {VSSA CLKC VSSA CLKC VSSA}
strips M2 {VDDA GATED_B}
strips M1 {VDDA GATED_B VDDA GATED_B VDDA}
strips M5 {VDDA CLKC VDDA CLKC VDDA CLKC VDDA CLKC VDDA}

# Rails, straps and wells
tap VSSA p 0.2 0.4 [expr {$width - 0.2}] 0.9
tap VDDA n 0.2 19.8 [expr {$width - 0.2}] 20.3
rect nwell 0 10.3 $width 20.6
set strap_vssa {0 2.0}
set strap_vdda [list [expr {$height - 2.0}] $height]
shape m4 VSSA 0 [lindex $strap_vssa 0] $width [lindex $strap_vssa 1]
shape m4 VDDA 0 [lindex $strap_vdda 0] $width [lindex $strap_vdda 1]
foreach x {1.4 2.8 4.2 5.6 7.0 8.4 9.8} {
    foreach {net y} {VSSA 0.65 VDDA 20.05} {
        stack $net $x $y
        via3 $net $x $y
    }
}

# PDA_B: M4 gates joined on the left, carried up to M2 and down to the bottom edge
set pda_x 0.42
gate_bar M4 PDA_B low_bar $pda_x
gate_bar M4 PDA_B high_bar $pda_x
vline m1 PDA_B $pda_x [get M4 low_bar] [get M2 low_bar] 0.26
gate_bar M2 PDA_B low_bar $pda_x
via1 PDA_B $pda_x 1.5
vline m2 PDA_B $pda_x 0 1.66 0.3

# CLK: one metal 1 line beside M3 and M1 joins all their gate bars
set clk_x 4.45
set clk_y 10.3
foreach {name end} {M3 low_bar M3 high_bar M1 low_bar M1 high_bar} { gate_bar $name CLK $end $clk_x }
vline m1 CLK $clk_x [get M3 low_bar] [get M1 high_bar] 0.26
via1 CLK $clk_x $clk_y
hline m2 CLK 0 $clk_x $clk_y 0.3

# STACK between M4 and M3
vias M4 STACK {1} 8.0 9.0
vias M3 STACK {0 2} 8.0 9.0
shape m2 STACK [expr {[strip_x M4 1] - 0.13}] 7.84 [expr {[strip_x M3 2] + 0.13}] 9.16

# GATED_B: drains of M3, M1 and M2 on a metal 2 line at gated_x, gates of M6 and M5 joined on
# the right of each and reached from the channel between the rows
set gated_x 5.1
vias M3 GATED_B {1} 2.5 5.5
hline m2 GATED_B [expr {[strip_x M3 1] - 0.13}] [expr {$gated_x + 0.15}] 4.0 0.4
vias M2 GATED_B {1} 11.5 11.5
vias M1 GATED_B {1 3} 11.5 12.0
hline m2 GATED_B [expr {[strip_x M2 1] - 0.13}] [expr {$gated_x + 0.15}] 11.5 0.4
vline m2 GATED_B $gated_x 3.8 11.7 0.3

set m6_joint [expr {[strip_x M6 4] + 0.5}]
set m5_joint [expr {[strip_x M5 8] + 0.5}]
gate_bar M6 GATED_B low_bar $m6_joint
gate_bar M6 GATED_B high_bar $m6_joint
vline m1 GATED_B $m6_joint [get M6 low_bar] [get M5 low_bar] 0.26
gate_bar M5 GATED_B low_bar $gated_x $m5_joint
gate_bar M5 GATED_B high_bar $m5_joint
vline m1 GATED_B $m5_joint [get M5 low_bar] [get M5 high_bar] 0.26
via1 GATED_B $gated_x [get M5 low_bar] 1

# Sources on plates that run over the outer gate bars to the rails
vias M4 VSSA {0 2} 2.0 5.0
shape m2 VSSA [expr {[strip_x M4 0] - 0.13}] 0.4 [expr {[strip_x M4 2] + 0.13}] 5.16
vias M6 VSSA {0 2 4} 4.9 6.9
shape m2 VSSA [expr {[strip_x M6 0] - 0.13}] 0.4 [expr {[strip_x M6 4] + 0.13}] 7.06
vias M1 VDDA {0 2 4} 13.5 16.5
vias M5 VDDA {0 2 4 6 8} 15.6 18.6
shape m2 VDDA [expr {[strip_x M1 0] - 0.13}] 13.34 [expr {[strip_x M1 4] + 0.13}] 20.3
# The plate runs on over the last rail stack, because metal 2 over 3 um wide needs 0.28 um to any
# other metal 2 that it does not touch, even of its own net.
shape m2 VDDA [expr {[strip_x M1 0] - 0.13}] 15.44 [expr {$width - 0.2}] 20.3
vline m1 VDDA [strip_x M2 0] [get M2 top] 19.8 0.23

# CLKC: drains on metal 2, one metal 3 plate out to the right edge. The driver swings about
# 300 fF in under 80 ps, so every drain strip carries a column of vias and the plate leaves the
# cell 7.3 um wide.
vias M6 CLKC {1 3} 7.4 9.4
shape m2 CLKC [expr {[strip_x M6 1] - 0.13}] 7.24 [expr {[strip_x M6 3] + 0.13}] 9.56
vias M5 CLKC {1 3 5 7} 11.4 14.4
shape m2 CLKC [expr {[strip_x M5 1] - 0.13}] 11.24 [expr {[strip_x M5 7] + 0.13}] 14.56
shape m3 CLKC 5.9 7.3 $width 14.6
foreach x {6.2 6.8} {
    foreach y {7.6 8.2 8.8} { via2 CLKC $x $y }
}
foreach x {6.1 6.7 7.3 7.9 8.5} {
    foreach y {11.6 12.2 12.8 13.4 14.0} { via2 CLKC $x $y }
}

check_shapes

# Ports
pin CLK m2 0 [expr {$clk_y - 0.15}] 0.5 [expr {$clk_y + 0.15}]
pin PDA_B m2 [expr {$pda_x - 0.15}] 0 [expr {$pda_x + 0.15}] 0.3
pin CLKC m3 [expr {$width - 0.5}] 7.3 $width 14.6
pin VDDA m4 0 [lindex $strap_vdda 0] 1.0 [lindex $strap_vdda 1]
pin VSSA m4 0 [lindex $strap_vssa 0] 1.0 [lindex $strap_vssa 1]

# Output
file mkdir build/layout
cd build/layout
select top cell
gds write gunsol_clkgen
quit -noprompt
