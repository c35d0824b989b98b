# Tests of the flow bench's report reading
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_report.tcl]

# Corner report as the flow writes it, with the groups of each section in the order given
proc corner_report {sections} {
    set text "period 5.000000\n"
    foreach {header groups} $sections {
        append text "== $header\nGroup                                  Slack\n"
        append text "--------------------------------------------\n"
        foreach {group slack} $groups {
            append text [format "%-38s %6s\n" $group $slack]
        }
        append text "\n"
    }
    return $text
}

set report [corner_report {
    "setup slow" {"path delay" 3.890 clk 1.204}
    "hold slow" {clk 0.201}
    "setup fast" {clk 2.640 "path delay" 0.650}
    "hold fast" {clk -0.125}
}]

test worst-setup-slow {worst of two groups, clk last} {
    gunsol::flow::worst_slack $report setup slow
} 1.204

test worst-setup-fast {worst of two groups, clk first} {
    gunsol::flow::worst_slack $report setup fast
} 0.650

test hold-sections-apart {hold is read from its own section and keeps its sign} {
    list [gunsol::flow::worst_slack $report hold slow] [gunsol::flow::worst_slack $report hold fast]
} {0.201 -0.125}

test period {clock period} {
    gunsol::flow::period $report
} 5.000000

test missing-section {a corner that the report lacks fails} -body {
    gunsol::flow::worst_slack [corner_report {"setup slow" {clk 1.0}}] hold slow
} -returnCodes error -match glob -result {*0 sections*}

test empty-section {a section with no group fails} -body {
    gunsol::flow::worst_slack [corner_report {"hold fast" {}}] hold fast
} -returnCodes error -match glob -result {no hold slack*}

test garbled-slack {a slack that is no number fails} -body {
    gunsol::flow::worst_slack [corner_report {"setup slow" {clk INF?}}] setup slow
} -returnCodes error -match glob -result {unread line*}

test twice {a section given twice fails} -body {
    gunsol::flow::worst_slack [corner_report {"hold slow" {clk 0.3} "hold slow" {clk 0.1}}] hold slow
} -returnCodes error -match glob -result {*2 sections*}

test missing-period {a report without the period fails} -body {
    gunsol::flow::period "== setup slow\n"
} -returnCodes error -match glob -result {*no clock period*}

test route-count {router markers and antenna nets add up} {
    gunsol::flow::route_violations {{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2, "other": 7}}
} 5

test route-clean {a clean route} {
    gunsol::flow::route_violations {{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}}
} 0

test route-missing-key {metrics without the antenna count fail} -body {
    gunsol::flow::route_violations {{"detailedroute__route__drc_errors": 0}}
} -returnCodes error -match glob -result {*no detailedroute__antenna__violating__nets}

test route-garbled {metrics that are no JSON fail} -body {
    gunsol::flow::route_violations {detailedroute__route__drc_errors 0 (}
} -returnCodes error -result {route metrics are not JSON}

test route-not-a-count {a metric that is no count fails} -body {
    gunsol::flow::route_violations {{"detailedroute__route__drc_errors": "N/A", "detailedroute__antenna__violating__nets": 0}}
} -returnCodes error -match glob -result {*reads N/A}

# Power report as the flow writes it, one section a state and corner with its Total line
proc power_section {header total} {
    set text "== $header\n"
    append text "Group                    Internal    Switching      Leakage        Total\n"
    append text "                            Power        Power        Power        Power (Watts)\n"
    append text "------------------------------------------------------------------------\n"
    append text "Sequential           1.257056e-05 0.000000e+00 6.747256e-11 1.257063e-05   4.3%\n"
    append text "------------------------------------------------------------------------\n"
    append text "Total                2.511055e-04 3.863301e-05 2.702726e-10 $total 100.0%\n"
    append text "                            86.7%        13.3%         0.0%\n"
    return $text
}

set power [join [list [power_section "asleep slow" 2.897388e-05] [power_section "asleep fast" 4.322068e-05] \
    [power_section "awake slow" 8.647614e-04] [power_section "awake fast" 1.295694e-03]] ""]

test power-states {each state and corner is read from its own section} {
    list [gunsol::flow::total_power $power asleep slow] [gunsol::flow::total_power $power asleep fast] \
        [gunsol::flow::total_power $power awake slow] [gunsol::flow::total_power $power awake fast]
} {2.897388e-05 4.322068e-05 8.647614e-04 1.295694e-03}

test power-missing {a state that the report lacks fails} -body {
    gunsol::flow::total_power [power_section "awake slow" 1e-4] asleep slow
} -returnCodes error -result {the power report has 0 sections for asleep at slow}

test power-no-total {a section without its Total line fails} -body {
    gunsol::flow::total_power "== asleep slow\nGroup Internal\n" asleep slow
} -returnCodes error -result {the power report has 0 totals for asleep at slow}

test power-garbled {a total that is no number fails} -body {
    gunsol::flow::total_power [power_section "asleep slow" nan] asleep slow
} -returnCodes error -match glob -result {*total of nan*}

test power-zero {a zero total fails} -body {
    gunsol::flow::total_power [power_section "asleep slow" 0.000000e+00] asleep slow
} -returnCodes error -match glob -result {*total of 0.000000e+00*}

# PINS section of a DEF with T1 to T15 at the given places in um, T15 first as the flow writes them
proc pins_def {places} {
    set text "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nPINS 15 ;\n"
    foreach k {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1} {
        lassign [dict get $places $k] x y
        append text "    - thermometer\[$k\] + NET thermometer\[$k\] + DIRECTION INPUT + USE SIGNAL\n"
        append text "        + PORT\n        + LAYER met2 ( -70 -245 ) ( 70 245 )\n"
        append text [format "        + FIXED ( %d %d ) N ;\n" [expr {round($x * 1000)}] [expr {round($y * 1000)}]]
    }
    append text "END PINS\n"
    return $text
}

proc array_places {} {
    set places {}
    for {set k 1} {$k <= 15} {incr k} {
        dict set places $k [list [expr {7.0 + 11.6 * $k}] 0]
    }
    return $places
}

test pins-in-place {T pins above their comparators} {
    format %.3f [gunsol::flow::t_pin_error [pins_def [array_places]]]
} 0.000

test pins-one-off {T8 one track off on the edge, T1 half a micron up} {
    set places [array_places]
    dict set places 8 [list [expr {7.0 + 11.6 * 8 + 0.46}] 0]
    dict set places 1 {18.6 0.5}
    format %.3f [gunsol::flow::t_pin_error [pins_def $places]]
} 0.500

test pins-swapped {T1 and T2 swapped read one pitch off} {
    set places [array_places]
    dict set places 1 {30.2 0}
    dict set places 2 {18.6 0}
    format %.3f [gunsol::flow::t_pin_error [pins_def $places]]
} 11.600

test pins-missing {a DEF without T15 fails} -body {
    set text [pins_def [array_places]]
    gunsol::flow::t_pin_error [string map {"- thermometer\[15\] +" "- other +"} $text]
} -returnCodes error -result {the DEF places no pin thermometer[15]}

test pins-no-units {a DEF without its units fails} -body {
    gunsol::flow::t_pin_error [string map {"UNITS DISTANCE MICRONS 1000 ;" ""} [pins_def [array_places]]]
} -returnCodes error -result {the DEF gives no distance units}

test missing-report {a run without its reports fails} -body {
    gunsol::flow::figures [makeDirectory empty_flow]
} -returnCodes error -match glob -result {report * is missing}

cleanupTests
