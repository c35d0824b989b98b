# Gunsol power-down level shifter: PD from VDDD to PDA and PDA_B on VDDA

source layout/draw.tcl

# A device column holds one NMOS below and one PMOS above, gate contacts facing each other across
# the routing channel. NMOS diffusions share their top edge and PMOS diffusions their bottom edge,
# so every gate contact of a row sits at the same height.
set nmos_top 3.2
set pmos_bottom 5.42
set nmos_gate [expr {$nmos_top + 0.275}]
set pmos_gate [expr {$pmos_bottom - 0.32}]

proc device {name model w l x} {
    if {[string match n* $model]} {
        set bottom [expr {$::nmos_top - $w}]
        place gunsol_pdshift [definition $model w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$bottom + $w / 2.0 + 0.155}]
    } else {
        set bottom $::pmos_bottom
        place gunsol_pdshift [definition $model w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$bottom + $w / 2.0 - 0.18}] v
    }
    set offset [expr {$l / 2.0 + 0.145}]
    set ::device($name) [dict create a [expr {$x - $offset}] b [expr {$x + $offset}] bottom $bottom top [expr {$bottom + $w}]]
}

proc strip {name term net} {
    set d $::device($name)
    set x [dict get $d $term]
    shape m1-device $net [expr {$x - 0.115}] [dict get $d bottom] [expr {$x + 0.115}] [dict get $d top]
    return $x
}

# Source strip carried to its rail in metal 1
proc tie {name term net rail_edge} {
    set d $::device($name)
    set x [strip $name $term $net]
    set edge [expr {$rail_edge < [dict get $d bottom] ? [dict get $d bottom] : [dict get $d top]}]
    shape m1 $net [expr {$x - 0.115}] $rail_edge [expr {$x + 0.115}] $edge
}

# Via on a strip, kept clear of the diffusion ends
proc contact {name term net y} {
    set d $::device($name)
    if {$y < [dict get $d bottom] + 0.16 - 1e-6 || $y > [dict get $d top] - 0.16 + 1e-6} {
        error "$net: via at $y is off the $term strip of $name"
    }
    set x [strip $name $term $net]
    via1 $net $x $y
    return $x
}

# Drains of a column joined in metal 2, as wide as both via pads. Further vias go on the NMOS
# strip's x and not between the strips, where a via 2 falls off the 5 nm grid and Magic writes no cut.
proc drains {net nmos pmos term n_y p_y {low ""} {high ""}} {
    set n_x [contact $nmos $term $net $n_y]
    set p_x [contact $pmos $term $net $p_y]
    set low [expr {$low eq "" ? $n_y : $low}]
    set high [expr {$high eq "" ? $p_y : $high}]
    shape m2 $net [expr {min($n_x, $p_x) - 0.13}] $low [expr {max($n_x, $p_x) + 0.13}] $high
    return $n_x
}

# Gate contacts of a column joined in metal 1
proc gate_bar {net x} {
    shape m1 $net [expr {$x - 0.145}] [expr {$::nmos_gate - 0.115}] [expr {$x + 0.145}] [expr {$::pmos_gate + 0.115}]
}

load gunsol_pdshift -force

# Outline, rails and wells
set width 11.2
set height 9.8
set rail_vssa {1.35 1.85}
set rail_n {7.72 8.22}
set well_vddd {0.37 1.9}
set well_vdda {3.2 10.8}
set well_y {4.85 8.4}

tap VSSA p 0.3 [lindex $rail_vssa 0] [expr {$width - 0.3}] [lindex $rail_vssa 1]
tap VDDD n 0.55 [lindex $rail_n 0] 1.7 [lindex $rail_n 1]
tap VDDA n 3.4 [lindex $rail_n 0] 10.6 [lindex $rail_n 1]
foreach well [list $well_vddd $well_vdda] {
    rect nwell [lindex $well 0] [lindex $well_y 0] [lindex $well 1] [lindex $well_y 1]
}

# Columns: the VDDD inverter, the cross-coupled pair mirrored about x = 4.6, the PDA_B inverter
# and the PDA inverter in two halves, the second mirrored
device M2 nfet_01v8 0.5 0.15 1.2
device M1 pfet_01v8 1 0.2 1.2
device M3 nfet_01v8 1 0.15 3.8
device M5 pfet_01v8 0.42 0.2 3.8
device M4 nfet_01v8 1 0.15 5.4
device M6 pfet_01v8 0.42 0.2 5.4
device M8 nfet_01v8 0.5 0.15 7.0
device M7 pfet_01v8 1 0.2 7.0
device M10A nfet_01v8 1 0.15 8.6
device M9A pfet_01v8 2 0.2 8.6
device M10B nfet_01v8 1 0.15 10.2
device M9B pfet_01v8 2 0.2 10.2

# Sources
foreach {name term} {M3 b M4 a M8 a M10A a M10B b} { tie $name $term VSSA [lindex $rail_vssa 1] }
tie M1 a VDDD [lindex $rail_n 0]
foreach {name term} {M5 b M6 a M7 a M9A a M9B b} { tie $name $term VDDA [lindex $rail_n 0] }

