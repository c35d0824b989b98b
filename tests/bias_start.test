# Post script of the bias_start bench, on records written here
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root post bias_start.tcl]
source [file join $root post bias_start_lib.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bias_start_test_[pid]]

# Samples are the corners of piecewise-linear waveforms, so interpolation is exact
proc write_record {name rows} {
    file mkdir $::folder
    set channel [open [file join $::folder $name] w]
    puts $channel " time              v(vdda)           v(pda)            i(vtail)"
    foreach row $rows {
        puts $channel [join $row "  "]
    }
    close $channel
}

# PD falls at 20.5 ns, the tail current climbs from 20.5 ns to 80 uA at 40.5 ns
proc release_rows {{end_current 80e-6} {climb_end 40.5e-9}} {
    return [list \
        {0 1.8 1.8 0} \
        {20e-9 1.8 1.8 0} \
        {20.5e-9 1.8 0.9 0} \
        [list $climb_end 1.8 0 $end_current] \
        [list 400e-9 1.8 0 $end_current]]
}

# VDDA 0 to 1.8 V in 10 us, 95% at 9.5 us; the current follows the given corners
proc ramp_rows {length current_corners} {
    set rows {}
    foreach {time current} $current_corners {
        set vdda [expr {$time >= $length ? 1.8 : 1.8 * $time / $length}]
        lappend rows [list $time $vdda 0 $current]
    }
    return $rows
}

proc fast_ramps {} {
    write_record bias_ramp10u.txt [ramp_rows 10e-6 {0 0 5e-6 0 6e-6 80e-6 11e-6 80e-6}]
    write_record bias_ramp1m.txt [ramp_rows 1e-3 {0 0 0.5e-3 0 0.6e-3 80e-6 1.002e-3 80e-6}]
}

proc figure {name} {
    return [dict get [bias_start::figures $::folder] $name]
}

proc run_script {} {
    set ::env(SIGNOFF_DIR) $::folder
    set status [catch {exec tclsh $::script} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

proc close_to {value expected} {
    return [expr {abs($value - $expected) < 1e-3 * max(1.0, abs($expected))}]
}

test release-known {19 ns from the PD edge to 76 uA} -setup {
    write_record bias_release.txt [release_rows]
    fast_ramps
} -body {
    list [close_to [figure start_release_ns] 19.0] [close_to [figure tail_ua] 80.0]
} -result {1 1}

test release-overshoot {the last entry into the band counts} -setup {
    write_record bias_release.txt {
        {0 1.8 1.8 0} {20e-9 1.8 1.8 0} {20.5e-9 1.8 0.9 0}
        {30.5e-9 1.8 0 100e-6} {50.5e-9 1.8 0 80e-6} {400e-9 1.8 0 80e-6}}
    fast_ramps
} -body {
    # 100 uA to 80 uA over 20 ns crosses 84 uA at 46.5 ns
    close_to [figure start_release_ns] 26.0
} -result 1

test ramp-known {450 ns from VDDA at 95% to 76 uA} -setup {
    write_record bias_release.txt [release_rows]
    write_record bias_ramp10u.txt [ramp_rows 10e-6 {0 0 9e-6 0 10e-6 80e-6 11e-6 80e-6}]
    write_record bias_ramp1m.txt [ramp_rows 1e-3 {0 0 0.5e-3 0 0.6e-3 80e-6 1.002e-3 80e-6}]
} -body {
    list [close_to [figure start_ramp10u_ns] 450.0] [figure start_ramp1m_ns] \
        [close_to [figure start_ns] 450.0]
} -result {1 0.0 1}

test worst-ramp-first {slow ramp, fast release} -setup {
    write_record bias_release.txt [release_rows]
    write_record bias_ramp10u.txt [ramp_rows 10e-6 {0 0 5e-6 0 6e-6 80e-6 11e-6 80e-6}]
    write_record bias_ramp1m.txt [ramp_rows 1e-3 {0 0 0.95e-3 0 0.96e-3 80e-6 1.002e-3 80e-6}]
} -body {
    # 76 uA at 959.5 us, 9.5 us after 95% of VDDA
    list [close_to [figure start_ns] 9500.0] [close_to [figure start_release_ns] 19.0]
} -result {1 1}

test worst-release-second {slow release, fast ramps} -setup {
    write_record bias_release.txt [release_rows 80e-6 220.5e-9]
    fast_ramps
} -body {
    # 76 uA at 210.5 ns, 190 ns after the edge
    list [close_to [figure start_ns] 190.0] [figure start_ramp10u_ns] [figure start_ramp1m_ns]
} -result {1 0.0 0.0}

test ramp-trickle {a ramp that ends at a trickle fails} -setup {
    write_record bias_release.txt [release_rows]
    write_record bias_ramp10u.txt [ramp_rows 10e-6 {0 0 5e-6 0 6e-6 80e-6 11e-6 80e-6}]
    write_record bias_ramp1m.txt [ramp_rows 1e-3 {0 0 0.5e-3 2e-6 1.002e-3 2e-6}]
} -body {
    list [figure start_ramp1m_ns] [figure start_ns] [lindex [run_script] 0] \
        [regexp {start_ns = 1e\+06} [lindex [run_script] 1]]
} -result {1000000.0 1000000.0 0 1}

test release-dead {a release run that never starts fails} -setup {
    write_record bias_release.txt [release_rows 1e-9]
    fast_ramps
} -body {
    figure start_ns
} -result 1000000.0

test script-prints {the script prints every figure} -setup {
    write_record bias_release.txt [release_rows]
    fast_ramps
} -body {
    lassign [run_script] status output
    list $status [regexp -all -line {^(start_release_ns|start_ramp10u_ns|start_ramp1m_ns|tail_ua|start_ns) = } $output]
} -result {0 5}

test missing-record {a missing record stops the script} -setup {
    write_record bias_release.txt [release_rows]
    fast_ramps
    file delete [file join $folder bias_ramp1m.txt]
} -body {
    lassign [run_script] status output
    list $status [regexp {missing record .*bias_ramp1m.txt} $output]
} -result {1 1}

test garbled-record {a garbled record stops the script} -setup {
    write_record bias_release.txt [release_rows]
    fast_ramps
    write_record bias_ramp10u.txt {{0 0 0 0} {1e-6 0.18 zero 0} {11e-6 1.8 0}}
} -body {
    lassign [run_script] status output
    list $status [regexp {bias_ramp10u.txt: "zero" is not a number} $output]
} -result {1 1}

file delete -force $folder
cleanupTests
