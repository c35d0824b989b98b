# Gunsol frontend: one preamplifier unit placed eleven times over the ladder, with the interpolation network

source layout/draw.tcl

# One finger of width w with its gate contact below the diffusion, which runs from y up
proc finger {model w l x y} {
    place gunsol_preamp [definition $model w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$y + $w / 2.0 - 0.155}] v
}

# Resistors centred at x, y, upright unless turned
proc resistor {cell model l x y {orientation ""}} {
    place $cell [definition $model l $l guard 0] $x $y $orientation
}

# Preamplifier unit, centred on x = 0 between its neighbours at +-11.6 um
set pitch 11.6
set unit [expr {2 * $pitch}]
set half $pitch

load gunsol_preamp -force

set bus_y {NBIAS 0.5 INP 1.25 INN 2.0}
set rail_vssa {2.7 3.2}
set rail_vdda {35.6 36.4}
set top 37.0

foreach {net y} $bus_y { hline m2 $net -$half $half $y 0.5 }
tap VSSA p -$half [lindex $rail_vssa 0] $half [lindex $rail_vssa 1]
shape m1 VDDA -$half [lindex $rail_vdda 0] $half [lindex $rail_vdda 1]

# Substrate taps beside the pair rows
foreach side {-1 1} {
    set inner [expr {$side * 7.9}]
    set outer [expr {$side * 8.4}]
    tap VSSA p [expr {min($inner, $outer)}] [lindex $rail_vssa 1] [expr {max($inner, $outer)}] 21.0
}

# Tails: two 2 um fingers each, sources on the VSSA rail, gate contacts above
set tail_bottom 3.6
foreach {name side net} {M5 -1 TAILA M6 1 TAILB} {
    set centre [expr {$side * 3.2}]
    foreach offset {-0.395 0.395} {
        place gunsol_preamp [definition nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0] \
            [expr {$centre + $offset}] [expr {$tail_bottom + 1.155}]
    }
    foreach offset {-0.79 0.79} {
        set x [expr {$centre + $offset}]
        shape m1-device VSSA [expr {$x - 0.115}] $tail_bottom [expr {$x + 0.115}] [expr {$tail_bottom + 2}]
        shape m1 VSSA [expr {$x - 0.115}] [lindex $rail_vssa 1] [expr {$x + 0.115}] $tail_bottom
    }
    shape m1-device $net [expr {$centre - 0.115}] $tail_bottom [expr {$centre + 0.115}] [expr {$tail_bottom + 2}]
    stack $net $centre 4.6

    # gate contacts joined, and carried out to the NBIAS drop
    set gate_y [expr {$tail_bottom + 2.275}]
    set drop [expr {$side * 4.3}]
    shape m1 NBIAS [expr {min($drop - 0.19, $centre - 0.625)}] [expr {$gate_y - 0.115}] \
        [expr {max($drop + 0.19, $centre + 0.625)}] [expr {$gate_y + 0.115}]
    stack NBIAS $drop $gate_y 1
    vline m3 NBIAS $drop [dict get $bus_y NBIAS] $gate_y 0.3
    via2 NBIAS $drop [dict get $bus_y NBIAS]
}

# Input pairs. Each row has 18 fingers at 0.79 um: a dummy, eight two-finger groups in the order
# ABBAABBA and a dummy. Odd strips are the tail, and each group shares the drain strip between its
# two fingers.
set finger_pitch 0.79
set groups {A B B A A B B A}

proc strip_x {s} { return [expr {($s - 9) * $::finger_pitch}] }
proc gate_x {g} { return [expr {($g - 8.5) * $::finger_pitch}] }

