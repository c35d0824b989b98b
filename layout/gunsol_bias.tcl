# Gunsol bias: beta multiplier, start-up, power-down and release kick in three device rows

source layout/draw.tcl

load gunsol_bias -force

# Track zones. Source and drain strips drop into the zone below their row and gates rise into the
# zone above it, so the two kinds of stub never share a stretch of channel. Tracks are metal 2 as
# wide as a via 2 pad, counted away from the row, with the nets of the release kick first.
set pitch 0.6
set row_n1 12.6
set row_n2 26.2
set row_p 38.6

set zones [dict create \
    sd_n1 [list [expr {$row_n1 - 9.4}] -1 {X NS VSSA NG SN PDA}] \
    g_n1 [list [expr {$row_n1 + 0.9}] 1 {NG PDA_B X DLY PBC PB}] \
    sd_n2 [list [expr {$row_n2 - 2.5}] -1 {KICK KICK_B PBK NBIAS BD KX VSSA SN NG DR PB PBC}] \
    g_n2 [list [expr {$row_n2 + 0.9}] 1 {KICK KICK_B DLY NBIAS SN PDA PDA_B}] \
    sd_p [list [expr {$row_p - 2.5}] -1 {KICK KICK_B PBK PB NBIAS VDDA NG DLY SN}] \
    g_p [list [expr {$row_p + 0.9}] 1 {KICK PBK KICK_B PB DLY PDA_B PDA}]]

proc track_y {zone net} {
    lassign [dict get $::zones $zone] base direction nets
    set k [lsearch -exact $nets $net]
    if {$k < 0} { error "no $net track in $zone" }
    return [expr {$base + $direction * $k * $::pitch}]
}

# x of every connection on each track, drawn once all devices are placed
set track_x [dict create]
proc reach {zone net x} { dict lappend ::track_x "$zone $net" $x }

proc stub {zone net x y} {
    set track [track_y $zone $net]
    shape m1 $net [expr {$x - 0.115}] [expr {min($y, $track)}] [expr {$x + 0.115}] [expr {max($y, $track)}]
    via1 $net $x $track
    reach $zone $net $x
}

# Single fingers side by side, sharing their strips, diffusion tops on the row line. strips names
# the nf + 1 strip nets from the left, gates the finger nets, with < or > for a dummy whose gate is
# tied to the strip on that side. A flipped device has its gate contacts below the diffusion and
# swaps zones. Returns the right edge of the diffusion.
proc fingers {model w l x0 strips gates {guard 0} {flip 0}} {
    set top $::row_top
    set offset [expr {[string index $model 0] eq "p" ? 0.18 : 0.155}]
    set pad [expr {[string index $model 0] eq "p" ? 0.32 : 0.275}]
    if {$flip} {
        set centre_y [expr {$top - $w / 2.0 - $offset}]
        set pad_y [expr {$top - $w - $pad}]
        set strip_zone $::g_zone
        set gate_zone $::sd_zone
        set strip_end $top
        set orientation v
    } else {
        set centre_y [expr {$top - $w / 2.0 + $offset}]
        set pad_y [expr {$top + $pad}]
        set strip_zone $::sd_zone
        set gate_zone $::g_zone
        set strip_end [expr {$top - $w}]
        set orientation ""
    }
    set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set step [expr {$l + 0.29}]
    set cell [definition $model w $w l $l nf 1 guard $guard topc 1 botc 0]
    set nf [llength $gates]
    for {set k 0} {$k < $nf} {incr k} {
        place gunsol_bias $cell [expr {$x0 + 0.29 + $l / 2.0 + $k * $step}] $centre_y $orientation
    }
    load gunsol_bias
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x0 + 0.145 + $j * $step}]
        set net [lindex $strips $j]
        shape m1-device $net [expr {$x - 0.115}] [expr {$top - $w}] [expr {$x + 0.115}] $top
        stub $strip_zone $net $x $strip_end
    }
    set inner [expr {$flip ? $top - $w + 0.1 : $top - 0.1}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$x0 + 0.29 + $l / 2.0 + $k * $step}]
        set net [lindex $gates $k]
        if {$net eq "<" || $net eq ">"} {
            set strip [expr {$net eq "<" ? $x - $step / 2.0 : $x + $step / 2.0}]
            set net [lindex $strips [expr {$net eq "<" ? $k : $k + 1}]]
            shape m1 $net [expr {min($x, $strip) - 0.115}] [expr {$pad_y - 0.115}] [expr {max($x, $strip) + 0.115}] [expr {$pad_y + 0.115}]
            shape m1 $net [expr {$strip - 0.115}] [expr {min($inner, $pad_y)}] [expr {$strip + 0.115}] [expr {max($inner, $pad_y)}]
        } else {
            shape m1-device $net [expr {$x - $pad_half}] [expr {$pad_y - 0.115}] [expr {$x + $pad_half}] [expr {$pad_y + 0.115}]
            stub $gate_zone $net $x $pad_y
        }
    }
    return [expr {$x0 + $nf * $step + 0.29}]
}

