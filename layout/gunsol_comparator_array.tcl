# Gunsol comparator array: one comparator unit, placed fifteen times between two end dummies

source layout/draw.tcl

# Via of the CLKC tree, with square pads
proc tree_via {x y} {
    centred m3 $x $y 0.4 0.4
    centred m4 $x $y 0.4 0.4
    centred via3 $x $y 0.32 0.32
}

# A row's devices face the row's rail with their diffusion edge at rail_edge. Rows marked "down"
# are flipped, so their gate contacts sit below the diffusion.
proc device {name model w l x rail_edge direction} {
    set definition [definition $model w $w l $l nf 1 guard 0 topc 1 botc 0]
    load gunsol_comparator

    # where the generator puts the diffusion centre against the cell origin, and how far beyond the
    # diffusion its gate contact sits
    if {[string match n* $model]} {
        set centre -0.155
        set contact 0.275
    } else {
        set centre -0.18
        set contact 0.32
    }
    box 0 0 0 0
    if {$direction eq "up"} {
        set origin [expr {$rail_edge + $w / 2.0 - $centre}]
        getcell $definition child 0 0 parent [i $x] [i $origin]
        set bottom $rail_edge
        set gate [expr {$rail_edge + $w + $contact}]
    } else {
        set origin [expr {$rail_edge + $centre - $w / 2.0}]
        getcell $definition v child 0 0 parent [i $x] [i $origin]
        set bottom [expr {$rail_edge - $w}]
        set gate [expr {$rail_edge - $w - $contact}]
    }
    select clear
    set offset [expr {$l / 2.0 + 0.145}]
    set ::device($name) [dict create x $x a [expr {$x - $offset}] b [expr {$x + $offset}] \
        bottom $bottom top [expr {$bottom + $w}] gate $gate direction $direction]
}

proc terminal {name term} {
    dict get $::device($name) [expr {$term eq "g" ? "x" : $term}]
}

proc strip {name term net} {
    set d $::device($name)
    set x [terminal $name $term]
    shape m1-device $net [expr {$x - 0.115}] [dict get $d bottom] [expr {$x + 0.115}] [dict get $d top]
}

# Source strip carried to the rail in metal 1
proc tie {name term net rail_edge} {
    set d $::device($name)
    set x [terminal $name $term]
    strip $name $term $net
    if {[dict get $d direction] eq "up"} {
        shape m1 $net [expr {$x - 0.115}] $rail_edge [expr {$x + 0.115}] [dict get $d bottom]
    } else {
        shape m1 $net [expr {$x - 0.115}] [dict get $d top] [expr {$x + 0.115}] $rail_edge
    }
}

# Gate contacts joined in metal 1, or one carried to another height
proc bar {net first second} {
    set x [dict get $::device($first) x]
    shape m1 $net [expr {$x - 0.145}] [expr {[dict get $::device($first) gate] - 0.115}] \
        [expr {$x + 0.145}] [expr {[dict get $::device($second) gate] + 0.115}]
}

proc extend {net name y} {
    set x [dict get $::device($name) x]
    set gate [dict get $::device($name) gate]
    shape m1 $net [expr {$x - 0.145}] [expr {min($y, $gate) - 0.115}] [expr {$x + 0.145}] [expr {max($y, $gate) + 0.115}]
}

# A net: each terminal gets a via at the height given and a metal 2 stub to the net's spine, a
# metal 3 line at spine_x. With spine_x "-" the stubs are one metal 2 line. reach stretches the
# spine to further heights, such as a unit edge.
proc net {name spine_x connections {reach {}}} {
    set xs {}
    set ys {}
    foreach connection $connections {
        lassign $connection device term y
        set x [terminal $device $term]
        if {$term ne "g"} {
            set d $::device($device)
            if {$y < [dict get $d bottom] + 0.16 - 1e-6 || $y > [dict get $d top] - 0.16 + 1e-6} {
                error "$name: via at $y is off the $term strip of $device"
            }
            strip $device $term $name
        }
        via1 $name $x $y [expr {$term eq "g"}]
        lappend xs $x
        lappend ys $y
        if {$spine_x ne "-"} {
            shape m2 $name $x [expr {$y - 0.13}] $spine_x [expr {$y + 0.13}]
            via2 $name $spine_x $y
        }
    }
    if {$spine_x eq "-"} {
        if {[llength [lsort -unique $ys]] != 1} { error "$name: a net without a spine needs one height" }
        set xs [lsort -real $xs]
        shape m2 $name [lindex $xs 0] [expr {$y - 0.13}] [lindex $xs end] [expr {$y + 0.13}]
        return
    }
    # as wide as the via pads, so that neighbouring pads leave no notch
    set ys [lsort -real [concat $ys $reach]]
    shape m3 $name [expr {$spine_x - 0.185}] [lindex $ys 0] [expr {$spine_x + 0.185}] [lindex $ys end]
}

