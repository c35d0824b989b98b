# PD release to the first of 16 consecutive correct codes at D
source [file join [file dirname [info script]] gunsol_post.tcl]

gunsol::run {
    set record [gunsol::read_record [gunsol::record_path wake.txt]]
    set wake [gunsol::wake_time $record [gunsol::samples $record] 16]
}

# A converter that never wakes prints a figure far above the limit instead of failing the run
if {$wake eq ""} {
    puts "no run of 16 correct codes in the record"
    set wake 1e6
} else {
    set wake [format %.2f [expr {$wake * 1e9}]]
}
puts "wake_ns = $wake"