# Tap strip of the given height from the row line down, tied to its track below
proc side_tap {net kind x height} {
    tap $net $kind $x [expr {$::row_top - $height}] [expr {$x + 0.5}] $::row_top
    stub $::sd_zone $net [expr {$x + 0.25}] [expr {$::row_top - $height}]
    return [expr {$x + 0.5}]
}

set left 1.0
set gap 0.6
set well_gap 1.6

# PMOS row: the mirror in 2 um fingers, then the kick and start-up PMOS
set row_top $row_p
set sd_zone sd_p
set g_zone g_p

set x [side_tap VDDA n $left 2]
set well_left [expr {$left - 0.3}]
set x [expr {$x + 0.4}]

# M7 and M5 share drains on NBIAS, with M5 next to the M3 and M4 pair at the centre. The pair has
# its drains at its ends, so well taps separate it from the other two groups.
set x [fingers pfet_01v8_lvt 2 1 $x {VDDA VDDA NBIAS VDDA NBIAS VDDA NBIAS VDDA NBIAS VDDA NBIAS VDDA} \
    {< PBK PBK PBK PBK PBK PBK PBK PBK PB PB}]
set x [side_tap VDDA n [expr {$x + 0.4}] 2]
set x [fingers pfet_01v8_lvt 2 1 [expr {$x + 0.4}] {NG VDDA PB} {PB PB}]
set x [side_tap VDDA n [expr {$x + 0.4}] 2]
set x [fingers pfet_01v8_lvt 2 1 [expr {$x + 0.4}] {VDDA NBIAS VDDA NBIAS VDDA NBIAS VDDA NBIAS VDDA NBIAS VDDA VDDA} \
    {PB PB PBK PBK PBK PBK PBK PBK PBK PBK >}]
set x [side_tap VDDA n [expr {$x + 0.4}] 2]
set cluster [expr {$x + 3.0}]

set x [fingers pfet_01v8 2 0.15 $cluster {VDDA PBK} {KICK}]
set x [fingers pfet_01v8 2 0.5 [expr {$x + $gap}] {VDDA KICK} {KICK_B}]
set x [fingers pfet_01v8 0.42 0.5 [expr {$x + $gap}] {KICK_B VDDA KICK_B} {PDA_B DLY}]
set x [fingers pfet_01v8 0.42 0.5 [expr {$x + $gap}] {VDDA PB} {PDA_B}]
set x [fingers pfet_01v8 2 0.2 [expr {$x + $gap}] {DLY VDDA} {PDA_B}]
set x [fingers pfet_01v8 0.42 8 [expr {$x + $gap}] {SN VDDA} {PDA}]
set x [side_tap VDDA n [expr {$x + 0.4}] 2]
rect nwell $well_left [expr {$row_top - 2.31}] [expr {$x + 0.3}] [expr {$row_top + 0.5}]
set right $x

