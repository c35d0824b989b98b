# Largest code error of 64 sine samples against an ideal quantizer with one fitted delay
source [file join [file dirname [info script]] gunsol_post.tcl]

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path sine.txt]]
    set samples [gunsol::samples $record]
    if {[llength $samples] < 64} {
        gunsol::fail "the sine record holds [llength $samples] samples, not 64"
    }
    lassign [gunsol::sine_error $record [lrange $samples end-63 end]] error delay
}
puts "max_error_lsb = $error"
puts [format "fitted_delay_ps = %.0f" [expr {$delay * 1e12}]]
