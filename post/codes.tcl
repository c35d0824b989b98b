# Code errors at the code centres
source [file join [file dirname [info script]] gunsol_post.tcl]
source [file join [file dirname [info script]] record_path.tcl]

if {[catch {
    set record [gunsol::read_record [record_path codes.txt]]
    set samples [gunsol::samples $record]
    if {[llength $samples] < 80} {
        gunsol::fail "the record holds [llength $samples] conversions, not 80"
    }
    set errors [gunsol::code_errors $samples]
} message]} {
    puts stderr $message
    exit 1
}
puts "code_errors = $errors"
puts "code_samples = [llength $samples]"
