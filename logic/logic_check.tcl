# Checks of the logic bench that run in Tcl: the bench's own printout and the test-mode frames
namespace eval gunsol::logic {
    variable trip_tolerance 50.0e-6
    variable linearity_tolerance 0.01
}

proc gunsol::logic::ideal_threshold {k} {
    return [expr {-0.40 + 0.05 * $k}]
}

# Parameter file of the model: the ideal converter with the preamplifier pole at BANDWIDTH
proc gunsol::logic::write_parameters {path bandwidth} {
    set channel [open $path w]
    puts $channel "bandwidth_hz $bandwidth"
    for {set k 1} {$k <= 15} {incr k} {
        puts $channel [format "threshold %d %.6f" $k [ideal_threshold $k]]
        puts $channel "offset $k 0"
        puts $channel "gain $k 1"
    }
    close $channel
}

# Figures that the SystemVerilog bench prints, once each, and its closing line
proc gunsol::logic::bench_figures {text} {
    if {![regexp -line {^logic_tb finished$} $text]} {
        error "the logic bench did not finish"
    }
    set figures {}
    foreach name {checks skipped bench_failures reset_unknowns} {
        set values [regexp -all -inline -line "^$name = (\\S*)\$" $text]
        if {[llength $values] != 2} {
            error "the logic bench printed $name [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "the logic bench printed $name = $value"
        }
        dict set figures $name $value
    }
    if {![regexp -line {^planted_word = ([01]{15})$} $text -> word]} {
        error "the logic bench printed no planted word"
    }
    dict set figures planted_word [split $word {}]
    return $figures
}

# Trip points T1 ... T15 against the ideal thresholds, one message a miss
proc gunsol::logic::trip_misses {trips} {
    variable trip_tolerance
    if {[llength $trips] != 15} {
        error "[llength $trips] trip points, not 15"
    }
    set misses {}
    foreach trip $trips k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$trip eq ""} {
            lappend misses "trip point $k not reached"
            continue
        }
        set error [expr {$trip - [ideal_threshold $k]}]
        if {abs($error) > $trip_tolerance} {
            lappend misses [format "trip point %d at %.3f mV, %.3f mV from ideal" $k \
                [expr {$trip * 1e3}] [expr {$error * 1e3}]]
        }
    }
    return $misses
}

proc gunsol::logic::linearity_misses {linearity} {
    variable linearity_tolerance
    set misses {}
    foreach name {dnl_lsb inl_lsb} {
        set value [dict get $linearity $name]
        if {$value > $linearity_tolerance} {
            lappend misses [format "%s %.4f on an ideal converter" $name $value]
        }
    }
    return $misses
}

# Every frame must carry the planted raw word, bubble included
proc gunsol::logic::word_misses {words planted} {
    if {[llength $words] == 0} {
        error "no frame to compare with the planted word"
    }
    set misses {}
    set m 0
    foreach word $words {
        if {$word ne $planted} {
            lappend misses "frame $m reads [join $word {}], planted [join $planted {}]"
        }
        incr m
    }
    return $misses
}