# Middle row: the NBIAS branch and power-down NMOS under the mirror, the kick logic under the
# kick PMOS
set row_top $row_n2
set sd_zone sd_n2
set g_zone g_n2

set x [side_tap VSSA p $left 2]
set x [fingers nfet_01v8 2 0.5 [expr {$x + 0.4}] {NBIAS VSSA BD VSSA BD VSSA} {NBIAS NBIAS NBIAS NBIAS NBIAS}]
set x [fingers nfet_01v8 1 0.5 [expr {$x + $gap}] {NBIAS VSSA} {PDA}]
set x [fingers nfet_01v8 0.42 0.5 [expr {$x + $gap}] {SN VSSA NG} {PDA PDA}]
set x [side_tap VSSA p [expr {$x + 0.4}] 2]

set x [fingers nfet_01v8_lvt 2 0.15 $cluster {PBK PB} {KICK}]
set x [fingers nfet_01v8_lvt 2 0.15 [expr {$x + $gap}] {PB PBC} {DLY}]
set x [fingers nfet_01v8 1 0.15 [expr {$x + $gap}] {BD NBIAS} {KICK}]
set x [fingers nfet_01v8 0.42 0.5 [expr {$x + $gap}] {VSSA KICK} {KICK_B}]
set x [fingers nfet_01v8 2 0.5 [expr {$x + $gap}] {KICK_B KX VSSA} {PDA_B DLY}]
set x [fingers nfet_01v8 0.42 1 [expr {$x + $gap}] {PB VSSA} {SN}]
set x [fingers nfet_01v8 0.42 0.5 [expr {$x + $gap}] {DR VSSA} {PDA_B}]
set x [side_tap VSSA p [expr {$x + 0.4}] 2]
set right [expr {max($right, $x)}]

# Bottom row. M2 in two halves of four 6 um fingers either side of the two of M1, each group with
# a dummy at both ends shorted to its source. The native cascode is flipped so that its drain
# rises towards PB, and keeps its own thick-oxide guard ring, tied to VSSA on its left side.
set row_top $row_n1
set sd_zone sd_n1
set g_zone g_n1

set x [side_tap VSSA p $left 6]
set x [fingers nfet_01v8_lvt 6 1 [expr {$x + 0.4}] {NS NS X NS X NS NS} {< NG NG NG NG >}]
set x [fingers nfet_01v8_lvt 6 1 [expr {$x + 1.0}] {VSSA VSSA NG VSSA VSSA} {< NG NG >}]
set x [fingers nfet_01v8_lvt 6 1 [expr {$x + 1.0}] {NS NS X NS X NS NS} {< NG NG NG NG >}]
set x [side_tap VSSA p [expr {$x + 0.4}] 6]
set x [fingers nfet_01v8_lvt 6 0.5 [expr {$x + 0.4}] {VSSA SN VSSA} {NG NG}]
set x [side_tap VSSA p [expr {$x + 0.4}] 6]

# the DLY capacitor fills the space under the mirror
set x [fingers nfet_01v8 6 6 [expr {$x + 0.4}] {VSSA VSSA} {DLY}]
set x [side_tap VSSA p [expr {$x + 0.4}] 6]

set native_x [expr {max($x + 1.8 + 1.21, $cluster + 0.5)}]
fingers nfet_03v3_nvt 8 0.5 [expr {$native_x - 0.54}] {PB X} {NG} 1 1
set ring_x [expr {$native_x - 1.065}]
set ring_y [expr {$row_top - 4.0 - 0.155}]
for {set k -2} {$k <= 2} {incr k} {
    centred mcon $ring_x [expr {$ring_y + $k * 0.4}] 0.17 0.17
}
shape m1 VSSA [expr {$ring_x - 0.115}] [expr {$ring_y - 0.95}] [expr {$ring_x + 0.115}] [expr {$ring_y + 0.95}]
stub sd_n1 VSSA $ring_x [expr {$ring_y - 0.95}]

