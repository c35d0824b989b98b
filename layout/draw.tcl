# Drawing primitives shared by the layout scripts, in um on Magic's internal grid

snap internal
box 0 0 1um 1um
set grid [lindex [box values] 2]

proc i {um} { return [expr {round($um * $::grid)}] }

proc rect {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc hline {layer net x1 x2 y w} {
    shape $layer $net $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vline {layer net x y1 y2 w} {
    shape $layer $net [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Every metal shape is recorded with its net, so that two nets drawn too close stop the script
# instead of reaching LVS as a short. A layer named m1-device is recorded but not painted, for the
# metal that a generated device already carries. Each cell is checked and cleared on its own.
set shapes {}
set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}

proc shape {layer net x1 y1 x2 y2} {
    lappend ::shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    if {$layer ne "m1-device"} { rect $layer $x1 $y1 $x2 $y2 }
}

proc check_shapes {} {
    set count [llength $::shapes]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $::shapes $a] layer_a net_a ax1 ay1 ax2 ay2
        set layer_a [lindex [split $layer_a -] 0]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $::shapes $b] layer_b net_b bx1 by1 bx2 by2
            set layer_b [lindex [split $layer_b -] 0]
            if {$layer_a ne $layer_b || $net_a eq $net_b} continue
            set gap [dict get $::spacing $layer_a]
            if {$ax1 < $bx2 + $gap - 1e-6 && $bx1 < $ax2 + $gap - 1e-6 &&
                $ay1 < $by2 + $gap - 1e-6 && $by1 < $ay2 + $gap - 1e-6} {
                error "$layer_a: $net_a ($ax1 $ay1 $ax2 $ay2) too close to $net_b ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
    set ::shapes {}
}

# Vias with their metal pads. A via on a gate contact takes its wider enclosure across the gate,
# where the contact is already wide, and not towards the diffusion.
proc via1 {net x y {across 0}} {
    set w [expr {$across ? 0.16 : 0.13}]
    set h [expr {$across ? 0.13 : 0.16}]
    shape m1 $net [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    shape m2 $net [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    centred via1 $x $y 0.26 0.26
}

proc via2 {net x y} {
    shape m2 $net [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    shape m3 $net [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    centred via2 $x $y 0.28 0.28
}

proc stack {net x y {across 0}} {
    via1 $net $x $y $across
    via2 $net $x $y
}

# The metal 3 pad is wider than the via needs, to reach the layer's minimum area
proc via3 {net x y} {
    shape m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    shape m4 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    centred via3 $x $y 0.32 0.32
}

# Substrate or well tap with one row of contacts along its longer side
proc tap {net kind x1 y1 x2 y2} {
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    shape m1 $net $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}]]
    }
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] {*}$cut
    rect mcon {*}$cut
}

# Devices from the kit's generator, one definition for each set of parameters, kept in a scratch
# cell that no script writes out
load gunsol_scratch -force
set generated {}

proc definition {model args} {
    set key "$model $args"
    if {![dict exists $::generated $key]} {
        load gunsol_scratch
        box 0 0 0 0
        set name "d[dict size $::generated]"
        magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
        select cell $name
        dict set ::generated $key [instance list celldef]
        select clear
    }
    return [dict get $::generated $key]
}

proc place {cell definition x y {orientation ""}} {
    load $cell
    box 0 0 0 0
    getcell $definition {*}$orientation child 0 0 parent [i $x] [i $y]
    select clear
}

# A port, labelled on its metal in the cell being edited
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make
}
