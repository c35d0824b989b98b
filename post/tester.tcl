# Trip points, DNL and INL of the fifteen comparators from a test-mode ramp read on TEST_SDO
source [file join [file dirname [file normalize [info script]]] gunsol_post.tcl]

namespace eval gunsol::tester {
    variable frame_length 16
    variable first_frame 2
}

proc gunsol::tester::fail {message} {
    return -code error "gunsol tester: $message"
}

# Record of a test-mode ramp: header "vin sdo", then one line a CLK cycle from edge 0 on
proc gunsol::tester::read_record {path} {
    if {![file readable $path]} {
        fail "no record $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "vin sdo"} {
        fail "record $path does not start with the header 'vin sdo'"
    }
    if {[llength $lines] < 2} {
        fail "record $path has no data"
    }
    set vins {}
    set bits {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != 2} {
            fail "record $path line $row has [llength $line] fields, not 2"
        }
        lassign $line vin bit
        if {![string is double -strict $vin]} {
            fail "record $path line $row: input '$vin' is not a number"
        }
        if {$bit ni {0 1}} {
            fail "record $path line $row: TEST_SDO reads '$bit', not 0 or 1"
        }
        lappend vins $vin
        lappend bits $bit
    }
    return [list $vins $bits]
}

# Frame m starts with its start bit after edge 2 + 16m and carries T15 down to T1 after it
proc gunsol::tester::words {bits} {
    variable frame_length
    variable first_frame
    set count [llength $bits]
    set frames [expr {($count - $first_frame) / $frame_length}]
    if {$frames < 1} {
        fail "the readout holds $count cycles, too few for one frame"
    }
    set rest [expr {($count - $first_frame) % $frame_length}]
    if {$rest != 0} {
        fail "the readout is truncated: it ends $rest bits into frame $frames"
    }
    set result {}
    for {set m 0} {$m < $frames} {incr m} {
        set start [expr {$first_frame + $m * $frame_length}]
        if {[lindex $bits $start] != 1} {
            fail "frame $m has no start bit (TEST_SDO is 0 after edge $start)"
        }
        lappend result [lrange $bits [expr {$start + 1}] [expr {$start + $frame_length - 1}]]
    }
    return $result
}

# A word is T15 ... T1 and must read 0 ... 0 1 ... 1
proc gunsol::tester::check_thermometer {word frame vin} {
    set seen_one 0
    foreach bit $word {
        if {$bit == 1} {
            set seen_one 1
        } elseif {$seen_one} {
            fail "frame $frame (input [format %.4f $vin] V) is not a thermometer word: [join $word {}] (T15 first)"
        }
    }
}

# Trip point of comparator k, midway between the highest frame input at which T_k reads 0 and
# the lowest at which it reads 1, which holds for a rising and a falling ramp alike. The word of
# frame m was sampled at edge 16m, so that edge's input belongs to it, not the input at the readout.
proc gunsol::tester::trip_points {vins bits} {
    variable frame_length
    if {[llength $vins] != [llength $bits]} {
        fail "[llength $vins] inputs against [llength $bits] TEST_SDO bits"
    }
    set highest_zero [lrepeat 15 {}]
    set lowest_one [lrepeat 15 {}]
    set m 0
    foreach word [words $bits] {
        set vin [lindex $vins [expr {$m * $frame_length}]]
        check_thermometer $word $m $vin
        foreach bit [lreverse $word] index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
            if {$bit == 0} {
                set previous [lindex $highest_zero $index]
                if {$previous eq "" || $vin > $previous} {
                    lset highest_zero $index $vin
                }
            } else {
                set previous [lindex $lowest_one $index]
                if {$previous eq "" || $vin < $previous} {
                    lset lowest_one $index $vin
                }
            }
        }
        incr m
    }

    set trips {}
    foreach zero $highest_zero one $lowest_one k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$zero eq ""} {
            fail "T$k never reads 0, so the ramp does not reach below its trip point"
        }
        if {$one eq ""} {
            fail "T$k never reads 1, so the ramp does not reach above its trip point"
        }
        lappend trips [expr {($zero + $one) / 2.0}]
    }
    return $trips
}

# DNL (codes 1 to 14) and INL (transitions 1 to 15) of the trip points, with the ramp bench's
# end-point fit, and the largest magnitude of each
proc gunsol::tester::linearity {trips} {
    set result [gunsol::endpoint_linearity $trips]
    dict set result dnl_lsb [gunsol::largest_magnitude [dict get $result dnl]]
    dict set result inl_lsb [gunsol::largest_magnitude [dict get $result inl]]
    return $result
}

# Command line: tclsh post/tester.tcl RECORD
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh post/tester.tcl RECORD"
        exit 1
    }
    gunsol::run {
        lassign [gunsol::tester::read_record [lindex $argv 0]] vins bits
        set trips [gunsol::tester::trip_points $vins $bits]
        set linearity [gunsol::tester::linearity $trips]
    }
    foreach trip $trips k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        puts [format "trip%d_mv = %.2f" $k [expr {$trip * 1000}]]
    }
    puts [format "dnl_lsb = %.4f" [dict get $linearity dnl_lsb]]
    puts [format "inl_lsb = %.4f" [dict get $linearity inl_lsb]]
}
