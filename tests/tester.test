# Tests of the tester procedure on test-mode ramps
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root post tester.tcl]
set scratch [makeDirectory tester_records]

# Ideal converter with the given trip points (T1 first), read out as the encoder frames it. The
# input moves by step/16 every cycle, so frame m sees start + m x step at edge 16m. The grid used
# below puts every trip point halfway between two frame inputs, so each is found exactly. With
# late set, TEST_EN reaches the synchronizer one edge later: every frame moves one edge on, and
# the record keeps its length of 2 + 16 x frames cycles.
proc test_mode_bits {trips start step frames {late 0}} {
    set vins {}
    set bits [lrepeat [expr {2 + $late}] 0]
    for {set m 0} {$m < $frames} {incr m} {
        set vin [expr {$start + ($m + $late / 16.0) * $step}]
        lappend bits 1
        foreach trip [lreverse $trips] {
            lappend bits [expr {$vin > $trip}]
        }
    }
    set bits [lrange $bits 0 [expr {1 + 16 * $frames}]]
    for {set i 0} {$i < [llength $bits]} {incr i} {
        lappend vins [expr {$start + $i * $step / 16.0}]
    }
    return [list $vins $bits]
}

proc write_test_mode_record {path vins bits} {
    set handle [open $path w]
    puts $handle "vin sdo"
    foreach vin $vins bit $bits {
        puts $handle [format "%.9f %d" $vin $bit]
    }
    close $handle
    return $path
}

# Trip points k = 1 to 15 at -0.35 + 0.05 (k - 1) V, with some moved: list of {k shift}
proc trips_with {shifts} {
    set trips {}
    for {set k 1} {$k <= 15} {incr k} {
        set trip [expr {-0.35 + 0.05 * ($k - 1)}]
        foreach {moved shift} $shifts {
            if {$moved == $k} {
                set trip [expr {$trip + $shift}]
            }
        }
        lappend trips $trip
    }
    return $trips
}

# 182 frames over -0.4525 to +0.4525 V in 5 mV, rising or falling
proc rising {trips} {
    return [test_mode_bits $trips -0.4525 0.005 182]
}
proc falling {trips} {
    return [test_mode_bits $trips 0.4525 -0.005 182]
}

proc rounded {values {digits 6}} {
    set result {}
    foreach value $values {
        if {$value eq ""} {
            lappend result {}
            continue
        }
        set text [format "%.${digits}f" $value]
        if {$text == 0} {
            set text [format "%.${digits}f" 0]
        }
        lappend result $text
    }
    return $result
}