# One input pair, with its diffusion from bottom up. The A gates drop to their bus at drop_a, the B
# gates to the unit's bottom edge at drop_b, and the tail bus to its tail device at drop_tail.
proc pair_row {bottom gate_a gate_b drain_a drain_b tail drop_a drop_b drop_tail bus_a} {
    set pad_y [expr {$bottom - 0.275}]
    set bar_y [expr {$pad_y - 0.6}]
    set top [expr {$bottom + 6}]
    for {set g 0} {$g < 18} {incr g} {
        finger nfet_01v8_lvt 6 0.5 [gate_x $g] $bottom
    }
    for {set s 0} {$s <= 18} {incr s} {
        set x [strip_x $s]
        if {$s % 2 == 1 || $s == 0 || $s == 18} {
            set net $tail
        } else {
            set net [expr {[lindex $::groups [expr {$s / 2 - 1}]] eq "A" ? $drain_a : $drain_b}]
        }
        shape m1-device $net [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $top
        dict lappend strips $net $x
    }

    # source and drain buses
    set levels [list $tail [expr {$bottom + 0.725}] $drain_a [expr {$bottom + 2.975}] $drain_b [expr {$bottom + 5.225}]]
    foreach {net y} $levels {
        foreach x [dict get $strips $net] { via1 $net $x $y }
        set xs [lsort -real [dict get $strips $net]]
        hline m2 $net [lindex $xs 0] [lindex $xs end] $y 0.26
    }
    via2 $tail $drop_tail [dict get $levels $tail]

    # A gates drop to a metal 1 bar, B gates join on metal 2 at their contacts
    set a_gates {}
    set b_gates {}
    for {set g 1} {$g <= 16} {incr g} {
        set x [gate_x $g]
        if {[lindex $::groups [expr {($g - 1) / 2}]] eq "A"} {
            shape m1 $gate_a [expr {$x - 0.115}] $bar_y [expr {$x + 0.115}] $pad_y
            lappend a_gates $x
        } else {
            via1 $gate_b $x $pad_y 1
            lappend b_gates $x
        }
    }
    hline m1 $gate_a [lindex $a_gates 0] [lindex $a_gates end] $bar_y 0.23
    stack $gate_a $drop_a $bar_y
    hline m2 $gate_b [expr {min($drop_b, [lindex $b_gates 0])}] [expr {max($drop_b, [lindex $b_gates end])}] $pad_y 0.26
    via2 $gate_b $drop_b $pad_y
    vline m3 $gate_a $drop_a $bus_a $bar_y 0.3
    via2 $gate_a $drop_a $bus_a
    vline m3 $gate_b $drop_b 0 $pad_y 0.3

    # dummy gates tied to the tail strip beside them
    foreach {g s} {0 0 17 18} {
        set x [gate_x $g]
        set strip [strip_x $s]
        shape m1 $tail [expr {min($x, $strip) - 0.115}] [expr {$pad_y - 0.115}] [expr {max($x, $strip) + 0.115}] [expr {$pad_y + 0.115}]
        shape m1 $tail [expr {$strip - 0.115}] [expr {$pad_y - 0.115}] [expr {$strip + 0.115}] $bottom
    }
}

set row_a 7.225
set row_b 14.725
pair_row $row_a INP RP OUTN OUTP TAILA -5.3 -6.3 -3.2 [dict get $bus_y INP]
pair_row $row_b INN RN OUTP OUTN TAILB 5.3 6.3 3.2 [dict get $bus_y INN]
vline m3 TAILA -3.2 4.6 [expr {$row_a + 0.725}] 0.3
vline m3 TAILB 3.2 4.6 [expr {$row_b + 0.725}] 0.3

# Loads side by side between dummies, heads at the bottom on the outputs and at the top on VDDA.
# The dummies are shorted by metal 1 along their bodies.
set resistor_y 28.85
set head_low [expr {$resistor_y - 5.2}]
set head_high [expr {$resistor_y + 5.2}]
foreach {x net} {-4.8 VDDA -1.6 OUTP 1.6 OUTN 4.8 VDDA} {
    resistor gunsol_preamp res_high_po_0p69 8.4 $x $resistor_y
    shape m1 VDDA [expr {$x - 0.295}] [expr {$resistor_y + 4.145}] [expr {$x + 0.295}] [lindex $rail_vdda 0]
    if {$net eq "VDDA"} {
        shape m1 VDDA [expr {$x - 0.295}] [expr {$resistor_y - 6.25}] [expr {$x + 0.295}] [expr {$resistor_y + 4.145}]
    } else {
        shape m1-device $net [expr {$x - 0.295}] [expr {$resistor_y - 6.25}] [expr {$x + 0.295}] [expr {$resistor_y - 4.145}]
        stack $net $x $head_low
    }
}
vline m3 OUTP -1.6 [expr {$row_a + 5.225}] $head_low 0.3
vline m3 OUTN 1.6 [expr {$row_a + 2.975}] $head_low 0.3
via2 OUTP -1.6 [expr {$row_a + 5.225}]
via2 OUTP -1.6 [expr {$row_b + 2.975}]
via2 OUTN 1.6 [expr {$row_a + 2.975}]
via2 OUTN 1.6 [expr {$row_b + 5.225}]

# Supply straps on metal 4 over the rails, tied down to them in every unit
set strap_vssa {-0.6 3.4}
set strap_vdda {33.0 37.0}
shape m4 VSSA -$half [lindex $strap_vssa 0] $half [lindex $strap_vssa 1]
shape m4 VDDA -$half [lindex $strap_vdda 0] $half [lindex $strap_vdda 1]
foreach x {-9.5 0 9.5} {
    set y [expr {([lindex $rail_vssa 0] + [lindex $rail_vssa 1]) / 2}]
    stack VSSA $x $y
    via3 VSSA $x $y
}
foreach x {-7.0 -3.5 3.5 7.0} {
    set y [expr {([lindex $rail_vdda 0] + [lindex $rail_vdda 1]) / 2}]
    stack VDDA $x $y
    via3 VDDA $x $y
}

check_shapes

# Frontend: preamplifier k centred under comparator 2k - 2 of the array
load gunsol_frontend -force
proc centre {k} { return [expr {($k - 1) * $::unit}] }

for {set k 0} {$k <= 10} {incr k} {
    load gunsol_frontend
    box 0 0 0 0
    getcell gunsol_preamp child 0 0 parent [i [centre $k]] 0
    identify pre$k
    select clear
}
load gunsol_frontend
set left [expr {[centre 0] - $half}]

# Interpolation: two resistors on each side between neighbouring outputs, upright beside the loads.
# The P pair sits at +9.15 and +10.85 um from preamplifier j's centre, the N pair 3.2 um further right.
set track_p 21.3
set track_n 22.0

# net names: preamplifier outputs 2 to 8 and midpoints 1 to 8 are the comparator inputs
proc output_net {side k} {
    if {$k >= 2 && $k <= 8} { return [string toupper c$side][expr {2 * $k - 2}] }
    return o$side$k
}

proc midpoint_net {side j} {
    if {$j >= 1 && $j <= 8} { return [string toupper c$side][expr {2 * $j - 1}] }
    return m$side$j
}

for {set j 0} {$j < 10} {incr j} {
    set c [centre $j]
    foreach {side first second track} [list p 9.15 10.85 $track_p n 12.35 14.05 $track_n] {
        set mid [expr {$c + ($first + $second) / 2}]
        foreach offset [list $first $second] {
            set x [expr {$c + $offset}]
            resistor gunsol_frontend res_high_po_0p69 8.4 $x $resistor_y
            load gunsol_frontend
            shape m1-device [midpoint_net $side $j] [expr {$x - 0.295}] [expr {$resistor_y + 4.145}] [expr {$x + 0.295}] [expr {$resistor_y + 6.25}]
            set out [expr {$offset == $first ? $j : $j + 1}]
            shape m1 [output_net $side $out] [expr {$x - 0.295}] $track [expr {$x + 0.295}] [expr {$resistor_y - 4.145}]
            via1 [output_net $side $out] $x $track
        }
        shape m1 [midpoint_net $side $j] [expr {$c + $first - 0.295}] [expr {$head_high - 0.3}] [expr {$c + $second + 0.295}] [expr {$head_high + 0.3}]
        if {$j >= 1 && $j <= 8} { stack [midpoint_net $side $j] $mid $head_high }
    }
}
for {set k 0} {$k <= 10} {incr k} {
    set c [centre $k]
    set from_p [expr {$k == 0 ? $c - 1.6 : $c - 12.35}]
    set to_p [expr {$k == 10 ? $c - 1.6 : $c + 9.15}]
    set from_n [expr {$k == 0 ? $c + 1.6 : $c - 9.15}]
    set to_n [expr {$k == 10 ? $c + 1.6 : $c + 12.35}]
    hline m2 [output_net p $k] [expr {$from_p - 0.185}] [expr {$to_p + 0.185}] $track_p 0.3
    hline m2 [output_net n $k] [expr {$from_n - 0.185}] [expr {$to_n + 0.185}] $track_n 0.3
    via2 [output_net p $k] [expr {$c - 1.6}] $track_p
    via2 [output_net n $k] [expr {$c + 1.6}] $track_n
}

# Outputs run straight up to the top edge at the array's input pins
proc output {name x y} {
    vline m3 $name $x $y $::top 0.3
    pin $name m3 [expr {$x - 0.15}] [expr {$::top - 0.3}] [expr {$x + 0.15}] $::top
}

for {set k 2} {$k <= 8} {incr k} {
    set c [centre $k]
    output CP[expr {2 * $k - 2}] [expr {$c - 1.6}] $head_low
    output CN[expr {2 * $k - 2}] [expr {$c + 1.6}] $head_low
}
for {set j 1} {$j <= 8} {incr j} {
    set c [centre $j]
    output CP[expr {2 * $j - 1}] [expr {$c + 10.0}] $head_high
    output CN[expr {2 * $j - 1}] [expr {$c + 13.2}] $head_high
}

# Ladder: eleven segments end to end along x, a dummy at each end, r5 under preamplifier 5.
# Node m is the joint between segments m - 1 and m, and nodes 0 and 11 are the free ends.
set ladder_y -20.0
set segment 7.8
set middle [centre 5]
set origin [expr {$middle - 6 * $segment}]
set ladder_nodes {r0 REFN r1 r2 r3 r4 r5 r6 r7 r8 r9 r10}

for {set s -1} {$s <= 11} {incr s} {
    set x [expr {$origin + ($s + 0.5) * $segment}]
    resistor gunsol_frontend res_high_po_2p85 3.12 $x $ladder_y 90
}
load gunsol_frontend
proc node_x {m} { return [expr {$::origin + $m * $::segment}] }

for {set m 1} {$m <= 10} {incr m} {
    set x [node_x $m]
    shape m1 [lindex $ladder_nodes $m] [expr {$x - 1.0}] [expr {$ladder_y - 1.0}] [expr {$x + 1.0}] [expr {$ladder_y + 1.0}]
}

# dummies shorted along their bodies onto the end nodes
foreach {s net} {-1 r0 11 r10} {
    set x [expr {$origin + ($s + 0.5) * $segment}]
    shape m1 $net [expr {$x - 3.58}] [expr {$ladder_y - 1.0}] [expr {$x + 3.58}] [expr {$ladder_y + 1.0}]
    set joint [expr {$s < 0 ? [node_x 0] : [node_x 11]}]
    shape m1 $net [expr {$joint - 1.0}] [expr {$ladder_y - 1.0}] [expr {$joint + 1.0}] [expr {$ladder_y + 1.0}]
}
set tap_x [dict create r0 [expr {[node_x 0] + 1.34}] r10 [expr {[node_x 11] - 1.34}]]
for {set m 2} {$m <= 10} {incr m} { dict set tap_x [lindex $ladder_nodes $m] [node_x $m] }

# Taps: tap k drives RP of preamplifier k and RN of preamplifier 10 - k, whose inputs lie symmetric
# about the centre of preamplifier 5. Each tap runs on metal 2 to that centre line, where a metal 3
# jog lifts it onto its own track between the two inputs, so both branches are equally long.
set rp_x -6.3
set rn_x 6.3
set channel -15.0
set line 0.7

proc entry {k side} { return [expr {[centre $k] + ($side eq "p" ? $::rp_x : $::rn_x)}] }

set y $channel
stack r5 $middle $ladder_y
vline m3 r5 $middle $ladder_y $y 0.3
hline m2 r5 [expr {[entry 5 p] - 0.185}] [expr {[entry 5 n] + 0.185}] $y 0.3
via2 r5 $middle $y
foreach side {p n} {
    via2 r5 [entry 5 $side] $y
    vline m3 r5 [entry 5 $side] $y 0 0.3
}
foreach k {4 6 3 7 2 8 1 9 0 10} {
    set net r$k
    set x [dict get $tap_x $net]
    set collector [expr {$y + $line}]
    set y [expr {$y + 2 * $line}]
    stack $net $x $ladder_y
    vline m3 $net $x $ladder_y $collector 0.3
    via2 $net $x $collector
    hline m2 $net [expr {min($x, $middle) - 0.185}] [expr {max($x, $middle) + 0.185}] $collector 0.3
    via2 $net $middle $collector
    vline m3 $net $middle $collector $y 0.3
    via2 $net $middle $y
    set ends [list [entry $k p] [entry [expr {10 - $k}] n]]
    hline m2 $net [expr {[tcl::mathfunc::min {*}$ends] - 0.185}] [expr {[tcl::mathfunc::max {*}$ends] + 0.185}] $y 0.3
    foreach x $ends {
        via2 $net $x $y
        vline m3 $net $x $y 0 0.3
    }
}

# Ladder switch: 48 fingers of 10 um, sources on REFP and drains on r10, n-well on REFP.
# The ladder's 100 uA flows through this metal, which a capacitance-only extraction leaves out,
# so the sources and drains each get a column of vias along half the finger into a 4.6 um wide
# metal 2 and metal 3 band, and the drain band runs straight onto the r10 joint and dummy strap.
set switch_x [expr {[node_x 11] + 21.2}]
set switch_y -22.0
place gunsol_frontend [definition pfet_01v8 w 10 l 0.15 nf 48 guard 0 topc 1 botc 1] $switch_x $switch_y
load gunsol_frontend
set first_strip [expr {$switch_x - 24 * 0.48}]
set last_strip [expr {$switch_x + 24 * 0.48}]
set band {0.2 4.83}
for {set s 0} {$s <= 48} {incr s} {
    set x [expr {$first_strip + $s * 0.48}]
    set net [expr {$s % 2 == 0 ? "REFP" : "r10"}]
    set side [expr {$s % 2 == 0 ? -1 : 1}]
    shape m1-device $net [expr {$x - 0.115}] [expr {$switch_y - 5}] [expr {$x + 0.115}] [expr {$switch_y + 5}]
    set near [expr {$switch_y + $side * [lindex $band 0]}]
    set far [expr {$switch_y + $side * [lindex $band 1]}]
    shape m1 $net [expr {$x - 0.13}] $near [expr {$x + 0.13}] $far
    rect via1 [expr {$x - 0.13}] [expr {$near + $side * 0.03}] [expr {$x + 0.13}] [expr {$far - $side * 0.03}]
}

# source and drain bands, metal 2 under metal 3 with a via 2 array between them
set refp_band [list [expr {$first_strip - 1.2}] [expr {$switch_y - [lindex $band 1]}] \
    [expr {$last_strip + 0.13}] [expr {$switch_y - [lindex $band 0]}]]
set r10_band [list [expr {[node_x 11] - 1.6}] [expr {$switch_y + [lindex $band 0]}] \
    [expr {$last_strip - 0.35}] [expr {$switch_y + [lindex $band 1]}]]
foreach {net area} [list REFP $refp_band r10 $r10_band] {
    lassign $area x1 y1 x2 y2
    shape m2 $net $x1 $y1 $x2 $y2
    shape m3 $net $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# drain band onto the r10 joint and the dummy strap beside it
rect via1 [expr {[node_x 11] - 0.87}] [expr {$ladder_y - 0.87}] [expr {[node_x 11] + 7.3}] [expr {$ladder_y + 0.87}]

# gate contacts above and below, joined at the right end
foreach side {-1 1} {
    hline m1 PDA [expr {$first_strip}] [expr {$last_strip + 0.8}] [expr {$switch_y + $side * 5.32}] 0.23
}
vline m1 PDA [expr {$last_strip + 0.65}] [expr {$switch_y - 5.435}] [expr {$switch_y + 5.435}] 0.3

# n-tap under the switch on REFP
set well_tap [expr {$switch_y - 6.75}]
set bottom_edge [expr {$well_tap - 0.5}]
tap REFP n $first_strip [expr {$well_tap - 0.25}] $last_strip [expr {$well_tap + 0.25}]
rect nwell [expr {$first_strip - 0.6}] $bottom_edge [expr {$last_strip + 0.6}] [expr {$switch_y + 5.7}]
vline m2 REFP [expr {$first_strip - 1.05}] $well_tap [lindex $refp_band 1] 0.3
via1 REFP [expr {$first_strip - 1.05}] $well_tap
shape m1 REFP [expr {$first_strip - 1.2}] [expr {$well_tap - 0.25}] $first_strip [expr {$well_tap + 0.25}]

# REFP and REFN leave on metal 3, 3 um wide, at the bottom edge under the ladder's ends
set refp_x [expr {$first_strip + 1.5}]
shape m3 REFP [expr {$refp_x - 1.5}] $bottom_edge [expr {$refp_x + 1.5}] [lindex $refp_band 1]
set refn_x [node_x 1]
shape m2 REFN [expr {$refn_x - 0.9}] [expr {$ladder_y - 0.9}] [expr {$refn_x + 0.9}] [expr {$ladder_y + 0.9}]
rect via1 [expr {$refn_x - 0.87}] [expr {$ladder_y - 0.87}] [expr {$refn_x + 0.87}] [expr {$ladder_y + 0.87}]
rect via2 [expr {$refn_x - 0.85}] [expr {$ladder_y - 0.85}] [expr {$refn_x + 0.85}] [expr {$ladder_y + 0.85}]
shape m3 REFN [expr {$refn_x - 0.9}] [expr {$ladder_y - 0.9}] [expr {$refn_x + 0.9}] [expr {$ladder_y + 0.9}]
shape m3 REFN [expr {$refn_x - 1.5}] $bottom_edge [expr {$refn_x + 1.5}] [expr {$ladder_y - 0.9}]

check_shapes

# Ports
pin INP m2 $left [expr {[dict get $bus_y INP] - 0.25}] [expr {$left + 0.5}] [expr {[dict get $bus_y INP] + 0.25}]
pin INN m2 $left [expr {[dict get $bus_y INN] - 0.25}] [expr {$left + 0.5}] [expr {[dict get $bus_y INN] + 0.25}]
pin NBIAS m2 $left [expr {[dict get $bus_y NBIAS] - 0.25}] [expr {$left + 0.5}] [expr {[dict get $bus_y NBIAS] + 0.25}]
pin VSSA m4 $left [lindex $strap_vssa 0] [expr {$left + 1.0}] [lindex $strap_vssa 1]
pin VDDA m4 $left [lindex $strap_vdda 0] [expr {$left + 1.0}] [lindex $strap_vdda 1]
pin REFP m3 [expr {$refp_x - 1.5}] $bottom_edge [expr {$refp_x + 1.5}] [expr {$bottom_edge + 0.5}]
pin REFN m3 [expr {$refn_x - 1.5}] $bottom_edge [expr {$refn_x + 1.5}] [expr {$bottom_edge + 0.5}]
pin PDA m1 [expr {$last_strip + 0.5}] [expr {$switch_y - 0.25}] [expr {$last_strip + 0.8}] [expr {$switch_y + 0.25}]

# Output
file mkdir build/layout
cd build/layout
select top cell

gds write gunsol_frontend
quit -noprompt
