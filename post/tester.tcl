# Trip points, bubbles, DNL and INL of the fifteen comparators from a test-mode ramp read on TEST_SDO
source [file join [file dirname [file normalize [info script]]] gunsol_post.tcl]

namespace eval gunsol::tester {
    variable frame_length 16
    variable earliest_start 2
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

# The record holds 2 + 16M cycles. The first start bit follows edge 2, or edge 3 when TEST_EN
# met the synchronizer one cycle late, so we look for it over a whole frame from edge 2 and read
# every whole frame from there. A late start leaves the last frame short, and that frame is dropped.
proc gunsol::tester::frames {bits} {
    variable frame_length
    variable earliest_start
    set count [llength $bits]
    if {$count < $earliest_start + $frame_length} {
        fail "the readout holds $count cycles, too few for one frame"
    }
    set rest [expr {($count - $earliest_start) % $frame_length}]
    if {$rest != 0} {
        set frame [expr {($count - $earliest_start) / $frame_length}]
        fail "the readout is truncated: it ends $rest bits into frame $frame"
    }

    set first [lsearch -start $earliest_start $bits 1]
    set latest [expr {$earliest_start + $frame_length - 1}]
    if {$first < 0 || $first > $latest} {
        fail "no start bit after edges $earliest_start to $latest"
    }

    set words {}
    set frames [expr {($count - $first) / $frame_length}]
    for {set m 0} {$m < $frames} {incr m} {
        set start [expr {$first + $m * $frame_length}]
        if {[lindex $bits $start] != 1} {
            fail "frame $m has no start bit (TEST_SDO is 0 after edge $start)"
        }
        lappend words [lrange $bits [expr {$start + 1}] [expr {$start + $frame_length - 1}]]
    }
    return [dict create first $first words $words]
}

proc gunsol::tester::words {bits} {
    return [dict get [frames $bits] words]
}

# Comparators (T1 first) whose bit differs from a thermometer word nearest to WORD (T15 first).
# When two codes are equally near, as for a pair of neighbours that trip in reverse order, the
# comparators of both count.
proc gunsol::tester::misfits {word} {
    set bits [lreverse $word]
    set nearest 16
    set marked {}
    for {set code 0} {$code <= 15} {incr code} {
        set differing {}
        for {set k 1} {$k <= 15} {incr k} {
            if {[lindex $bits [expr {$k - 1}]] != ($k <= $code)} {
                lappend differing $k
            }
        }
        if {[llength $differing] < $nearest} {
            set nearest [llength $differing]
            set marked {}
        }
        if {[llength $differing] == $nearest} {
            lappend marked {*}$differing
        }
    }
    set result {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend result [expr {$k in $marked}]
    }
    return $result
}

# Figures of a test-mode ramp. Trip point k is the midpoint between the highest frame input at
# which T_k reads 0 and the lowest at which it reads 1, from that comparator's bits alone, so it
# holds for a rising and a falling ramp and for a comparator that trips past its neighbour.
# A comparator that never reads one of the two values gets no trip point and is listed. The word
# of a frame was sampled two edges before its start bit, so that edge's input belongs to it.
proc gunsol::tester::ramp_figures {vins bits} {
    variable frame_length
    if {[llength $vins] != [llength $bits]} {
        fail "[llength $vins] inputs against [llength $bits] TEST_SDO bits"
    }
    set framing [frames $bits]
    set sample [expr {[dict get $framing first] - 2}]

    set highest_zero [lrepeat 15 {}]
    set lowest_one [lrepeat 15 {}]
    set bubbles [lrepeat 15 0]
    set bubble_frames 0
    foreach word [dict get $framing words] {
        set vin [lindex $vins $sample]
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
        set misfit [misfits $word]
        if {1 in $misfit} {
            incr bubble_frames
            set bubbles [lmap count $bubbles flag $misfit {expr {$count + $flag}}]
        }
        incr sample $frame_length
    }

    set trips {}
    set unreached {}
    foreach zero $highest_zero one $lowest_one k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$zero eq "" || $one eq ""} {
            lappend trips {}
            lappend unreached $k
        } else {
            lappend trips [expr {($zero + $one) / 2.0}]
        }
    }

    # comparator k out of order when it trips at or below comparator k - 1
    set out_of_order {}
    for {set k 2} {$k <= 15} {incr k} {
        set below [lindex $trips [expr {$k - 2}]]
        set trip [lindex $trips [expr {$k - 1}]]
        if {$below ne "" && $trip ne "" && $trip <= $below} {
            lappend out_of_order $k
        }
    }

    return [dict create frames [llength [dict get $framing words]] first [dict get $framing first] \
        trips $trips unreached $unreached bubble_frames $bubble_frames bubbles $bubbles \
        out_of_order $out_of_order]
}