# M27 on its own well at NG and M28 on its own well at PDA
set x [expr {$native_x + 1.21 + 2.0 + 0.3}]
set well_left [expr {$x - 0.3}]
set x [side_tap NG n $x 2]
set x [fingers pfet_01v8 4 4 [expr {$x + 0.4}] {NG NG} {PDA_B}]
rect nwell $well_left [expr {$row_top - 4.31}] [expr {$x + 0.3}] [expr {$row_top + 0.5}]

set x [expr {$x + 0.3 + $well_gap + 0.3}]
set well_left [expr {$x - 0.3}]
set x [side_tap PDA n $x 2]
set x [fingers pfet_01v8 9 6.4 [expr {$x + 0.4}] {PDA PDA} {PBC}]
rect nwell $well_left [expr {$row_top - 9.31}] [expr {$x + 0.3}] [expr {$row_top + 0.5}]
set right [expr {max($right, $x + 0.3)}]

# Resistors upright in a column on the right, each between two dummies shorted along their bodies
set column [expr {$right + 1.5}]
set r2_x [expr {$column + 1.2}]
set r2_y 21.35
set r1_x [expr {$column + 5.8}]
set r1_y 11.1

foreach {x model l y half head lower upper} [list \
        $column res_high_po_0p35 18 $r2_y 0.125 10.0 VSSA VSSA \
        $r2_x res_high_po_0p35 18 $r2_y 0.125 10.0 DR DLY \
        [expr {$column + 2.4}] res_high_po_0p35 18 $r2_y 0.125 10.0 VSSA VSSA \
        [expr {$r1_x - 2.0}] res_high_po_0p69 12 $r1_y 0.295 7.0 VSSA VSSA \
        $r1_x res_high_po_0p69 12 $r1_y 0.295 7.0 VSSA NS \
        [expr {$r1_x + 2.0}] res_high_po_0p69 12 $r1_y 0.295 7.0 VSSA VSSA] {
    place gunsol_bias [definition $model l $l guard 0] $x $y
    load gunsol_bias
    if {$lower eq $upper} {
        shape m1 VSSA [expr {$x - $half}] [expr {$y - $head - 1.05}] [expr {$x + $half}] [expr {$y + $head + 1.05}]
    } else {
        shape m1-device $lower [expr {$x - $half}] [expr {$y - $head - 1.05}] [expr {$x + $half}] [expr {$y - $head + 1.05}]
        shape m1-device $upper [expr {$x - $half}] [expr {$y + $head - 1.05}] [expr {$x + $half}] [expr {$y + $head + 1.05}]
    }
}

# A resistor head reaches its track on metal 3. A short run is as wide as the via pads at its
# ends, or the gap between them leaves a notch under the metal 3 spacing.
proc head {net x y zone} {
    set track [track_y $zone $net]
    stack $net $x $y
    set width [expr {abs($track - $y) < 1.0 ? 0.37 : 0.3}]
    vline m3 $net $x [expr {min($y, $track)}] [expr {max($y, $track)}] $width
    via2 $net $x $track
    reach $zone $net $x
}

# R2 from DR at the bottom to DLY at the top
head DR $r2_x [expr {$r2_y - 10.0}] sd_n2
head DLY $r2_x [expr {$r2_y + 10.0}] sd_p
foreach x [list $column [expr {$column + 2.4}]] {
    via1 VSSA $x [track_y sd_n2 VSSA]
    reach sd_n2 VSSA $x
}

