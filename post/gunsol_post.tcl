# Measurements on the converter's transient records
#
# A record is written by ngspice's wrdata with one time column and named columns: clk (the CLK pin),
# vin (the differential input source, before its 100 Ohm), d3 to d0 (the output pins) and, where
# the bench has it, pd. The code of the sample taken at CLK edge n is at D after edge n + 3.

namespace eval gunsol {
    variable latency 3
    variable lsb 0.05
    variable full_scale 0.8
}

proc gunsol::fail {message} {
    return -code error "gunsol post: $message"
}

# Record named on the command line, or the bench's own in its run folder
proc gunsol::record_path {name} {
    global argv env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no record given and SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

# Body of a post script at global level; any error stops the script with exit code 1
proc gunsol::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr $message
        exit 1
    }
}

# Record file
proc gunsol::read_record {path} {
    if {![file readable $path]} {
        fail "no record $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        fail "record $path has no data"
    }
    set names [string map {v( "" ( "" ) ""} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        fail "record $path does not start with a time column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            fail "record $path line $row has [llength $line] fields, not $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                fail "record $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            fail "record $path line $row: time runs backwards"
        }
        set previous $time
    }
    return $columns
}

proc gunsol::column {record name} {
    if {![dict exists $record $name]} {
        fail "record has no column $name"
    }
    return [dict get $record $name]
}

