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

test missing-report {a run without its reports fails} -body {
    gunsol::flow::figures [makeDirectory empty_flow]
} -returnCodes error -match glob -result {report * is missing}

cleanupTests