# R1 from NS at the top to VSSA at the bottom, whose head joins the dummies
head NS $r1_x [expr {$r1_y + 7.0}] sd_n1
shape m1 VSSA [expr {$r1_x - 2.0}] [expr {$r1_y - 7.3}] [expr {$r1_x + 2.0}] [expr {$r1_y - 6.7}]
set vssa_n1 [track_y sd_n1 VSSA]
foreach x [list [expr {$r1_x - 2.0}] [expr {$r1_x + 2.0}]] {
    shape m1 VSSA [expr {$x - 0.295}] [expr {$vssa_n1 - 0.16}] [expr {$x + 0.295}] [expr {$r1_y - 7.0}]
    via1 VSSA $x $vssa_n1
    reach sd_n1 VSSA $x
}
set edge [expr {$r1_x + 3.0}]

# NBIAS leaves on the right edge
reach sd_p NBIAS $edge

# Spines on metal 3 join each net's tracks in different zones, each near the middle of its
# connections and at least 0.8 um from the next
set top [expr {[track_y g_p PDA] + 1.2}]
set spine_x {}
foreach net {PDA PDA_B PB NG NBIAS PBK KICK KICK_B DLY SN PBC VSSA X} {
    set xs {}
    dict for {key points} $track_x {
        if {[lindex $key 1] ne $net} continue
        foreach point $points {
            if {$point != $edge} { lappend xs $point }
        }
    }
    set xs [lsort -real $xs]
    lappend spine_x [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
}
set spine_x [lsort -real -index 1 $spine_x]
set last -100
set placed {}
foreach item $spine_x {
    lassign $item net x
    set x [expr {max($x, $last + 0.8)}]
    lappend placed $net $x
    set last $x
}

foreach {net x} $placed {
    set ys {}
    dict for {key points} $track_x {
        lassign $key zone name
        if {$name ne $net} continue
        reach $zone $net $x
        via2 $net $x [track_y $zone $net]
        lappend ys [track_y $zone $net]
    }
    if {$net in {PDA PDA_B}} {
        lappend ys $top
        via2 $net $x [expr {$top - 0.35}]
        shape m2 $net [expr {$x - 0.185}] [expr {$top - 0.35}] [expr {$x + 0.185}] $top
        dict set pin_x $net $x
    }
    vline m3 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

# Supply straps on metal 4 over the VDDA and VSSA tracks, tied down between the spines
set vdda_y [track_y sd_p VDDA]
set vssa_y [track_y sd_n2 VSSA]
shape m4 VDDA 0 [expr {$vdda_y - 0.8}] $edge [expr {$vdda_y + 0.8}]
shape m4 VSSA 0 [expr {$vssa_y - 0.8}] $edge [expr {$vssa_y + 0.8}]
for {set x [expr {$left + 1.5}]} {$x < $right - 1.0} {set x [expr {$x + 4.0}]} {
    set clear 1
    foreach {net spine} $placed {
        if {abs($x - $spine) < 1.0} { set clear 0 }
    }
    if {!$clear} continue
    foreach {net y zone} [list VDDA $vdda_y sd_p VSSA $vssa_y sd_n2] {
        via2 $net $x $y
        via3 $net $x $y
        reach $zone $net $x
    }
}

# Tracks
dict for {key xs} $track_x {
    lassign $key zone net
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.185}]
    if {$net eq "NBIAS" && $zone eq "sd_p"} { set x2 $edge }
    hline m2 $net $x1 $x2 [track_y $zone $net] 0.37
}

check_shapes

# Ports
foreach net {PDA PDA_B} {
    set x [dict get $pin_x $net]
    pin $net m2 [expr {$x - 0.185}] [expr {$top - 0.35}] [expr {$x + 0.185}] $top
}
set nbias_y [track_y sd_p NBIAS]
pin NBIAS m2 [expr {$edge - 0.5}] [expr {$nbias_y - 0.15}] $edge [expr {$nbias_y + 0.15}]
pin VDDA m4 0 [expr {$vdda_y - 0.8}] 1.0 [expr {$vdda_y + 0.8}]
pin VSSA m4 0 [expr {$vssa_y - 0.8}] 1.0 [expr {$vssa_y + 0.8}]

# Output
file mkdir build/layout
cd build/layout
select top cell
gds write gunsol_bias
quit -noprompt