# Trip points T1 to T15 in volts, empty where the ramp did not reach a comparator
proc gunsol::tester::trip_points {vins bits} {
    return [dict get [ramp_figures $vins $bits] trips]
}

# DNL (codes 1 to 14) and INL (transitions 1 to 15) of the trip points, with the ramp bench's
# end-point fit, and the largest magnitude of each. Trip points out of order give a code of
# negative width, which shows as a DNL below -1.
proc gunsol::tester::linearity {trips} {
    if {[llength $trips] == 15 && "" in $trips} {
        fail "DNL and INL need all fifteen trip points"
    }
    set result [gunsol::endpoint_linearity $trips]
    dict set result dnl_lsb [gunsol::largest_magnitude [dict get $result dnl]]
    dict set result inl_lsb [gunsol::largest_magnitude [dict get $result inl]]
    return $result
}

# Tester record of a transient written by a bench: one entry a CLK cycle from the first edge with
# TEST_EN high, the input at the edge and TEST_SDO halfway to the next edge, cut to 2 + 16M cycles
proc gunsol::tester::cycles {record} {
    set threshold [gunsol::logic_threshold $record]
    set edges [gunsol::clock_edges $record]
    set times [gunsol::column $record time]
    set enable [gunsol::column $record test_en]
    set first -1
    for {set n 0} {$n < [llength $edges]} {incr n} {
        if {[gunsol::value_at $times $enable [lindex $edges $n]] > $threshold} {
            set first $n
            break
        }
    }
    if {$first < 0} {
        gunsol::fail "TEST_EN never rises at a CLK edge"
    }
    set vins {}
    set bits {}
    for {set n $first} {$n < [llength $edges] - 1} {incr n} {
        set t [lindex $edges $n]
        set middle [expr {($t + [lindex $edges [expr {$n + 1}]]) / 2.0}]
        lappend vins [gunsol::value_at $times [gunsol::column $record vin] $t]
        lappend bits [expr {[gunsol::value_at $times [gunsol::column $record test_sdo] $middle] > $threshold}]
    }
    set frames [expr {([llength $bits] - 2) / 16}]
    if {$frames < 1} {
        gunsol::fail "no whole frame after TEST_EN rises"
    }
    set last [expr {1 + 16 * $frames}]
    return [list [lrange $vins 0 $last] [lrange $bits 0 $last]]
}

proc gunsol::tester::write_record {path vins bits} {
    set handle [open $path w]
    puts $handle "vin sdo"
    foreach vin $vins bit $bits {
        puts $handle [format "%.9f %d" $vin $bit]
    }
    close $handle
}

proc gunsol::tester::report {figures} {
    set lines {}
    lappend lines "frames = [dict get $figures frames]"
    lappend lines "first_start_edge = [dict get $figures first]"
    foreach trip [dict get $figures trips] k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$trip ne ""} {
            lappend lines [format "trip%d_mv = %.2f" $k [expr {$trip * 1000}]]
        }
    }
    set unreached [dict get $figures unreached]
    if {[llength $unreached] > 0} {
        lappend lines "not_reached = $unreached"
    }
    lappend lines "bubble_frames = [dict get $figures bubble_frames]"
    foreach count [dict get $figures bubbles] k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lappend lines "bubbles$k = $count"
    }
    set out_of_order [dict get $figures out_of_order]
    lappend lines "order_errors = [llength $out_of_order]"
    foreach k $out_of_order {
        lappend lines "Comparator $k trips at or below comparator [expr {$k - 1}]."
    }
    if {[llength $unreached] > 0} {
        lappend lines "DNL and INL are not given, because the ramp did not take\
            [expr {[llength $unreached] == 1 ? {comparator} : {comparators}}] [join $unreached {, }]\
            through a trip point."
    } else {
        set linearity [linearity [dict get $figures trips]]
        lappend lines [format "dnl_lsb = %.4f" [dict get $linearity dnl_lsb]]
        lappend lines [format "inl_lsb = %.4f" [dict get $linearity inl_lsb]]
    }
    return [join $lines \n]
}

# Command line: tclsh post/tester.tcl RECORD
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh post/tester.tcl RECORD"
        exit 1
    }
    gunsol::run {
        lassign [gunsol::tester::read_record [lindex $argv 0]] vins bits
        set text [gunsol::tester::report [gunsol::tester::ramp_figures $vins $bits]]
    }
    puts $text
}