# Unit outline and rails
set pitch 11.6
set half_pitch [expr {$pitch / 2}]
set unit_top 23.0

proc tap_rail {net kind y1 y2} {
    set left [expr {-$::half_pitch}]
    set right $::half_pitch
    set middle [expr {($y1 + $y2) / 2.0}]
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $left $y1 $right $y2
    rect li $left $y1 $right $y2
    # contact rows stop short of the unit edge, so that abutting units do not crowd their cuts
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$left + 0.3}] [expr {$middle - 0.085}] [expr {$right - 0.3}] [expr {$middle + 0.085}]
    shape m1 $net $left $y1 $right $y2
    rect mcon [expr {$left + 0.3}] [expr {$middle - 0.085}] [expr {$right - 0.3}] [expr {$middle + 0.085}]
}

load gunsol_comparator -force

set rail_a {3.0 3.5}
set rail_b {10.9 11.4}
set rail_c {16.275 16.775}
set rail_vssd {16.975 17.375}
set rail_d {21.82 22.32}

tap_rail VSSA p {*}$rail_a
tap_rail VDDA n {*}$rail_b
tap_rail VSSA p {*}$rail_c
shape m1 VSSD -$half_pitch [lindex $rail_vssd 0] $half_pitch [lindex $rail_vssd 1]
tap_rail VDDD n {*}$rail_d
rect nwell -$half_pitch 6.8 $half_pitch 13.5
rect nwell -$half_pitch 19.8 $half_pitch 22.6

# Input pair and tail, gates towards the frontend edge
device M2 nfet_01v8 1.5 0.42 -1.6 2.6 down
device M1 nfet_01v8 0.5 0.5 0 2.6 down
device M3 nfet_01v8 1.5 0.42 1.6 2.6 down

# Latch NMOS, second stage inputs and the clock inverter NMOS
device M13 nfet_01v8 1 0.15 -3.2 3.9 up
device M9 nfet_01v8 2 0.15 -1.6 3.9 up
device M7 nfet_01v8 0.5 0.15 0 3.9 up
device M10 nfet_01v8 2 0.15 1.6 3.9 up
device M14 nfet_01v8 1 0.15 3.2 3.9 up

# Reset switches, latch PMOS, second tail and the clock inverter PMOS. The 6 um second tail is
# drawn as two 3 um halves, one on each side of the centre line.
device M4 pfet_01v8 0.84 0.2 -4.8 10.5 down
device M11 pfet_01v8 3 0.2 -3.2 10.5 down
device M8A pfet_01v8 3 0.2 -1.6 10.5 down
device M6 pfet_01v8 1 0.2 0 10.5 down
device M8B pfet_01v8 3 0.2 1.6 10.5 down
device M12 pfet_01v8 3 0.2 3.2 10.5 down
device M5 pfet_01v8 0.84 0.2 4.8 10.5 down

# SR latch, PMOS and NMOS halves facing each other
device M16 pfet_01v8 1 0.2 -2.4 11.8 up
device M15 pfet_01v8 1 0.2 -0.8 11.8 up
device M19 pfet_01v8 1 0.2 0.8 11.8 up
device M20 pfet_01v8 1 0.2 2.4 11.8 up
device M18 nfet_01v8 0.42 0.15 -2.4 15.875 down
device M17 nfet_01v8 0.5 0.15 -0.8 15.875 down
device M21 nfet_01v8 0.5 0.15 0.8 15.875 down
device M22 nfet_01v8 0.42 0.15 2.4 15.875 down

# Level shifter and output buffer on VDDD
device M24 nfet_01v8 1 0.15 -1.6 17.775 up
device M28 nfet_01v8 1 0.15 0 17.775 up
device M23 nfet_01v8 1 0.15 1.6 17.775 up
device M26 pfet_01v8 0.42 0.2 -1.6 21.42 down
device M27 pfet_01v8 1 0.2 0 21.42 down
device M25 pfet_01v8 0.42 0.2 1.6 21.42 down

# Sources on the rails
tie M1 a VSSA [lindex $rail_a 0]
foreach {name term} {M13 a M9 b M7 b M10 a M14 b} { tie $name $term VSSA [lindex $rail_a 1] }
foreach {name term} {M4 a M8A b M6 a M8B a M5 b} { tie $name $term VDDA [lindex $rail_b 0] }
foreach {name term} {M15 b M19 a} { tie $name $term VDDA [lindex $rail_b 1] }
foreach {name term} {M18 b M17 b M21 a M22 a} { tie $name $term VSSA [lindex $rail_c 0] }
foreach {name term} {M24 b M28 a M23 a} { tie $name $term VSSD [lindex $rail_vssd 1] }
foreach {name term} {M26 b M27 a M25 a} { tie $name $term VDDD [lindex $rail_d 0] }

