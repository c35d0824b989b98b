# Words read on TEST_SDO against the thermometer word of the input
source [file join [file dirname [info script]] gunsol_post.tcl]
source [file join [file dirname [info script]] tester.tcl]

# One entry a CLK cycle from the first edge with TEST_EN high: the input at the edge and TEST_SDO
# halfway to the next edge, cut after the last whole frame
proc gunsol::test_mode_cycles {record} {
    set threshold [logic_threshold $record]
    set edges [clock_edges $record]
    set times [column $record time]
    set enable [column $record test_en]
    set first -1
    for {set n 0} {$n < [llength $edges]} {incr n} {
        if {[value_at $times $enable [lindex $edges $n]] > $threshold} {
            set first $n
            break
        }
    }
    if {$first < 0} {
        fail "TEST_EN never rises at a CLK edge"
    }
    set vins {}
    set bits {}
    for {set n $first} {$n < [llength $edges] - 1} {incr n} {
        set t [lindex $edges $n]
        set middle [expr {($t + [lindex $edges [expr {$n + 1}]]) / 2.0}]
        lappend vins [value_at $times [column $record vin] $t]
        lappend bits [expr {[value_at $times [column $record test_sdo] $middle] > $threshold}]
    }
    set frames [expr {([llength $bits] - 2) / 16}]
    if {$frames < 1} {
        fail "no whole frame after TEST_EN rises"
    }
    set last [expr {1 + 16 * $frames}]
    return [list [lrange $vins 0 $last] [lrange $bits 0 $last]]
}

# Thermometer word T15 down to T1 of the ideal converter
proc gunsol::ideal_word {vin} {
    set code [ideal_code $vin]
    set word {}
    for {set k 15} {$k >= 1} {incr k -1} {
        lappend word [expr {$k <= $code}]
    }
    return $word
}

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path testmode.txt]]
    lassign [gunsol::test_mode_cycles $record] vins bits
    set frames [gunsol::tester::frames $bits]
    set words [dict get $frames words]
    set sample [expr {[dict get $frames first] - 2}]
    set errors 0
    foreach word $words {
        if {$word ne [gunsol::ideal_word [lindex $vins $sample]]} {
            incr errors
        }
        incr sample 16
    }
}
puts "testmode_frames = [llength $words]"
puts "testmode_word_errors = $errors"
