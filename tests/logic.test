# Tests of the logic bench's checks in Tcl
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root logic logic_check.tcl]

proc ideal_trips {} {
    set trips {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend trips [gunsol::logic::ideal_threshold $k]
    }
    return $trips
}

proc shifted {trips k offset} {
    lset trips [expr {$k - 1}] [expr {[lindex $trips [expr {$k - 1}]] + $offset}]
    return $trips
}

set printout "planted_word = 000000111110111\nchecks = 7175\nskipped = 16\nbench_failures = 3\nreset_unknowns = 2\nlogic_tb finished\n"

test parameters {ideal thresholds and the pole, every comparator once} -body {
    set path [makeFile {} logic.params]
    gunsol::logic::write_parameters $path 400e6
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lsearch -inline $lines "threshold 1 *"] \
        [lsearch -inline $lines "threshold 15 *"] [llength [lsearch -all $lines "offset * 0"]]
} -result {46 {bandwidth_hz 400e6} {threshold 1 -0.350000} {threshold 15 0.350000} 15}

test figures {the bench's printout} {
    set figures [gunsol::logic::bench_figures $printout]
    list [dict get $figures checks] [dict get $figures bench_failures] [dict get $figures reset_unknowns] \
        [join [dict get $figures planted_word] {}]
} {7175 3 2 000000111110111}

test figures-unfinished {a run that stopped early fails} -body {
    gunsol::logic::bench_figures [string map {"logic_tb finished" ""} $printout]
} -returnCodes error -result {the logic bench did not finish}

test figures-missing {a figure that is not printed fails} -body {
    gunsol::logic::bench_figures [string map {"reset_unknowns = 2\n" ""} $printout]
} -returnCodes error -result {the logic bench printed reset_unknowns 0 times}

test figures-twice {a figure printed twice fails} -body {
    gunsol::logic::bench_figures "bench_failures = 0\n$printout"
} -returnCodes error -result {the logic bench printed bench_failures 2 times}

test figures-garbled {a figure that is no count fails} -body {
    gunsol::logic::bench_figures [string map {"reset_unknowns = 2" "reset_unknowns = x"} $printout]
} -returnCodes error -result {the logic bench printed reset_unknowns = x}

test figures-short-word {a planted word of 14 bits fails} -body {
    gunsol::logic::bench_figures [string map {000000111110111 00000111110111} $printout]
} -returnCodes error -result {the logic bench printed no planted word}

test trips-ideal {ideal trip points, and one 20 uV off, pass} {
    list [gunsol::logic::trip_misses [ideal_trips]] [gunsol::logic::trip_misses [shifted [ideal_trips] 4 20e-6]]
} {{} {}}

test trips-high {one trip point 0.1 mV high} {
    gunsol::logic::trip_misses [shifted [ideal_trips] 11 100e-6]
} {{trip point 11 at 150.100 mV, 0.100 mV from ideal}}

test trips-low {one trip point 0.1 mV low} {
    gunsol::logic::trip_misses [shifted [ideal_trips] 2 -100e-6]
} {{trip point 2 at -300.100 mV, -0.100 mV from ideal}}

test trips-reversed {trip points in reverse order miss everywhere but the middle} {
    llength [gunsol::logic::trip_misses [lreverse [ideal_trips]]]
} 14

test trips-doubled {trip points twice as far out miss everywhere but the middle} {
    llength [gunsol::logic::trip_misses [lmap trip [ideal_trips] {expr {2 * $trip}}]]
} 14

test trips-count {fourteen trip points fail} -body {
    gunsol::logic::trip_misses [lrange [ideal_trips] 1 end]
} -returnCodes error -result {14 trip points, not 15}

test trips-unreached {a comparator that the ramp did not reach is a miss} {
    set trips [ideal_trips]
    lset trips 14 {}
    gunsol::logic::trip_misses $trips
} {{trip point 15 not reached}}

test linearity-inl {INL over the bound, DNL under} {
    gunsol::logic::linearity_misses {dnl_lsb 0.005 inl_lsb 0.02}
} {{inl_lsb 0.0200 on an ideal converter}}

test linearity-dnl {DNL over the bound, INL under} {
    gunsol::logic::linearity_misses {dnl_lsb 0.02 inl_lsb 0.005}
} {{dnl_lsb 0.0200 on an ideal converter}}

set planted [split 000000111110111 {}]
test words-equal {frames that carry the planted word} {
    gunsol::logic::word_misses [list $planted $planted] $planted
} {}

test words-corrected {a frame with the bubble corrected is a miss} {
    gunsol::logic::word_misses [list $planted [split 000000111111111 {}]] $planted
} {{frame 1 reads 000000111111111, planted 000000111110111}}

test words-none {no frame fails} -body {
    gunsol::logic::word_misses {} $planted
} -returnCodes error -result {no frame to compare with the planted word}

cleanupTests
