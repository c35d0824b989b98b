# Test-mode ramp of the transistor converter: the tester's record from TEST_SDO, and the codes on D
source [file join [file dirname [info script]] tester.tcl]

# Code boundaries that D crossed, by the tester's midpoint rule: boundary k lies between the highest
# input whose code is below k and the lowest whose code is k or more
proc gunsol::code_transitions {samples} {
    set transitions {}
    for {set k 1} {$k <= 15} {incr k} {
        set below {}
        set above {}
        foreach sample $samples {
            lassign $sample t vin code
            if {$code < $k} {
                if {$below eq "" || $vin > $below} {
                    set below $vin
                }
            } elseif {$above eq "" || $vin < $above} {
                set above $vin
            }
        }
        if {$below ne "" && $above ne ""} {
            lappend transitions $k [expr {($below + $above) / 2.0}]
        }
    }
    return $transitions
}

# Codes in the order D showed them, each run of equal codes once
proc gunsol::code_sequence {samples} {
    set sequence {}
    foreach sample $samples {
        set code [lindex $sample 2]
        if {[lindex $sequence end] ne $code} {
            lappend sequence $code
        }
    }
    return $sequence
}

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path testmode_ramp.txt]]
    lassign [gunsol::tester::cycles $record] vins bits
    gunsol::tester::write_record [file join [file dirname [gunsol::record_path testmode_ramp.txt]] tester_record.txt] $vins $bits

    # D from the first frame's sample on, when TEST_EN has long been high
    set times [gunsol::column $record time]
    set enable [gunsol::column $record test_en]
    set threshold [gunsol::logic_threshold $record]
    set samples {}
    foreach sample [gunsol::samples $record] {
        if {[gunsol::value_at $times $enable [lindex $sample 0]] > $threshold} {
            lappend samples $sample
        }
    }
    if {[llength $samples] == 0} {
        gunsol::fail "no sample with TEST_EN high"
    }
    set transitions [gunsol::code_transitions $samples]
    set sequence [gunsol::code_sequence $samples]
}
puts "frames = [llength [gunsol::tester::words $bits]]"
puts "D read codes [join $sequence {, }] in that order."
foreach {k transition} $transitions {
    puts [format "d_transition%d_mv = %.2f" $k [expr {$transition * 1000}]]
}
