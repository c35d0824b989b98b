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

# Worst slack of one section of the corner report, over its path groups ("GROUP SLACK" lines)
proc gunsol::flow::worst_slack {text check corner} {
    set inside 0
    set found 0
    set worst {}
    foreach line [split $text \n] {
        if {[string match "== *" $line]} {
            set inside [expr {$line eq "== $check $corner"}]
            incr found $inside
            continue
        }
        if {!$inside || [regexp {^\s*(Group\s+Slack|-+)?\s*$} $line]} {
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
    if {$found != 1} {
        error "the corner report has $found sections for $check at $corner"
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
    set route [read_text [file join $work logs $design 5_2_route.json]]
    lappend figures route_violations [route_violations $route]
    return $figures
}
