# Figures of the encoder flow, read from its reports
package require json

namespace eval gunsol::flow {}

proc gunsol::flow::read_text {path} {
    if {![file exists $path]} {
        error "report $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc gunsol::flow::period {text} {
    if {![regexp -line {^period (\S+)$} $text -> period] || ![string is double -strict $period]} {
        error "the corner report gives no clock period"
    }
    return $period
}

# Lines of the one section of a report headed "== NAME CORNER"
proc gunsol::flow::section {text report name corner} {
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match "== *" $line]} {
            set inside [expr {$line eq "== $name $corner"}]
            incr found $inside
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "the $report report has $found sections for $name at $corner"
    }
    return $lines
}

# Worst slack of one section of the corner report, over its path groups ("GROUP SLACK" lines)
proc gunsol::flow::worst_slack {text check corner} {
    set worst {}
    foreach line [section $text corner $check $corner] {
        if {[regexp {^\s*(Group\s+Slack|-+)?\s*$} $line]} {
            continue
        }
        set slack [lindex [split [string trim $line]] end]
        if {![string is double -strict $slack]} {
            error "unread line in the $check report at $corner: $line"
        }
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq {}} {
        error "no $check slack at $corner in the corner report"
    }
    return $worst
}

# DRC markers left by the detailed router, and nets that still break the antenna rule
proc gunsol::flow::route_violations {text} {
    if {![json::validate $text]} {
        error "route metrics are not JSON"
    }
    set metrics [json::json2dict $text]
    set count 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "route metrics have no $key"
        }
        set value [dict get $metrics $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "route metric $key reads $value"
        }
        incr count $value
    }
    return $count
}

# Total power in watts of one section of the power report ("== STATE CORNER", then the "Total" line)
proc gunsol::flow::total_power {text state corner} {
    set totals {}
    foreach line [section $text power $state $corner] {
        if {[lindex $line 0] eq "Total" && [llength $line] == 6} {
            lappend totals [lindex $line 4]
        }
    }
    if {[llength $totals] != 1} {
        error "the power report has [llength $totals] totals for $state at $corner"
    }
    set total [lindex $totals 0]
    if {![string is double -strict $total] || !($total > 0)} {
        error "the power report gives a total of $total for $state at $corner"
    }
    return $total
}

# Largest distance in um of a T pin in the routed DEF from its place on the bottom edge, above
# comparator k of the array (7.0 + 11.6 k um from the left edge)
proc gunsol::flow::t_pin_error {text} {
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> units]} {
        error "the DEF gives no distance units"
    }
    set worst 0.0
    for {set k 1} {$k <= 15} {incr k} {
        set name [string map {[ \\[ ] \\]} "thermometer\[$k\]"]
        if {![regexp "\n\\s*- $name \[^;\]*\\+ (?:FIXED|PLACED) \\( (-?\\d+) (-?\\d+) \\)" $text -> x y]} {
            error "the DEF places no pin thermometer\[$k\]"
        }
        set distance [expr {hypot($x / double($units) - (7.0 + 11.6 * $k), $y / double($units))}]
        set worst [expr {max($worst, $distance)}]
    }
    return $worst
}

# name value pairs from the reports of one run under WORK
proc gunsol::flow::figures {work} {
    set design sky130hd/gunsol_encoder/base
    set slack [read_text [file join $work reports $design 6_corner_slack.rpt]]
    set figures [list period_ns [period $slack]]
    foreach corner {slow fast} {
        foreach check {setup hold} {
            lappend figures ${check}_slack_${corner}_ns [worst_slack $slack $check $corner]
        }
    }
    set power [read_text [file join $work reports $design 6_power.rpt]]
    foreach state {asleep awake} {
        foreach corner {slow fast} {
            lappend figures power_${state}_${corner}_uw \
                [format %.2f [expr {[total_power $power $state $corner] * 1e6}]]
        }
    }
    set def [read_text [file join $work results $design 6_final.def]]
    lappend figures t_pin_error_um [format %.3f [t_pin_error $def]]
    set route [read_text [file join $work logs $design 5_2_route.json]]
    lappend figures route_violations [route_violations $route]
    return $figures
}