# Gates that face each other across a channel
bar OUTN M13 M11
bar OUTP M14 M12
bar CLKC M7 M6
bar OUTP M15 M17
bar Q M16 M18
bar OUTN M19 M21
bar QB M20 M22
bar SHB M28 M27
extend SHB M26 19.6

# First stage
net INP -1.6 {{M2 g 0.825}} 0
net INN 1.6 {{M3 g 0.825}} 0
net TAIL - {{M2 b 2.35} {M1 b 2.35} {M3 a 2.35}}
net CLKC 0 {{M1 g 1.825} {M6 g 8.7} {M4 g 9.34} {M5 g 9.34}} 0
net DP -4.0 {{M2 a 1.6} {M9 g 6.175} {M4 b 10.2}}
net DN 4.0 {{M3 b 1.6} {M10 g 6.175} {M5 a 10.2}}
# CLKB runs on two spines, one each side of the centre, so that DP and DN see the same clock
# coupling. A one-sided spine gave the extracted comparator more than 5 mV of offset.
net CLKB -0.8 {{M7 a 4.15} {M8A g 7.18} {M8B g 7.18}} 10.0
net CLKB 0.8 {{M8A g 7.18} {M8B g 7.18} {M6 b 10.0}} 4.15
net TAIL2 - {{M11 b 8.2} {M8A a 8.2} {M8B b 8.2} {M12 a 8.2}}

# Latch outputs, each crossing once to the far half's gates
net OUTP -4.7 {{M9 a 4.4} {M13 b 4.4} {M14 g 6.68} {M11 a 7.8} {M15 g 13.6}}
net OUTN 4.7 {{M10 b 4.4} {M14 a 4.4} {M13 g 5.6} {M12 b 7.8} {M19 g 13.6}}

# SR latch
net QBX - {{M16 b 12.3} {M15 a 12.3}}
net QX - {{M19 b 12.3} {M20 a 12.3}}
net QB -4.0 {{M16 a 12.3} {M20 g 14.6} {M18 a 15.665} {M17 a 15.665} {M24 g 19.05}}
net Q 4.0 {{M20 b 12.3} {M16 g 14.1} {M22 b 15.665} {M21 b 15.665} {M23 g 19.05}}

# Level shifter and buffer
net SH -4.7 {{M24 a 18.3} {M25 g 20.68} {M26 a 21.2}}
net SHB 4.7 {{M23 b 18.3} {M26 g 19.6} {M28 g 19.6} {M25 b 21.2}}
net T 0 {{M28 b 18.0} {M27 b 21.2}} $unit_top

# Supply straps on metal 4, tied down to their rails in every unit. Every um of strap over a metal 3
# spine loads that node, so the straps are kept narrow and laid where the fewest latch and first-stage
# spines cross: VSSA below the input pair's drains, VDDD over T alone. The upper VSSA rail carries only
# the SR latches' current and keeps its metal 2 joins at the row's ends.
proc tie_down {net rail via3_y xs} {
    set y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    foreach x $xs {
        via1 $net $x $y
        via2 $net $x $y
        shape m3 $net [expr {$x - 0.25}] [expr {min($y, $via3_y) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $via3_y) + 0.25}]
        shape m4 $net [expr {$x - 0.2}] [expr {$via3_y - 0.2}] [expr {$x + 0.2}] [expr {$via3_y + 0.2}]
        centred via3 $x $via3_y 0.32 0.32
    }
}

set strap_vssa {0.0 1.8}
set strap_vdda {10.15 12.15}
set strap_vssd {19.3 20.3}
set strap_vdd_d {21.9 22.9}
foreach {net band} [list VSSA $strap_vssa VDDA $strap_vdda VSSD $strap_vssd VDDD $strap_vdd_d] {
    shape m4 $net -$half_pitch [lindex $band 0] $half_pitch [lindex $band 1]
}
tie_down VSSA $rail_a 0.9 {-5.2 -2.4 2.4 5.2}
tie_down VDDA $rail_b 11.15 {-2.4 0 2.4}
tie_down VSSD $rail_vssd 19.8 {-3.0 3.0}
tie_down VDDD $rail_d 22.4 {-2.4 2.4}

check_shapes

# Array: dummy, comparators 1 to 15, dummy
load gunsol_comparator_array -force
set last 16
for {set k 0} {$k <= $last} {incr k} {
    box 0 0 0 0
    getcell gunsol_comparator child 0 0 parent [i [expr {$k * $pitch}]] 0
    identify [expr {$k == 0 ? "dummy_low" : $k == $last ? "dummy_high" : "comp$k"}]
    select clear
}

