# Start-up times of the bias from the records that bias_start.sp writes

namespace eval bias_start {
    variable band 0.05
    # Far above the row's limit, for a bias that never reaches its current
    variable failed_ns 1000000.0
    # A release run settling below this has not started at all
    variable dead_current 1e-6
}

proc bias_start::read_record {path} {
    if {![file exists $path]} {
        error "missing record $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set columns {time vdda pda itail}
    set record [dict create time {} vdda {} pda {} itail {}]
    set first 1
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        # wrdata puts the vector names on the first line
        if {$first && ![string is double -strict [lindex $fields 0]]} {
            set first 0
            continue
        }
        set first 0
        if {[llength $fields] != 4} {
            error "$path: expected 4 columns (time, VDDA, PDA, tail current), got \"$line\""
        }
        foreach column $columns value $fields {
            if {![string is double -strict $value]} {
                error "$path: \"$value\" is not a number in \"$line\""
            }
            dict lappend record $column $value
        }
    }
    if {[llength [dict get $record time]] < 2} {
        error "$path: fewer than two samples"
    }
    return $record
}

# Time at which the current enters the band around target and stays there,
# counted from start; 0 if it is inside from start on
proc bias_start::settle_time {record start target} {
    variable band
    variable failed_ns
    set limit [expr {$band * abs($target)}]
    set times [dict get $record time]
    set currents [dict get $record itail]

    set last_out -1
    set index 0
    foreach current $currents {
        if {abs($current - $target) > $limit} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return 0.0
    }
    if {$last_out == [llength $times] - 1} {
        return $failed_ns
    }

    set time_out [lindex $times $last_out]
    set time_in [lindex $times $last_out+1]
    set error_out [expr {abs([lindex $currents $last_out] - $target)}]
    set error_in [expr {abs([lindex $currents $last_out+1] - $target)}]
    set enter [expr {$time_out + ($time_in - $time_out) * ($error_out - $limit) / ($error_out - $error_in)}]
    return [expr {max(0.0, ($enter - $start) * 1e9)}]
}

proc bias_start::release_edge {record} {
    set previous_time {}
    foreach time [dict get $record time] vdda [dict get $record vdda] pda [dict get $record pda] {
        set high [expr {$pda > 0.5 * $vdda}]
        if {$previous_time ne {} && $was_high && !$high} {
            set fraction [expr {($previous_pda - 0.5 * $previous_vdda) / (($previous_pda - 0.5 * $previous_vdda) - ($pda - 0.5 * $vdda))}]
            return [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set was_high $high
        set previous_time $time
        set previous_pda $pda
        set previous_vdda $vdda
    }
    error "no falling PDA edge in the release record"
}

proc bias_start::release_time {record} {
    variable failed_ns
    variable dead_current
    set settled [lindex [dict get $record itail] end]
    if {$settled < $dead_current} {
        return [list $failed_ns $settled]
    }
    set edge [release_edge $record]
    return [list [settle_time $record $edge $settled] $settled]
}

proc bias_start::ramp_time {record reference} {
    variable band
    variable failed_ns
    set final [lindex [dict get $record itail] end]
    if {abs($final - $reference) > $band * abs($reference)} {
        return $failed_ns
    }
    set threshold [expr {0.95 * [lindex [dict get $record vdda] end]}]
    set previous_time {}
    foreach time [dict get $record time] vdda [dict get $record vdda] {
        if {$vdda >= $threshold} {
            if {$previous_time ne {}} {
                set time [expr {$previous_time + ($time - $previous_time) * ($threshold - $previous_vdda) / ($vdda - $previous_vdda)}]
            }
            return [settle_time $record $time $reference]
        }
        set previous_time $time
        set previous_vdda $vdda
    }
    error "VDDA never reaches 95% of its final value in the ramp record"
}

# Figures as name-value pairs, from the three records in folder
proc bias_start::figures {folder} {
    set release [read_record [file join $folder bias_release.txt]]
    set ramp10u [read_record [file join $folder bias_ramp10u.txt]]
    set ramp1m [read_record [file join $folder bias_ramp1m.txt]]

    lassign [release_time $release] release_ns reference
    set ramp10u_ns [ramp_time $ramp10u $reference]
    set ramp1m_ns [ramp_time $ramp1m $reference]
    return [list \
        start_release_ns $release_ns \
        start_ramp10u_ns $ramp10u_ns \
        start_ramp1m_ns $ramp1m_ns \
        tail_ua [expr {$reference * 1e6}] \
        start_ns [expr {max($release_ns, $ramp10u_ns, $ramp1m_ns)}]]
}