# Linear interpolation at time t
proc gunsol::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times $last]} {
        return [lindex $values $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Crossings of a threshold, rising or falling
proc gunsol::crossings {times values threshold direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $threshold && $v >= $threshold}]
        set down [expr {$previous > $threshold && $v <= $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_time + ($threshold - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    return $result
}

# Half of the clock's swing, which is VDDD/2
proc gunsol::logic_threshold {record} {
    set clk [column $record clk]
    set high [tcl::mathfunc::max {*}$clk]
    if {$high < 0.5} {
        fail "clk never rises above 0.5 V"
    }
    return [expr {$high / 2.0}]
}

proc gunsol::clock_edges {record} {
    set edges [crossings [column $record time] [column $record clk] [logic_threshold $record] rise]
    if {[llength $edges] < 2} {
        fail "fewer than two CLK edges in the record"
    }
    return $edges
}

# Ideal 4-bit quantizer, thresholds at -0.35 V + k x 50 mV
proc gunsol::ideal_code {vin} {
    variable lsb
    variable full_scale
    set code [expr {int(floor(($vin + $full_scale / 2.0) / $lsb))}]
    return [expr {min(15, max(0, $code))}]
}

# Output code strobed in the middle of the cycle after edge index n
proc gunsol::code_after_edge {record edges n threshold} {
    set t0 [lindex $edges $n]
    set t1 [lindex $edges [expr {$n + 1}]]
    set t [expr {($t0 + $t1) / 2.0}]
    set times [column $record time]
    set code 0
    foreach bit {d3 d2 d1 d0} weight {8 4 2 1} {
        if {[value_at $times [column $record $bit] $t] > $threshold} {
            incr code $weight
        }
    }
    return $code
}

# One entry a sample: {edge time, input at the edge, code at the output}
proc gunsol::samples {record} {
    variable latency
    set edges [clock_edges $record]
    set threshold [logic_threshold $record]
    set times [column $record time]
    set vin [column $record vin]
    set result {}
    set last [expr {[llength $edges] - 2 - $latency}]
    for {set n 0} {$n <= $last} {incr n} {
        set t [lindex $edges $n]
        lappend result [list $t [value_at $times $vin $t] [code_after_edge $record $edges [expr {$n + $latency}] $threshold]]
    }
    return $result
}

# Codes that differ from the ideal quantizer of the input at the sample edge
proc gunsol::code_errors {samples} {
    set errors 0
    foreach sample $samples {
        lassign $sample t vin code
        if {$code != [ideal_code $vin]} {
            incr errors
        }
    }
    return $errors
}

# End-point fit over transitions 1 to 15, in units of the measured LSB. DNL is given for codes
# 1 to 14 and INL for transitions 1 to 15, so INL of the two end transitions is zero.
proc gunsol::endpoint_linearity {transitions} {
    if {[llength $transitions] != 15} {
        fail "the end-point fit needs 15 transitions, not [llength $transitions]"
    }
    foreach transition $transitions {
        if {![string is double -strict $transition]} {
            fail "transition '$transition' is not a number"
        }
    }
    set first [lindex $transitions 0]
    set width [expr {([lindex $transitions 14] - $first) / 14.0}]
    if {$width <= 0} {
        fail "transition 15 does not lie above transition 1"
    }
    set dnl {}
    set inl {}
    for {set k 1} {$k <= 15} {incr k} {
        set transition [lindex $transitions [expr {$k - 1}]]
        lappend inl [expr {($transition - $first) / $width - ($k - 1)}]
        if {$k < 15} {
            lappend dnl [expr {([lindex $transitions $k] - $transition) / $width - 1.0}]
        }
    }
    return [dict create dnl $dnl inl $inl]
}

proc gunsol::largest_magnitude {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Code by code DNL and INL of a ramp from its code histogram. Transition k sits at the count of
# samples below code k, in ramp steps.
proc gunsol::ramp_linearity_by_code {codes} {
    set histogram [lrepeat 16 0]
    foreach code $codes {
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }
    set total [tcl::mathop::+ {*}[lrange $histogram 1 14]]
    if {[lindex $histogram 0] == 0 || [lindex $histogram 15] == 0 || $total == 0} {
        fail "the ramp does not reach both end codes"
    }
    set transitions {}
    set below 0
    for {set k 1} {$k <= 15} {incr k} {
        incr below [lindex $histogram [expr {$k - 1}]]
        lappend transitions $below
    }
    return [endpoint_linearity $transitions]
}

# Largest DNL and INL of a ramp, codes 1 to 14 and transitions 1 to 15
proc gunsol::ramp_linearity {codes} {
    set linearity [ramp_linearity_by_code $codes]
    return [list [largest_magnitude [dict get $linearity dnl]] [largest_magnitude [dict get $linearity inl]]]
}

# Largest code error of a sine record after fitting one delay between input and samples.
# The delay is searched over +-1 clock period in 1 ps steps for the most codes that agree exactly,
# then the least summed squared error, and the middle of the best interval is taken, because a
# quantizer leaves a range of equal fits. A fit on the largest or the squared error alone lets the
# delay move the reference until a single bad code looks one LSB better.
proc gunsol::sine_error {record samples} {
    set times [column $record time]
    set vin [column $record vin]
    if {[llength $samples] < 2} {
        fail "too few samples for the delay fit"
    }
    set period [expr {([lindex $samples end 0] - [lindex $samples 0 0]) / ([llength $samples] - 1)}]
    set steps [expr {int(round($period / 1e-12))}]
    set best_score {-1 0}
    set best {}
    for {set i -$steps} {$i <= $steps} {incr i} {
        set agree 0
        set sum 0
        foreach sample $samples {
            lassign $sample t - code
            set error [expr {$code - [ideal_code [value_at $times $vin [expr {$t - $i * 1e-12}]]]}]
            incr agree [expr {$error == 0}]
            incr sum [expr {$error * $error}]
        }
        set score [list $agree [expr {-$sum}]]
        if {[lindex $score 0] > [lindex $best_score 0] ||
            ([lindex $score 0] == [lindex $best_score 0] && [lindex $score 1] > [lindex $best_score 1])} {
            set best_score $score
            set best [list $i]
        } elseif {$score eq $best_score} {
            lappend best $i
        }
    }
    set delay [expr {([lindex $best 0] + [lindex $best end]) / 2.0 * 1e-12}]
    set worst 0
    foreach sample $samples {
        lassign $sample t - code
        set worst [expr {max($worst, abs($code - [ideal_code [value_at $times $vin [expr {$t - $delay}]]]))}]
    }
    return [list $worst $delay]
}

# Time from the falling PD edge to the output edge that shows the first of a run of correct codes
proc gunsol::wake_time {record samples run} {
    variable latency
    set pd_edges [crossings [column $record time] [column $record pd] [logic_threshold $record] fall]
    if {[llength $pd_edges] != 1} {
        fail "the record needs exactly one PD release, it has [llength $pd_edges]"
    }
    set release [lindex $pd_edges 0]
    set edges [clock_edges $record]
    set correct 0
    set first -1
    set n -1
    foreach sample $samples {
        incr n
        lassign $sample t vin code
        if {$t < $release} {
            continue
        }
        if {$code == [ideal_code $vin]} {
            if {$correct == 0} {
                set first $n
            }
            incr correct
            if {$correct == $run} {
                return [expr {[lindex $edges [expr {$first + $latency}]] - $release}]
            }
        } else {
            set correct 0
        }
    }
    return {}
}

# Time of the one rising crossing of a column, such as the PD assertion
proc gunsol::single_rise {record name threshold} {
    set edges [crossings [column $record time] [column $record $name] $threshold rise]
    if {[llength $edges] != 1} {
        fail "the record needs exactly one rising edge of $name, it has [llength $edges]"
    }
    return [lindex $edges 0]
}

# Mean of a column over a window, trapezoid rule on the record's own points
proc gunsol::window_average {times values from to} {
    if {!($to > $from)} {
        fail "window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "window $from to $to lies outside the record"
    }
    set previous_time $from
    set previous [value_at $times $values $from]
    set area 0.0
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + ($v + $previous) / 2.0 * ($t - $previous_time)}]
        set previous_time $t
        set previous $v
    }
    set area [expr {$area + ([value_at $times $values $to] + $previous) / 2.0 * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Settled current after a power-down entry: magnitudes over two back-to-back windows of one length,
# the first starting one length after the entry, then the worse of the two and their difference.
# A current still draining away after the entry shows as a difference between the windows.
proc gunsol::settled_current {record name entry length} {
    set times [column $record time]
    set values [column $record $name]
    set windows {}
    foreach start {1 2} {
        set from [expr {$entry + $start * $length}]
        lappend windows [expr {abs([window_average $times $values $from [expr {$from + $length}]])}]
    }
    lassign $windows early late
    return [list $early $late [expr {max($early, $late)}] [expr {abs($early - $late)}]]
}