proc trips_of {readout} {
    lassign $readout vins bits
    return [rounded [gunsol::tester::trip_points $vins $bits]]
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# Framing
test words-one-frame {one frame of code 3 gives its word, T15 first} -body {
    gunsol::tester::words {0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1}
} -result {{0 0 0 0 0 0 0 0 0 0 0 0 1 1 1}}

test words-two-frames {frames follow back to back} -body {
    gunsol::tester::words [concat {1 1} 1 [lrepeat 15 0] 1 [lrepeat 14 0] 1]
} -result [list [lrepeat 15 0] [concat [lrepeat 14 0] 1]]

test words-truncated {a readout that stops inside a frame fails} -body {
    lassign [rising [trips_with {}]] vins bits
    error_of {gunsol::tester::words [lrange $bits 0 end-1]}
} -result {gunsol tester: the readout is truncated: it ends 15 bits into frame 181}

test words-too-short {a readout shorter than one frame fails} -body {
    error_of {gunsol::tester::words {0 0 1 0 0}}
} -result {gunsol tester: the readout holds 5 cycles, too few for one frame}

test words-no-start-bit {a frame without its start bit fails} -body {
    lassign [rising [trips_with {}]] vins bits
    lset bits 34 0
    error_of {gunsol::tester::words $bits}
} -result {gunsol tester: frame 2 has no start bit (TEST_SDO is 0 after edge 34)}

test words-late-enable {TEST_EN one cycle late moves the frames one edge on and drops the short last one} -body {
    lassign [test_mode_bits [trips_with {}] -0.4525 0.005 182 1] vins bits
    set frames [gunsol::tester::frames $bits]
    list [llength $bits] [dict get $frames first] [llength [dict get $frames words]]
} -result {2914 3 181}

test words-no-first-start-bit {a record without a start bit in its first frame fails} -body {
    lassign [rising [trips_with {}]] vins bits
    lset bits 2 0
    error_of {gunsol::tester::words $bits}
} -result {gunsol tester: no start bit after edges 2 to 17}

test words-silent {a record in which TEST_SDO never rises fails} -body {
    error_of {gunsol::tester::words [lrepeat 50 0]}
} -result {gunsol tester: no start bit after edges 2 to 17}

# Trip points
test trips-ideal {an ideal converter gives the ideal trip points} -body {
    trips_of [rising [trips_with {}]]
} -result [rounded [trips_with {}]]

test trips-late-comparator {comparator 5 with +40 mV of offset stays monotonic and is reported} -body {
    lindex [trips_of [rising [trips_with {5 0.040}]]] 4
} -result -0.110000

test trips-falling {a falling ramp gives the same trip points as a rising one} -body {
    set trips [trips_with {3 0.015 5 0.040 10 -0.030}]
    list [trips_of [rising $trips]] [trips_of [falling $trips]]
} -result [list [rounded [trips_with {3 0.015 5 0.040 10 -0.030}]] [rounded [trips_with {3 0.015 5 0.040 10 -0.030}]]]

test trips-bubble {one flipped bit is a bubble of its own comparator, and the midpoint rule spans it past T6} -body {
    lassign [rising [trips_with {}]] vins bits
    # frame 100 (input +0.0475 V) reads code 8, and its T5 is sent after edge 2 + 1600 + 11
    lset bits 1613 0
    set figures [gunsol::tester::ramp_figures $vins $bits]
    list [dict get $figures bubble_frames] [dict get $figures bubbles] \
        [rounded [lindex [dict get $figures trips] 4]] [dict get $figures out_of_order]
} -result {1 {0 0 0 0 1 0 0 0 0 0 0 0 0 0 0} -0.050000 6}

test trips-past-neighbour {comparator 5 at +70 mV trips past comparator 6 and both keep their trip points} -body {
    # frames at -97.5, -92.5, -87.5 and -82.5 mV read T6 = 1 and T5 = 0
    set figures [gunsol::tester::ramp_figures {*}[rising [trips_with {5 0.070}]]]
    list [rounded [lrange [dict get $figures trips] 3 6]] [dict get $figures bubble_frames] \
        [dict get $figures bubbles] [dict get $figures out_of_order]
} -result {{-0.200000 -0.080000 -0.100000 -0.050000} 4 {0 0 0 0 4 4 0 0 0 0 0 0 0 0 0} 6}

test trips-past-neighbour-falling {the same comparator on a falling ramp} -body {
    set figures [gunsol::tester::ramp_figures {*}[falling [trips_with {5 0.070}]]]
    list [rounded [lrange [dict get $figures trips] 4 5]] [dict get $figures bubble_frames] [dict get $figures out_of_order]
} -result {{-0.080000 -0.100000} 4 6}

test trips-early-neighbour {comparator 6 70 mV early gives the same bubbles and blames comparator 6 by its trip point} -body {
    set figures [gunsol::tester::ramp_figures {*}[rising [trips_with {6 -0.070}]]]
    list [rounded [lrange [dict get $figures trips] 4 5]] [dict get $figures bubble_frames] [dict get $figures out_of_order]
} -result {{-0.150000 -0.170000} 4 6}

test trips-toggling {a comparator that toggles over 5 mV gets the middle of that band and no bubble} -body {
    # 1 mV a frame, so frame m sees -0.4505 + 0.001 m. T9 (trip +50 mV) reads 1 at 47.5, 49.5
    # and 51.5 mV and 0 at 48.5, 50.5 and 52.5 mV.
    lassign [test_mode_bits [trips_with {}] -0.4505 0.001 902] vins bits
    foreach {m bit} {498 1 499 0 500 1 501 0 502 1 503 0} {
        lset bits [expr {2 + 16 * $m + 1 + 15 - 9}] $bit
    }
    set figures [gunsol::tester::ramp_figures $vins $bits]
    list [rounded [lindex [dict get $figures trips] 8]] [dict get $figures bubble_frames] [dict get $figures out_of_order]
} -result {0.050000 0 {}}

test trips-late-enable {TEST_EN one cycle late: every frame input moves on by one edge, 0.3125 mV} -body {
    lassign [test_mode_bits [trips_with {}] -0.4525 0.005 182 1] vins bits
    set errors {}
    foreach trip [gunsol::tester::trip_points $vins $bits] ideal [trips_with {}] {
        lappend errors [format %.4f [expr {($trip - $ideal) * 1000}]]
    }
    lsort -unique $errors
} -result 0.3125

test trips-out-of-range {a ramp that never reaches the top trip point gives the others and names T15} -body {
    lassign [test_mode_bits [trips_with {}] -0.4525 0.005 160] vins bits
    set figures [gunsol::tester::ramp_figures $vins $bits]
    list [rounded [lrange [dict get $figures trips] 12 14]] [dict get $figures unreached]
} -result {{0.250000 0.300000 {}} 15}

test trips-partial {a ramp from -175 mV in 2 mV reaches comparators 5 to 7 only} -body {
    lassign [test_mode_bits [trips_with {}] -0.175 0.002 80] vins bits
    set figures [gunsol::tester::ramp_figures $vins $bits]
    list [rounded [lrange [dict get $figures trips] 4 6]] [dict get $figures unreached] [dict get $figures bubble_frames]
} -result {{-0.150000 -0.100000 -0.050000} {1 2 3 4 8 9 10 11 12 13 14 15} 0}

test trips-lengths {inputs and bits of different lengths fail} -body {
    lassign [rising [trips_with {}]] vins bits
    string match "*inputs against*" [error_of {gunsol::tester::trip_points [lrange $vins 1 end] $bits}]
} -result 1

# Linearity
test linearity-ideal {ideal trip points give zero DNL and INL} -body {
    set result [gunsol::tester::linearity [trips_with {}]]
    list [rounded [dict get $result dnl]] [rounded [dict get $result inl]] [rounded [dict get $result dnl_lsb]]
} -result [list [rounded [lrepeat 14 0]] [rounded [lrepeat 15 0]] 0.000000]

test linearity-half {trip 6 half an LSB late widens code 5 and narrows code 6} -body {
    set result [gunsol::tester::linearity [trips_with {6 0.025}]]
    list [rounded [dict get $result dnl] 4] [rounded [dict get $result inl] 4] \
        [rounded [dict get $result dnl_lsb] 4] [rounded [dict get $result inl_lsb] 4]
} -result [list {0.0000 0.0000 0.0000 0.0000 0.5000 -0.5000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000} \
               {0.0000 0.0000 0.0000 0.0000 0.0000 0.5000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000 0.0000} \
               0.5000 0.5000]

test linearity-endpoint {trip 15 one LSB late stretches the fitted LSB to 0.75/14 V} -body {
    # every inner code is 0.7/0.75 of the fitted LSB wide and code 14 is 1.4/0.75,
    # and transition k sits (k - 1)/15 of an LSB early
    set result [gunsol::tester::linearity [trips_with {15 0.050}]]
    list [rounded [dict get $result dnl] 4] [rounded [lrange [dict get $result inl] 12 14] 4] \
        [rounded [dict get $result dnl_lsb] 4] [rounded [dict get $result inl_lsb] 4]
} -result [list [concat [lrepeat 13 -0.0667] 0.8667] {-0.8000 -0.8667 0.0000} 0.8667 0.8667]

test linearity-worst-first {larger error on the lower trip point} -body {
    set result [gunsol::tester::linearity [trips_with {3 -0.030 10 0.015}]]
    rounded [list [dict get $result dnl_lsb] [dict get $result inl_lsb]] 4
} -result {0.6000 0.6000}

test linearity-worst-last {larger error on the upper trip point} -body {
    set result [gunsol::tester::linearity [trips_with {3 0.015 10 -0.030}]]
    rounded [list [dict get $result dnl_lsb] [dict get $result inl_lsb]] 4
} -result {0.6000 0.6000}

test linearity-count {fourteen trip points fail} -body {
    string match "*needs 15 transitions*" [error_of {gunsol::tester::linearity [lrange [trips_with {}] 0 13]}]
} -result 1

test linearity-missing {a missing trip point fails} -body {
    set trips [trips_with {}]
    lset trips 0 {}
    error_of {gunsol::tester::linearity $trips}
} -result {gunsol tester: DNL and INL need all fifteen trip points}

test linearity-past-neighbour {comparator 5 at +70 mV widens code 4 and gives code 5 a negative width} -body {
    set result [gunsol::tester::linearity [trips_with {5 0.070}]]
    rounded [list {*}[lrange [dict get $result dnl] 3 5] [dict get $result dnl_lsb] [dict get $result inl_lsb]] 4
} -result {1.4000 -1.4000 0.0000 1.4000 1.4000}

test linearity-reversed {trip points in reverse order fail} -body {
    string match "*does not lie above*" [error_of {gunsol::tester::linearity [lreverse [trips_with {}]]}]
} -result 1

# Record and command line
proc run_tester {path} {
    global root
    set status [catch {exec tclsh [file join $root post tester.tcl] $path 2>@1} output]
    return [list $status $output]
}

test record-round-trip {a written record reads back} -body {
    lassign [rising [trips_with {}]] vins bits
    lassign [gunsol::tester::read_record [write_test_mode_record $scratch/ramp.txt $vins $bits]] read_vins read_bits
    list [llength $read_vins] [expr {$read_bits eq $bits}] [lindex $read_vins 16]
} -result {2914 1 -0.447500000}

test script-late-comparator {the command line prints comparator 5 40 mV late} -body {
    lassign [falling [trips_with {5 0.040}]] vins bits
    lassign [run_tester [write_test_mode_record $scratch/ramp.txt $vins $bits]] status output
    list $status [regexp -inline {trip5_mv = \S+} $output] [regexp -inline {dnl_lsb = \S+} $output] [regexp -inline {inl_lsb = \S+} $output]
} -result {0 {{trip5_mv = -110.00}} {{dnl_lsb = 0.8000}} {{inl_lsb = 0.8000}}}

test script-past-neighbour {the command line reads comparator 5 past comparator 6 and exits 0} -body {
    lassign [rising [trips_with {5 0.070}]] vins bits
    lassign [run_tester [write_test_mode_record $scratch/past.txt $vins $bits]] status output
    set lines [split $output \n]
    list $status {*}[lsearch -all -inline -regexp $lines {^(trip[56]_mv|bubble_frames|bubbles[56]|order_errors|dnl_lsb) |^Comparator}]
} -result {0 {trip5_mv = -80.00} {trip6_mv = -100.00} {bubble_frames = 4} {bubbles5 = 4} {bubbles6 = 4} {order_errors = 1} {Comparator 6 trips at or below comparator 5.} {dnl_lsb = 1.4000}}

test script-partial {a partial ramp gives its trip points, names the others and gives no DNL} -body {
    lassign [test_mode_bits [trips_with {}] -0.175 0.002 80] vins bits
    lassign [run_tester [write_test_mode_record $scratch/partial.txt $vins $bits]] status output
    set lines [split $output \n]
    list $status [lsearch -all -inline -glob $lines trip*] [lsearch -inline -glob $lines not_reached*] \
        [lindex $lines end] [lsearch -glob $lines dnl*]
} -result {0 {{trip5_mv = -150.00} {trip6_mv = -100.00} {trip7_mv = -50.00}} {not_reached = 1 2 3 4 8 9 10 11 12 13 14 15} {DNL and INL are not given, because the ramp did not take comparators 1, 2, 3, 4, 8, 9, 10, 11, 12, 13, 14, 15 through a trip point.} -1}

test script-late-enable {a record with TEST_EN one cycle late is read} -body {
    lassign [test_mode_bits [trips_with {}] -0.4525 0.005 182 1] vins bits
    lassign [run_tester [write_test_mode_record $scratch/late.txt $vins $bits]] status output
    set lines [split $output \n]
    list $status [lrange $lines 0 2] [lsearch -inline -glob $lines dnl*]
} -result {0 {{frames = 181} {first_start_edge = 3} {trip1_mv = -349.69}} {dnl_lsb = 0.0000}}

test script-truncated {a truncated record fails with its reason} -body {
    lassign [rising [trips_with {}]] vins bits
    lassign [run_tester [write_test_mode_record $scratch/truncated.txt [lrange $vins 0 end-5] [lrange $bits 0 end-5]]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {gunsol tester: the readout is truncated: it ends 11 bits into frame 181}}

test script-missing {a missing record fails} -body {
    lassign [run_tester $scratch/nothing.txt] status output
    list $status [string match "*no record*" $output]
} -result {1 1}

test record-header {a record without its header fails} -body {
    set path [write_test_mode_record $scratch/header.txt {0.1} {1}]
    set handle [open $path w]
    puts $handle "0.1 1"
    close $handle
    string match "*header*" [error_of {gunsol::tester::read_record $path}]
} -result 1

test record-bad-bit {a TEST_SDO value other than 0 or 1 fails} -body {
    set path [write_test_mode_record $scratch/bit.txt {0.1 0.2} {1 2}]
    error_of {gunsol::tester::read_record $path}
} -result "gunsol tester: record $scratch/bit.txt line 3: TEST_SDO reads '2', not 0 or 1"

test record-garbled {an input that does not parse fails} -body {
    set handle [open $scratch/garbled.txt w]
    puts $handle "vin sdo\n0.1 1\n0.x2 0"
    close $handle
    string match "*line 3: input '0.x2' is not a number*" [error_of {gunsol::tester::read_record $scratch/garbled.txt}]
} -result 1

test record-short-line {a line with one field fails} -body {
    set handle [open $scratch/short.txt w]
    puts $handle "vin sdo\n0.1 1\n0.2"
    close $handle
    string match "*line 3 has 1 fields*" [error_of {gunsol::tester::read_record $scratch/short.txt}]
} -result 1

# The encoder's own readout, simulated in Icarus
proc encoder_record {path args} {
    global root scratch
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $scratch/readout.vvp \
        [file join $root tests cases tester_readout_tb.sv] [file join $root rtl gunsol_encoder.sv] \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]
    exec vvp -n $scratch/readout.vvp +record=$path {*}$args
    return $path
}

test encoder-rising {the encoder's readout of a rising ramp gives comparator 5 at -110 mV} -body {
    lassign [gunsol::tester::read_record [encoder_record $scratch/encoder_rising.txt]] vins bits
    rounded [gunsol::tester::trip_points $vins $bits]
} -result [rounded [trips_with {5 0.040}]]

test encoder-falling {the encoder's readout of a falling ramp gives the same trip points} -body {
    lassign [gunsol::tester::read_record [encoder_record $scratch/encoder_falling.txt +falling]] vins bits
    rounded [gunsol::tester::trip_points $vins $bits]
} -result [rounded [trips_with {5 0.040}]]

test encoder-late-enable {the encoder's readout with TEST_EN one cycle late gives the same trip points, one edge on} -body {
    lassign [gunsol::tester::read_record [encoder_record $scratch/encoder_late.txt +late]] vins bits
    set figures [gunsol::tester::ramp_figures $vins $bits]
    set errors {}
    foreach trip [dict get $figures trips] ideal [trips_with {5 0.040}] {
        lappend errors [format %.4f [expr {($trip - $ideal) * 1000}]]
    }
    list [dict get $figures frames] [dict get $figures first] [lsort -unique $errors]
} -result {181 3 0.3125}

cleanupTests
