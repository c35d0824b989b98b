# Code errors at the code centres
source [file join [file dirname [info script]] gunsol_post.tcl]

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path codes.txt]]
    set samples [gunsol::samples $record]
    if {[llength $samples] < 80} {
        gunsol::fail "the record holds [llength $samples] conversions, not 80"
    }
    set errors [gunsol::code_errors $samples]
}
puts "code_errors = $errors"
puts "code_samples = [llength $samples]"
