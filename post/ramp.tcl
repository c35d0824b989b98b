# DNL and INL of the 256-step ramp
source [file join [file dirname [info script]] gunsol_post.tcl]

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path ramp.txt]]
    set codes {}
    foreach sample [gunsol::samples $record] {
        lappend codes [lindex $sample 2]
    }
    if {[llength $codes] < 256} {
        gunsol::fail "the ramp record holds [llength $codes] samples, not 256"
    }
    lassign [gunsol::ramp_linearity [lrange $codes 0 255]] dnl inl
}
puts [format "dnl_lsb = %.4f" $dnl]
puts [format "inl_lsb = %.4f" $inl]
