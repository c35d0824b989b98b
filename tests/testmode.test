# Tests of the test-mode measurement on TEST_SDO records
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory testmode_records]

# Synthetic record: CLK of 5 ns with rising edges at 1.025 ns + 5 ns n, TEST_EN rising 2 ns after
# edge 2, so that edge 3 is edge 0 of the frame count. words lists the frames' words, T15 first,
# and the start bit of frame m follows edge 3 + 2 + 16 m. flip names one bit of the stream to invert.
proc write_record {path vin words {flip -1} {enable 1}} {
    set stream {0 0}
    foreach word $words {
        lappend stream 1 {*}$word
    }
    set handle [open $path w]
    puts $handle " time v(clk) vin test_en test_sdo"
    set cycles [expr {[llength $stream] + 6}]
    for {set i 0} {$i <= 100 * $cycles} {incr i} {
        set t [expr {$i * 50e-12}]
        set since [expr {$i * 50 - 1025}]
        set clk [expr {($since > 0 && $since % 5000 < 2500) ? 1.8 : 0.0}]
        set edge [expr {$since >= 0 ? $since / 5000 : -1}]
        set test_en [expr {($enable && $i * 50 > 12025) ? 1.8 : 0.0}]
        set bit 0
        set n [expr {$edge - 3}]
        if {$n >= 0 && $n < [llength $stream]} {
            set bit [lindex $stream $n]
            if {$n == $flip} {
                set bit [expr {1 - $bit}]
            }
        }
        puts $handle [format "%.6e %.4f %.6f %.4f %.4f" $t $clk $vin $test_en [expr {1.8 * $bit}]]
    }
    close $handle
    return $path
}

proc word_of {code} {
    set word {}
    for {set k 15} {$k >= 1} {incr k -1} {
        lappend word [expr {$k <= $code}]
    }
    return $word
}

proc run_script {path} {
    global root
    set status [catch {exec tclsh [file join $root post testmode.tcl] $path 2>@1} output]
    return [list $status $output]
}

test testmode-clean {three right frames at code 9 read three frames and no error} -body {
    set path [write_record [file join $scratch clean.txt] 0.075 [lrepeat 3 [word_of 9]]]
    run_script $path
} -result [list 0 "testmode_frames = 3\ntestmode_word_errors = 0"]

test testmode-neighbour {frames of code 8 at the centre of code 9 are all wrong} -body {
    set path [write_record [file join $scratch neighbour.txt] 0.075 [lrepeat 3 [word_of 8]]]
    run_script $path
} -result [list 0 "testmode_frames = 3\ntestmode_word_errors = 3"]

test testmode-reversed {a word sent T1 first is wrong} -body {
    set path [write_record [file join $scratch reversed.txt] 0.075 [lrepeat 3 [lreverse [word_of 9]]]]
    run_script $path
} -result [list 0 "testmode_frames = 3\ntestmode_word_errors = 3"]

test testmode-one-bit {one flipped bit in the second frame counts one} -body {
    set path [write_record [file join $scratch flipped.txt] 0.075 [lrepeat 3 [word_of 9]] 25]
    run_script $path
} -result [list 0 "testmode_frames = 3\ntestmode_word_errors = 1"]

test testmode-no-enable {a record in which TEST_EN never rises fails} -body {
    set path [write_record [file join $scratch disabled.txt] 0.075 [lrepeat 3 [word_of 9]] -1 0]
    lindex [run_script $path] 0
} -result 1

test testmode-missing {a missing record fails} -body {
    lindex [run_script [file join $scratch none.txt]] 0
} -result 1

# Test-mode ramp: CLK edges at 1.125 ns + 5 ns n, the input at edge n is start + step n, and D
# after edge n + 3 is the code of the edge-n input for the given thresholds. TEST_SDO carries
# frames of code 0 from edge 3 + 2 on, and columns names the record's columns.
proc write_ramp_record {path start step thresholds {columns {time v(clk) vin test_en test_sdo d3 d2 d1 d0}}} {
    set cycles 124
    set handle [open $path w]
    puts $handle " [join $columns { }]"
    for {set i 0} {$i <= 20 * $cycles} {incr i} {
        set t [expr {$i * 250e-12}]
        set since [expr {$i * 250 - 1125}]
        set clk [expr {($since > 0 && $since % 5000 < 2500) ? 1.8 : 0.0}]
        set edge [expr {$since >= 0 ? $since / 5000 : -1}]
        set vin [expr {$start + $step * $since / 5000.0}]
        set test_en [expr {$i * 250 > 12025 ? 1.8 : 0.0}]
        set n [expr {$edge - 3 - 2}]
        set sdo [expr {($n >= 0 && $n % 16 == 0) ? 1.8 : 0.0}]
        set sample [expr {$start + $step * ($edge - 3)}]
        set code 0
        if {$edge >= 3} {
            foreach threshold $thresholds {
                incr code [expr {$sample > $threshold}]
            }
        }
        set row [list $t $clk $vin $test_en $sdo]
        foreach weight {8 4 2 1} {
            lappend row [expr {($code & $weight) ? 1.8 : 0.0}]
        }
        puts $handle [join [lrange $row 0 [expr {[llength $columns] - 1}]] { }]
    }
    close $handle
    return $path
}

proc run_ramp_script {path} {
    global root
    set status [catch {exec tclsh [file join $root post testmode_ramp.tcl] $path 2>@1} output]
    return [list $status $output]
}

# thresholds of codes 1 to 6, the upper two between the edge inputs of the ramps below
set ramp_thresholds {-0.40 -0.35 -0.30 -0.25 -0.15 -0.10}

test ramp-rising {D's transitions 5 and 6 on a rising ramp of 1 mV a cycle} -body {
    run_ramp_script [write_ramp_record [file join $scratch ramp_rising.txt] -0.2005 0.001 $ramp_thresholds]
} -result [list 0 "frames = 7\nD read codes 4, 5, 6 in that order.\nd_transition5_mv = -150.00\nd_transition6_mv = -100.00"]

test ramp-falling {the same transitions on a falling ramp} -body {
    run_ramp_script [write_ramp_record [file join $scratch ramp_falling.txt] -0.0805 -0.001 $ramp_thresholds]
} -result [list 0 "frames = 7\nD read codes 6, 5, 4 in that order.\nd_transition5_mv = -150.00\nd_transition6_mv = -100.00"]

test ramp-late {transition 5 moved 20 mV up is read there} -body {
    lassign [run_ramp_script [write_ramp_record [file join $scratch ramp_late.txt] -0.2005 0.001 \
        {-0.40 -0.35 -0.30 -0.25 -0.13 -0.10}]] status output
    list $status [lindex [split $output \n] 2]
} -result {0 {d_transition5_mv = -130.00}}

test ramp-tester-record {the tester's record is written beside the transient and reads back} -body {
    set path [write_ramp_record [file join $scratch ramp_record.txt] -0.2005 0.001 $ramp_thresholds]
    run_ramp_script $path
    source [file join $root post tester.tcl]
    lassign [gunsol::tester::read_record [file join $scratch tester_record.txt]] vins bits
    list [llength $bits] [format %.4f [lindex $vins 0]] [llength [gunsol::tester::words $bits]]
} -result {114 -0.1975 7}

test ramp-no-code {a record without D fails} -body {
    lindex [run_ramp_script [write_ramp_record [file join $scratch ramp_no_code.txt] -0.2005 0.001 \
        $ramp_thresholds {time v(clk) vin test_en test_sdo}]] 0
} -result 1

cleanupTests