# Channel tracks between the gate rows
set track_pd $nmos_gate
set track_shb 4.2
set track_sh 4.7

# PD from the left edge to the VDDD inverter and M3
hline m2 PD 0 0.65 $track_pd 0.26
via1 PD 0.65 $track_pd 1
hline m1 PD 0.65 3.8 $track_pd 0.23
gate_bar PD 1.2

# PD_B from the VDDD inverter to M4 over metal 3
set pd_b [drains PD_B M2 M1 b 2.95 5.92]
via2 PD_B $pd_b $track_pd
hline m3 PD_B $pd_b 4.6 $track_pd 0.3
stack PD_B 4.6 $track_pd
hline m1 PD_B 4.6 5.4 $track_pd 0.23

# Cross-coupled pair. Each gate contact turns towards the centre line and drops to its track, where
# the other side's drain line reaches it in metal 2.
set shb [drains SHB M3 M5 a 2.7 5.63]
drains SH M4 M6 b 2.7 5.63
foreach {net gate_x turn_x track} [list SH 3.8 4.35 $track_sh SHB 5.4 4.85 $track_shb] {
    hline m1 $net $gate_x [expr {$turn_x + 0.13 * ($turn_x > $gate_x ? 1 : -1)}] $pmos_gate 0.23
    vline m1 $net $turn_x $track [expr {$pmos_gate + 0.115}] 0.26
    via1 $net $turn_x $track
}
hline m2 SHB $shb 4.85 $track_shb 0.26
hline m2 SH 4.35 6.45 $track_sh 0.26

# PDA_B inverter, drains out at the bottom and top edges
via1 SH 6.45 $track_sh
hline m1 SH 6.45 7.0 $track_sh 0.23
gate_bar SH 7.0
set pda_b [drains PDA_B M8 M7 b 2.95 5.92 0 $height]

# PDA inverter, its two halves joined on both gates and drains
stack SHB 4.85 $track_shb
hline m3 SHB 4.85 8.05 $track_shb 0.3
stack SHB 8.05 $track_shb
hline m1 SHB 8.05 10.2 $track_shb 0.23
gate_bar SHB 8.6
gate_bar SHB 10.2
set pda [drains PDA M10A M9A b 2.7 6.42 0]
set pda_half [drains PDA M10B M9B a 2.7 6.42]
hline m2 PDA $pda $pda_half $track_sh 0.26

# M2's source reaches VSSD alone, on its own strap below the VSSA rail
set vssd_x [contact M2 a VSSD 2.95]
vline m2 VSSD $vssd_x 0.5 2.95 0.26
via2 VSSD $vssd_x 0.5
via3 VSSD $vssd_x 0.5

# Supply straps on metal 4, tied down to the rails
set strap_vssd {0.1 0.9}
set strap_vssa {1.2 2.0}
set strap_vdda {7.57 8.37}
set strap_vddd {8.7 9.5}
foreach {net band} [list VSSD $strap_vssd VSSA $strap_vssa VDDA $strap_vdda VDDD $strap_vddd] {
    shape m4 $net 0 [lindex $band 0] $width [lindex $band 1]
}
set rail_y [expr {([lindex $rail_vssa 0] + [lindex $rail_vssa 1]) / 2.0}]
foreach x {2.5 4.6 6.2 9.4} {
    stack VSSA $x $rail_y
    via3 VSSA $x $rail_y
}
set rail_y [expr {([lindex $rail_n 0] + [lindex $rail_n 1]) / 2.0}]
foreach x {4.6 8.0 9.4} {
    stack VDDA $x $rail_y
    via3 VDDA $x $rail_y
}
set vddd_y [expr {([lindex $strap_vddd 0] + [lindex $strap_vddd 1]) / 2.0}]
via1 VDDD 1.2 $rail_y
vline m2 VDDD 1.2 $rail_y $vddd_y 0.26
via2 VDDD 1.2 $vddd_y
via3 VDDD 1.2 $vddd_y

check_shapes

# Ports
pin PD m2 0 [expr {$track_pd - 0.13}] 0.3 [expr {$track_pd + 0.13}]
pin PDA m2 [expr {$pda - 0.13}] 0 [expr {$pda + 0.13}] 0.3
pin PDA_B m2 [expr {$pda_b - 0.13}] 0 [expr {$pda_b + 0.13}] 0.3
pin PDA_B m2 [expr {$pda_b - 0.13}] [expr {$height - 0.3}] [expr {$pda_b + 0.13}] $height
foreach {net band} [list VSSD $strap_vssd VSSA $strap_vssa VDDA $strap_vdda VDDD $strap_vddd] {
    pin $net m4 0 [lindex $band 0] 1.0 [lindex $band 1]
}

file mkdir build/layout
cd build/layout
select top cell
gds write gunsol_pdshift
quit -noprompt