# Dummies: inputs and clock on the VSSA rail
set tie_y [expr {([lindex $rail_a 0] + [lindex $rail_a 1]) / 2}]
foreach k [list 0 $last] {
    set x [expr {$k * $pitch}]
    foreach input_x [list [expr {$x - 1.6}] [expr {$x + 1.6}]] {
        rect m3 [expr {$input_x - 0.15}] 0.7 [expr {$input_x + 0.15}] $tie_y
    }
    foreach tie_x [list [expr {$x - 1.6}] $x [expr {$x + 1.6}]] {
        centred m1 $tie_x $tie_y 0.26 0.32
        centred m2 $tie_x $tie_y 0.37 0.37
        centred m3 $tie_x $tie_y 0.37 0.37
        centred via1 $tie_x $tie_y 0.26 0.26
        centred via2 $tie_x $tie_y 0.28 0.28
    }
}

# CLKC tree below the row: sixteen leaves at units 1 to 16 and the root between units 8 and 9.
# The sixteenth leaf ends on the dummy without a via, which keeps every branch the same length.
set level_y {-1.2 -2.2 -3.2 -4.2}
set bottom -5.2
set wire 0.4
for {set k 1} {$k <= 15} {incr k} {
    set x [expr {$k * $pitch}]
    rect m3 [expr {$x - 0.15}] 0.3 [expr {$x + 0.15}] [lindex $level_y 0]
    tree_via $x [lindex $level_y 0]
}
set nodes {}
for {set k 1} {$k <= 16} {incr k} { lappend nodes [expr {$k * $pitch}] }
foreach y $level_y next_y [concat [lrange $level_y 1 end] $bottom] {
    set parents {}
    foreach {left right} $nodes {
        rect m4 $left [expr {$y - $wire / 2}] $right [expr {$y + $wire / 2}]
        set middle [expr {($left + $right) / 2}]
        tree_via $middle $y
        rect m3 [expr {$middle - 0.15}] $y [expr {$middle + 0.15}] $next_y
        if {$next_y != $bottom} { tree_via $middle $next_y }
        lappend parents $middle
    }
    set nodes $parents
}
set root [lindex $nodes 0]

# Supply straps at both ends join the two VSSA rails
set left_edge [expr {-$half_pitch}]
set right_edge [expr {$last * $pitch + $half_pitch}]
foreach {edge outward} [list $left_edge -1 $right_edge 1] {
    set strap_x [expr {$edge + $outward * 0.8}]
    set outer [expr {$edge + $outward * 1.2}]
    foreach rail [list $rail_a $rail_c] {
        rect m1 $edge [lindex $rail 0] $outer [lindex $rail 1]
        set y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
        centred m2 $strap_x $y 0.3 0.4
        centred via1 $strap_x $y 0.26 0.26
    }
    rect m2 [expr {$strap_x - 0.15}] [lindex $rail_a 0] [expr {$strap_x + 0.15}] [lindex $rail_c 1]
}

# The taps run to the unit edges, so the wells are carried past both ends of the row
foreach {bottom_well top_well} {6.8 13.5 19.8 22.6} {
    rect nwell [expr {$left_edge - 0.5}] $bottom_well $left_edge $top_well
    rect nwell $right_edge $bottom_well [expr {$right_edge + 0.5}] $top_well
}

# Ports

for {set k 1} {$k <= 15} {incr k} {
    set x [expr {$k * $pitch}]
    rect m3 [expr {$x - 1.75}] $bottom [expr {$x - 1.45}] 0.3
    rect m3 [expr {$x + 1.45}] $bottom [expr {$x + 1.75}] 0.3
    pin CP$k m3 [expr {$x - 1.75}] $bottom [expr {$x - 1.45}] [expr {$bottom + 0.3}]
    pin CN$k m3 [expr {$x + 1.45}] $bottom [expr {$x + 1.75}] [expr {$bottom + 0.3}]
    pin T$k m3 [expr {$x - 0.15}] [expr {$unit_top - 0.3}] [expr {$x + 0.15}] $unit_top
}
pin CLKC m3 [expr {$root - 0.15}] $bottom [expr {$root + 0.15}] [expr {$bottom + 0.3}]
pin VDDA m4 $left_edge [lindex $strap_vdda 0] [expr {$left_edge + 1.0}] [lindex $strap_vdda 1]
pin VSSA m4 $left_edge [lindex $strap_vssa 0] [expr {$left_edge + 1.0}] [lindex $strap_vssa 1]
pin VDDD m4 $left_edge [lindex $strap_vdd_d 0] [expr {$left_edge + 1.0}] [lindex $strap_vdd_d 1]
pin VSSD m4 $left_edge [lindex $strap_vssd 0] [expr {$left_edge + 1.0}] [lindex $strap_vssd 1]

# Output
file mkdir build/layout
cd build/layout
select top cell

gds write gunsol_comparator_array
quit -noprompt
