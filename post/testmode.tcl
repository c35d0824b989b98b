# Words read on TEST_SDO against the thermometer word of the input
source [file join [file dirname [info script]] tester.tcl]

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
    lassign [gunsol::tester::cycles $record] vins bits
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
